import os
import re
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
from .errors import UnitError

THREADS_LINE = "set num_threads=1"
LOADED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)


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


def point_key(table_or_unit, point, version, spiceinit):
    """Key of one constraint point: its own text and the files, options and ngspice that run it."""
    return unit_key(point.key_text, table_or_unit.options_line, table_or_unit.includes, version, spiceinit, root=ROOT)


def parse_unit(unit, text):
    meta = unit.meta
    if unit.kind == "delay":
        count = len(meta["points"]) if meta.get("unseen") else len(meta["slews"]) * len(meta["loads"])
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
    # line-buffered output keeps ngspice's error lines in order with the steps they belong to
    stdbuf = shutil.which("stdbuf")
    if stdbuf is None:
        raise UnitError(f"{unit.name}: stdbuf is not on PATH")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([stdbuf, "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env, check=False)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode == 1 and parse.without_batch_end(text) is not None:
        return parse.without_batch_end(text)
    if result.returncode != 0:
        raise UnitError(f"{unit.name}: ngspice exited {result.returncode}")
    return text


def _work(unit, key, runs_root, cache_root, spiceinit):
    folder = Path(runs_root) / f"w{os.getpid()}"
    cache = Cache(cache_root)
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = run_deck(unit, folder, spiceinit)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 3)
        if unit.kind == "constraint":
            meta = unit.meta
            points, steps, error = parse.parse_points(unit.name, text, len(meta["points"]), meta["wide"],
                                                      edge=meta["criterion"] == "pushout")
            # each point that came through is cached with its share of the deck's CPU and model loading,
            # whatever follows it
            loaded = LOADED.search(text)
            if loaded is None:
                raise UnitError(f"{unit.name}: ngspice printed no elapsed time before the control loop")
            load = parse.number(unit.name, loaded.group(0), "elapsed time", loaded.group(1))
            for point, result, entry_key in zip(meta["points"], points, key):
                result["cpu_seconds"] = round(cpu * result["transients"] / steps, 3) if steps else 0.0
                result["load_seconds"] = round(load / len(meta["points"]), 4)
                result["unit"] = unit.name
                cache.put(entry_key, point.name, result)
            values = {"points": points, "steps": steps, "cpu_seconds": cpu, "load_seconds": load}
            if error is not None:
                raise UnitError(error)
        else:
            values = parse_unit(unit, text)
            values["cpu_seconds"] = cpu
            cache.put(key, unit.name, values)
    except UnitError as error:
        # keep the deck and its log of a failed unit for the report
        kept = Path(runs_root).parent.parent / "failed" / unit.name
        shutil.rmtree(kept, ignore_errors=True)
        if folder.exists():
            shutil.copytree(folder, kept)
        return unit.name, None, f"{error} (deck and log in {kept})"
    return unit.name, values, None


def run_units(units, kit, build, jobs=None, use_cache=True):
    """Run every unit not cached; return {unit name: values}, the keys of units and constraint points, and a
    list of failures. A constraint unit is cached point by point and runs unless every point is cached."""
    build = Path(build)
    cache = Cache(build / "cache")
    spiceinit = spiceinit_text(kit)
    version = ngspice_version()
    runs_root = build / "runs" / str(os.getpid())

    results, pending, keys, unit_keys = {}, [], {}, {}
    for unit in units:
        if unit.kind == "constraint":
            point_keys = [point_key(unit, point, version, spiceinit) for point in unit.meta["points"]]
            keys.update({point.name: key for point, key in zip(unit.meta["points"], point_keys)})
            unit_keys[unit.name] = point_keys
            entries = [cache.get(key) if use_cache else None for key in point_keys]
            if all(entry is not None for entry in entries):
                results[unit.name] = {"points": [entry["values"] for entry in entries], "cached": True}
            else:
                pending.append(unit)
            continue
        key = unit_key(unit.deck, unit.options_line, unit.includes, version, spiceinit, root=ROOT)
        keys[unit.name] = unit_keys[unit.name] = key
        entry = cache.get(key) if use_cache else None
        if entry is not None:
            results[unit.name] = entry["values"]
        else:
            pending.append(unit)

    pending.sort(key=lambda unit: unit.cost, reverse=True)
    failures = []
    if pending:
        jobs = jobs or os.cpu_count() or 1
        tasks = (delayed(_work)(unit, unit_keys[unit.name], runs_root, build / "cache", spiceinit)
                 for unit in pending)
        outputs = Parallel(n_jobs=min(jobs, len(pending)), backend="loky", return_as="generator_unordered")(tasks)
        for name, values, error in tqdm(outputs, total=len(pending), unit="deck", leave=False):
            if error is not None:
                failures.append(error)
            else:
                results[name] = values
    shutil.rmtree(runs_root, ignore_errors=True)
    return results, keys, failures
