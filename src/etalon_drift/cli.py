import argparse
import sys
from pathlib import Path

from .cells import ROOT, read_cell_list
from .config import load_config, reference_liberty
from .errors import InputError, UnitError
from .kit import Kit

DEFAULT_CELLS = ROOT / "tests" / "cases" / "seq6.txt"


def _point(text):
    try:
        i, j = (int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected I,J, found {text!r}") from None
    return i, j


def command_run(args):
    from .characterize import characterize
    kit = Kit()
    config = load_config(args.config, kit)
    cells = read_cell_list(args.cells)
    folder = characterize(kit, config, cells, args.build, jobs=args.jobs, arc_label=args.arc,
                          point=args.point, use_cache=not args.no_cache)
    print(f"results in {folder}")


def command_extract(args):
    from .extract import extract_cells
    kit = Kit()
    cells = args.cell or read_cell_list(args.cells)
    for done in extract_cells(kit, cells, args.build):
        print(f"{done.cell}: LVS unique match, wiring capacitance {done.wiring_ff:.4g} fF, wrote {done.path}")


def command_liberty(args):
    from .config import corner_of
    from .liberty import stage_libraries, unlisted, write_libraries
    kit = Kit()
    config = load_config(args.config, kit)
    if args.output is None:
        _, staged, left_out = stage_libraries(kit, config, args.build)
        for path in staged:
            print(f"staged {path}")
        for name, miss in left_out:
            print(f"left out {name} at {config.name}: {miss}")
        return 0

    written, left_out, missed = write_libraries(kit, config, args.build, args.output)
    for path in written:
        print(f"wrote {path}")
    for name, miss in left_out:
        print(f"left out {name} at {config.name}: {miss}")
    if missed:
        print(f"left out the corner {corner_of(kit, config)} of {config.name}: its kit check of run "
              f"{missed['run_id']} missed, with signoff's median error of delays and slews at "
              f"{missed['median_pct']:.3f} % ({missed.get('text') or 'no text'})")
    found = unlisted(kit, config, left_out, missed)
    if found:
        print(f"etalon-drift: left out and not in signoff/pending: {', '.join(found)}", file=sys.stderr)
        return 1
    return 0


def command_refine(args):
    from . import grids
    from .liberty import latest_run
    from .report import read_result
    from .unseen import MAX_POINTS, refine_run
    kit = Kit()
    config = load_config(args.config, kit)
    folder, run = latest_run(args.build, config.name)
    names = read_cell_list(args.cells) if args.cells else run["cells"]
    missing = [name for name in names if name not in run["cells"]]
    if missing:
        raise InputError(f"run {run['run_id']} has no result for {missing[0]}")
    results = [read_result(folder, run, name) for name in names]
    found = grids.load(config.name)
    changes, capped = refine_run(results, run["run_id"], found)
    for (cell, arc, table), old, new, worst, cuts in changes:
        axes = []
        for n, axis in enumerate(("index_1", "index_2")):
            gains = sorted(set(new[n]) - set(old[axis]) - set(cuts[n + 1]))
            said = ([f"gains {', '.join(f'{value:g}' for value in gains)}"] if gains else []) \
                + ([f"cuts at the crossing {', '.join(f'{value:g}' for value in cuts[n + 1])}"] if cuts[n + 1] else [])
            if said:
                axes.append(f"{axis} {' and '.join(said)}")
        points = found.get((cell, arc, table), {}).get(grids.POINTS, [])
        if table != grids.DELAY_TABLE and [tuple(pair) for pair in old.get(grids.POINTS, [])] != points:
            axes.append(f"{len(points)} crease point{'s' * (len(points) != 1)}")
        second = "pF" if table == grids.DELAY_TABLE else "ns"
        print(f"{cell} {arc} {table}: {abs(worst['error']) * 1000:.2f} ps at {worst['index_1']:g} ns, "
              f"{worst['index_2']:g} {second}; {'; '.join(axes)}")
    for (cell, arc, table), worst, row in capped:
        second = "pF" if table == grids.DELAY_TABLE else "ns"
        print(f"{cell} {arc} {table}: {abs(worst['error']) * 1000:.2f} ps at {worst['index_1']:g} ns, "
              f"{worst['index_2']:g} {second}, and the grid is at its cap of {MAX_POINTS} points an axis, crease cuts aside")
        if row:
            print(f"  pending for {cell} at {config.name}: {row}")
    if changes:
        grids.save(config.name, found)
        print(f"wrote {grids.path_of(config.name)} from run {run['run_id']}")
    elif not capped:
        print(f"every table of run {run['run_id']} holds its unseen points")


def command_grids(args):
    from . import grids
    kit = Kit()
    config = load_config(args.config, kit)
    base = load_config(args.base, kit)
    corner = None
    if (config.section, config.vdd, config.temp) != (base.section, base.vdd, base.temp):
        from .characterize import corner_map
        from .cells import load_cell
        cells = [load_cell(name) for name in sorted({key[0] for key in grids.load(base.name)})]
        corner = corner_map(reference_liberty(kit, base),
                            reference_liberty(kit, config), cells)
    added = grids.seed(config, base, corner=corner)
    for (cell, arc, table), gains in sorted(added.items()):
        said = [f"{axis} gains {', '.join(f'{value:g}' for value in values)}"
                for axis, values in zip(("index_1", "index_2"), gains) if values]
        print(f"{cell} {arc} {table}: {'; '.join(said)}")
    if added:
        print(f"wrote {grids.path_of(config.name)} from {grids.path_of(base.name)}")
    else:
        print(f"{grids.path_of(config.name)} holds every grid point of {grids.path_of(base.name)}")


def command_report(args):
    from .cache import write_atomic
    from .report import plain_vs_extracted
    cells = read_cell_list(args.cells)
    command = (f"etalon-drift report --plain {args.plain} --extracted {args.extracted} "
               f"--cells {args.cells} -o {args.output}")
    write_atomic(args.output, plain_vs_extracted(args.build, args.plain, args.extracted, cells, command))
    print(f"wrote {args.output}")


def command_unseen(args):
    from .cache import write_atomic
    from .report import unseen_report
    cells = read_cell_list(args.cells)
    shown = args.cells.relative_to(ROOT) if args.cells.is_absolute() and args.cells.is_relative_to(ROOT) \
        else args.cells
    command = f"etalon-drift unseen --config {args.config} --cells {shown} -o {args.output}"
    write_atomic(args.output, unseen_report(args.build, args.config, cells, command))
    print(f"wrote {args.output}")


def command_diff(args):
    from .cache import write_atomic
    from .diff import compare, draw, parse_tolerance, png_name, read_side, render
    tolerance = parse_tolerance(args.tolerance) if args.tolerance is not None else None
    base = read_side(args.base, args.build)
    head = read_side(args.head, args.build)
    comparison = compare(base, head, *([tolerance] if tolerance else []))
    command = "etalon-drift diff --base {} --head {}{}{}".format(
        args.base, args.head, f" --tolerance {args.tolerance}" if args.tolerance is not None else "",
        f" -o {args.output}" if args.output else "")
    text = render(comparison, command if args.output else None)
    print(text)
    if args.output:
        try:
            write_atomic(args.output, text)
        except OSError as error:
            raise InputError(f"{args.output}: cannot be written ({error})") from None
        print(f"wrote {args.output}", file=sys.stderr)
    if comparison.points:
        print(f"wrote {draw(comparison, args.build / 'reports' / png_name(base, head))}", file=sys.stderr)
    if comparison.failed:
        print(f"etalon-drift: {len(comparison.past)} points past tolerance, {len(comparison.one_side)} tables on "
              f"one side only, {len(comparison.no_common)} tables with no grid point in both, "
              f"{len(comparison.points)} points compared", file=sys.stderr)
        return 1
    return 0


def command_kitcheck(args):
    from .kitcheck import kitcheck
    return kitcheck(args.corner, args.build, args.output, args.config)


def command_merge(args):
    from .merge import merge
    print(f"wrote {merge(args.folder, args.target)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="etalon-drift")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise cells at one config")
    run.add_argument("--config", required=True)
    run.add_argument("--cells", type=Path, default=DEFAULT_CELLS)
    run.add_argument("--arc", help="PIN:TIMING_TYPE[:TABLE] of one cell")
    run.add_argument("--point", type=_point, help="grid point I,J")
    run.add_argument("-j", "--jobs", type=int)
    run.add_argument("--no-cache", action="store_true", help="run every unit, reading no cache entry")
    run.set_defaults(handler=command_run)

    extract = commands.add_parser("extract", help="extract cells from the kit GDS and LVS them against the CDL")
    extract.add_argument("cell", nargs="*", help="full cell names (default: the cells of --cells)")
    extract.add_argument("--cells", type=Path, default=DEFAULT_CELLS)
    extract.set_defaults(handler=command_extract)

    liberty = commands.add_parser("liberty", help="stage Liberty from the latest run of a config in build/stage, "
                                                  "and write it to a folder once its kit check passed")
    liberty.add_argument("--config", required=True)
    liberty.add_argument("-o", "--output", type=Path, help="write OUTPUT/<config>/<cell>.lib; without it the "
                                                           "cells are only staged")
    liberty.set_defaults(handler=command_liberty)

    refine = commands.add_parser("refine", help="add grid points where the latest run's unseen points miss")
    refine.add_argument("--config", required=True)
    refine.add_argument("--cells", type=Path, help="refine only these cells of the run")
    refine.set_defaults(handler=command_refine)

    seed = commands.add_parser("grids", help="add to a config's grids the points of another config of its "
                                             "netlist kind, mapped through the kit's transition index when the "
                                             "corners differ")
    seed.add_argument("--config", required=True)
    seed.add_argument("--from", dest="base", required=True, help="the config whose grids are copied")
    seed.set_defaults(handler=command_grids)

    report = commands.add_parser("report", help="every arc of a plain and an extracted run side by side, as Markdown")
    report.add_argument("--plain", required=True)
    report.add_argument("--extracted", required=True)
    report.add_argument("--cells", type=Path, default=DEFAULT_CELLS)
    report.add_argument("-o", "--output", type=Path, required=True)
    report.set_defaults(handler=command_report)

    unseen = commands.add_parser("unseen", help="the unseen-point verdict of a config's latest run, as Markdown")
    unseen.add_argument("--config", required=True)
    unseen.add_argument("--cells", type=Path, default=DEFAULT_CELLS)
    unseen.add_argument("-o", "--output", type=Path, required=True)
    unseen.set_defaults(handler=command_unseen)

    diff = commands.add_parser("diff", help="drift of head against base, arc by arc and grid point by grid point")
    diff.add_argument("--base", required=True, help="a config (its latest run), a run folder, a Liberty file we "
                                                    "wrote or a folder of them")
    diff.add_argument("--head", required=True, help="as --base")
    diff.add_argument("--tolerance", help="P%%, Nps or P%%,Nps, tighter than the specification's 5%%,2ps")
    diff.add_argument("-o", "--output", type=Path, help="also write the drift as Markdown to this file")
    diff.set_defaults(handler=command_diff)

    kitcheck = commands.add_parser("kitcheck", help="signoff's reference check at one kit corner, with histograms "
                                                    "of the error of the plain and the extracted config")
    kitcheck.add_argument("--corner", help="a kit corner, as tt_025C_1v80; the config's own corner by default")
    kitcheck.add_argument("--config", help="judge this config alone, instead of the configs of record at the corner")
    kitcheck.add_argument("-o", "--output", type=Path, help="also write the result as Markdown to this file")
    kitcheck.set_defaults(handler=command_kitcheck)

    merge = commands.add_parser("merge", help="merge one-cell libraries into one library")
    merge.add_argument("folder", type=Path)
    merge.add_argument("target", type=Path)
    merge.set_defaults(handler=command_merge)

    args = parser.parse_args(argv)
    try:
        status = args.handler(args)
    except InputError as error:
        print(f"etalon-drift: {error}", file=sys.stderr)
        return 2
    except UnitError as error:
        print(f"etalon-drift: failed:\n{error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
