# etalon-drift

etalon-drift is a regression bench for the sequential cells of the sky130 kit
(sky130_fd_sc_hd). When a model file, an ngspice option or a corner changes, it tells whether
flip-flop, latch and clock-gate timing moved, on which arc and by how much. It measures
clock-to-Q, setup and hold with ngspice, writes Liberty that OpenSTA and Yosys read, and has
signoff judge that Liberty against fresh simulations and the kit's own tables.

The method, its figures and the runs that made them are in doc/method.md. The design-review
findings and what covers each are in doc/design_review.rst.

## Use

On a fresh machine of the project's kind (ngspice 45, Magic and netgen on PATH, the kit at
`$PDK_ROOT/sky130A`, Python 3.11), the main job is

    make run

which makes a virtual environment in build/venv, extracts the six cells of tests/cases/seq6.txt
from the kit GDS, characterises them at the default config (configs/tt-nominal-plain.toml), stages
their Liberty in build/stage/tt-nominal-plain/, has `kitcheck` judge it against the kit's tables
and, when it passes, writes it to build/lib/tt-nominal-plain/, one library a cell, and merges it
into build/lib/etalon_tt-nominal-plain.lib beside that folder. Another config or cell list is given
as `make run CONFIG=NAME CELLS=FILE`.

| cell | storage | arcs |
| --- | --- | --- |
| dfxtp_4 | ff | CLK to Q, D setup and hold |
| dfrtp_1 | ff with clear | CLK to Q, RESET_B to Q, D setup and hold |
| sdfxtp_2 | ff with scan mux | CLK to Q, setup and hold of D, SCD and SCE |
| edfxtp_1 | ff with enable | CLK to Q, setup and hold of D and DE |
| dlxtp_1 | latch | GATE to Q, D to Q, D setup and hold against the closing GATE edge |
| dlclkp_1 | statetable, latch_posedge clock gate | CLK to GCLK, GATE setup and hold |

| config | netlist | corner |
| --- | --- | --- |
| tt-nominal-plain | the cell's subcircuit in the kit SPICE | tt, 1.80 V, 25 C |
| tt-nominal | extracted from the kit GDS, wiring capacitance only | tt, 1.80 V, 25 C |
| tt-gear | as tt-nominal, with `.options method=gear` | tt, 1.80 V, 25 C |
| ss-hot-plain | the cell's subcircuit in the kit SPICE | ss, 1.60 V, 100 C |
| ss-hot | extracted from the kit GDS, wiring capacitance only | ss, 1.60 V, 100 C |

A config names its model file, section, supply, temperature, `.options` line and netlist kind.
Delay tables start from the first, middle and last of the kit's seven index values on each axis (or
the positions that the cell file lists), unless the config sets `delay_index = "kit"`, which takes
all seven on both axes. The ss configs set it, and every config of one kit corner must agree. Delay
and constraint tables then gain points where their unseen points miss, as grids/CONFIG.toml lists.

At tt, edfxtp_1 is left out of both libraries: its DE setup and hold tables miss 2 ps inside grid
cells, where the two stored levels cross, and signoff/pending names it with its miss.

Both ss configs are characterised but their Liberty is not written: they miss signoff's kit
median at ss_100C_1v60 (reports/kitcheck-ss_100C_1v60.md), so the corner stands in signoff/pending
with its measured errors.

The tests are run with

    make test

`make check` is what CI runs (.ci/run): extraction, a sample characterised afresh with its unseen
points (dfrtp_1 and dlclkp_1 at both tt configs) and judged by `kitcheck` before its Liberty is
written, the tests beside it, and signoff on the committed libraries.

| command | what it does |
| --- | --- |
| `etalon-drift extract [CELL ...] [--cells FILE]` | extracts the cells with Magic, compares each with the kit CDL by netgen LVS, and writes build/extracted/CELL.spice for a unique match |
| `etalon-drift run --config C [--cells FILE] [--arc PIN:TIMING_TYPE[:TABLE]] [--point I,J] [-j N] [--no-cache]` | characterises into build/results/C/<run id>/, on the grids of grids/C.toml, with the unseen points of every table unless a point is selected; `--no-cache` reads no cache entry |
| `etalon-drift liberty --config C [-o DIR]` | stages build/stage/C/<cell>.lib from the latest complete run of C, leaving out and naming every cell whose unseen points miss 2 ps (constraint tables) or max(5 %, 2 ps) (delay and slew tables); with `-o`, copies the staged cells to DIR/C/ only when the kit check of that run passed, and otherwise names the corner with its median and writes nothing of it |
| `etalon-drift unseen --config C [--cells FILE] -o FILE` | writes the unseen-point verdict of each cell and the worst point of each table, as in reports/unseen-C.md |
| `etalon-drift refine --config C [--cells FILE]` | adds grid points to grids/C.toml where the latest run's unseen points miss, and the crease points of every SCE and DE table from that run's two stored levels (one round) |
| `etalon-drift grids --config C --from B` | adds to grids/C.toml every grid point of grids/B.toml that it lacks, for a config of B's netlist kind. At B's corner the points are taken as they are, so that diff compares like points. At another corner each index value is mapped piecewise-linearly through the kit's seven-value transition index of both corners, the corner's kit constraint values are added, and the result is marked as the table's start, which the refine cap leaves aside |
| `etalon-drift diff --base X --head Y [--tolerance T] [-o FILE]` | the drift of Y against X at every arc and grid point in both, where each is a config (its latest complete run), a run folder, a Liberty file written by etalon-drift or a folder of them |
| `etalon-drift report --plain C --extracted C [--cells FILE] -o FILE` | writes every arc of both runs side by side, with the second criterion of each constraint, as in reports/ |
| `etalon-drift kitcheck --corner K [--config C] [-o FILE]` | stages the latest run of each config of record at kit corner K (as tt_025C_1v80), or of C alone, writes a signoff configuration for it under build/kitcheck/K/, runs signoff's reference check on it, keeps the verdict there, and prints signoff's medians, the signed median error at the kit's smallest and largest load, and histograms of the per-point error against the kit, as in reports/kitcheck-K.md |

Each exits 2 on unusable input (naming the file, key or line) and 1 when a simulation unit or an
LVS fails. `run` refuses an extracted netlist that is missing or was made from other kit files than
the ones installed.

`diff` is the regression answer. Drift is head minus base, in ps and in % of the base value, and
the tolerance is max(5 %, 2 ps) for delays and slews and 2 ps for setup and hold. `--tolerance`
can only tighten it (`1ps`, `3%` or `3%,1ps`). It prints the tables past tolerance with their worst
point, the tables found on one side only, a summary per cell and arc type, and a histogram of drift
per arc type, which also goes to build/reports/ as a PNG. It exits 1 when a point is past tolerance
or a table is on one side only, and 2 on unusable input. Grid points held by one side only are
counted and not compared, and a run of selected arcs or points is compared on what it selected.
Pin capacitances are not compared. reports/tt-gear-drift.md is written by
`make drift BASE=tt-nominal HEAD=tt-gear`.

A config of record is one on combined/sky130.lib.spice with an empty options line at a kit
corner's own section, supply and temperature. `kitcheck --corner K` judges the one of each netlist
kind at K and names a kind that has no such config or no complete run. A config elsewhere in
configs/, at another corner or at none, is passed over, and a drift config such as tt-gear is judged
by name with `--config`. The exit status is 0 when every judged config passes signoff's reference
item, 1 when one misses, and 2 when K is not a kit corner, nothing can be judged, or signoff's
report or CSV cannot be read. The verdict, build/kitcheck/K/C.json, names the run and the sha256 of
every staged library, and `liberty -o` writes only what that verdict passed. A corner that misses
is printed by name with its median, and `liberty -o` exits 1 unless signoff/pending lists it.
reports/kitcheck-K.md is written by `make kitcheck CORNER=K`.

## signoff

The project needs the `signoff` command of the chip machines (`signoff help`). It is the project's
sign-off. `signoff run signoff/seq-plain.toml` and `signoff run signoff/seq-extracted.toml` read the
committed Liberty with OpenSTA and Yosys, simulate its arcs again on the same netlists, compare them
with the kit's tables, and plant the faults of tests/faults/. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed stands in signoff/pending, the list of what
is not built yet, which CI prints.
