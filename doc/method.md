# Method

We characterise each cell with ngspice from the same netlist that signoff simulates, using the
kit's combined models and the thresholds of the reference Liberty. The plain configs take the
cell's subcircuit in the kit SPICE, and the extracted configs take the netlist that `etalon-drift
extract` writes from the kit GDS. This note gives the stimulus, the measurements, the grids
and the figures, each with the run that made it.

## Stimulus and thresholds

All thresholds come from the header of the reference Liberty, the one kit file whose
operating conditions and process letters match the config (tt_025C_1v80 for tt-nominal-plain).
Its delays run from 50 % to 50 %, its slews from 20 % to 80 % with a derate of 1.

- An input edge is a straight rail-to-rail ramp lasting s x derate / 0.6 for an index value s. The
  PWL holds a point at the threshold crossing, so ngspice places a time step there.
- The load is a capacitor on the measured output. Constraint decks use the smallest load of the
  kit's delay index on the observed output (0.5 fF for Q and GCLK of all six cells).
- State is set by an initialising clock cycle at the fastest slew of the grid. No `.ic` is used.
- Every deck carries `.options reltol=1e-5 abstol=1e-15 vntol=1e-8` ahead of the config's own
  options line. With ngspice's defaults, dfxtp_4's rise_transition at 10 ps and 0.5 fF was
  19.17 ps in run 20261219T210147Z-none, where signoff's own simulation of that library gave
  16.18 ps. With these options it is 16.5 ps in run 20261219T212347Z-43a37ef4b551. A probe of the
  ideal-sampler decks before commit 498141a, not kept as a run, put the defaults up to 1.2 ps off
  the closed form. The extra run time of the options was not measured on a recorded run.

## Delay decks

One deck holds one arc over its whole grid. Each grid point is a block that alters the sources and
the load and runs one transient. For rising_edge the block clocks in a 1 and then a 0, so cell_rise,
rise_transition, cell_fall and fall_transition come from one transient. The clear arc of dfrtp_1
stores a 1 and then pulls RESET_B low. The latch's rising_edge arc opens GATE on a new D the same
way. A combinational arc (D to Q of dlxtp_1 with GATE high, CLK to GCLK of dlclkp_1 with GATE high)
raises and then lowers its input with the others held at their state, so a positive_unate arc
gives cell_rise first. Each block also reads the output just before each measured
edge and at the end of its settling window, and the parser refuses a point whose output was not at
its rail within 10 % of the swing at either time. Every stop time lies half a step past a whole number of
10 ps steps. ngspice 45 aborted with "timestep too small" at a stop time of 44.8851 ns in the first
full dfrtp_1 run, which failed on it and so has no run id. Its logs in issue 19 show a last time
point about 1e-22 s short of the stop time and then a step of 0 and an abort there, with the
waveform complete. The parser drops exactly that abort, at the stop time of the step that
follows it and with a step of 0, and fails a unit on any other (M11 in the design review).

A transient that ends short of its stop time runs once more at a 9 ps largest step, and the block
prints a retry line before it. ngspice 45 aborted extracted dlclkp_1 CLK to GCLK at 0.3481 ns and
3.37 fF, one of its unseen points, with a step of 1.25e-23 s at the middle breakpoint of the falling
CLK ramp, and the same transient ran through at 9 ps, and at 10 ps with the ramp 1 ps later. The
parser drops an abort that its retry line follows and fails a unit on an abort of the retry, on a
retry of a point that is not the next and on a retry of a transient that reached its stop time.

## Setup and hold

A constraint table of one pin, kind and data edge runs with its unseen points as one or a few ngspice
processes (units). Each point places the data edge t before the clock edge for setup, or reverts it
t after the clock edge for hold, threshold to threshold, so a positive setup means data before the
clock. Every transient alters both the data and the clock source and places its own clock edge, so
no transient carries the lead-in of a slower point.

| criterion | passes when |
| --- | --- |
| pass-fail | the output ends past its threshold on the right side at the end of the settling window |
| pushout (`edge` arcs) | the output is past its threshold by 1.10 times the relaxed delay after the edge that starts it |
| glitch (`still` arcs) | the output stays within 10 % of the swing from its rail |

Liberty takes the second criterion, and the results keep both.

### Timing of a transient

The initialising cycle (a clock pulse at the table's fastest clock transition, with RESET_B and the
side inputs at their levels) ends with the data at its level before the measured edge. The earlier
of the two measured ramps starts 1 ns after the last initialising edge, so the clock edge's
threshold crossing lies at that time plus the larger of the data's lead (t plus the data ramp's
share before its threshold) and the clock ramp's own share before its threshold. The settling
window runs from the end of both ramps.

| window | length | where |
| --- | --- | --- |
| long | 4 ns | the relaxed run, a rerun, and every step at a corner with no stated multiple |
| short | multiple x the point's relaxed delay | every other step |

The multiple is stated per corner in decks.py (`SETTLE_MULTIPLE`, by model section) and comes from
the longest settling over relaxed delay in the runs of both tt configs with the long window, with a
margin of 1.5 (see Cost of a constraint point). Settling is the time past the end of both ramps at
which the output last lay outside 10 % of the swing from the rail it ends at, and each point reports
the largest over its judged steps. An output between 10 % and 90 % of the swing at the end of a
short window is not judged: the step reruns with the long window, and if the output is still
between them the unit fails.

A gap of 0.4 ns between the last initialising edge and the measured ramps, the relaxed gap, was
too short. The extracted dfrtp_1's D hold rise at the first grid point came out at -33.50 ps with
0.4 ns, -37.23 ps with 1 ns and -37.24 ps with 2 and 4 ns (against -37.22 ps in the committed
library), because the level that a hold captures arrives with the last initialising edge. Probes of
one point each, not kept as runs.

### Search

Each point runs in a `.control` loop that places the data edge on a lattice counted from the clock
edge's threshold crossing:

1. The relaxed delay is measured once a clock transition in a unit where pushout's delay starts at
   the clock, with the data edge at the table's fastest data transition and 0.4 ns plus both ramps
   ahead of the clock. The latch's setup, whose delay starts at the data edge, runs its relaxed
   transient at every point, at the point's own relaxed end. A `still` arc runs its relaxed
   transient at the tight end (0.4 ns plus both ramps on the wrong side), where the output must
   switch, and uses that delay only to scale its window. The relaxed run has the same timing
   whichever point of the clock transition runs it, so the result does not depend on the unit's
   make-up.
2. The search starts from a prediction rounded to the 1 ps lattice, plus and minus 2 ps, doubled
   until the upper end passes and the lower end fails. The prediction is read from the results
   already in the deck or in the cache, in this order of preference:

   | start | prediction |
   | --- | --- |
   | table | between two neighbours in the column or in the row |
   | row | the previous point moved by the difference of the row above at the two columns |
   | row | the line through the row's two previous results, or the previous result |
   | column | the line through the two rows above, or the row above |
   | table | an unseen point: the grid corners around it, weighted as OpenSTA weights them |
   | table | the config's latest earlier run, read off its table |
   | wide | none of these: the wide bracket, 0.4 ns plus both ramps either side of the clock |

   A bracket that reaches the relaxed end while failing, or the tight end while passing, stops the
   unit.
3. Pass-fail is bisected on the 1 ps lattice to a failing n and a passing n + 1 ps, and reported as
   n + 0.5 ps.
4. The second criterion is the root of a continuous quantity on the 1 ps lattice. For `edge` arcs
   it is the output's margin past its threshold at the pushout deadline, for `still` arcs the glitch
   bound less the output's excursion from its rail, and for both it is capped by the pass-fail
   margin at the end of the settling window. The bracket's lower end is the passing pass-fail point,
   and its upper end the nearest passing point already run whose quantity is positive. Where there
   is none, the first step goes to the predicted gap above pass-fail, and a miss steps along the
   previous point's slope to just past the root, then grows upward. In the root search the first
   step follows the previous point's slope, later steps the secant through the last two points
   where they lie within 2 ps of each other, and the Illinois step of regula falsi where neither
   applies or the step leaves the bracket. A step lands on the lattice point just past the
   estimated root as seen from the last point, so that a good estimate closes the bracket at once.
   A bracket that two steps have not halved is bisected. The search ends at two adjacent lattice
   points of opposite sign and reports the root of the line through them. Where the passing
   pass-fail point already meets the second criterion, the root lies in the 1 ps between it and the
   failing point below, where the quantity rises from the pass-fail margin, and that bracket is
   searched on a 0.1 ps lattice. Pass-fail fixes the bracket and the search starts from its own
   ends, so the result does not depend on the start whatever the signs inside it.

The bisection is bounded by ceil(log2(bracket / 1 ps)) + 2 steps, the root search by 24 and each
bracket search by 64. The bisection fallback was added after the secant, fed the previous point's
slope at every step, crept down from a saturated end in steps of 0.38 ps on sdfxtp_2 D setup fall
and edfxtp_1 DE setup rise and passed its first bound of 16 steps (a run at commit 9d503d2 that
failed on it, so it left no results). Because both searches end on a lattice and each transient's
timing follows from its own lattice point, a point whose outcome changes once near its result gives
the same result from any starting bracket and in any unit (tests/test_search.py,
tests/test_point_cache.py).

The second criterion's lattice was 0.1 ps until commit b93aeda, and there the quantity does not
change sign once. An `edge` arc's transient has a largest step of 10 ps, and the output's value at
the deadline ripples by a few mV as the data edge moves in 0.1 ps steps, which is as much as the quantity's
own change over a step. At edfxtp_1 D hold fall (0.03389, 0.01 ns) on the plain netlist the
quantity was -8.1, +4.0, +3.5, -2.8, +1.7 and +16.2 mV from -100.3 to -99.8 ps, so a cold start
ended on the first crossing (-100.233 ps) and a start 9 ps high on the last (-99.938 ps). This was
the cause of G8 in the design review. The transient at one lattice point gives the same quantity to
every printed digit whatever ran before it in the deck, so the control loop's history plays no part.
A breakpoint forced at the deadline and `.options trtol=1` left the ripple, and a 2 ps largest step
removed it at 4.5 times the CPU of a transient. Over 1 ps the same quantities change by 8 to 47 mV,
always in one direction, at the three points of G8 (probe sweeps at commit 66b0218, not kept as
runs). On the 1 ps lattice every start ends on the same pair (tests/test_one_value.py). The
written value still carries the ripple over the local slope, up to about 0.35 ps where the slope is
14 mV/ps (dlclkp_1 GATE setup rise at 0.5, 0.1446 ns), and the review of the change found single
lattice points up to 0.40 ps off a smooth curve and the line through the last pair up to 0.13 ps
late near the pass-fail knee (P2 in the design review). The 0.5 ps between the 1.5 ps refine
target and the 2 ps gate is meant to hold such errors, and P2 shows that it can be used up.

A `still` arc's transient has a largest step of 3 ps. Its second criterion is the output's largest
excursion from its rail, which is read at the transient's time points, and at 10 ps the peak of a
broad glitch falls between them. dlclkp_1 GATE setup fall at (1.243, 0.01 ns) on the plain netlist
gave 51.67 ps at 10 ps (the library of run 20261221T214828Z-93b0ce721165), and 53.72, 53.82, 53.93,
53.96, 54.07 and 54.09 ps at 4, 3, 2.5, 2, 1 and 0.5 ps (probes at commits 95c379a and a290fae, not
kept as runs), so the written value lies 0.27 ps below the converged one there.
tests/test_deck_faults.py holds the committed value within 0.5 ps of a 1 ps run. At 2 ps ngspice
aborts at one point of extracted edfxtp_1 DE hold rise whether or not the edges move 1 ps later, and
at 2.5 ps the stop time needs seven digits where the deck passes six to `tran`. The fine sweep runs
still arcs at the same 3 ps. Edge arcs stay at 10 ps, and no point of an edge arc has been compared
with a finer step since G8.

Every step prints its last simulated time, its stop time, its window, a defined-flag for its
measurements, the undecided flag and the quantity. The runner fails the unit on any error, abort or
failed line, a short step or a missing, doubled, non-numeric or out-of-bracket value, and a deck
quits at the first point that fails. ngspice runs under `stdbuf -oL -eL`, so its error lines stay in
order with the steps, and every point before the failing one is cached.

The data and clock edges' breakpoints go to `alter` as vectors. Written through `$&`, ngspice prints
six significant digits, which puts a breakpoint at 10 ns up to 0.05 ps off the lattice.

### Units and the cache

A point is cached by itself, keyed by what decides its result: the deck head and the point's block
with its place in the deck, its prediction and whether it runs the relaxed transient left out, the
options line, every included file, the cell netlist, the .spiceinit and the ngspice version. A
refined grid therefore reruns only its new points, unless the new row or column is faster than the
table's fastest, which moves the initialising cycle or the relaxed run of every point. A command
runs the points not cached, cut into units of whole rows with each unseen point beside the row at or
below it. A table is cut into as many units as the cores need (the table's share of the points
waiting, times the jobs), but never into units of fewer than 32 points, so that loading the models
(about 6.4 s) stays a small share of a unit's CPU.

The delay that pushout times is clock to Q for the flip-flops and CLK to GCLK for the clock gate,
both from the clock edge. For the latch's setup it is D to Q, from the data edge, because Q follows
D while GATE is high and has no clock-to-Q of its own. The latch is constrained against its closing
(falling) GATE edge, the clock gate's GATE against the rising CLK edge.

### Levels from the cell's function

Each constraint deck takes its levels from the cell file. The function of the output, next_state
or data_in, and the clock gate's statetable are evaluated for the data level captured (the new
level for setup, the old one for hold) and the side state. This gives the output just before and
after the measured edge, and the arc's declared event must agree (an output that switches is an
`edge` arc, one that holds is a `still` arc), or the arc is refused.

| cell | pin | side state | event, rise / fall data |
| --- | --- | --- | --- |
| sdfxtp_2 | D | SCE low, SCD low | edge / edge |
| sdfxtp_2 | SCD | SCE high, D low | edge / edge |
| sdfxtp_2 | SCE | D unlike SCD, both ways | edge / edge |
| edfxtp_1 | D | DE high | edge / edge |
| edfxtp_1 | DE | D unlike Q, both ways | setup edge / still, hold still / edge |
| dlxtp_1 | D | GATE closing | setup edge / edge, hold still / still |
| dlclkp_1 | GATE | CLK rising | setup edge / still, hold still / edge |

For a flip-flop the initialising clock edge must store the output's level before the measured edge
whatever the cell held at power-up. The inputs nearest the measurement's own levels that do so are
found by trying every combination. A side pin that differs from its measurement level moves there
0.1 ns after the clock falls, and the data pin takes its level 0.1 ns later. The master is open
from the clock's fall, so every level set on the way must store the stored level, or the master
takes the other one and the cell is measured from another internal state. Where moving a side pin
first breaks that, the pin moves 0.1 ns after the data pin instead. For edfxtp_1 DE rising with D
high and Q low, the initialising edge runs with D low and DE high, then DE falls and D rises after
it, because D rising while DE is still high writes a 1 into the master. In the opposite order the
plain cell's DE setup rise at (0.01, 1.5 ns) was 236.39 ps (library of run 20261221T114906Z-8612a01e2945),
against 239.64 ps in this order (run 20261222T215936Z-e279d83390b2), and tests/test_deck_faults.py
checks the order on the deck and the value.
The latch is open from the initialising edge to the measured one, so Q follows D throughout.

The clock gate carries clock_gating_integrated_cell "latch_posedge", clock_gate_clock_pin on CLK,
clock_gate_enable_pin on GATE, and clock_gate_out_pin and state_function on GCLK, with the
statetable and the internal pin M0. tests/test_sta_gating.py times a dlclkp_1 gating a dfrtp_1 with
OpenSTA (tcl/sta/clock_gate.tcl) on both tt libraries, where GATE is reported as a clock gating-check
endpoint for setup and hold, and a copy without those attributes as a flip-flop endpoint.

The clock-to-Q of sdfxtp_2 is measured through D with SCE low. A probe through SCD with SCE high,
at commit 0ce2f04 and not kept as a run, gave delays within 0.15 ps and transitions within 0.6 ps
of it at every grid point of both tt configs, so the D path stands for the slowest side state that
signoff asks for.

SCE and DE run in both side states, one deck each, and the larger value of the two is written at
every entry, because the cell must work storing either level. The results keep both with the
level each stores, and the report shows both.

The templates are tested on an ideal sampler (tests/cases/ideal_sampler.spice): a switch and
10 fF master, a comparator at 30 % of the supply and a switch and 20 fF slave. Its setup and hold
are known in closed form from the RC response to a ramp. Because the comparator is not at 50 %,
rising and falling data differ by hundreds of picoseconds, so a swapped edge or sense, or a factor
of 2, shows. tests/test_ideal_sampler.py requires every result (setup and hold, both data edges,
data slews of 10 ps and 500 ps, an `edge` and a `still` arc, both criteria) within 1 ps of the
closed form at the decks' own 10 ps step, and the second criterion within 0.2 ps at a 1 ps step.

The sampler has no regeneration, so near its capture time its output can rest between the
decision levels, which the settling rule refuses. Its comparator is therefore 10 uV wide, and its
switches turn at 0.8999999 V rather than at 0.9 V, where the deck places a time step at the
clock's half-supply crossing and rounding decided whether the master froze at that step. With
these, pass-fail lies within 0.33 ps of the closed form (the 1 ps lattice's own half step) and the
second criterion within 0.07 ps, at both steps (tests/test_ideal_sampler.py as of commit 85c5282). With a comparator this sharp, pushout and the glitch
bound lie within 0.01 ps of pass-fail, so the sampler no longer tells a wrong pushout ratio or
glitch share apart. The samplers of tests/test_window.py (an output that shows the captured level
at once and flips up to 1 ns later, one that settles slowly, one that never decides) test the
settling rule.

An ideal latch (tests/cases/ideal_latch.spice) does the same for the falling GATE edge and the D
to Q pushout: the sampler's master and comparator with a 500 ps RC from the comparator to Q, so D to
Q is positive for a slow data edge. Its setup and hold pass-fail and its glitch bound share the
sampler's closed form, and its pushout adds the RC. It has the sampler's comparator and switches,
and every result lies within 1 ps at both steps.

## Grids

Delay and slew tables start from the first, middle and last of the kit's seven index values on
each axis, or from the positions that the cell file lists, and constraint tables from the kit's
three. The ss configs set `delay_index = "kit"`, which starts delay tables from all seven. Both
kinds gain points where their unseen points miss (next section). grids/CONFIG.toml holds each
refined table with the runs that showed the need; a delay arc is one entry, table `delay`, whose
delay and slew tables share its grid. Every run and CI take those grids as they stand.

The start positions of the cell files came from signoff's between-points run, before the project
ran delay points of its own:

| cell | table | index_1 | index_2 | why |
| --- | --- | --- | --- | --- |
| dfrtp_1 | rising_edge (CLK to Q) | kit points 1, 4, 5, 6, 7 | kit points 1, 4, 7 | signoff's between-points run missed by 9.8 % at 811 ps and 4.9 fF with three points (run 20261219T210147Z-none) |
| dfxtp_4 | rising_edge | kit points 1, 4, 7 | kit points 1, 4, 7 | |
| sdfxtp_2, edfxtp_1 | rising_edge | kit points 1, 4, 5, 6, 7 | kit points 1, 4, 7 | signoff's between-points run at 811 ps missed by 10.8 % on both (libraries of run 20261219T234222Z-e428bcdaaf4c) |
| dlxtp_1 | rising_edge (GATE to Q), combinational (D to Q) | kit points 1, 4, 5, 6, 7 | kit points 1, 4, 7 | missed by 7.8 % and 7.7 % at 811 ps (same libraries) |
| dlclkp_1 | combinational (CLK to GCLK) | kit points 1, 4, 5, 6, 7 | kit points 1, 4, 7 | missed by 16.6 % (cell_rise) and 12.6 % (cell_fall) at 811 ps (same libraries) |
| all six | setup and hold, rising or falling | 0.01, 0.5, 1.5 ns | 0.01, 0.5, 1.5 ns | |

Refinement of the delay grids at tt took two rounds at each config, with every constraint table
kept as it stood:

| config | run judged | delay grids it ran on | what refine did to delay grids |
| --- | --- | --- | --- |
| tt-nominal-plain | 20261222T232036Z-254c8942f107 | start | round 1, 6 of 8 arcs; worst miss dfxtp_4 CLK to Q 32.85 ps at 0.651 ns and 5.15 fF, dfrtp_1 RESET_B to Q 23.50 ps at 1.5 ns and 24.8 fF |
| tt-nominal | 20261222T232037Z-254c8942f107 | start | round 1, all 8 arcs; worst miss dfxtp_4 CLK to Q 50.42 ps at 0.651 ns and 53.1 fF, edfxtp_1 CLK to Q 41.98 ps at 0.01 ns and 39.8 fF |
| both | 20261222T232614Z-380ff3678401 | round 1 | round 2, dfrtp_1 RESET_B to Q gains one load at each config (1.72 and 1.51 ps of 2 ps scaled) |
| both | 20261222T232940Z-27d1beb4f029 | round 2 | nothing: every delay and slew point within 0.75 of its bound |

The delay grids (index_1 by index_2, slews by loads; the unseen points of the arc; the worst table
of the arc, its error and its share of max(5 %, 2 ps), run 20261222T232940Z-27d1beb4f029). The runs
that wrote the libraries in lib/ took every delay point of these grids from the cache and give the
same values, and edfxtp_1 is not written for its constraint tables:

| cell | arc | tt-nominal-plain | worst | tt-nominal | worst |
| --- | --- | --- | --- | --- | --- |
| dfxtp_4 | CLK to Q | 7x7, 120 | cell_fall +7.18 ps (+2.1 %), 0.41 | 5x7, 108 | fall_transition -0.70 ps (-2.6 %), 0.35 |
| dfrtp_1 | CLK to Q | 10x5, 159 | fall_transition -4.20 ps (-3.6 %), 0.72 | 7x5, 108 | fall_transition -7.12 ps (-3.7 %), 0.75 |
| dfrtp_1 | RESET_B to Q | 7x8, 139 | fall_transition +1.54 ps (+2.9 %), 0.59 | 7x8, 139 | fall_transition -1.40 ps (-3.4 %), 0.69 |
| sdfxtp_2 | CLK to Q | 5x3, 84 | fall_transition -3.03 ps (-3.6 %), 0.71 | 10x5, 159 | rise_transition -1.46 ps (-3.7 %), 0.73 |
| edfxtp_1 | CLK to Q | 10x7, 177 | fall_transition +1.31 ps (+1.9 %), 0.38 | 10x7, 177 | fall_transition +2.91 ps (+2.1 %), 0.41 |
| dlxtp_1 | GATE to Q | 5x3, 84 | cell_fall +5.95 ps (+3.3 %), 0.67 | 8x5, 147 | fall_transition -3.26 ps (-3.0 %), 0.60 |
| dlxtp_1 | D to Q | 5x5, 96 | fall_transition -2.09 ps (-2.0 %), 0.40 | 9x5, 142 | fall_transition -3.13 ps (-2.9 %), 0.57 |
| dlclkp_1 | CLK to GCLK | 8x7, 165 | fall_transition +0.75 ps (+1.7 %), 0.35 | 7x7, 146 | fall_transition -1.01 ps (-4.1 %), 0.50 |

The error here is the direct run less the table, as in the unseen reports. tt-gear takes
tt-nominal's delay grids (`etalon-drift grids --config tt-gear --from tt-nominal`), so that diff
compares like points. A config of another corner does not map delay grids: each corner refines its
own.

## Unseen points and refinement

Every full run also simulates each constraint table at points it does not hold, with the same
decks and bisection, and compares the result with the written table read as OpenSTA reads it
(bilinear inside the grid, linear from the edge interval outside it). The points lie off the grid
one axis at a time, in the middle of every interval of both axes along the first and last row and
column, and at the geometric middle of every grid cell, off both axes at once. A 3x3 grid gets
twelve. The geometric middle is taken because the tables bend most toward the fast end of each
axis, where an arithmetic middle would see less of the bend. For SCE and DE each point runs at both
stored levels and the larger value is compared, as it is written.

Where the two stored levels cross inside a grid cell, the cell's middle can lie far from the crease
and read little of its error (a crease that clips a corner). Every such cell of an SCE or DE table
therefore holds one more point, its crease point. The two levels are taken bilinear over the cell
from their values at its corners, and the crease point is where the table of the larger level
stands furthest from the larger of the two, searched on the crease at 32 places an axis and kept
to four significant figures. A point that rounds onto the middle is not added. `refine` places the
crease points from the run's own levels into the grids file (`crease_points`), and a run takes them
from there. A table whose run lacks a crease point that its own levels give fails the gate, so a
library is only written once its crease points were run on the grid they belong to.

Each delay arc runs in a second deck at the points its grid does not hold: on each axis the kit's
index values that it lacks inside its range and the geometric middle of each of its intervals,
crossed with each other and with the grid's own values (72 points on a 3x3 grid with the kit's
seven values). Its initialising cycle runs at the grid's fastest slew, as in the grid's own deck.
Each delay and slew table holds when every point lies within max(5 %, 2 ps) of the direct run,
the bound of delays and slews at points a table never held.

tests/test_cell_interiors.py runs thirteen constraint points inside grid cells of the committed
libraries, the eight of issue 44 and five that missed by 2.0 to 2.2 ps, against 2 ps, in decks of
its own. On the libraries of runs 20261223T054358Z-dad223da92b6 and 20261223T055634Z-6b2cf4b2f9ca
the nine points on written cells (dfxtp_4, dfrtp_1, two of dlxtp_1 and five of sdfxtp_2) hold. The
other four lie on edfxtp_1, which no tt library holds, so they stand on its pending rows.

tests/test_delay_between_points.py runs the delay points again, in decks of its own, on every delay
and slew table of both committed tt libraries and on the grids that the grids files give, and
judges the committed tables against max(5 %, 2 ps).

A constraint table holds when every point lies within 2 ps of the written table. A cell with any
table that misses, constraint or delay, is left out of its Liberty by `etalon-drift liberty`, which prints the worst miss, and
stands in signoff/pending as `seq-KIND:liberty:CELL/CORNER/present` with that miss.
`etalon-drift unseen` writes the verdicts and each table's worst point to reports/unseen-CONFIG.md,
and tests/test_pending.py requires the rows, the libraries and the report to agree. A table
without all its direct runs stops `liberty` with exit 2. The written value of both the grid point and
the direct run is the root of a line between two points 1 ps apart, so its error is the transient's
ripple over the quantity's slope (up to about 0.35 ps, see Search), where the midpoint of a 1 ps
bisection added up to 0.5 ps.

`etalon-drift refine` makes one round from a config's latest run. Every interval whose unseen
points miss by more than 1.5 ps is split. The 1.5 ps target is the 2 ps bound less the written
values' precision, and the gate itself stays at 2 ps, so that a table which passes keeps room for a
change of options that moves it by a fraction of a picosecond. A point off one axis asks its
interval for ceil(sqrt(e / 1.5 ps)) parts, because the error of a straight line falls with the
square of its width. A kit index value inside the interval is added first.

A point inside a grid cell misses by about the sum of the straight-line errors along its two axes,
and the edge rows and columns measure each of them in every interval. Its miss is shared between
the axes by the edge points' misses in its two intervals, each read between the first and last
grid line of the other axis by the point's place. With its intervals cut into p1 and p2 parts the
cell is taken to miss by e1 / p1² + e2 / p2². One part at a time then goes to the interval whose
extra part most lowers the excess over 1.5 ps summed over every missing cell, so that a row of
cells that misses along one axis takes one split of the interval it shares. On extracted dfxtp_4 D
setup fall the cells of the first D interval miss by up to 2.6 ps across every clock interval
(run 20261222T211215Z-4921f1022ab5, arithmetic middles), and the edge points give about half of
each miss to each axis. The table's own second differences gave four fifths to the clock axis,
because the D bend inside the first interval does not show at the grid points, so they are not
used. A delay arc's one grid is refined from the
points of its four tables: each point's error is read as a share of its own bound, max(5 %, 2 ps),
and scaled to 2 ps, so that the same target (three quarters of the bound) and the same rule of
parts apply, and the worst of the four tables at each point decides.

The parts are not equal. Each interval's curvature is taken as 8 e / h² from its largest miss off
that axis (width h), and the curvature at the ends of a missing interval is read log-linearly
through the centres of the intervals beside it. The parts then share the interval's error as they
would for a curvature that changes geometrically between the two ends, so their widths go as the
curvature to the power -1/2 and are shortest toward the end that bends most. The ratio of the two
end curvatures is held within 1/16 to 16, a miss below 0.1 ps counts as 0.1 ps, and an interval
whose edge rows hold (only points inside cells miss) is cut evenly. New index values keep four
significant figures.

SCE and DE are written as the larger of two stored levels, and where the two cross inside an
interval the table has a crease, whose error under a straight line falls only with the first power
of the interval's width. Before an interval of such a table is split by its miss, refine reads the
two levels' own values at the interval's ends on the grid line of the missing point (a point inside
a grid cell reads the line through itself, each level taken linearly between the grid lines either side),
and where their difference changes sign it cuts the interval at the crossing of the straight line
through the two differences. A point off one axis in such an interval asks for nothing more, since
the cut gives its line a node on the crease.

A missing point inside a cell whose two levels differ in sign at its corners is a crease cell. Its
parts are chosen on a model of the cell, each level bilinear from its corners. Each part of the
cell is judged at its geometric middle and on its crease, the rest of the point's measured miss
(the miss less the crease's own error at the point) is taken to fall with the square of the
narrower part, and one part at a time goes to the axis that lowers the worst part most, until every
part lies within 1.5 ps. A crossing cut of the same round stays in place, so a crease that runs along
a grid line needs nothing more, while a diagonal one needs parts on both axes. A creased interval is
cut at its crossing first and then evenly on each side, so that no part is wider than its share.
Every other missing point inside a cell takes the joint parts above.

An axis takes at most 12 values that refine added at the corner. The kit's own index values and
the crossing cuts, which the grids file lists under `creases_1` and `creases_2`, stand outside the
cap, and the parts beside a crossing count against it. A table that would pass the cap keeps its
whole grid, crossing cuts too, and refine prints it with its cell's pending row when it also misses
the 2 ps gate. Its crease points are still placed on the grid it keeps. Splitting every missing interval in
one round gives the grid that splitting the worst interval round by round would reach, because the
error inside one interval of an edge row does not depend on points added in another. The kit's
constraint index at tt holds only the three values that every table starts from, so every point
added at tt is our own. Points are cached one by one under keys that name no row, so a round reruns
only the points that it adds (tests/test_point_cache.py).

## Grids placed by the measured error

Every constraint table of the six cells started again from the kit's 3x3 grid at both tt configs,
dfrtp_1 and dlclkp_1 included, and `refine` ran until it changed nothing. Every unseen point then
lies within 1.5 ps of the written table, except in three tables at tt-nominal that reached the
12-point cap (below). Each run in the table was judged on the grids of the round named, and its
unseen points placed the next round:

| config | run judged | grids it ran on | tables | points a table, mean | largest | what refine did |
| --- | --- | --- | --- | --- | --- | --- |
| tt-nominal-plain | 20261220T232855Z-9e130575f403 | kit 3x3, four cells | 28 | 9 | 9 | round 1 of the four cells |
| tt-nominal-plain | 20261221T031152Z-ece8c2f43224 | kit 3x3, dfrtp_1 and dlclkp_1 | 8 | 9 | 9 | round 1 of the two |
| tt-nominal-plain | 20261221T031516Z-ce608cc24c78 | round 1 | 36 | 55.8 | 80 | round 2, 35 tables |
| tt-nominal-plain | 20261221T035957Z-029bad29258a | round 2 | 36 | 79.2 | 110 | round 3, 8 tables |
| tt-nominal-plain | 20261221T041943Z-41cf1eed8be4 | round 3 | 36 | 81.9 | 121 | nothing: every table holds 1.5 ps |
| tt-nominal | 20261220T232855Z-9e130575f403 | kit 3x3, four cells | 28 | 9 | 9 | round 1 of the four cells |
| tt-nominal | 20261221T031151Z-ece8c2f43224 | kit 3x3, dfrtp_1 and dlclkp_1 | 8 | 9 | 9 | round 1 of the two |
| tt-nominal | 20261221T041302Z-153fe9907454 | round 1 | 36 | 59.9 | 81 | round 2, 36 tables |
| tt-nominal | 20261221T041943Z-41cf1eed8be4 | round 2 | 36 | 83.6 | 132 | round 3, 3 tables; 2 tables of edfxtp_1 at the cap |
| tt-nominal | 20261221T044232Z-3595e27257c1 | round 3 | 36 | 86.1 | 144 | nothing, but 3 tables at the cap (G7) |
| tt-nominal-plain | 20261222T200226Z-a290faee3304 | round 3 | 36 | 82.9 | 121 | round 4 from a point inside every grid cell, 13 tables, crease cuts on all eight SCE and DE tables |
| tt-nominal-plain | 20261222T235225Z-a2ba70aeabe7 | round 4 | 36 | 110.8 | 323 | round 5 from the middle of every grid cell, 18 tables; 12 tables missed 2 ps |
| tt-nominal | 20261222T235225Z-a2ba70aeabe7 | round 3 | 36 | 88.1 | 156 | round 4 from the middle of every grid cell, 26 tables; 15 tables missed 2 ps |
| tt-nominal | 20261223T002853Z-cfd3667d9279 | round 4 | 36 | 119.8 | 380 | round 5 by the crease cells' parts, without their crease points, 10 tables; 7 SCE and DE tables miss 2 ps, and edfxtp_1 is not refined further |
| tt-nominal | 20261223T042054Z-6898ebab773a | round 5 | 36 | 144.8 | 528 | round 6 of three SCE tables of sdfxtp_2, with the crease points of their new grids; three DE tables of edfxtp_1 pass their cap |
| tt-nominal | 20261223T050907Z-ffb632539587 | round 6 | 36 | 149.2 | 576 | round 7, three SCE tables, which missed by up to 2.28 ps at their crease points |
| tt-nominal | 20261223T051856Z-f6229da4f876 | round 7 | 36 | 178.0 | 1050 | crease points from the run's own levels, on the same grids |
| tt-nominal | 20261223T055634Z-6b2cf4b2f9ca | round 7 with its crease points | 36 | 178.0 | 1050 | nothing but edfxtp_1, whose DE tables pass their cap |
| tt-nominal-plain | 20261223T015558Z-b0b13d7aeeb7 | round 5, edfxtp_1 DE hold rise at round 4 | 36 | 152.5 | 506 | round 6 with the crease points, every cell but edfxtp_1 |
| tt-nominal-plain | 20261223T050908Z-ffb632539587 | round 6 | 36 | 160.4 | 506 | round 7, four SCE tables of sdfxtp_2 (2.9 ps at a crease point of SCE setup fall) and its D hold fall |
| tt-nominal-plain | 20261223T051603Z-e51b82289566 | round 7 | 36 | 182.4 | 725 | crease points from the run's own levels, on the same grids |
| tt-nominal-plain | 20261223T054358Z-dad223da92b6 | round 7 with its crease points | 36 | 182.4 | 725 | nothing but two tables at their cap within 2 ps (dfxtp_4 D hold fall 1.65 ps, sdfxtp_2 SCD hold fall 2.00 ps) |

The runs from 20261222T235225Z-a2ba70aeabe7 on put the geometric middle of every grid cell among
the unseen points, and refine placed the parts of both axes together. The grids of run
20261223T042054Z-6898ebab773a of tt-nominal on gave crease cells their parts from the model of the
two levels, and from runs 20261223T050907Z-ffb632539587 (tt-nominal) and
20261223T050908Z-ffb632539587 (tt-nominal-plain) on, the SCE tables of sdfxtp_2 also hold their
crease points (Unseen points and refinement). The tables of edfxtp_1 hold none. The crease points found what the
middles had not: plain sdfxtp_2 SCE setup fall held 1.49 ps at every middle and missed by 2.92 ps
at its crease point 1.031, 0.6292 ns, and the extracted SCE setup tables missed by 2.23 and
2.28 ps at theirs. One more round of parts and one of crease points alone then brought every SCE
table within 1.5 ps at both configs. The written libraries come from run 20261223T054358Z-dad223da92b6 (tt-nominal-plain) and
20261223T055634Z-6b2cf4b2f9ca (tt-nominal), at which refine changes nothing but edfxtp_1 and two
tables at their cap that hold the gate (plain dfxtp_4 D hold fall at 1.65 ps and sdfxtp_2 SCD hold
fall at 2.00 ps). sdfxtp_2 is written at both configs, on SCE grids of 23x25 to 25x29 values
(plain) and 25x26 to 30x35 (extracted).

edfxtp_1 is left out of both tt libraries and stands in signoff/pending with its miss, and its
grids are those of runs 20261223T015558Z-b0b13d7aeeb7 and 20261223T002853Z-cfd3667d9279.
At tt-nominal three of its DE tables pass their cap (DE hold rise 4.11 ps off, 17x18 values). At
tt-nominal-plain its refined DE hold rise grid holds the cell middle 1.024, 0.06383 ns, where
ngspice 45 aborts at side state 1 with a step of 3.75e-24 s at 3.624 ns, in the point and in its
retry 1 ps later alike, so refine was not applied to the cell there (DE setup rise 2.91 ps off).

Run 20261220T232855Z-9e130575f403 ran with whole-step stop times, and every later run with stop
times half a step past them (M11 in the design review). At the grid points that it shares with
the next run of each config, the written values are equal at tt-nominal-plain (405 values) and
differ by at most 0.40 ps at tt-nominal (dfxtp_4 D hold fall at 0.01, 1.5 ns). The plain and
extracted runs of 20261221T041943Z share an id because both started in the same second from the
same commit, and their results lie in separate folders. grids/CONFIG.toml lists every table's
index values with these runs. The libraries of these grids came from run
20261221T044930Z-3274299a1e90 of tt-nominal-plain from an empty cache and run
20261221T044232Z-3595e27257c1 of tt-nominal.

Round 1 cut the first clock interval (0.01 to 0.5 ns) into four parts for misses of 13 to 27 ps,
at about 0.1, 0.2 and 0.33 ns. The grading from two intervals cannot see that most of the bend
lies below 0.07 ns, so round 2 found the largest misses, 2 to 4.3 ps, at 0.05 to 0.08 ns and added
one point there in nearly every table, and the last clock interval (1.0 to 1.5 ns) gained one as
well. Each index value added on one axis adds a whole row or column, so the tables reached 82
points on average at tt-nominal-plain, against the plan's aim of at most 60 (signoff/pending). The
grids of dfrtp_1 and dlclkp_1 came down from 90.0 points a table on average under the halving rule
(run 20261220T232855Z-9e130575f403) to 76.8 and 71.8 at tt-nominal-plain, and from 88.6 to 83.0
and 78.2 at tt-nominal. By cell at tt-nominal-plain:

| cell | tables | points a table, mean | largest |
| --- | --- | --- | --- |
| dfxtp_4 | 4 | 74.2 | 90 |
| dfrtp_1 | 4 | 76.8 | 100 |
| sdfxtp_2 | 12 | 84.3 | 110 |
| edfxtp_1 | 8 | 95.5 | 121 |
| dlxtp_1 | 4 | 70.0 | 81 |
| dlclkp_1 | 4 | 71.8 | 81 |
The refined tables at tt-nominal the same way (run 20261221T044232Z-3595e27257c1):

| cell | tables | points a table, mean | largest |
| --- | --- | --- | --- |
| dfxtp_4 | 4 | 80.8 | 81 |
| dfrtp_1 | 4 | 83.0 | 90 |
| sdfxtp_2 | 12 | 83.5 | 144 |
| edfxtp_1 | 8 | 103.1 | 144 |
| dlxtp_1 | 4 | 75.8 | 88 |
| dlclkp_1 | 4 | 78.2 | 81 |

The worst unseen point of each cell on the placed grids, direct run less the written table, in the
runs 20261221T044930Z-3274299a1e90 (tt-nominal-plain, from an empty cache) and 20261221T044232Z-3595e27257c1
(tt-nominal):

| cell | config | unseen points | worst (ps) | table | at (ns) |
| --- | --- | --- | --- | --- | --- |
| dfxtp_4 | tt-nominal-plain | 126 | +1.49 | D setup_rising rise | 0.01, 1.254 |
| dfrtp_1 | tt-nominal-plain | 128 | +1.49 | D setup_rising fall | 0.01, 0.4087 |
| sdfxtp_2 | tt-nominal-plain | 404 | +1.50 | SCE hold_rising fall | 0.0382, 1.5 |
| edfxtp_1 | tt-nominal-plain | 288 | +1.49 | D hold_rising rise | 0.03398, 0.01 |
| dlxtp_1 | tt-nominal-plain | 122 | +1.50 | D hold_falling fall | 0.1601, 1.5 |
| dlclkp_1 | tt-nominal-plain | 124 | +1.45 | GATE hold_rising fall | 0.076, 1.5 |
| dfxtp_4 | tt-nominal | 132 | +1.47 | D setup_rising rise | 1.5, 0.05965 |
| dfrtp_1 | tt-nominal | 134 | -1.38 | D setup_rising rise | 1.25, 1.5 |
| sdfxtp_2 | tt-nominal | 400 | -1.51 | SCE setup_rising rise | 0.01, 1.078 |
| edfxtp_1 | tt-nominal | 300 | -2.38 | DE hold_rising fall | 1.5, 1.196 |
| dlxtp_1 | tt-nominal | 128 | -1.50 | D hold_falling fall | 0.01, 1.262 |
| dlclkp_1 | tt-nominal | 130 | -1.47 | GATE hold_rising rise | 0.01, 1.272 |

All six cells are written at tt-nominal-plain. At tt-nominal three tables reached the 12-point cap
on their data axis: sdfxtp_2 SCE setup rise and edfxtp_1 DE setup fall hold the 2 ps gate at 1.51
and 1.71 ps, and edfxtp_1 DE hold fall misses it by 2.38 ps at CLK 1.5 ns, where the table bends
near 1.2 ns of data transition (G7 in the design review). edfxtp_1 is therefore left out of
tt-nominal and stands in signoff/pending with that miss; the other five cells are written.

## One value a point and the crease rule

The second criterion moved to the 1 ps lattice at commit b93aeda (see Search), so every point ran
again. Both tt configs ran from an empty cache, were refined once more, and ran the new points
through the cache until refine changed nothing:

| config | run judged | grids it ran on | tables | points a table, mean | largest | what refine did |
| --- | --- | --- | --- | --- | --- | --- |
| tt-nominal-plain | 20261221T073127Z-b93aeda44d31-dirty | round 3 | 36 | 81.9 | 121 | round 4, a point in 4 tables past 1.5 ps |
| tt-nominal-plain | 20261221T081954Z-80add9c80ff3-dirty | round 4 | 36 | 82.9 | 121 | nothing |
| tt-nominal-plain | 20261221T084032Z-aacedf93bebb, empty cache | round 4 | 36 | 82.9 | 121 | nothing |
| tt-nominal | 20261221T073300Z-4ee81c1ce2cd | round 3 | 36 | 86.1 | 144 | round 4, crease cuts in 3 tables, a point in 2 |
| tt-nominal | 20261221T083014Z-aacedf93bebb | round 4 | 36 | 88.1 | 156 | nothing |

The runs marked dirty ran with uncommitted changes to files that `run` does not read (the refine
code of commit 00b0f01 and this note), so their decks are those of the commits named. Round 4 at tt-nominal cut edfxtp_1 DE hold
fall at the crossing of its two levels at 1.187 ns of data transition, which made 13 values on that
axis, 12 of them counted against the cap. edfxtp_1 DE setup fall gained crease cuts at 0.4706 and
0.779 ns of clock and 0.7376 ns of data, and sdfxtp_2 SCE setup rise one at 1.101 ns. The three
tables that sat at the cap (G7) then held 1.5 ps, and edfxtp_1 is written at tt-nominal again.

| cell | tt-nominal-plain tables | points a table, mean | largest | tt-nominal tables | points a table, mean | largest |
| --- | --- | --- | --- | --- | --- | --- |
| dfxtp_4 | 4 | 76.8 | 100 | 4 | 80.8 | 81 |
| dfrtp_1 | 4 | 76.8 | 100 | 4 | 83.0 | 90 |
| sdfxtp_2 | 12 | 85.8 | 110 | 12 | 85.2 | 156 |
| edfxtp_1 | 8 | 95.5 | 121 | 8 | 108.6 | 144 |
| dlxtp_1 | 4 | 70.0 | 81 | 4 | 75.8 | 88 |
| dlclkp_1 | 4 | 74.2 | 81 | 4 | 80.8 | 90 |

The worst unseen point of each cell, direct run less the written table, in runs
20261221T084032Z-aacedf93bebb (tt-nominal-plain, from an empty cache) and
20261221T083014Z-aacedf93bebb (tt-nominal):

| cell | config | unseen points | worst (ps) | table | at (ns) |
| --- | --- | --- | --- | --- | --- |
| dfxtp_4 | tt-nominal-plain | 128 | -1.44 | D hold_rising fall | 0.01, 0.404 |
| dfrtp_1 | tt-nominal-plain | 128 | +1.49 | D setup_rising fall | 0.01, 0.4087 |
| sdfxtp_2 | tt-nominal-plain | 408 | -1.49 | SCD hold_rising rise | 0.01, 1.272 |
| edfxtp_1 | tt-nominal-plain | 288 | +1.42 | D hold_rising rise | 0.03398, 0.01 |
| dlxtp_1 | tt-nominal-plain | 122 | +1.50 | D hold_falling fall | 0.1601, 1.5 |
| dlclkp_1 | tt-nominal-plain | 126 | -1.46 | GATE setup_rising fall | 0.07622, 1.5 |
| dfxtp_4 | tt-nominal | 132 | +1.48 | D setup_rising rise | 1.5, 0.05965 |
| dfrtp_1 | tt-nominal | 134 | -1.38 | D setup_rising rise | 1.25, 1.5 |
| sdfxtp_2 | tt-nominal | 404 | -1.50 | SCD hold_rising rise | 0.01, 1.29 |
| edfxtp_1 | tt-nominal | 308 | +1.48 | D hold_rising fall | 1.265, 1.5 |
| dlxtp_1 | tt-nominal | 128 | -1.50 | D hold_falling fall | 0.01, 1.262 |
| dlclkp_1 | tt-nominal | 132 | -1.47 | GATE hold_rising rise | 0.01, 1.272 |

The libraries of tt-nominal-plain come from run 20261221T084032Z-aacedf93bebb and those of
tt-nominal from run 20261221T083014Z-aacedf93bebb. Run 20261221T081954Z-80add9c80ff3-dirty took
most of its points from the cache of the run before it and started the points of round 4 from
their cached neighbours, and run 20261221T084032Z-aacedf93bebb took every point afresh. All 3,398
written values of the two (2,984 of them setup and hold) are equal to the last digit. The two cut
their tables into the same units, so outside the four tables of round 4 their searches took the
same path. Run 20261221T095450Z-0d81d7657304-dirty therefore ran with the cache entries of 1,894
grid points of run 20261221T084032Z-aacedf93bebb removed at random (seed 2412). 1,179 of those
points started from their cached neighbours where the run from an empty cache had started them from
the row (1,102) or the column (77), and every written value is again equal to the last digit. A run
into a build folder of its own (20261221T090201Z-b7e8a4184880, no earlier run to read and five
jobs) also gave the same values, but with one unit a table its searches differed only at the 44
points that had read the earlier run.

## Unseen-point figures

On the kit's 3x3 grids every constraint table of every cell misses, at both tt configs. The worst
point of each cell, direct run less the written table:

| cell | tt-nominal-plain (ps) | at (ns) | tt-nominal (ps) | at (ns) |
| --- | --- | --- | --- | --- |
| dfxtp_4 | -20.0, D setup_rising rise | 0.255, 1.5 | -24.8, D setup_rising rise | 0.255, 1.5 |
| dfrtp_1 | -22.6, D setup_rising rise | 0.255, 1.5 | -23.9, D setup_rising rise | 0.255, 1.5 |
| sdfxtp_2 | -20.9, D setup_rising rise | 0.255, 1.5 | -27.0, SCE setup_rising fall | 0.255, 0.01 |
| edfxtp_1 | -25.6, DE hold_rising rise | 0.01, 1.0 | -27.2, DE hold_rising fall | 1.5, 1.0 |
| dlxtp_1 | -19.5, D setup_falling rise | 0.255, 0.01 | -20.3, D setup_falling rise | 0.255, 0.01 |
| dlclkp_1 | -25.4, GATE setup_rising rise | 0.255, 1.5 | -27.5, GATE setup_rising rise | 0.255, 0.01 |

The runs are 20261220T012343Z-eede434c9829 (tt-nominal-plain) and 20261220T013854Z-eede434c9829
(tt-nominal), whose grid decks came from the cache of the runs behind the figures below. Every
table misses by 11 to 28 ps, most in the first interval of the related-pin axis, where setup and
hold bend between 0.01 and 0.5 ns. At each cell's worst point the direct run lies below the table,
so the straight line between grid points is pessimistic there.

Under the halving rule that came before, refinement ran three rounds on dfrtp_1 and dlclkp_1 at
each config. Those grids were replaced as the section above describes. They were, with the runs
whose unseen points showed the need:

| run | config | grids |
| --- | --- | --- |
| A 20261220T012343Z-eede434c9829 | tt-nominal-plain | kit 3x3 |
| B 20261220T014018Z-605efbfdfac7 | tt-nominal-plain | after round 1 |
| C 20261220T023313Z-1db9dbabb93d | tt-nominal-plain | after round 2 |
| D 20261220T013854Z-eede434c9829 | tt-nominal | kit 3x3 |
| E 20261220T020820Z-d58a69d7a042 | tt-nominal | after round 1 |
| F 20261220T024832Z-d6718536cf4f | tt-nominal | after round 2 |
| G 20261220T174225Z-c4995a02248b | tt-nominal | lattice search, round-3 grids |

| cell | table | config | index_1, related transition (ns) | index_2, constrained transition (ns) | runs |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | D setup_rising rise | tt-nominal-plain | 0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | A, B, C |
| dfrtp_1 | D setup_rising fall | tt-nominal-plain | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | A, B |
| dfrtp_1 | D hold_rising rise | tt-nominal-plain | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | A, B |
| dfrtp_1 | D hold_rising fall | tt-nominal-plain | 0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | A, B, C |
| dlclkp_1 | GATE setup_rising rise | tt-nominal-plain | 0.01, 0.07125, 0.1325, 0.1938, 0.255, 0.3163, 0.3775, 0.4387, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | A |
| dlclkp_1 | GATE setup_rising fall | tt-nominal-plain | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | A, B |
| dlclkp_1 | GATE hold_rising rise | tt-nominal-plain | 0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | A, B, C |
| dlclkp_1 | GATE hold_rising fall | tt-nominal-plain | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | A |
| dfrtp_1 | D setup_rising rise | tt-nominal | 0.01, 0.07125, 0.1325, 0.1938, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | D, E |
| dfrtp_1 | D setup_rising fall | tt-nominal | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | D, E |
| dfrtp_1 | D hold_rising rise | tt-nominal | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | D, E |
| dfrtp_1 | D hold_rising fall | tt-nominal | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | D, E |
| dlclkp_1 | GATE setup_rising rise | tt-nominal | 0.01, 0.07125, 0.1325, 0.1938, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | D, E, G |
| dlclkp_1 | GATE setup_rising fall | tt-nominal | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5 | D, E |
| dlclkp_1 | GATE hold_rising rise | tt-nominal | 0.01, 0.04062, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | D, E, F |
| dlclkp_1 | GATE hold_rising fall | tt-nominal | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5 | D, E |

The first round at tt-nominal-plain ran before an interval was limited to two halvings a round, so
dlclkp_1 GATE setup rise took three in the first interval of index_1 (run A, 25.4 ps). Run again
from run A, `refine` would now give it three points fewer there. Its unseen points hold either way.

The refined tables held at every unseen point in runs 20261220T031333Z-642aeb11636a and
20261220T032744Z-912b5152b7ba, at most +1.94 ps (dfrtp_1 D setup fall, plain) and +2.00 ps (1.998,
dfrtp_1 D setup rise, extracted). At the kit's nine grid points the refined tables differed from the
3x3 ones by at most 0.75 ps at either config, within that bisection's resolution.

With the lattice search (runs 20261220T184605Z-fda7668682e8), the worst point of each cell:

| cell | config | unseen points | worst (ps) | table | at (ns) |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | tt-nominal-plain | 142 | -1.70 | D setup_rising rise | 0.1938, 1.5 |
| dlclkp_1 | tt-nominal-plain | 138 | -1.81 | GATE setup_rising rise | 0.75, 1.5 |
| dfrtp_1 | tt-nominal | 140 | +1.93 | D setup_rising fall | 0.01, 0.625 |
| dlclkp_1 | tt-nominal | 138 | -1.50 | GATE hold_rising rise | 1.5, 0.07125 |
| dfxtp_4 | tt-nominal-plain | 36 | -20.53 | D setup_rising rise | 0.255, 1.5 |
| sdfxtp_2 | tt-nominal-plain | 108 | -21.08 | D setup_rising rise | 0.255, 1.5 |
| edfxtp_1 | tt-nominal-plain | 72 | -25.05 | DE hold_rising rise | 0.01, 1 |
| dlxtp_1 | tt-nominal-plain | 36 | -19.29 | D setup_falling rise | 0.255, 0.01 |
| dfxtp_4 | tt-nominal | 36 | -24.66 | D setup_rising rise | 0.255, 1.5 |
| sdfxtp_2 | tt-nominal | 108 | -27.22 | SCE setup_rising fall | 0.255, 0.01 |
| edfxtp_1 | tt-nominal | 72 | -26.55 | DE hold_rising fall | 1.5, 1 |
| dlxtp_1 | tt-nominal | 36 | -20.88 | D setup_falling rise | 0.255, 0.01 |

dlclkp_1 GATE setup rise at tt-nominal missed first, by -2.16 ps at 0.1938, 0.01 ns in run
20261220T174225Z-c4995a02248b, after that table had moved up (see the cost of a constraint point
below). One round of `refine` added 0.1938 ns to its clock axis, and the run above holds. The other
four cells are still on the kit's 3x3 grids, so they are left out of both tt libraries and stand in
signoff/pending with the misses of the table above.

With the point-timed search (runs 20261220T232855Z-9e130575f403, whose dfrtp_1 and dlclkp_1 points
came from the cache of runs 20261220T231342Z-a7b6af48a9fb), the worst point of each cell:

| cell | config | unseen points | worst (ps) | table | at (ns) |
| --- | --- | --- | --- | --- | --- |
| dfrtp_1 | tt-nominal-plain | 142 | -1.70 | D setup_rising rise | 0.1938, 1.5 |
| dlclkp_1 | tt-nominal-plain | 138 | -1.81 | GATE setup_rising rise | 0.75, 1.5 |
| dfrtp_1 | tt-nominal | 140 | +1.90 | D setup_rising fall | 0.01, 0.625 |
| dlclkp_1 | tt-nominal | 138 | -1.50 | GATE hold_rising rise | 1.5, 0.07125 |
| dfxtp_4 | tt-nominal-plain | 36 | -20.51 | D setup_rising rise | 0.255, 1.5 |
| sdfxtp_2 | tt-nominal-plain | 108 | -21.15 | D setup_rising rise | 0.255, 1.5 |
| edfxtp_1 | tt-nominal-plain | 72 | -25.30 | DE hold_rising rise | 0.01, 1 |
| dlxtp_1 | tt-nominal-plain | 36 | -19.25 | D setup_falling rise | 0.255, 0.01 |
| dfxtp_4 | tt-nominal | 36 | -24.69 | D setup_rising rise | 0.255, 1.5 |
| sdfxtp_2 | tt-nominal | 108 | -27.22 | SCE setup_rising fall | 0.255, 0.01 |
| edfxtp_1 | tt-nominal | 72 | -26.34 | DE hold_rising fall | 1.5, 1 |
| dlxtp_1 | tt-nominal | 36 | -20.93 | D setup_falling rise | 0.255, 0.01 |

The four cells on the kit's 3x3 grids ran with the settling rule but were not in the runs that the
multiple comes from. Their largest settling over the relaxed delay in any judged step was 2.75
(sdfxtp_2 SCE hold fall at tt-nominal), below the 7.27 of those runs, and no step of theirs reran
with the long window.

signoff on the committed libraries of dfrtp_1 and dlclkp_1 (runs 20261220T184605Z-fda7668682e8, in
the CI run of commit 39325e2 from a fresh clone) passes 39 of 39 arcs items at each config and both
faults. The median error of delays and slews against the kit's tt tables is 19.4 % for
tt-nominal-plain (limit 25 %) and 5.68 % for tt-nominal (limit 10 %), and the constraints are 25 % and
19 % from the kit's at the median, which signoff notes and does not judge. Both end OPEN, on the
corners not built yet and the four cells left out.

signoff on the libraries of the point-timed runs (the CI run of commit 261edd0 from a fresh clone,
whose sample of both cells at both configs rebuilt them to the last written digit) passes 39 of 39
arcs items at each config and both faults. The median error of delays and slews against the kit's
tt tables is 19.43 % for tt-nominal-plain (limit 25 %) and 5.68 % for tt-nominal (limit 10 %), and
the constraints are 26 % and 19 % from the kit's at the median, which signoff notes and does not
judge. Both end OPEN, on the corners not built yet and the four cells left out.

signoff on the libraries of the placed grids (the CI run of commit d9d8e5c from a fresh clone with
an empty HOME, whose sample of dfrtp_1 and dlclkp_1 at both configs passed `rebuilt` 2 of 2 at each)
passes 136 of 136 arcs items at tt-nominal-plain with both faults caught, and 99 of 99 at
tt-nominal. The median error of delays and slews against the kit's tt tables is 20.15 % for
tt-nominal-plain (limit 25 %) and 5.54 % for tt-nominal (limit 10 %), and the constraints are 25.9 %
and 11.7 % from the kit's at the median, which signoff notes and does not judge. Both end OPEN:
seq-plain on the corners not built yet, seq-extracted on those and on edfxtp_1.

With neighbour brackets a grid point takes 14.7 transients at tt-nominal-plain and 15.4 at
tt-nominal on average (544 and 522 points of runs B and E), where the first point of each row,
which starts from the wide bracket as every point would without them, takes 20.6 and 20.7 (68
and 72 points). Over a row of ten points this is a quarter fewer transients.

## Cost of a constraint point

Before the lattice search, pass-fail and the second criterion were each bisected to 1 ps and a row
started from its neighbour's result plus and minus 32 ps. A grid point took 14.7 transients at
tt-nominal-plain and 15.4 at tt-nominal (runs B and E above), and round 1 of dfrtp_1 and dlclkp_1
took 8958 s and 10312 s of CPU for eight tables with their unseen points, about 1120 s and 1290 s a
table.

The lattice search ran the six cells at both tt configs from an empty cache in runs
20261220T184605Z-fda7668682e8 (four jobs a config, the two side by side on 8 cores), dfrtp_1 and
dlclkp_1 on their committed grids and the other four on the kit's 3x3 grids. The first point of each
row of dfrtp_1 and dlclkp_1 was read off the earlier runs 20261220T174225Z-c4995a02248b, which had
no run before them and so started those points from the wide bracket. Those ran the root search of
commit c4995a0, before its bisection fallback (below). Transients a point, by how
its search started (points in parentheses):

| config | cell | wide bracket | table, grid | row line | table, unseen | all | largest |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt-nominal-plain | dfrtp_1, run 174225Z | 17.4 (39) | | 10.1 (330) | 8.1 (142) | 10.1 (511) | 22 |
| tt-nominal-plain | dlclkp_1, run 174225Z | 18.3 (39) | | 10.0 (312) | 8.4 (138) | 10.2 (489) | 25 |
| tt-nominal | dfrtp_1, run 174225Z | 17.2 (41) | | 10.7 (318) | 8.1 (140) | 10.5 (499) | 20 |
| tt-nominal | dlclkp_1, run 174225Z | 18.7 (40) | | 10.2 (301) | 8.1 (136) | 10.3 (477) | 30 |
| tt-nominal-plain | dfrtp_1 | | 7.6 (39) | 10.1 (330) | 8.1 (142) | 9.4 (511) | 19 |
| tt-nominal-plain | dlclkp_1 | | 7.7 (39) | 9.9 (312) | 8.4 (138) | 9.3 (489) | 21 |
| tt-nominal | dfrtp_1 | | 7.6 (41) | 10.7 (318) | 8.1 (140) | 9.7 (499) | 17 |
| tt-nominal | dlclkp_1 | | 7.6 (41) | 10.2 (309) | 8.1 (138) | 9.4 (488) | 18 |
| tt-nominal-plain | four cells, 3x3 | 17.4 (108) | | 19.1 (216) | 10.6 (324) | 14.5 (648) | 25 |
| tt-nominal | four cells, 3x3 | 17.8 (108) | | 19.5 (216) | 11.1 (324) | 15.0 (648) | 25 |

The target of 7 transients a point is missed. On the refined grids a point takes 9.3 to 9.7, and
one that starts from a table 7.6 to 8.4. The line through the row's two previous results misses the
next point by 4 to 10 ps where setup bends along a row (dfrtp_1 D setup rise at CLK 0.04062 ns is
21.5, 41.5, 56.5 and 76.5 ps at data transitions 0.01, 0.07125, 0.1325 and 0.255 ns, and the line
through the second and third puts the fourth at 86.5 ps), and the bracket of plus and minus 2 ps
then doubles two or three times. In that row, logged while the search was built and not kept as a
run, pass-fail took 4 to 9 transients at the row points and the second criterion 3 to 6. On the
kit's 3x3 grids the line is worse than no prediction. The second point of a row takes the first
point's result, which lies 44 to 221 ps away at a data transition of 0.5 ns, and a row point costs
19 to 20 transients, more than the 17 to 18 of the wide bracket.

CPU of a table with its unseen points, from the decks' own CPU time, against about 1120 s
(tt-nominal-plain) and 1290 s (tt-nominal) before:

| config | dfrtp_1, four tables | dlclkp_1, four tables | a table of the two, mean | run |
| --- | --- | --- | --- | --- |
| tt-nominal-plain | 876 to 1169 s | 592 to 837 s | 872 s | 20261220T174225Z-c4995a02248b |
| tt-nominal | 1050 to 1327 s | 620 to 863 s | 951 s | 20261220T174225Z-c4995a02248b |
| tt-nominal-plain | 729 to 1064 s | 533 to 763 s | 769 s | 20261220T184605Z-fda7668682e8 |
| tt-nominal | 781 to 1163 s | 574 to 814 s | 843 s | 20261220T184605Z-fda7668682e8 |

A transient takes 0.6 to 0.9 s of CPU with eight decks on eight cores, against the 0.25 s that the
next step aims for, so the plan's 250 s for a table of 130 points is missed about threefold.

Both searches end on a lattice, so a point's result does not depend on where its search started.
Runs 20261220T174225Z-c4995a02248b and 20261220T184605Z-fda7668682e8 of both tt configs started the
first points of dfrtp_1's and dlclkp_1's rows from the wide bracket and from the earlier table, and
the second also ran a changed root search (commit fda7668). Every grid and unseen value of both cells
came out the same to the last printed digit, except where dlclkp_1 GATE setup rise at tt-nominal
gained a row, whose other rows are the same too.

Against the committed libraries of runs 20261220T031333Z-642aeb11636a and
20261220T032744Z-912b5152b7ba, the written constraint values moved as follows (new less old, at the
grid points that both hold):

| config | cell | table | mean | range |
| --- | --- | --- | --- | --- |
| tt-nominal-plain | dfrtp_1 | D setup rise, setup fall, hold rise, hold fall | +0.01 to +0.04 ps | -0.58 to +0.63 ps |
| tt-nominal-plain | dlclkp_1 | GATE setup rise | +0.73 ps | +0.03 to +1.48 ps |
| tt-nominal-plain | dlclkp_1 | GATE setup fall, hold rise, hold fall | -0.03 to +0.04 ps | -0.49 to +0.56 ps |
| tt-nominal | dfrtp_1 | the four tables | -0.05 to +0.07 ps | -0.58 to +0.49 ps |
| tt-nominal | dlclkp_1 | GATE setup rise | +0.78 ps | +0.08 to +1.51 ps |
| tt-nominal | dlclkp_1 | GATE setup fall, hold rise, hold fall | -0.02 to +0.02 ps | -0.49 to +0.54 ps |

Up to 0.5 ps either way is the old midpoint of a 1 ps bisection. dlclkp_1 GATE setup rise moved up
because its relaxed delay depends on how far ahead of the clock GATE switched. At the middle grid
point (tt-nominal-plain), CLK to GCLK is 133.430, 133.523 and 133.657 ps with GATE 0.4, 1.0 and
3.0 ns plus both ramps ahead, and the written setup 164.572, 164.419 and 163.793 ps, in a probe not
kept as a run. The old search ran its relaxed transient at the deck's widest ramp, about 3 ns
ahead at a slow data edge, and the new one at the table's fastest data edge, 0.4 ns plus both
ramps ahead, as the plan gives the relaxed end.

### Point-timed transients

Each transient now places its own clock edge 1 ns after the initialising cycle plus its own lead,
ends a settling window after its ramps, and a table runs as a few units of whole rows. Runs of
dfrtp_1 and dlclkp_1 at both tt configs from empty caches, four jobs a config with the two side by
side on 8 cores:

| run | commit | window |
| --- | --- | --- |
| 20261220T184605Z-fda7668682e8 | fda7668 | lattice search, a deck a row, 4 ns (before) |
| 20261220T224346Z-07c50c525b41 | 07c50c5 | point-timed, 4 ns |
| 20261220T231342Z-a7b6af48a9fb | a7b6af4 | point-timed, 11 relaxed delays up to 4 ns (after) |

| config | cell | run | transients a point | CPU a transient | model loading | CPU a table, range | CPU for 130 points |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt-nominal-plain | dfrtp_1 | before | 9.37 | 0.77 s | 21 % | 729 to 1064 s | 932 s |
| tt-nominal-plain | dlclkp_1 | before | 9.27 | 0.55 s | 31 % | 533 to 763 s | 661 s |
| tt-nominal | dfrtp_1 | before | 9.70 | 0.82 s | 20 % | 781 to 1163 s | 1039 s |
| tt-nominal | dlclkp_1 | before | 9.37 | 0.60 s | 30 % | 574 to 814 s | 733 s |
| tt-nominal-plain | dfrtp_1 | 224346Z | 7.88 | 0.33 s | | 301 to 372 s | 337 s |
| tt-nominal-plain | dlclkp_1 | 224346Z | 8.26 | 0.24 s | | 216 to 259 s | 260 s |
| tt-nominal | dfrtp_1 | 224346Z | 7.86 | 0.35 s | | 296 to 391 s | 359 s |
| tt-nominal | dlclkp_1 | 224346Z | 8.19 | 0.26 s | | 222 to 292 s | 272 s |
| tt-nominal-plain | dfrtp_1 | after | 7.88 | 0.27 s | 3.5 % | 218 to 296 s | 272 s |
| tt-nominal-plain | dlclkp_1 | after | 8.26 | 0.19 s | 5.0 % | 176 to 217 s | 201 s |
| tt-nominal | dfrtp_1 | after | 7.86 | 0.38 s | 2.5 % | 343 to 399 s | 389 s |
| tt-nominal | dlclkp_1 | after | 8.19 | 0.23 s | 4.3 % | 207 to 249 s | 243 s |

CPU a transient is a table's CPU, model loading included, over its transients, and CPU for 130
points scales the cell's tables to the plan's table of 130 points with its unseen points. Model
loading is the wall time before each unit's control loop (9.2 to 9.9 s a unit in the run after, the
machine busy). The runs before had one deck a row and an unseen deck a clock transition (82 to 86
decks a cell), and their share takes 9.5 s a deck, the mean of the run after. The run 224346Z did
not record its model loading.

Against the plan's targets, model loading (at most 10 %) is met. CPU a transient (0.25 s) and CPU a
table (250 s) are met by dlclkp_1 at both configs and missed by dfrtp_1, by 6 % and 52 % a
transient and 9 % and 56 % a table. Transients a point (7) are missed by 0.9 to 1.3. The extracted
dfrtp_1 gains little from the settling rule, because its relaxed delay (CLK to Q, 0.30 to 0.56 ns)
times 11 passes the 4 ns long window at most points, so their window stays 4 ns. The multiple is the
corner's, and dlclkp_1's short CLK to GCLK delay and long settling near the capture time set it.

How the searches started, in the run after (points, transients a point, the two configs
together):

| start | dfrtp_1 | dlclkp_1 |
| --- | --- | --- |
| wide bracket | 8, 17.2 | 8, 18.2 |
| column | 72, 10.3 | 72, 11.0 |
| row | 648, 7.5 | 621, 7.9 |
| table, unseen points | 282, 7.7 | 276, 8.0 |

A row point takes about 4 transients for pass-fail (both bracket ends and two halvings, where the
prediction lands within 2 ps) and 2 to 4 for the second criterion. The first row of a unit has no row
above it, so its points fall back on the line through the row's two previous results, which misses
by 4 to 10 ps where the row bends and costs two more transients.

Every grid and unseen value of the run after equals that of run 20261220T224346Z-07c50c525b41 with
the 4 ns window, at both configs, and no step of either reran with the long window. The largest
settling past the ramps over the relaxed delay in any judged step was 2.88 (dfrtp_1) and 5.26
(dlclkp_1) at tt-nominal-plain and 2.35 and 7.27 at tt-nominal, against the multiple of 11.

Against the libraries of the lattice search (run 20261220T184605Z-fda7668682e8), the written
constraint values moved as follows (new less old, at every grid point; the delay tables did not
move):

| config | cell | table | mean | range |
| --- | --- | --- | --- | --- |
| tt-nominal-plain | dfrtp_1 | D hold fall | +0.82 ps | +0.09 to +1.47 ps |
| tt-nominal-plain | dfrtp_1 | D hold rise | +0.24 ps | +0.09 to +0.47 ps |
| tt-nominal-plain | dfrtp_1 | D setup fall | -0.03 ps | -0.09 to +0.04 ps |
| tt-nominal-plain | dfrtp_1 | D setup rise | -0.02 ps | -0.13 to +0.04 ps |
| tt-nominal-plain | dlclkp_1 | GATE hold fall | -0.02 ps | -0.21 to +0.10 ps |
| tt-nominal-plain | dlclkp_1 | GATE hold rise | +0.01 ps | 0.00 to +0.10 ps |
| tt-nominal-plain | dlclkp_1 | GATE setup fall | +0.19 ps | +0.00 to +0.38 ps |
| tt-nominal-plain | dlclkp_1 | GATE setup rise | -0.03 ps | -0.34 to +0.05 ps |
| tt-nominal | dfrtp_1 | D hold fall | +0.14 ps | +0.03 to +0.52 ps |
| tt-nominal | dfrtp_1 | D hold rise | +0.00 ps | -0.02 to +0.03 ps |
| tt-nominal | dfrtp_1 | D setup fall | +0.00 ps | 0.00 to +0.06 ps |
| tt-nominal | dfrtp_1 | D setup rise | +0.01 ps | -0.06 to +0.15 ps |
| tt-nominal | dlclkp_1 | GATE hold fall | 0.00 ps | -0.10 to +0.11 ps |
| tt-nominal | dlclkp_1 | GATE hold rise | +0.00 ps | -0.10 to +0.10 ps |
| tt-nominal | dlclkp_1 | GATE setup fall | +0.26 ps | +0.10 to +0.44 ps |
| tt-nominal | dlclkp_1 | GATE setup rise | -0.02 ps | -0.16 to +0.02 ps |

Probes of the two tables that moved most point at the time the cell has rested since the
initialising cycle, which the old decks set per row at about 5 ns and the new ones at 1 ns plus each
point's own lead. dfrtp_1 D hold fall at
CLK 1.5 ns and D 1.25 ns (tt-nominal-plain) comes out -391.549, -391.979, -392.568 and -393.220 ps
with 1, 2, 4 and 8 ns between the last initialising edge and the measured ramps, and dlclkp_1 GATE
fall setup at the middle point 214.437, 214.322 and 214.100 ps at 1, 2 and 8 ns (probes of one point
each, not kept as runs). Without the initialising clock pulse the second stays at 214.27 ps from
0.1 to 3 ns, so the drift comes from the pulse and settles far more slowly than any gap a
transient can afford. The written values carry the history that the 1 ns gap gives (case M2 of
doc/design_review.rst).

### The second criterion on the 1 ps lattice

With the second criterion on the 1 ps lattice (commit b93aeda), the six cells on their placed grids
took the following, against the runs before it on the 0.1 ps lattice:

| config | run | transients a point | CPU a transient | CPU a table, mean | largest |
| --- | --- | --- | --- | --- | --- |
| tt-nominal-plain | 20261221T044930Z-3274299a1e90, 0.1 ps, empty cache, alone | 8.0 | 0.291 s | 339 s | 1072 s |
| tt-nominal-plain | 20261221T084032Z-aacedf93bebb, 1 ps, empty cache, one probe beside | 6.9 | 0.191 s | 193 s | 650 s |
| tt-nominal | 20261221T044232Z-3595e27257c1, 0.1 ps, rounds' cache | 8.2 | 0.395 s | 490 s | 1653 s |
| tt-nominal | 20261221T073300Z-4ee81c1ce2cd and 20261221T083014Z-aacedf93bebb, 1 ps, beside other runs | 7.1 | 0.234 s | 253 s | 1130 s |

The fewer transients come from the root search, which closes a 1 ps bracket in fewer steps than a
0.1 ps one. The CPU of a transient fell further than that explains, by about a third at
tt-nominal-plain, and the rest of the difference was not traced. The earlier runs ran in another
session, possibly on another host, and loading the models alone took 6.6 to 7.2 s of CPU in three
probes of this session. The plan's targets of 7 transients a point, 0.25 s a transient and 250 s a
table are met at tt-nominal-plain. At tt-nominal only the 0.25 s is met, with 7.1 transients a
point and 253 s a table (signoff/pending).

## Figures at tt-nominal-plain on the kit's grids

These figures come from the runs that made the six-cell libraries of commit 403efb2, on the kit's
3x3 constraint grids, before the unseen-point gate existed. Those libraries are no longer
committed, because every cell misses the gate on that grid (see Unseen-point figures). The delay
tables are the same decks in the refined runs, and the setup and hold at the kit's grid points
moved by at most 0.75 ps with refinement.

Run 20261220T001811Z-f3c74678e5b0 (commit f3c7467, clean tree) holds all six cells. Its setup and
hold decks come from the cache entries of run 20261219T234222Z-e428bcdaaf4c (commit e428bcd) and,
for dfxtp_4 and dfrtp_1, of run 20261219T212347Z-43a37ef4b551, whose deck texts are the same. The
delay and capacitance decks were run afresh, because the clock-to-Q stimulus changed (case C6 of
doc/design_review.rst).

Setup and hold at the middle grid point (related and constrained transitions 0.5 ns), in ps. The
written value is that of the second criterion. For SCE and DE it is the larger of the two side
states.

| cell | pin | timing_type | rise: criterion | pass-fail | written | fall: criterion | pass-fail | written |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_4 | D | setup_rising | pushout | 72.3 | 75.3 | pushout | 206.1 | 215.1 |
| dfxtp_4 | D | hold_rising | pushout | -67.4 | -64.4 | pushout | -184.1 | -170.1 |
| dfrtp_1 | D | setup_rising | pushout | 72.3 | 80.3 | pushout | 209.8 | 219.6 |
| dfrtp_1 | D | hold_rising | pushout | -70.1 | -67.3 | pushout | -188.8 | -163.6 |
| sdfxtp_2 | D | setup_rising | pushout | 121.7 | 125.7 | pushout | 240.6 | 249.6 |
| sdfxtp_2 | D | hold_rising | pushout | -116.6 | -112.9 | pushout | -216.6 | -199.6 |
| sdfxtp_2 | SCD | setup_rising | pushout | 156.6 | 160.6 | pushout | 282.4 | 292.2 |
| sdfxtp_2 | SCD | hold_rising | pushout | -152.8 | -149.8 | pushout | -255.2 | -238.2 |
| sdfxtp_2 | SCE | setup_rising | pushout | 143.8 | 151.2 | pushout | 233.7 | 242.7 |
| sdfxtp_2 | SCE | hold_rising | pushout | -121.3 | -106.5 | pushout | -208.8 | -192.8 |
| edfxtp_1 | D | setup_rising | pushout | 149.2 | 152.2 | pushout | 264.0 | 289.0 |
| edfxtp_1 | D | hold_rising | pushout | -135.1 | -132.1 | pushout | -252.8 | -244.8 |
| edfxtp_1 | DE | setup_rising | pushout | 145.7 | 171.7 | glitch | 251.4 | 251.4 |
| edfxtp_1 | DE | hold_rising | glitch | -142.2 | -142.2 | pushout | -231.1 | -228.1 |
| dlxtp_1 | D | setup_falling | pushout | 91.5 | 109.5 | pushout | 22.1 | 24.3 |
| dlxtp_1 | D | hold_falling | glitch | -91.5 | -91.5 | glitch | -22.1 | -22.1 |
| dlclkp_1 | GATE | setup_rising | pushout | 100.4 | 164.1 | glitch | 196.1 | 214.1 |
| dlclkp_1 | GATE | hold_rising | glitch | -100.4 | -100.4 | pushout | -196.1 | -196.1 |

signoff on lib/tt-nominal-plain/ puts the median error of delays and slews against the kit's tt
tables at 20.1 % over 414 entries, against a limit of 25 % for plain netlists, with edfxtp_1
furthest at 23.6 %. All 136 arcs items pass, including every setup and hold at one grid point and
the select and enable pins at both stored levels. The constraints are 29 % from the kit's at the
median, which signoff notes and does not judge.

From a 0.5 ns to a 1.5 ns clock transition, setup grows and hold falls for both flops, where the
kit's setup tables fall steadily with clock transition. For dfrtp_1 D at 10 ps data the
rise_constraint of setup goes from 11.8 ps to 43.9 ps and that of hold from -4.9 ps to -44.9 ps.
Both moving by about the same amount is what a capture before the clock's 50 % crossing gives, as
when the first clock inverter of the plain netlist switches below half the supply. This is a
reading of the figures, not a simulation of the inverter. signoff finds the cells working at the
written values.

## Figures at tt-nominal on the kit's grids

As for tt-nominal-plain, these are the runs behind the libraries of commit 403efb2.

Run 20261220T001835Z-f3c74678e5b0 (commit f3c7467, clean tree) on the extracted netlists, with its
setup and hold decks from the cache entries of run 20261219T235641Z-e428bcdaaf4c and, for dfxtp_4
and dfrtp_1, of run 20261219T223833Z-ee35aab84158. reports/tt-plain-vs-extracted.md gives every
arc of both runs at every grid point, the side states of SCE and DE, and the second criterion of
every constraint table.

signoff on lib/tt-nominal/ puts the median error of delays and slews against the kit's tt tables
at 5.7 % over 414 entries, against a limit of 10 % for extracted netlists, with dfrtp_1 furthest
at 7.09 %. The constraints are 14 % from the kit's at the median, which signoff notes and does not
judge. All 124 arcs items pass.

Delays at the first grid point (related transition 10 ps, 0.5 fF), in ps:

| cell | arc | cell_rise plain | cell_rise extracted | cell_fall plain | cell_fall extracted |
| --- | --- | --- | --- | --- | --- |
| dfxtp_4 | CLK to Q | 199.2 | 302.4 | 196.5 | 324.8 |
| dfrtp_1 | CLK to Q | 163.1 | 300.4 | 181.8 | 347.2 |
| sdfxtp_2 | CLK to Q | 178.9 | 279.5 | 165.7 | 299.8 |
| edfxtp_1 | CLK to Q | 141.6 | 303.7 | 216.2 | 324.6 |
| dlxtp_1 | GATE to Q | 187.3 | 284.1 | 146.9 | 259.4 |
| dlxtp_1 | D to Q | 211.1 | 310.7 | 138.4 | 211.0 |
| dlclkp_1 | CLK to GCLK | 61.8 | 93.1 | 65.2 | 95.3 |

At the largest load the extracted clock-to-Q of the four flops is 8 to 33 % above the plain one. The added
delay changes little with load (dfrtp_1 cell_rise at CLK 10 ps is 137 ps longer at 0.5 fF and
141 ps longer at 175 fF), which is what capacitance on the inner nodes rather than on Q gives.

Setup and hold at the middle grid point, in ps:

| cell | pin | timing_type | rise: criterion | pass-fail | written | fall: criterion | pass-fail | written |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_4 | D | setup_rising | pushout | 79.5 | 99.2 | pushout | 212.2 | 224.2 |
| dfxtp_4 | D | hold_rising | pushout | -71.2 | -68.5 | pushout | -184.7 | -145.0 |
| dfrtp_1 | D | setup_rising | pushout | 84.4 | 105.6 | pushout | 210.4 | 224.4 |
| dfrtp_1 | D | hold_rising | pushout | -78.7 | -75.0 | pushout | -165.4 | -125.1 |
| sdfxtp_2 | D | setup_rising | pushout | 159.5 | 182.5 | pushout | 285.6 | 298.6 |
| sdfxtp_2 | D | hold_rising | pushout | -152.1 | -149.1 | pushout | -254.6 | -202.6 |
| sdfxtp_2 | SCD | setup_rising | pushout | 182.9 | 203.9 | pushout | 331.3 | 345.3 |
| sdfxtp_2 | SCD | hold_rising | pushout | -175.5 | -173.5 | pushout | -292.9 | -234.9 |
| sdfxtp_2 | SCE | setup_rising | pushout | 237.0 | 250.0 | pushout | 296.2 | 316.2 |
| sdfxtp_2 | SCE | hold_rising | pushout | -168.7 | -156.0 | pushout | -239.8 | -187.8 |
| edfxtp_1 | D | setup_rising | pushout | 201.8 | 203.5 | pushout | 333.0 | 395.0 |
| edfxtp_1 | D | hold_rising | pushout | -190.7 | -185.7 | pushout | -313.0 | -304.0 |
| edfxtp_1 | DE | setup_rising | pushout | 247.7 | 309.7 | glitch | 305.1 | 305.1 |
| edfxtp_1 | DE | hold_rising | glitch | -181.8 | -181.8 | pushout | -303.8 | -297.1 |
| dlxtp_1 | D | setup_falling | pushout | 148.9 | 168.9 | pushout | 8.2 | 14.2 |
| dlxtp_1 | D | hold_falling | glitch | -148.9 | -145.9 | glitch | -8.2 | -8.2 |
| dlclkp_1 | GATE | setup_rising | pushout | 114.8 | 207.6 | glitch | 204.9 | 260.9 |
| dlclkp_1 | GATE | hold_rising | glitch | -114.8 | -114.8 | pushout | -204.9 | -204.9 |

Three features of the new cells stand out.

- The two stored levels of a select or enable pin differ by tens of picoseconds. sdfxtp_2 SCE
  rising setup at 10 ps edges is 74.7 ps storing 1 and 172.7 ps storing 0 in plain run 20261220T001811Z-f3c74678e5b0, as the
  design review found, and edfxtp_1 DE rising setup at the middle point is 183.8 ps storing 1 and
  309.7 ps storing 0 in the extracted run. The larger is written.
- The pushout of dlclkp_1 GATE rising setup lies 93 ps beyond its pass-fail point at the middle
  point. GCLK rises only once the latch has passed GATE to the AND stage, so a late GATE delays
  GCLK itself, and 10 % of a 200 ps CLK to GCLK delay allows little of it. This is a reading
  of the figures, not a simulation of the cell's inner nodes.
- For the latch and the clock gate, the pass-fail hold of a data edge is the negative of its
  pass-fail setup to the last written digit (dlxtp_1 D rise: 148.9 ps and -148.9 ps). Both mark the
  one instant at which that edge is still caught or no longer. The glitch bound of the `still`
  holds adds at most 3.8 ps to it over the whole table, because the output of a closed latch hardly
  moves.
- The glitch bound matters for the `still` setup of the clock gate. With GATE falling shortly
  before CLK rises, GCLK ends low but first pulses part way up, so dlclkp_1 GATE fall setup is up
  to 70.8 ps above its pass-fail point in the extracted run (56 ps at the middle point).

The extracted netlist turns the slow-clock trend of the plain one around. For dfrtp_1 D at 10 ps
data, the rise_constraint of setup goes from 76.8 ps to 1.8 ps and -3.9 ps as the clock transition
goes from 0.01 ns to 0.5 ns and 1.5 ns, and that of hold from -37.4 ps to 20.7 ps and 24.9 ps. Both
now move the way the kit's tables do (the plan gives the kit's hold as rising over the same
range), where the plain netlist's setup rose and its hold fell.

## Kit check

`etalon-drift kitcheck --corner K` has signoff judge our Liberty of one kit corner against the
kit's own tables, and shows how the error of each grid point is spread. It compares nothing itself.
For each config it judges, it stages the latest run (`etalon-drift liberty --config C`, which writes
build/stage/C/ with the cells whose unseen points hold), writes a signoff configuration
build/kitcheck/K/C.toml, runs `signoff run build/kitcheck/K/C.toml --only reference`, and reads
report.json and models/reference.K.csv from signoff's output folder.

- The configs are the configs of record at K: combined/sky130.lib.spice, an empty options line, and
  K's own process letters, supply and temperature, one of each netlist kind. `--config C` judges C
  alone, which is how a drift config such as tt-gear is judged. A config at another corner, or at
  none, is passed over. A kind with no config of record, or whose config has no complete run, is
  named in the output and not judged.
- The signoff configuration includes the locked limits file of the kind
  (signoff/seq-plain.limits.toml or signoff/seq-extracted.limits.toml), names the staged libraries
  at K alone, and for extracted netlists takes the netlist key of signoff/seq-extracted.toml. So a
  corner that lib/ leaves out can be judged, and signoff's other corners play no part.
- The verdict, build/kitcheck/K/C.json, holds the status of signoff's reference item (pass or
  miss), signoff's medians, the run id and the sha256 of every staged library. `liberty -o DIR`
  copies the staged bytes to DIR/C/ only under a passing verdict of the same run and bytes, and
  leaves the cells of other runs there. A miss is printed with its median, DIR/C/ is removed, and
  the command exits 1 unless signoff/pending lists the corner.
- The medians are signoff's figures. The histograms bin (own_ps - kit_ps) / |kit_ps| of every row
  of the CSV per arc type, with errors beyond 100 % either way in open end bins.
- The load split takes the signed median of the same error over the delay and slew rows at the
  kit's smallest and at its largest load of each table. The CSV's index is into our own table, so
  each row's load is read from the staged library and compared with the first and last load of
  the kit's table at 6 significant digits. A gap that is the same at both loads comes from the
  devices' drive. One that shrinks as the load grows comes from the capacitance of the cell's own
  netlist, which the largest load swamps.

One hand calculation fixes the sign: dfxtp_4 CLK to Q cell_rise at 0.01 ns and 0.5 fF is 199.237 ps
in lib/tt-nominal-plain (run 20261221T114906Z-8612a01e2945) and 303.675 ps in the kit's tt_025C_1v80 table, so the error is
(199.237 - 303.675) / 303.675 = -34.39 %, our plain netlist being the faster, and kitcheck prints
that value for signoff's row alone (tests/test_kitcheck.py).

At tt_025C_1v80 both reference items pass (reports/kitcheck-tt_025C_1v80.md, made by
`make kitcheck CORNER=tt_025C_1v80` on run 20261223T054358Z-dad223da92b6 of tt-nominal-plain and
run 20261223T055634Z-6b2cf4b2f9ca of tt-nominal, whose libraries are those in lib/). They judge the
five cells written, edfxtp_1 being left out by its unseen points. signoff gives a median error of
delays and slews of 20.275 % over 952 entries for tt-nominal-plain (limit 25 %) and 4.644 % over
1128 entries for tt-nominal (limit 10 %). With all six cells on the same delay grids (runs
20261222T232940Z-27d1beb4f029) they were 20.943 % over 1232 entries and 5.089 % over 1408, on the
delay tables of three kit values a load (runs 20261222T215936Z-e279d83390b2) 20.145 % and 5.680 %
over 414 entries each, and 20.15 % and 5.68 % on runs 20261221T214828Z-93b0ce721165 from an empty
cache. On the five cells the plain delays lie from 49 % below the kit's to 23 % above, and the
extracted ones from 8 % below to 24 % above. The constraints, which signoff does not judge, are
22.8 % and 10.4 % from the kit's at the median (25.9 % and 11.5 % on the six cells of runs
20261221T214828Z-93b0ce721165). 290 of the 4,798 plain constraint points and 158 of the 4,914
extracted ones are more than 100 % off, where the kit's value is small (a median of 25 ps and 14 ps
in magnitude).

The signed median error at the kit's smallest and largest load (runs
20261223T054358Z-dad223da92b6 and 20261223T055634Z-6b2cf4b2f9ca, as the report gives it):

| table | plain, smallest load | plain, largest load | extracted, smallest load | extracted, largest load |
| --- | --- | --- | --- | --- |
| cell_rise | -34.5 % | +2.4 % | +1.5 % | +9.0 % |
| cell_fall | -35.1 % | -14.9 % | +4.5 % | -0.7 % |
| rise_transition | -31.0 % | +10.6 % | +13.1 % | +13.1 % |
| fall_transition | -29.8 % | -7.7 % | +10.4 % | -5.5 % |

The load split says where the plain netlist's gap comes from. At the kit's smallest load the plain
cells are about a third faster than the kit's tables, and at the largest load the gap has mostly
closed, so it is the capacitance that the plain netlist lacks (no wiring and no diffusion terms),
which a large load swamps. The extracted netlist closes it at the smallest load as well.

## Drift and tt-gear

`etalon-drift diff` answers the regression question: did timing move, on which arc, and by how
much. Each side is a config (its latest complete run), a run folder, a Liberty file that
etalon-drift wrote, or a folder of one-cell libraries. Every table is read into its grid points,
and values and index values are taken to the 6 significant digits that the Liberty writer prints,
so a run and the library written from it compare equal (lib/tt-nominal against run
20261221T114908Z-8612a01e2945, which wrote it, reads 0 at 3,586 points). A comparison with no
point in both sides fails, so two partial runs of different tables never pass by saying nothing.

Points are matched by their index values. Drift is head minus base, in ps and in % of the base
value, and the bound is the specification's:

| arc type | timing_type and table | bound |
| --- | --- | --- |
| delay | cell_rise, cell_fall of rising_edge, falling_edge, combinational, clear, preset | max(5 % of the base, 2 ps) |
| slew | rise_transition, fall_transition of the same | max(5 % of the base, 2 ps) |
| setup, hold, recovery, removal | rise_constraint, fall_constraint | 2 ps |

A point is past tolerance when its drift is larger than the bound, both taken to 1e-6 ps. Points
held by one side only are listed per table and not compared, because two configs of one corner may
be refined apart. A table held by one side only fails, unless that side is a run of selected arcs
or points, which is compared on what it selected. The exit status is 1 for any point past tolerance
or any table on one side or when nothing was compared, and 2 for unusable input. Pin capacitances are not compared.

The PNG of the histograms goes to build/reports/ under the config and run id of each side.
`make drift BASE=tt-nominal HEAD=tt-gear` writes reports/tt-gear-drift.md.

### tt-gear

tt-gear is tt-nominal with `.options method=gear`. Its grids started as a copy of tt-nominal's
(`etalon-drift grids --config tt-gear --from tt-nominal`), so that the two configs share every grid
point, and were then refined on their own. The first run from an empty cache (run
20261221T114910Z-8612a01e2945) wrote all six cells, but 14 tables had an unseen point past the
1.5 ps target of refine (the largest 1.84 ps, dlxtp_1 D setup fall at 0.08025, 1.5 ns), as W5 of
the design review expected. Round 1 added 18 index values to those tables (run
20261221T125845Z-fdbc75565523), round 2 a crease cut in sdfxtp_2 SCE setup fall (run
20261221T130406Z-90dc169501cf), and refine then changed nothing. sdfxtp_2 SCE setup rise stands
at its cap of 12 values with 1.53 ps, inside the 2 ps gate. The 173 points that tt-gear gained are
not on tt-nominal's grids and are listed as not compared.

Against tt-nominal (run 20261221T114908Z-8612a01e2945) every one of the 3,586 shared points is
inside tolerance, and diff exits 0. The largest drifts of each arc type are:

| arc type | points | median drift | largest drift | at |
| --- | --- | --- | --- | --- |
| delay | 207 | +0.181 ps | +0.806 ps (+0.22 %) | dlxtp_1 GATE to Q cell_fall, 0.2823 ns, 8.95 fF |
| slew | 207 | +0.032 ps | +0.911 ps (+2.71 %) | edfxtp_1 CLK to Q rise_transition, 0.6507 ns, 0.5 fF |
| setup | 1,653 | +0.158 ps | -1.953 ps (-2.88 %) | dlclkp_1 GATE setup fall, CLK 1.5 ns, GATE 0.01 ns |
| hold | 1,519 | -0.358 ps | -1.966 ps (-0.38 %) | sdfxtp_2 SCD hold fall, CLK 0.06135 ns, SCD 1.5 ns |

Gear makes delays longer (169 of 207 points) and setup larger (1,182 of 1,653) by a fraction of a
picosecond, and hold smaller (1,336 of 1,519). Two constraint points come within 0.05 ps of the
2 ps bound, so a tighter tolerance or a slower corner could put them past it.

Under gear, ngspice 45 aborted the relaxed transient of dlclkp_1 GATE setup fall and GATE hold
fall at CLK 0.5 ns and GATE 0.01 ns (timestep too small at the GATE edge, 3.575 ns), and the first
tt-gear run (20261221T110704Z-831aed80aedd) failed on those two units. A deck of that transient
alone, cut from the failed deck, aborts at the same place, and with the GATE edge moved by 3 fs,
0.1 ps, 1 ps or 2 ps it runs through (probes at commit 74c7070, not kept). A constraint transient that stops short of its stop time is therefore run once more
with both edges 1 ps later, which keeps their spacing, and the deck prints a retry line that the
parser counts. Four transients of tt-gear were run again, three in GATE setup fall and one in GATE
hold fall of dlclkp_1. None of tt-nominal-plain or tt-nominal aborted: both were run again from an
empty cache with the retrying template (runs 20261221T114906Z-8612a01e2945 and
20261221T114908Z-8612a01e2945), and their libraries equal the ones they replace but for the line
that names the run. The comment above the retry in templates/constraint_point.sp was reworded after
these runs, which changes every cache key but no command of the deck.

At dfxtp_4 D setup fall, CLK and D 0.5 ns, and at its clock-to-Q at the delay grid's middle point,
the whole tt-gear run (20261221T114910Z-8612a01e2945) and the gear test's single-point runs (in a
temporary build folder, not kept) give the same values to the last digit (setup 224.278 ps against
224.036 ps at tt-nominal, +0.242 ps).

### The cache fault

The cache key holds the options line, so tt-gear never reads tt-nominal's entries.
tests/faults/cache_key_drops_options.patch removes it from the key, and tests/test_gear_drift.py
then fails: it runs tt-nominal and tt-gear through one cache on dfxtp_4 D setup fall at the kit's
middle point and Q rising_edge at the delay grid's middle point, reads them a second time from the
cache, runs them again with `--no-cache`, and requires diff's drift through the cache to equal the
uncached drift. With the patch, tt-gear reads tt-nominal's entries and diff reports 0.000 ps where
the uncached drift is +0.242 ps. signoff's faults check on seq-extracted printed
"pass cache_key_drops_options: the command exited with 1 and printed "diff's drift through the cache
differs from the uncached drift"" (a run with `--only faults` at commit d54a5e1).

## The ss corner on plain netlists

ss-hot-plain runs the plain netlists at the kit's ss_100C_1v60 corner (ss models, 1.60 V, 100 C),
whose reference Liberty is sky130_fd_sc_hd__ss_100C_1v60.lib. Its delay tables took the first,
middle and last of that file's own seven transition and load values until "Delay tables on the
kit's seven values" below gave them all seven. Its constraint grids start
from the placed grids of tt-nominal-plain (`etalon-drift grids --config ss-hot-plain --from
tt-nominal-plain`).

### Grids mapped from tt

Each index value of a tt grid is carried piecewise-linearly through the kit's seven-value input
transition index of the cell at both corners and rounded to 4 significant figures.

| tt (ns) | 0.01 | 0.0230506 | 0.0531329 | 0.122474 | 0.282311 | 0.650743 | 1.5 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_100C_1v60 (ns) | 0.01 | 0.0281727 | 0.0793701 | 0.223607 | 0.629961 | 1.77477 | 5.0 |

tt's constraint value 0.5 ns lands at 1.306 ns, and 1.0 ns at 3.101 ns. The corner's own
constraint values (0.01, 2.5 and 5.0 ns) are then added. A mapped value next to an added kit value
gives way to it when the two lie closer than a quarter of the mapped value's interval on its other
side. All 72 axes of the 36 tables gained 2.5 ns, and 19 mapped values gave way, 14 of them 2.49 ns
(the image of tt's 0.839 ns). The values a table starts from are listed as start_1 and start_2 in
grids/ss-hot-plain.toml, and the cap of 12 values an axis counts only the values that refine adds
at ss. Crease cuts of tt arrive as plain start values, because the two stored levels cross
elsewhere at ss.

The start grids hold 96.8 points a table on average (largest 132), against 82.9 for the placed
grids of tt-nominal-plain.

### One table first

dfrtp_1 D setup_rising rise_constraint was run alone before the rest (run
20261221T152433Z-3eb791970735, 6 jobs, 5 decks, one table on its 11 by 11 start grid with 41 unseen
points). The same table on tt-nominal-plain's placed grid was run later with the same template
for the split at tt. Every constraint point records its simulated time in three disjoint parts
that add up to the stop time of each transient: the lead-in up to the end of the gap after the initialising cycle
(t_ready), the two measured ramps with their spacing, and the settling window.

| | tt-nominal-plain | ss-hot-plain |
| --- | --- | --- |
| run | 20261221T174137Z-cd81b012fcbc | 20261221T152433Z-3eb791970735 |
| grid points and unseen points | 100 and 37 | 121 and 41 |
| transients a point | 6.9 | 9.3 |
| CPU of the table | 167 s | 371 s |
| CPU a transient | 0.176 s | 0.246 s |
| simulated time a transient | 5.78 ns | 10.83 ns |
| lead-in | 1.92 ns (33 %) | 1.92 ns (18 %) |
| ramps | 1.37 ns (24 %) | 4.92 ns (45 %) |
| settling window | 2.49 ns (43 %) | 4.00 ns (37 %) |
| wall time | 1 min 2 s, 3 jobs, beside an ss run | 2 min 36 s |

By hand, the lead-in is 0.3 ns to the initialising edge, 0.6 ns to the early data level, the
fastest ramp (0.01 ns / 0.6 = 0.0167 ns) and the 1 ns gap, 1.9167 ns, which is what the run gives
per transient at both corners (2,896 ns over 1,511 transients at ss). decks.py states no settling
multiple for the ss section, so every step at ss runs the 4 ns long window past the end of both
ramps, and the window column is 4.00 ns exactly, where tt's multiple of 11 relaxed delays gives
2.49 ns on average. The ramps part grows with the corner's transition index (a 5 ns index value is
a ramp of 8.33 ns), so a transient at ss simulates 1.9 times as long as at tt, and its CPU is 1.4
times as much.

From that table a whole config was projected at about 2.5 times the CPU of tt-nominal-plain's
(371 s against 148 s for this table in run 20261221T114906Z-8612a01e2945), about 5 h of CPU, or
40 minutes on 8 cores, so the whole config was run. It took 3 h 52 min of CPU on its start grids.

### Aborts at ss

The first whole run (commit 3eb7919, 33 min 5 s on 7 jobs, 12,315 s of user CPU) failed 13 of its
67 units and wrote no run folder, for two faults of ngspice 45 that tt had not shown.

- Twelve units, delay decks among them, aborted at their own stop time (14.255 ns, and 52.345 ns
  for the delay decks) with a step of 1.25e-23 s, where tt's stop-time aborts report a step of 0.
  The parser now drops an abort at the stop time with a step of at most 1e-20 s, under the same
  conditions as before.
- One unit (edfxtp_1 D setup_rising fall_constraint) aborted at 1.91667 ns, where the data ramp
  and the clock ramp start. With a 0.01 ns data transition (ramp 16.6667 ps), a 0.1852 ns clock
  transition (ramp 308.667 ps) and t = 146 ps, the data ramp's lead (t plus half its ramp) equals
  half the clock ramp to the deck's six digits, and the two breakpoints came out 1.5e-17 s apart.
  The retry 1 ps later kept that spacing and aborted again. A data breakpoint within 1 fs of a
  clock breakpoint is now moved onto it in the point template.

The template change gives every constraint point a new cache key, so the config was run again from
an empty cache.

### The whole config

| run | grids | points | transients a point | CPU a table | CPU a transient | 8 cores, wall | CPU | 2 cores (CPU / 2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| start grids from an empty cache (run 20261221T160807Z-0ff059983446), 8 jobs, a test run at nice 10 beside it for 20 min | start | 96.8 a table (4,432 grid and 1,630 unseen points) | 7.5 | 382 s (largest 1,154 s) | 0.302 s | 32 min 2 s | 3 h 52 min | 1 h 56 min |
| round 1 (run 20261221T164443Z-828a73d12454), 8 jobs, alone | round 1 | 251.4 a table | 7.0 | 818 s (largest 2,174 s) | 0.299 s | 43 min 43 s | 5 h 2 min | 2 h 31 min |
| round 2, first try (commit dd7747d, no run folder), 8 jobs | round 2 | | | | | 7 min 13 s | 40 min | 20 min |
| round 2 (run 20261221T174134Z-cd81b012fcbc), the one unit that had failed, 8 jobs | round 2 | 269.0 a table | 7.0 | 875 s | 0.299 s | 2 min 59 s | 3 min | 2 min |
| round 2 again after the midpoint rule (run 20261221T175357Z-3ef733389aa6, and a run of a dirty tree thrown away before it), 8 jobs | round 2 | 269.0 a table | 7.0 | 875 s | 0.299 s | 4 min 23 s | 5 min | 3 min |
| round 3 (run 20261221T175558Z-5261b0a28541), 8 jobs, alone | round 3 | 271.4 a table (largest 380) | 7.02 | 886 s (largest 2,491 s) | 0.299 s | 3 min 55 s | 10 min | 5 min |
| all of the above | | | | | | 94 min 15 s | 9 h 51 min | 4 h 55 min |

In the first of these runs a transient simulated 10.40 ns on average: 1.92 ns lead-in, 4.48 ns of
ramps and 4.00 ns of window. Model loading took 2.1 % of the constraint decks' CPU, no step was
rerun with the long window and no transient was retried. The largest settling past the ramps was
9.72 relaxed delays (dlclkp_1 GATE hold_rising rise_constraint), against 7.27 at tt-nominal (run
20261220T224346Z-07c50c525b41).

Each run's wall time and CPU are those of its whole process as /usr/bin/time gave them, and each
was timed once. The CPU of a table counts, for a point from the cache, its share of the run that
made its entry. The plan allows 40 minutes on 8 cores for an ss config, and ss-hot-plain took 32
minutes for its start grids alone and 94 minutes with its refinement, so the budget row stays in
signoff/pending.

Refinement took three rounds, where tt-nominal-plain took four from the kit's 3x3 grids (runs
20261221T031152Z-ece8c2f43224 to 20261221T081954Z-80add9c80ff3-dirty in Grids placed by the measured
error). Round 1
split most intervals, because the unseen points of all 36 start tables missed, the worst of each
by 3.9 to 12.7 ps, in most intervals of each axis and not only in the last one, which the map
stretched most. The 2 ps bound is the same at both corners, while the tables span far more at ss
(dfrtp_1 D setup rise runs from -47 ps to 597 ps over its table at ss in run
20261221T175558Z-5261b0a28541, and from 11 ps to 160 ps at tt in run 20261221T114906Z-8612a01e2945), so an interval whose straight line was good enough at tt is not at ss. Round 1 took the
tables from 96.8 to 251.4 points on average, round 2 to 269.0 and round 3 to 271.4, and a fourth
refine found every table holding (run 20261221T175558Z-5261b0a28541). No axis reached the cap: the most values refine added to an axis
was 10. All six cells hold their unseen points at ss (reports/unseen-ss-hot-plain.md).

Two faults of the grids themselves showed in round 2. A crease cut of round 1 (3.749 ns) next to a
mapped value (3.747 ns), and a second cut rounded inward to 3.75 ns, left edfxtp_1 DE hold
fall_constraint with intervals 2 ps and 1 ps wide, and the unseen point of the narrower one rounded
onto its end at 4 figures, which refine refused. An unseen point now keeps the figures that put it
inside its interval (3.7495 ns), and a crossing within 2 % of an interval's width from an end is
cut nowhere, because the grid line there already gives the crease a node. The grids file keeps the
narrow intervals it had.

### Against the kit

kitcheck at ss_100C_1v60 first judged ss-hot-plain on its thinned delay tables (the first, middle
and last of the kit's seven values, or five transition values where the cell file lists them), on
run 20261221T214828Z-93b0ce721165 from an empty cache. signoff gave a median error of delays and
slews of 30.756 % over 414 entries, against the 25 % allowed for plain netlists, with edfxtp_1
furthest at 39.3 %. By table the absolute medians were 40.4 % for cell_rise, 36.8 % for cell_fall,
9.3 % for rise_transition and 28.1 % for fall_transition, and our value lay below the kit's at 403
of the 414 entries. signoff's arcs check, run whole on the same libraries in a working copy with
the corner added, found 4 delay and slew items past 5 % between grid points, each at a clock
transition of 2.6 to 3.4 ns inside the 4.8 ns interval that the thinned index leaves: dfrtp_1
RESET_B to Q fall (delay -15.4 %, slew -14.8 %), dfxtp_4 CLK to Q rise (-13.1 %) and dlclkp_1 CLK
to GCLK rise (-7.4 %).

Both ss configs now take all seven values (next section), and ss-hot-plain was run again whole
(run 20261222T011346Z-cf643fc874fa of ss-hot-plain, from an empty cache). The pulse change of the next
section moved five of its tables' worst unseen points past refine's 1.5 ps target (at most
1.55 ps, dlclkp_1 GATE hold rise), so a fourth refine round added a value to each (run
20261222T032813Z-5cc94be3b01a), after which refine found nothing to add. kitcheck then gives
32.170 % over 1,470 entries, edfxtp_1 furthest at 37.9 %, and the constraints, which signoff does
not judge, 35.148 % from the kit's at the median. The arcs check passes all 112 of its items on the
new libraries (run alone through a copy of kitcheck's configuration). The verdict is still a miss,
so `liberty -o` leaves the corner out:

    left out the corner ss_100C_1v60 of ss-hot-plain: its kit check of run 20261222T032813Z-5cc94be3b01a missed, with signoff's median error of delays and slews at 32.170 % (32.17 % (at most 25), the median of 1470 entries; sky130_fd_sc_hd__edfxtp_1 is furthest, at 37.9%)

| table | ss, smallest load | ss, largest load | tt, smallest load | tt, largest load |
| --- | --- | --- | --- | --- |
| cell_rise | -46.6 % | -9.0 % | -35.1 % | +2.2 % |
| cell_fall | -45.7 % | -26.7 % | -35.6 % | -14.8 % |
| rise_transition | -43.5 % | -1.7 % | -33.0 % | +12.7 % |
| fall_transition | -45.7 % | -23.0 % | -29.9 % | -6.0 % |

The signed medians of the plain netlists (tt from run 20261221T214828Z-93b0ce721165 of
tt-nominal-plain) show two parts. Most of the gap shrinks with load at both corners, which is the
capacitance that the plain netlist lacks. At the largest load, where the cell's own capacitance no
longer counts, ss still lies 11 to 17 points below tt in every table, which is a gap of the
devices: the kit's ss models drive harder than its ss tables say. The extracted config at ss keeps
that second part (next section).

So the ss corner is left out of the written libraries. Its Liberty stands in build/stage only,
signoff/seq-plain.toml gives the corner no lib, and signoff/pending lists the corner with
kitcheck's figures and the arcs result.

## The ss corner on extracted netlists

ss-hot runs the extracted netlists at ss_100C_1v60 as ss-hot-plain runs the plain ones. Its
constraint grids start from the placed grids of tt-nominal, mapped to ss as in "Grids mapped from
tt" (`etalon-drift grids --config ss-hot --from tt-nominal`), and are refined at ss until refine
changes nothing, so that the corner can be written once the kit's tables and models agree. The
start grids hold 102.9 points a table on average (largest 156), against 96.8 for ss-hot-plain's.

### Delay tables on the kit's seven values

Both ss configs set `delay_index = "kit"`, so every delay table takes all seven of the kit's
transition and load values on each axis (49 points), where the thinned tables of tt take three, or
five transition values for the arcs that the cell files list. Configs of one kit corner must agree
on it, so that the two kinds and a drift config compare the same points. The capacitance decks
keep the middle of the thinned transition index, so their cache entries do not depend on it.
ss-hot-plain was run again for this, and its figures in "The ss corner on plain netlists" are those
of the seven values.

### One table first

dfrtp_1 D setup_rising rise_constraint was run alone on its ss-hot start grid before the rest
(run 20261222T001947Z-06083e211980, 6 jobs, on the deck template of that commit, whose initialising
pulse the next section lengthens).

| | ss-hot-plain | ss-hot |
| --- | --- | --- |
| run | 20261221T152433Z-3eb791970735 | 20261222T001947Z-06083e211980 |
| grid points and unseen points | 121 and 41 | 100 and 37 |
| transients a point | 9.3 | 9.0 |
| CPU of the table | 371 s | 287 s |
| CPU a transient | 0.246 s | 0.233 s |
| simulated time a transient | 10.83 ns | 10.38 ns |
| lead-in, ramps, settling window | 1.92, 4.92, 4.00 ns | 1.92, 4.47, 4.00 ns |
| wall time | 2 min 36 s | 1 min 23 s (284 s of user CPU) |

A transient of the extracted netlist costs no more than one of the plain netlist at ss, where at
tt it costs 1.4 times as much (0.259 s against 0.191 s, runs 20261221T114908Z-8612a01e2945 and
20261221T084032Z-aacedf93bebb). The ss window is the fixed 4 ns long window at both kinds, and the
extracted table's start grid is smaller. Scaled by the start grids' points (102.9 against 96.8 a
table) and the CPU a transient, ss-hot-plain's 3 h 52 min on its start grids (run
20261221T160807Z-0ff059983446) projected about 3 h 55 min of CPU for ss-hot's, about 30 minutes on
8 cores, and about 6 h more for its refinement if the tables grow as ss-hot-plain's did (from 96.8
to 271.4 points, 5 h 59 min over the runs of its three rounds, 20261221T164443Z-828a73d12454 to
20261221T175558Z-5261b0a28541).

### Initialising pulse and wide bracket at ss

The first whole run (commit 06083e2, 8 jobs, 24 min 2 s and 2 h 55 min of user CPU) failed the
nine units of edfxtp_1 and wrote no run folder. Every one ended on a measurement out of interval:
Q never left the high level of its DC solution. The initialising clock pulse was 0.4 ns high at
every corner, and the extracted edfxtp_1 at ss takes nothing through a pulse that short. A probe
deck of that netlist (D low, DE high, Q high from DC, one clock pulse), run with ngspice outside the
bench and kept neither in the repository nor under a run id, left Q high with 0.4 and 0.5 ns and
brought it low with 0.6, 0.7, 0.8 and 1.0 ns. The whole config's run on the 1 ns pulse (run
20261222T011346Z-cf643fc874fa of ss-hot) is the record that edfxtp_1 now starts from its known
state. The kit's own minimum pulse widths at
ss_100C_1v60 reach 0.85 ns (edfxtp_1 CLK high, against 0.38 ns at tt), and dfxtp_4's is 0.41 ns
there, so the pulse now stays high 1 ns in every section but tt and ff. ff keeps tt's 0.4 ns, which
no ff run has tried yet. The decks' later edges
move with it, and a transient's lead-in at ss grows from 1.92 to 2.52 ns.

The second run (commit 302ff5b) was stopped after 12 minutes, when edfxtp_1 DE hold_rising
rise_constraint, side state D=0 Q=1, failed again: a still arc's relaxed run lies at the wide
bracket's tight end, which put DE 434 ps ahead of the clock (0.4 ns past both ramps), and the flop
did not take DE there. The kit's DE setup fall at ss_100C_1v60 is 0.48 ns at its fastest edges.
The wide bracket now reaches 1 ns past both ramps outside tt and ff, and one point of that table
then gives -235 ps (run 20261222T011242Z-cf643fc874fa). Both changes leave every deck of tt as it
was, text and cache key alike: the 23,295 decks and points of tt-nominal-plain, tt-nominal, tt-gear
and ss-hot were keyed before and after, and only ss-hot's changed (all but its 18 capacitance
decks). ss-hot-plain's cache entries were made with the old pulse, so it was run again whole.

### The whole config

Each run was timed once with /usr/bin/time, 8 jobs, with ss-hot-plain's run again from an empty
cache beside it at nice 19, which took little of the machine until ss-hot's last round ended. The
CPU is user and system time of the whole process.

| run | grids | points a table | transients a point | CPU a table | CPU a transient | 8 cores, wall | CPU | 2 cores (CPU / 2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first try (commit 06083e2, no run folder, edfxtp_1 failed) | start | | | | | 24 min 2 s | 2 h 59 min | 1 h 29 min |
| second try (commit 302ff5b, stopped) | start | | | | | about 12 min | | |
| start grids from an empty cache (run 20261222T011346Z-cf643fc874fa of ss-hot) | start | 102.9 (largest 156) | 7.6 | 354 s (largest 1,033 s) | 0.263 s | 29 min 16 s | 3 h 37 min | 1 h 49 min |
| round 1 (run 20261222T014422Z-d6f7d8a83b7d) | round 1 | 287.4 (largest 399) | 7.0 | 815 s (largest 2,362 s) | 0.262 s | 45 min 51 s | 5 h 16 min | 2 h 38 min |
| round 2, first run (a dirty tree, thrown away) | round 2 | | | | | 6 min 42 s | 35 min | 18 min |
| round 2 again from the cache (run 20261222T023714Z-f842e0e8963b) | round 2 | 301.9 (largest 420) | 7.0 | 865 s (largest 2,515 s) | 0.264 s | 2 min 9 s | 2 min | 1 min |
| round 3 (run 20261222T023929Z-d8094e9b87fc) | round 3 | 303.0 (largest 441) | 7.1 | 874 s (largest 2,727 s) | 0.265 s | 5 min 22 s | 8 min | 4 min |
| the runs that made the grids (start grids to round 3) | | | | | | 89 min 20 s | 9 h 38 min | 4 h 49 min |

A transient at ss-hot simulated 11.18 ns on the start grids (run 20261222T011346Z-cf643fc874fa of
ss-hot): 2.52 ns lead-in, 4.66 ns of ramps and
4.00 ns of window. Model loading took 1.6 % of the constraint decks' CPU, no step was rerun with the
long window and no transient was retried. The largest settling past the ramps was 11.80 relaxed
delays (dlclkp_1 GATE hold_rising rise_constraint).

The plan allows 40 minutes on 8 cores for an ss config. ss-hot took 29 minutes for its start grids
and 89 minutes with its refinement, so the budget row stays in signoff/pending. No run of ss-hot on
its placed grids from an empty cache was made. By the CPU a table of the last run (874 s over 36
tables, 8 h 44 min) and the 5 minutes that the start grids' run spent outside its constraint decks,
such a run would take about 8 h 50 min of CPU, 71 minutes on 8 cores at the 743 % share that the
start grids' run reached, and 4 h 25 min on 2.

Refinement took three rounds, as at ss-hot-plain. All 36 start tables missed, the worst point of
each by 4.3 to 15.8 ps in run 20261222T011346Z-cf643fc874fa of ss-hot (3.9 to 12.7 ps at
ss-hot-plain in run 20261221T160807Z-0ff059983446). Round 1 (run 20261222T014422Z-d6f7d8a83b7d) took the tables from 102.9 to 287.4
points and left nine tables past 2 ps in edfxtp_1, sdfxtp_2 and dlxtp_1 (edfxtp_1 DE setup fall by
6.97 ps at 2.747 ns and 2.987 ns, beside a crease), round 2 left edfxtp_1 DE setup fall alone
(3.04 ps, run 20261222T023714Z-f842e0e8963b), and round 3 held every table, after which refine found nothing to add. All six cells
hold their unseen points at ss-hot (reports/unseen-ss-hot.md).

| cell | worst unseen point, direct run less the written table | table | at (ns) | grid |
| --- | --- | --- | --- | --- |
| dfxtp_4 | -1.50 ps | D hold_rising rise_constraint | 0.01, 2.827 | 15 by 17 |
| dfrtp_1 | -1.47 ps | D hold_rising fall_constraint | 0.01, 0.8841 | 20 by 15 |
| sdfxtp_2 | -1.48 ps | D hold_rising fall_constraint | 0.8263, 5 | 20 by 19 |
| edfxtp_1 | +1.49 ps | DE hold_rising fall_constraint | 0.3748, 0.01 | 18 by 21 |
| dlxtp_1 | +1.48 ps | D hold_falling fall_constraint | 1.149, 5 | 20 by 18 |
| dlclkp_1 | -1.47 ps | GATE hold_rising fall_constraint | 0.01, 1.53 | 18 by 15 |

### Against the kit

kitcheck at ss_100C_1v60 (reports/kitcheck-ss_100C_1v60.md, `make kitcheck CORNER=ss_100C_1v60`)
judges both kinds on their seven-value delay tables: ss-hot on run 20261222T023929Z-d8094e9b87fc
and ss-hot-plain on run 20261222T032813Z-5cc94be3b01a, each with every cell staged. Both miss, so `liberty -o` leaves the
corner out of lib/ and signoff/pending lists it for each kind with kitcheck's figures.

| config | run | median, delays and slews | limit | entries | furthest cell | constraints (not judged) |
| --- | --- | --- | --- | --- | --- | --- |
| ss-hot-plain | 20261222T032813Z-5cc94be3b01a | 32.170 % | 25 % | 1,470 | edfxtp_1, 37.9 % | 35.148 % |
| ss-hot | 20261222T023929Z-d8094e9b87fc | 13.983 % | 10 % | 1,470 | dfxtp_4, 17.3 % | 18.736 % |
| tt-nominal-plain | 20261221T214828Z-93b0ce721165 | 20.145 % | 25 % | | | 25.884 % |
| tt-nominal | 20261221T214828Z-93b0ce721165 | 5.680 % | 10 % | | | 11.458 % |

The signed median error at the kit's smallest and largest load of each table, with tt's from
"Kit check":

| table | ss plain, smallest | ss plain, largest | ss extracted, smallest | ss extracted, largest | tt extracted, smallest | tt extracted, largest |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | -46.6 % | -9.0 % | -17.3 % | -4.8 % | +1.9 % | +10.7 % |
| cell_fall | -45.7 % | -26.7 % | -10.8 % | -19.1 % | +3.6 % | -0.4 % |
| rise_transition | -43.5 % | -1.7 % | -6.9 % | -1.4 % | +13.6 % | +13.2 % |
| fall_transition | -45.7 % | -23.0 % | -8.8 % | -22.8 % | +10.5 % | -5.4 % |

The extracted netlist closes most of the plain netlist's gap at the smallest load at ss, as at tt,
which is the capacitance that the plain netlist lacks. What stays is a gap of the devices. At the
largest load, where the cell's own capacitance no longer counts, ss-hot lies 15 to 19 points below
tt-nominal in every table, so the kit's ss models drive harder than its ss tables say, most of all
on falling outputs (-19.1 % and -22.8 %).
The architecture's section "Corners whose kit tables disagree with the kit's models" reports 11 to
19 % on dfxtp_4 from a deck held outside the project, and the runs here find the same on all six
cells: ss-hot's furthest cell is dfxtp_4 at 17.3 %, and its median is 13.983 % against 10 %. No
model, section, supply or temperature was chosen to narrow it.

### Plain against extracted at ss

reports/ss-plain-vs-extracted.md sets the two ss runs side by side at every point both hold, as
reports/tt-plain-vs-extracted.md does at tt. Delays change in % of the plain value, constraints in
ps, each the median over the points shown (the seven-value delay tables at ss, the thinned ones at
tt, and the kit's 3 by 3 constraint points at both).

| table | ss, all points | ss, smallest load | ss, largest load | tt, all points | tt, smallest load | tt, largest load |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | +39.0 % | +53.0 % | +5.6 % | +41.0 % | +54.3 % | +9.3 % |
| cell_fall | +40.7 % | +56.6 % | +12.5 % | +34.0 % | +61.4 % | +19.5 % |
| setup rise_constraint | +111.3 ps | | | +58.7 ps | | |
| setup fall_constraint | +96.4 ps | | | +50.0 ps | | |
| hold rise_constraint | -72.5 ps | | | -38.9 ps | | |
| hold fall_constraint | +2.0 ps | | | -4.1 ps | | |

The extracted netlist's capacitance slows the delays by about the same share at both corners, half
again at the smallest load and a few % at the largest. In ps the constraints move about twice as
far at ss as at tt, as the cells themselves are about twice as slow there. The ss runs are
20261222T032813Z-5cc94be3b01a of ss-hot-plain and 20261222T023929Z-d8094e9b87fc of ss-hot, the tt
runs 20261221T214828Z-93b0ce721165 of both tt configs.

### The pulse change on ss-hot-plain

The longer initialising pulse and wide bracket changed ss-hot-plain's deck text, so its new run
also measures what they did to the values. `etalon-drift diff` of run
20261222T032813Z-5cc94be3b01a against run 20261221T214828Z-93b0ce721165 of ss-hot-plain
(reports/ss-hot-plain-pulse-drift.md) compares 10,186 grid points and exits 1 on one of them:
dlxtp_1 D setup_falling rise_constraint at 3.437 ns and 0.01 ns drifts by -2.014 ps against the
2 ps allowed. Per cell and arc type the median drift lies within 0.25 ps and the largest elsewhere
is 1.94 ps (dfrtp_1 D hold fall). The delays and slews move by at most 0.58 ps. A change of the
stimulus before the measured edges therefore reaches a constraint by up to 2 ps at ss, where the
latch's GATE now stays high 0.6 ns longer before the measured cycle.

## Run times

Measured on this machine (8 cores) from an empty cache.

| step | 8 cores | 2 cores (estimate) |
| --- | --- | --- |
| characterisation of dfxtp_4 and dfrtp_1 at tt-nominal-plain (32 decks) | 2 min 3 s (run 20261219T212347Z-43a37ef4b551), 2 min 16 s (run 20261219T213343Z-ad6db5d5fc33) | 9 min |
| the same at tt-nominal (32 decks) | 3 min 29 s (run 20261219T223833Z-ee35aab84158, 23 min 25 s of CPU) | 12 min |
| sdfxtp_2, edfxtp_1, dlxtp_1 and dlclkp_1 at tt-nominal-plain (124 decks, dfxtp_4 and dfrtp_1 from the cache) | 14 min 14 s (run 20261219T234222Z-e428bcdaaf4c) | under 57 min |
| the same at tt-nominal (124 decks) | 16 min 6 s (run 20261219T235641Z-e428bcdaaf4c) | under 65 min |
| extraction and LVS of the six cells | 6.2 s, the median of 5 whole-process runs at commit ee35aab (one core) | 6 s |
| signoff run signoff/seq-plain.toml, whole, after run 20261219T213343Z-ad6db5d5fc33 | 55 s, of which the fault build takes 46 s (6 decks) | 3 min |
| signoff run signoff/seq-extracted.toml, whole, on the libraries of run 20261219T223833Z-ee35aab84158 | 13 s | 1 min |
| unit tests (310) at commit 104049d | 46 s | 2 min |
| unit tests (422 and 8 expected failures) at commit f127d33 | 47 s (1 min 6 s of CPU) | 1 min |
| .ci/run from a fresh clone with an empty HOME | 3 min 57 s at commit a25c960850fb (20 min 20 s of CPU); 9 min 32 s at commit 104049d (54 min 8 s of CPU); 7 min 15 s at commit f127d33, with the sample dfrtp_1 and dlclkp_1 (38 min 35 s of CPU) | 20 min |
| .ci/run from a fresh clone with an empty HOME, refined grids, dfrtp_1 at tt-nominal-plain and dlclkp_1 at tt-nominal | 36 min 57 s at commit 30af563 (4 h 39 min of CPU), of which the sample with the tests beside it took about 31 min and signoff's faults 6 min 13 s | 2 h 20 min |
| the same with the lattice search | 26 min 18 s at commit 39325e2 (3 h 3 min of CPU), of which signoff's faults took 5 min 47 s; 690 tests passed and 11 are expected failures | 92 min |
| the same with the point-timed search and the sample back to dfrtp_1 and dlclkp_1 at both tt configs | 18 min 11 s at commit 261edd0 (1 h 53 min of CPU), of which signoff's faults took 4 min 28 s; 783 tests passed and 7 are expected failures | 57 min |
| the same with the grids placed by the measured error and half-step stop times | 18 min 25 s at commit d9d8e5c (1 h 54 min of CPU), of which signoff's faults took 3 min 54 s; 817 tests passed and 7 are expected failures | 57 min |
| the same with the second criterion on the 1 ps lattice, the crease rule and the falling-clock fault | 13 min 28 s at commit 405c939 (1 h 13 min of CPU), of which signoff's faults took 3 min 22 s; 844 tests passed and 9 are expected failures. The sample's four libraries equal the committed ones but for the line that names the run (runs 20261221T100415Z-405c93961dbd) | 37 min |
| the same with diff, the gear test and the cache fault | 15 min 37 s at commit 89c27d3 (1 h 11 min of CPU), of which signoff's faults took 3 min 27 s on seq-plain and 2 min 14 s on seq-extracted; 898 tests passed and 9 are expected failures. The sample's four libraries equal the committed ones but for the line that names the run (runs 20261221T135527Z-89c27d3884e8). An untimed run of the same commit took 16 min 32 s | 36 min |
| the same with kitcheck, the kit split, the ss grid map and the fixes for ngspice's aborts at ss | 16 min 35 s at commit 05ae844 (1 h 19 min of CPU), of which signoff's faults took 3 min 14 s on seq-plain and 1 min 54 s on seq-extracted; 973 tests passed and 9 are expected failures. The sample's four libraries, built with the point template that moves near breakpoints together, equal the committed ones but for the line that names the run (runs 20261221T181534Z-05ae844b4587) | 40 min |
| the same with kitcheck at any corner, whose kit check of the sample now stands before its Liberty is written | 10 min 44 s at commit 2dba44c (51 min of CPU as /usr/bin/time counted it), of which signoff's faults took 2 min 12 s on seq-plain and 1 min 24 s on seq-extracted; 1018 tests passed and 9 are expected failures. The sample's kit check passed at 19.428 % (plain) and 5.680 % (extracted), and its four libraries passed signoff's rebuilt check (runs 20261221T232344Z-2dba44cf171a) | 26 min |
| the same with the ss configs on seven-value delay tables and the longer initialising pulse outside tt and ff | 12 min 25 s at commit 8c0a327 (55 min of CPU as /usr/bin/time counted it), of which signoff's faults took 2 min 20 s on seq-plain and 1 min 42 s on seq-extracted; 1062 tests passed and 9 are expected failures. The sample's decks at tt are those of the commit before, and its four libraries passed signoff's rebuilt check | 28 min |

The unseen points and the refinement of issues 5 and 19 took the following, each run with the cache
of the ones before, so that a row counts only the decks it ran, except where a row says it started
from an empty cache. Runs marked "beside" shared the machine
with another run, so their wall time is longer than the machine alone would take, while their CPU
time is their own.

| step | decks | 8 cores, wall | CPU | 2 cores (CPU / 2) |
| --- | --- | --- | --- | --- |
| unseen points of the six cells on 3x3 grids, tt-nominal-plain (run A), 7 jobs | 176 | 15 min 11 s | 1 h 42 min | 51 min |
| the same at tt-nominal (run D), 7 jobs, beside | 176 | 25 min 45 s | 2 h 9 min | 64 min |
| dfrtp_1 and dlclkp_1 on round-1 grids, tt-nominal-plain (run B), 4 jobs, beside | 144 | 49 min 4 s | 2 h 29 min | 75 min |
| the same at tt-nominal (run E), 6 jobs, beside | 152 | 36 min 24 s | 2 h 52 min | 86 min |
| round 2, tt-nominal-plain (run C), 4 jobs, beside | 108 | 39 min 2 s | 2 h 1 min | 61 min |
| round 2, tt-nominal (run F), 6 jobs, beside | 150 | 38 min 57 s | 2 h 58 min | 89 min |
| round 3, tt-nominal-plain (run 20261220T031333Z-642aeb11636a), 4 jobs | 57 | 19 min 52 s | 1 h 5 min | 32 min |
| round 3, tt-nominal (run 20261220T032744Z-912b5152b7ba), 4 jobs | 15 | 4 min 10 s | 15 min | 7 min |
| lattice search, dfrtp_1 and dlclkp_1 on round-3 grids, tt-nominal-plain (run 20261220T174225Z-c4995a02248b), 4 jobs, beside | 86 grid and 86 unseen | 30 min 17 s | 1 h 58 min | 59 min |
| the same at tt-nominal (run 20261220T174225Z-c4995a02248b), 4 jobs, beside | 89 and 89 | 33 min 2 s | 2 h 9 min | 64 min |
| lattice search, six cells, the four others on 3x3 grids, tt-nominal-plain (run 20261220T184605Z-fda7668682e8), 4 jobs, beside | 186 and 230 | 61 min 34 s | 4 h 4 min | 2 h 2 min |
| the same at tt-nominal (run 20261220T184605Z-fda7668682e8), 4 jobs, beside | 190 and 234 | 68 min 3 s | 4 h 30 min | 2 h 15 min |
| point-timed search, dfrtp_1 and dlclkp_1, 4 ns window, tt-nominal-plain (run 20261220T224346Z-07c50c525b41), 4 jobs, beside | 16 | 14 min 5 s | 40 min 33 s | 20 min |
| the same at tt-nominal, 4 jobs, beside | 16 | 13 min 34 s | 42 min 7 s | 21 min |
| point-timed search with the settling rule, tt-nominal-plain (run 20261220T231342Z-a7b6af48a9fb), 4 jobs, beside | 16 | 9 min 53 s | 32 min 49 s | 16 min |
| the same at tt-nominal, 4 jobs, beside | 16 | 11 min 13 s | 42 min 19 s | 21 min |
| placed grids: dfrtp_1 and dlclkp_1 on the kit's 3x3 grids, tt-nominal-plain (run 20261221T031152Z-ece8c2f43224), 4 jobs, beside | 16 | 2 min 47 s | 10 min 28 s | 5 min |
| the same at tt-nominal (run 20261221T031151Z-ece8c2f43224), 4 jobs, beside | 16 | 3 min 17 s | 12 min 19 s | 6 min |
| placed grids, round-1 grids of the six cells, tt-nominal-plain (run 20261221T031516Z-ce608cc24c78), 4 jobs, beside | 60 | 40 min 42 s | 2 h 35 min | 78 min |
| the same at tt-nominal, 4 jobs, beside, stopped by three aborts at the stop time (M11), then resumed from the cache (run 20261221T041302Z-153fe9907454) | 60 | 53 min 11 s and 4 min 20 s | 3 h 26 min and 10 min 40 s | 1 h 48 min |
| round-2 grids, tt-nominal-plain (run 20261221T035957Z-029bad29258a), 4 jobs, beside | 43 | 18 min 30 s | 1 h 8 min | 34 min |
| round-2 grids, tt-nominal (run 20261221T041943Z-41cf1eed8be4), 4 jobs, beside | 44 | 21 min 57 s | 1 h 22 min | 41 min |
| round-3 grids, tt-nominal-plain (run 20261221T041943Z-41cf1eed8be4), 4 jobs, beside | 43 | 3 min 59 s | 11 min 30 s | 6 min |
| round-3 grids, tt-nominal (run 20261221T044232Z-3595e27257c1), 8 jobs | 5 | 4 min 39 s | 14 min 25 s | 7 min |
| one config of six cells on their placed grids, tt-nominal-plain, from an empty cache (run 20261221T044930Z-3274299a1e90), 8 jobs, alone | 68 | 29 min 29 s | 3 h 31 min | 1 h 46 min |
| the second criterion on the 1 ps lattice, six cells, tt-nominal-plain, from an empty cache (run 20261221T073127Z-b93aeda44d31-dirty), 8 jobs, beside | 68 | 43 min 38 s | 2 h 10 min | 65 min |
| the same at tt-nominal, from an empty cache (run 20261221T073300Z-4ee81c1ce2cd), 8 jobs, beside | 68 | 48 min 47 s | 2 h 38 min | 79 min |
| round 4, tt-nominal-plain (run 20261221T081954Z-80add9c80ff3-dirty), 4 jobs, beside | 5 | 2 min 4 s | 3 min 16 s | 2 min |
| round 4, tt-nominal (run 20261221T083014Z-aacedf93bebb), 8 jobs | 9 | 2 min 52 s | 7 min 55 s | 4 min |
| one config of six cells on their placed grids, tt-nominal-plain, from an empty cache (run 20261221T084032Z-aacedf93bebb), 8 jobs, one probe process beside | 68 | 19 min 12 s | 2 h 1 min | 60 min |
| the same into a build folder of its own with no earlier run (run 20261221T090201Z-b7e8a4184880), 5 jobs, beside | 68 | 28 min 5 s | 2 h 12 min | 66 min |
| the same with the entries of 1,894 grid points removed from the cache (run 20261221T095450Z-0d81d7657304-dirty), 8 jobs, alone | 68 | 7 min 29 s | 48 min 7 s | 24 min |
| the retrying template, six cells, tt-nominal-plain, from an empty cache (run 20261221T114906Z-8612a01e2945), 3 jobs, beside the two below | 44 | 47 min 13 s | 2 h 0 min of constraint decks | 60 min |
| the same at tt-nominal (run 20261221T114908Z-8612a01e2945), 3 jobs, beside | 44 | 65 min 52 s | 2 h 51 min of constraint decks | 86 min |
| the same at tt-gear on tt-nominal's grids (run 20261221T114910Z-8612a01e2945), 3 jobs, beside | 44 | 69 min 3 s | 3 h 0 min of constraint decks | 90 min |
| tt-gear round 1 (run 20261221T125845Z-fdbc75565523), 8 jobs, alone | 17 | 2 min 52 s | not recorded | |
| tt-gear round 2 (run 20261221T130406Z-90dc169501cf), 8 jobs, alone | the new points of one table | 1 min 39 s | 1 min 53 s of user time | 1 min |
| six cells at tt-nominal-plain on its refined grids, from an empty cache (run 20261221T214828Z-93b0ce721165), 3 jobs, beside the two below | 68 | 50 min 1 s | 1 h 31 min as /usr/bin/time counted it | 46 min |
| the same at tt-nominal (run 20261221T214828Z-93b0ce721165), 3 jobs, beside | 68 | 78 min 19 s | 2 h 7 min as /usr/bin/time counted it | 64 min |
| six cells at ss-hot-plain on its refined grids, from an empty cache (run 20261221T214828Z-93b0ce721165), 6 jobs, beside | 68 | 81 min 12 s | 6 h 9 min as /usr/bin/time counted it | 3 h 5 min |

Rounds 2 and 3 reran more decks than the points they added, because a deck's title names its row
and an inserted row renumbers every later row of the table, so their decks miss the cache. Round 1
ran every grid and unseen deck of the two refined cells afresh, 8958 s of CPU at tt-nominal-plain
and 10312 s at tt-nominal for eight tables, about 1120 s and 1290 s a table, and the later rounds
added about a tenth more points. With 44 tables like them (the four other cells, with SCE and DE at
both stored levels), one config of all six cells would take about 15 h of CPU at tt-nominal-plain
and 17 h at tt-nominal, about 2 h on 8 cores and 8 h on 2. That is six times the plan's 20
minutes. This is arithmetic from the runs above. No single run of a whole config on refined grids
was timed, and the four other cells were not refined. With the lattice search a table of dfrtp_1 or dlclkp_1 takes
about 770 s at tt-nominal-plain and 840 s at tt-nominal (runs 20261220T184605Z-fda7668682e8), so the
same arithmetic gives about 11 h and 12 h of CPU for a config of six refined cells, 1.5 h on 8 cores
and 6 h on 2, still more than four times the plan's 20 minutes.

One config of the six cells on their placed grids was timed alone from an empty cache:
tt-nominal-plain in run 20261221T044930Z-3274299a1e90 took 29 min 29 s on 8 cores (8 jobs) and
12,682 s of CPU, so about 1 h 46 min on 2 cores. The plan allows 20 minutes, and the miss stands in
signoff/pending. The run took 8.0 transients a constraint point at 0.291 s a transient, and a table
with its unseen points 339 s of CPU on average (1072 s for the largest, edfxtp_1 DE at both stored
levels). Its figures are whole-process figures of one run. tt-nominal was not timed alone; its
rounds above add up to about 5 h of CPU with the cache, and its tables take 0.395 s a transient.
At the grid points of the run before (20261221T041943Z-41cf1eed8be4, whose points came from the
cache of the rounds), 3 of the 4,170 written values of the fresh run differ, by 0.13 to 0.30 ps
(G8 in the design review).

The 2-core figures scale the CPU time. The CPU time of the two runs of the new cells was not
recorded, so their 2-core figures are four times the wall time, a bound that assumes all eight
cores busy throughout. The characterisation used 15 min 18 s and 16 min 59 s of
CPU, about 8.5 minutes of work for two cores, plus the tail of the longest row decks. The fault
build reruns only the six setup decks of dfrtp_1, because cache keys name files under the project
root relative to it, so signoff's copy of the project finds the entries of the original. Since the
point-timed search the planted fault patches the point template, which every constraint point of
dfrtp_1 shares, so the fault build reruns all four of its tables.

Both runs gave the same tables to the last written digit: the libraries rebuilt from the second
differ from the committed ones only in the line that names the run.
