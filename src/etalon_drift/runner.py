import os
import resource
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from joblib import Parallel, delayed
from tqdm import tqdm

from . import parse
from .cache import Cache, unit_key
from .cells import ROOT
from .decks import without_hints
from .errors import UnitError

THREADS_LINE = "set num_threads=1"


@lru_cache(maxsize=1)
def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise UnitError(f"ngspice -v printed no version: {result.stdout!r} {result.stderr!r}")


def spiceinit_text(kit):
    # ngspice 45 ignores OMP_NUM_THREADS and otherwise runs two threads a process
    return kit.spinit.read_text().rstrip("\n") + "\n" + THREADS_LINE + "\n"


def parse_unit(unit, text):
    meta = unit.meta
    if unit.kind == "constraint":
        points, steps = parse.parse_constraint(unit.name, text, len(meta["columns"]), meta["wide"],
                                               edge=meta["criterion"] == "pushout")
        return {"points": points, "steps": steps}
    if unit.kind == "delay":
        count = len(meta["slews"]) * len(meta["loads"])
        return {"points": parse.parse_delay(unit.name, text, count, meta["events"], meta["vdd"])}
    if unit.kind == "capacitance":
        return parse.parse_capacitance(unit.name, text, meta["pin"], meta["swing"])
    raise UnitError(f"{unit.name}: unknown unit kind {unit.kind}")


def run_deck(unit, folder, spiceinit):
    """Run one deck in an emptied folder and return ngspice's output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(unit.deck)
    env = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env, check=False)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise UnitError(f"{unit.name}: ngspice exited {result.returncode}")
    return text


def _work(unit, key, runs_root, cache_root, spiceinit):
    folder = Path(runs_root) / f"w{os.getpid()}"
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = run_deck(unit, folder, spiceinit)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        values = parse_unit(unit, text)
        values["cpu_seconds"] = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 3)
    except UnitError as error:
        # keep the deck and its log of a failed unit for the report
        kept = Path(runs_root).parent.parent / "failed" / unit.name
        shutil.rmtree(kept, ignore_errors=True)
        shutil.copytree(folder, kept)
        return key, None, f"{error} (deck and log in {kept})"
    Cache(cache_root).put(key, unit.name, values)
    return key, values, None


def run_units(units, kit, build, jobs=None, use_cache=True):
    """Run every unit not cached; return {unit name: values} and a list of failures."""
    build = Path(build)
    cache = Cache(build / "cache")
    spiceinit = spiceinit_text(kit)
    version = ngspice_version()
    runs_root = build / "runs" / str(os.getpid())

    results, pending, keys = {}, [], {}
    for unit in units:
        key = unit_key(without_hints(unit.deck), unit.options_line, unit.includes, version, spiceinit, root=ROOT)
        keys[unit.name] = key
        entry = cache.get(key) if use_cache else None
        if entry is not None:
            results[unit.name] = entry["values"]
        else:
            pending.append(unit)

    pending.sort(key=lambda unit: unit.cost, reverse=True)
    failures = []
    if pending:
        jobs = jobs or os.cpu_count() or 1
        names = {keys[unit.name]: unit.name for unit in pending}
        tasks = (delayed(_work)(unit, keys[unit.name], runs_root, build / "cache", spiceinit)
                 for unit in pending)
        outputs = Parallel(n_jobs=min(jobs, len(pending)), backend="loky", return_as="generator_unordered")(tasks)
        for key, values, error in tqdm(outputs, total=len(pending), unit="deck", leave=False):
            if error is not None:
                failures.append(error)
            else:
                results[names[key]] = values
    shutil.rmtree(runs_root, ignore_errors=True)
    return results, keys, failures
