Design review
=============

The plan was reviewed once before any design work (findings R1 to R12) and a second time by
reading the plan and the specification (cases S1 to S4). Cases E1 to E4 came up while extraction
was built, and C1 to C6 while the scan, enable, latch and clock-gate cells were built. U1 to U12
come from a review of the plan and the work item for unseen points, grid refinement and the fine
sweep (issue 5), made before that part was built, and V1 to V6 from a review of the change to CI's
sample that the refined grids forced. W1, W4 and L1 to L7 belong to the lattice search (issue 17),
W2, W3 and M1 to M11 to the point-timed transients and the point cache (issue 18, M11 found in the
runs of issue 19), and W5 and G1 to G8 to the grids placed by the measured error (issue 19).
X1 and X2, with G7 and G8 again and H1 to H5, belong to the falling-clock fault, one value a point
and the crease rule (issue 24), and P1 to P6 to a review of that step's change of the second
criterion to the 1 ps lattice, given only the plan, the issue and the change. Y1 to Y12 come from a
review of tt-gear, the diff engine and the cache fault (issue 6), given the plan, the issue and the
design as first built, and Z1 to Z4 were found while that step was run and read. V1 to V15, K1
to K5 and Q1 to Q5 belong to kitcheck and the ss corner on plain netlists (issue 25), and D1 to D3
with A1 to A12 to kitcheck at any corner and Liberty past its kit check (issue 33), and I1 to I9
with J1 to J4 and N1 to N4 to the ss corner on extracted netlists (issue 34). Each row gives the failing case, how serious it is, what the design does about it, and the test or
run that covers it. "Not built yet" means the part is not in the repository; its row in
signoff/pending says so too.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Arcs whose right outcome is no output edge (clock-gate GATE setup and hold, DE setup and
       hold, latch hold) have no clock-to-Q to push out, so the relaxed end fails and the unit
       fails.
     - high
     - Every constraint arc names its event in its cell file. ``edge`` arcs use a 10 % pushout of
       the named delay, ``still`` arcs a glitch bound of 10 % of the swing. Both are reported with
       the pass-fail result.
     - tests/test_ideal_sampler.py runs an ``edge`` and a ``still`` sampler through the setup and
       hold templates, both data edges, against the closed form. tests/test_plans.py checks every
       declared event of the six cell files against the cell's function. dlclkp_1, whose GATE
       fall setup and rise hold are ``still`` arcs, is in CI's sample.
   * - R2
     - ngspice exits 0 after an aborted ``tran``, ``meas`` on partial data returns a number, and a
       failed ``meas`` leaves its vector undefined, so a wrong result could be cached.
     - high
     - Every step prints its last simulated time, its stop time and a defined-flag. The runner
       fails the unit on any error, abort or failed line, a short step, an undefined flag or a
       missing, doubled, non-numeric or out-of-bracket value, and caches nothing then.
     - tests/test_parse.py; tests/test_runner.py plants an interrupted step and finds no cache
       entry.
   * - R3
     - The 3 by 3 constraint grid is 9.4 ps off a straight line for dfxtp_4 D setup, and the
       plan's interior unseen point does not show it.
     - high
     - Grids gain points where the bound needs them (kit points, then midpoints of our own).
     - Not built yet (issue 5). The unseen-point gate is not built either.
   * - R4
     - ``[[rebuilt]]`` compares whole files, so a two-cell sample never equals a six-cell library.
     - high
     - One whole library a cell under lib/<config>/, and ``make lib`` merges them for users.
     - signoff's rebuilt check passes on both sample cells; tests/test_merge.py.
   * - R5
     - The dfxtp_4 fault diffs against results that are never committed.
     - high
     - Results are kept per run id with ``latest``; diff will take a committed Liberty file.
     - Runs are kept per id. diff and the fault are not built yet (issues 6 and 8).
   * - R6
     - sdfxtp_2 SCE setup is 74 ps storing 1 and 173 ps storing 0; one stored level writes the
       smaller.
     - high
     - Select and enable pins are measured at both stored levels and the larger is written.
     - tests/test_plans.py picks the larger with unequal values in both orders and keeps both in
       the results. SCE and DE run at both levels in every config.
   * - R7
     - kitcheck would judge the committed lib/ and every corner.
     - medium
     - The signoff configs take ``libroot`` from ``[vars]``, so kitcheck can pass ``build/lib``.
     - ``[vars] libroot`` is in signoff/seq-plain.toml. kitcheck is not built yet (issue 7).
   * - R8
     - ff_n40C_1v95 matches two kit files (with its ``_ccsnoise`` twin), and two runs started
       together share a run folder.
     - medium
     - ``_ccsnoise`` files are excluded and a match must be unique. Run folders are
       build/runs/<pid>/w<worker pid>/.
     - tests/test_kit.py (the ff match and the two-file case); tests/test_runner.py starts two runs
       at once on one build folder.
   * - R9
     - ngspice 45 ignores OMP_NUM_THREADS and runs two threads, so eight decks run at a quarter of
       the throughput.
     - high
     - .spiceinit is the kit's spinit plus ``set num_threads=1``.
     - tests/test_runner.py reads one thread from a live ngspice, and more than one without the
       line.
   * - R10
     - At 7 by 7 one tt config took 60 minutes on 8 cores.
     - high
     - Initialising cycle at the fastest slew, neighbour brackets of 32 ps, pushout started from
       the pass-fail result, units split by grid row, grids refined only where needed.
     - Built for tt; the timings are in doc/method.md. The ss benchmark is not built yet.
   * - R11
     - CI reruns dfxtp_4 whole for the gear test and each fault.
     - high
     - ``run --arc`` and ``--point`` select one table and one grid point.
     - The selection is built and used in tests/test_runner.py. The gear test and its fault are not
       built yet.
   * - R12
     - Items 4 and 5 of the plan need 75 to 114 minutes of flow runs.
     - medium
     - Work is split by corner pair in the issues.
     - Issue sizes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The cache key leaves out .spiceinit, so a changed ngspice setting in the kit's spinit would
       be served from the cache and reported as no drift.
     - high
     - The key holds the full text of the .spiceinit as written.
     - tests/test_runner.py (a changed spinit line changes the key) and tests/test_cache.py.
   * - S2
     - Unseen points only in the first and last interval miss a middle interval where setup bends
       (a parabola through dfxtp_4's three setup values is 2.4 ps off the table at 0.75 ns).
     - high
     - Unseen points are to go in the middle of every interval of both axes along the edge rows
       and columns, with one interior point, and grids are refined until all pass.
     - Not built yet (issue 5); the rule is in doc/method.md.
   * - S3
     - CI re-simulates setup and hold only for the sample cells, so a committed table that is too
       large for another cell or corner would pass signoff's "works at the written setup".
     - medium
     - CI is to simulate a fixed list of unseen setup and hold points for every committed cell
       and config and fail beyond 2 ps.
     - Not built yet (issue 5); the rule is in doc/method.md. CI rebuilds dfrtp_1 and dlclkp_1
       only, so a wrong table of the other four committed cells is caught only by signoff's own
       run at one grid point.
   * - S4
     - After a failed LVS or a kit update, ``run`` goes on with the old extracted netlist.
     - high
     - ``extract`` removes the old netlist of a cell whose LVS fails, and ``run`` exits 2 when the
       netlist is missing or its recorded GDS, CDL or SPICE sha256 differs from the kit file's.
     - tests/test_extract.py (an altered CDL and a CDL without the cell each remove a stand-in
       netlist; a changed or missing record is refused with a message naming ``etalon-drift
       extract``).

Extraction
----------

Cases found while extraction and LVS were built (issue 3). They were not part of a review of the
plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The kit CDL gives each transistor as an M device of the short model name (nfet_01v8), while
       Magic writes X calls of sky130_fd_pr__nfet_01v8. netgen with the kit's setup took both as
       black boxes with unlike pins, and dfrtp_1 failed pin matching on RESET_B although its
       devices and nets agree.
     - high
     - Each M line of the CDL cell is rewritten as an X call of its ``sky130_fd_pr__`` model with its
       parameters unchanged, the form that the kit's setup pairs and permutes. Nothing else in the
       cell changes, and only a unique match with no property error counts.
     - tests/test_extract.py: the rewrite, all six cells matching, and a CDL copy with one width
       changed failing on a property error.
   * - E2
     - ext2spice writes the same capacitors in another order and orientation from one Magic
       process to the next, so the same GDS gave another netlist text and new cache keys.
     - medium
     - Capacitors are sorted by node pair and renumbered before the netlist is written.
     - tests/test_extract.py: the order of two turned lists, and two extractions of dfrtp_1 giving
       the same bytes.
   * - E3
     - ext2spice writes a capacitor below 1 aF as 0, so the netlist lacks 2.3 aF to 11.4 aF a cell
       of the capacitance in Magic's .ext file.
     - low
     - Kept as Magic writes it, and stated in doc/method.md. The second reading of the wiring
       capacitance applies the same rule.
     - tests/test_extract.py: the record against the .ext total for all six cells, and the lost
       share under 0.1 % of it. The first case, the record against every .ext capacitor within
       1 aF, fails on all six cells and is kept as an expected failure.
   * - E4
     - Magic's ``load`` of a name that the GDS does not hold makes an empty cell, which would
       extract to an empty netlist.
     - medium
     - tcl/extract.tcl checks the name against the cells read from the GDS and writes nothing for
       it, and ``extract`` then fails the cell.
     - tests/test_extract.py runs Magic on a made-up cell name.

Scan, enable, latch and clock-gate cells
----------------------------------------

Cases found while the four remaining cells were built (issue 4). They were not part of a review of
the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The next_state of sdfxtp_2 and edfxtp_1 is an expression, and the decks took next_state as
       the name of the data pin, so neither cell could be rendered.
     - high
     - The decks plan their levels from the cell's function. Liberty's functions and the clock
       gate's statetable are evaluated, a clock-to-Q arc names the input it toggles (``data``),
       and each constraint deck derives the output before and after the measured edge.
     - tests/test_logic.py; tests/test_plans.py over every constraint of the six cells.
   * - C2
     - For edfxtp_1 DE the outcome depends on the level already stored, which a side state of the
       inputs alone does not fix. Held DC through the initialising edge, DE low leaves Q at its
       power-up level, and DE high with D unlike Q stores the wrong level.
     - high
     - The state of a DE arc gives Q before the edge, and a state that leaves it open is refused.
       The initialising edge takes the inputs nearest the measurement's own that store the level
       whatever Q held, and side pins move to their levels after the clock falls.
     - tests/test_plans.py (DE with D high and Q low initialises with D low and DE high; a state
       without Q is refused).
   * - C3
     - A declared event that contradicts the cell (``still`` where the output must switch) would
       run and report a glitch bound on a switching output.
     - medium
     - The planner refuses the arc, naming it and the expected outcome.
     - tests/test_plans.py (dlclkp_1 GATE rise setup declared ``still``).
   * - C4
     - Two runs of one config started within the same second took the same run id and wrote into
       one results folder, and the second run.json replaced the first (seen in two probes of
       dlclkp_1 and dlxtp_1).
     - medium
     - A run claims its folder when it starts and takes the next second's id if the folder exists,
       within five attempts. A failed run removes its folder.
     - tests/test_run_ids.py.
   * - C5
     - The Liberty comment that names each table's second criterion takes the 1.10 pushout ratio
       and the 10 % glitch share from the deck constants when the library is written, not from the
       results, so a change of those constants between a run and its library would be described
       wrongly.
     - low
     - Kept. The constants are not config keys, and a change of them changes every deck and so
       every cache key and run.
     - Not covered by a test.
   * - C6
     - The clock-to-Q deck moved D 0.3 ns before the second measured clock edge. That lies inside
       the setup window of edfxtp_1 on its extracted netlist, so cell_fall at 10 ps and 0.5 fF was
       pushed out to 351.6 ps where signoff's own run gave 325.7 ps, and signoff's arcs check
       failed (libraries of run 20261220T001338Z-5e98eb62ffa8).
     - high
     - D settles 1 ns before each measured clock edge (DATA_LEAD in decks.py). The same point is
       324.6 ps in run 20261220T001835Z-f3c74678e5b0, and signoff's arcs check passes. The clock-to-Q
       tables of dfxtp_4 and dfrtp_1 moved by under 1 ps with it.
     - tests/test_plans.py reads the data and clock crossings of every point of the dfxtp_4 and
       edfxtp_1 decks, and fails on the old stimulus.

Unseen points, refinement and the fine sweep
--------------------------------------------

A review of the plan and the work item for issue 5, given only those two texts, looked for cases
where the gate could pass wrongly, fail to run or not fit its budget.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Unseen points in the first and last interval only leave the middle intervals of a refined
       axis unchecked. With dfxtp_4 D setup refined to 0.01, 0.5, 1.0 and 1.5 ns, the interval
       from 0.5 to 1.0 ns, where most of the bend lies, is never run. The middle row and column
       of the grid are reached only by the interior point.
     - high
     - Unseen points lie in the middle of every interval of both axes along the edge rows and
       columns, plus the interior point. The middle rows and columns are still reached only by the
       interior point, as the specification places them.
     - tests/test_unseen.py (a refined axis keeps its middle intervals). The middle rows are
       not covered.
   * - U2
     - A fine sweep whose 40 ps window holds no transition would pass vacuously. With the planted
       setup on the falling clock edge, the bisection is about 1 ns off and every step of the
       window fails.
     - high
     - The judge fails a window with no transition, or with a transition more than 1 ps from the
       bisection, and reports more than one. Each criterion has its own window when their results
       lie more than 36 ps apart. The grid point is taken by the kit's index values (0.5 ns, 0.5 ns),
       so a refined grid does not move it.
     - tests/test_fine_sweep.py (no transition, two transitions, 1 ps either side). A second
       ``[[fault]]`` of signoff/seq-plain.toml runs the dfrtp_1 sweep on the patched copy and needs
       "fine sweep disagrees".
   * - U3
     - For SCE and DE the written table is the larger of two stored levels. Judging each level
       against its own direct runs misses the error of the larger value where the two cross inside
       an interval, and "larger" taken by magnitude picks the more negative of two holds.
     - high
     - Both levels share one grid per table, each unseen point runs at both levels, and the
       numerically larger direct value is compared with the written table.
     - tests/test_unseen.py (two states in both orders, also two negative values).
   * - U4
     - Grid points and direct runs are each bisected to 1 ps, so each lies up to 0.5 ps from its
       transition, and up to 1 ps of the 2 ps bound is bisection noise.
     - medium
     - Kept, and stated in the method note. The bisection loop ends only when its bracket is at most
       1 ps wide, and its step bound is computed after the bracket is found, so a widened bracket
       still ends at 1 ps.
     - tests/test_ideal_sampler.py holds the bisection within 1 ps of the closed form. The noise is
       not measured separately.
   * - U5
     - Refinement has no stop rule, and a step in a table (two neighbouring points locking onto
       different transitions) would never reach 2 ps.
     - high
     - One refinement round is one call of ``etalon-drift refine``, and rounds are counted by the
       caller. An axis stops at 12 points, where the table stays a miss and its cell is left out.
       "Kit index values" are the kit's own values of that constraint table.
     - tests/test_unseen.py (a grid at its cap stays a miss, a table that holds gains no points).
   * - U6
     - A missing direct run could lower the worst error or read as 0 ps, and ``liberty`` could judge
       an older run that used another grid.
     - high
     - The expected points are derived from each table's grid, and a table without all of them
       stops ``liberty`` with exit 2 and is never a left-out cell. ``liberty`` refuses a run whose
       grids differ from grids/CONFIG.toml.
     - tests/test_unseen.py (a missing or garbled run fails the gate, a table without its runs
       stops the library, a stale grid is refused).
   * - U7
     - The refined grids and the direct runs do not fit 20 minutes a tt config on 8 cores. About
       7 points per axis and 9 unseen points per table come to 17 to 37 minutes by the plan's own
       figures, and every round reruns whole tables.
     - high
     - Refinement is a step of its own whose grids are committed, and ``run`` and CI take them as
       they are. Direct runs start from a wide bracket. The measured cost is in doc/method.md.
     - doc/method.md, run times. The budget is missed (see there).
   * - U8
     - Grids that differ between configs of one corner make ``diff`` compare tables on different
       index values, and a grid chosen afresh in CI would differ from the committed one.
     - medium
     - Grids are kept per config in grids/CONFIG.toml, as the work item says, and CI never refines.
       ``diff`` is not built yet (issue 6), which must compare only the index values both tables
       hold, or refuse.
     - Not covered until ``diff`` is built.
   * - U9
     - A pass region with a pocket lets the bisection settle on an inner transition, and a sweep
       centred on it agrees.
     - medium
     - The sweep fails on more than one transition in its window. Nothing else looks for pockets.
     - tests/test_fine_sweep.py (two transitions). Pockets outside the two swept points are not
       covered.
   * - U10
     - A pending row's error could drift from the measured one, or name a cell that is written.
     - medium
     - ``etalon-drift unseen`` writes reports/unseen-CONFIG.md with each cell's verdict and miss
       from the run that made the library, and each left-out row must carry exactly that miss.
     - tests/test_pending.py (rows against the libraries and the committed reports).
   * - U11
     - The unseen-point error is measured against our own lookup, and a comparison point on the
       diagonal of a table with equal axes would not show swapped axes.
     - medium
     - The lookup follows OpenSTA's table lookup and is compared with OpenSTA at four points on a
       table whose two axes differ, inside and outside the grid.
     - tests/test_interpolation.py (swapped axes, clamping and swapped tables each miss OpenSTA).
   * - U12
     - A worst error picked by sign would pass +1.5 ps against -2.5 ps.
     - low
     - The worst is the largest magnitude.
     - tests/test_unseen.py (unequal errors in both orders, one negative; -2.001 ps fails).

CI's sample
-----------

With refined grids, dfrtp_1 and dlclkp_1 took 8958 s of CPU at tt-nominal-plain (run
20261220T014018Z-605efbfdfac7) and 10312 s at tt-nominal (run 20261220T020820Z-d58a69d7a042) before
their second round, so the plan's sample (both cells at both tt configs) with the tests and signoff
came to about an hour on 8 cores. The change: CI characterises dfrtp_1 at tt-nominal-plain and
dlclkp_1 at tt-nominal, the two configs side by side and the tests beside them, and each signoff
configuration keeps the ``[[rebuilt]]`` of its own sample cell. A review given the plan and this
change looked for what CI would stop catching.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - No flop is characterised on the extracted netlist in CI. A template change that shortens
       the settling window after the clock edge could still fit plain dfrtp_1 (clock-to-Q about
       180 ps) but not extracted dfrtp_1 (about 300 ps), and CI would not see it.
     - high
     - Points of the other netlist kind are run on every CI run and compared with the committed
       libraries within 1e-5: dfrtp_1 D setup rise, clock-to-Q and clear at tt-nominal, and
       dlclkp_1 GATE fall setup (a ``still`` arc) at tt-nominal-plain. A constraint point runs its
       whole row, because a deck of the point alone has other edge times and gave 214.77 ps where
       the committed row holds 213.65 ps.
     - tests/test_sample_cross.py. No planted fault of the settling window was made.
   * - V2
     - Two refined cells already cost more than the plan gives six cells at tt (20 minutes on 8
       cores), so regenerating a whole config is far outside the budget.
     - high
     - Grids are committed inputs and a run refines nothing. The measured cost is stated in
       doc/method.md, and the budget is missed.
     - doc/method.md, run times. Not met.
   * - V3
     - The planted setup on the falling clock edge reruns all of dfrtp_1's setup decks, not one
       table at one point, and finds CI's cache only because signoff copies the build folder.
       With refined grids the patched setup tables also miss their own unseen points (26.73 ps at
       0.04062 ns, 1.5 ns in signoff's copy), so ``liberty`` leaves dfrtp_1 out and signoff's arcs
       check, which the fault named, had no dfrtp_1 left to fail on ("no item of arcs went from
       pass to fail").
     - medium
     - The fault now needs dfrtp_1's presence item of signoff's liberty check to fail, which the
       unseen-point gate causes. The fine-sweep ``[[fault]]`` on the same patch runs two decks and
       needs "fine sweep disagrees". signoff's arcs check no longer sees this fault.
     - signoff's faults check on every CI run.
   * - V4
     - Refinement rounds have no cap and could run on in CI.
     - medium
     - CI never refines. An axis stops at 12 points and a round is one command (U5).
     - tests/test_unseen.py.
   * - V5
     - Tests run beside the sample could move the sample's ``latest`` or share its run folder.
     - medium
     - No test writes a results folder under the project's build (test_run_ids and the fine sweep
       use their own folders or only the cache), and run folders are per process. A later test
       that runs a whole config must take its own build root.
     - Not covered by a test.
   * - V6
     - The estimate behind the cut is arithmetic, not a timed CI run.
     - medium
     - doc/method.md gives the CPU time of each characterisation step, from which the sample's
       share follows, and .ci/run is run whole from a fresh clone before each landing.
     - Not covered by a test. .ci/run prints its own time.

Lattice pass-fail and the root search
-------------------------------------

The plan's review of the cheaper constraint search (the section "Review of the cheaper constraint
search" of the architecture's design review, W1 to W5) was held on the plan before this step was
built. W1 and W4 belong to this step (issue 17), W2 and W3 to the next, and W5 to the grids. L1 to
L7 are cases found while the step was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The second criterion's result depended on its starting bracket, so a rerun on other
       neighbours (CI's fresh run against the committed library) differed in the last digits and
       ``[[rebuilt]]`` failed.
     - high
     - Pass-fail ends at a failing n and a passing n + 1 ps. The second criterion ends at two
       adjacent points of a 0.1 ps lattice and reports the root of the line through them. Both
       lattices count from the clock edge's threshold crossing, and there is no voltage stop. A
       prediction stays out of the cache key.
     - tests/test_search.py: dfrtp_1 D setup_rising at one grid point from the wide bracket and
       from predictions 7 ps below, 9 ps above and 400 ps off gives the same pass-fail and written
       value; an ideal-sampler row whose results jump past their predicted bracket gives the values
       of the same row searched from the wide bracket. Runs 20261220T174225Z-c4995a02248b and
       20261220T184605Z-fda7668682e8 of both tt configs started the first row points of dfrtp_1
       and dlclkp_1 from the wide bracket and from the earlier table, with a changed root search
       in the second, and gave every grid and unseen value the same (the one table that gained a
       row in between, the same in its other rows). Each point still takes its clock time from
       its deck's widest ramp (W3, next step).
   * - W4
     - A point without a row neighbour starts from the wide bracket (22 to 26 transients), the
       second criterion's bracket spans the wide bracket, and every point runs its own relaxed
       transient, so 7 transients a point cannot be met.
     - high
     - A point without a row neighbour is read off a table (the config's latest run for the first
       point of a row deck, the table just written for an unseen point). The second criterion's
       bracket starts from the passing pass-fail point and the passing points already run, and
       grows upward from the predicted gap. The relaxed delay is measured once a deck where it
       starts at the clock.
     - tests/test_predict.py (the table lookup off the grid in both axes and in the last interval,
       on a table whose entries all differ, and no prediction from a missing, garbled or holed
       table), tests/test_search.py (one relaxed transient a deck from the clock, none for
       ``still`` arcs, one a point for the latch's setup). The transients a point are in
       doc/method.md with their runs, and miss the target of 7.
   * - L1
     - ``$&`` in a ``.control`` block prints six significant digits, so a PWL breakpoint written
       through it at 10 ns lies up to 0.05 ps off, half the second criterion's lattice step.
     - medium
     - The data edge's breakpoints are assigned to a vector and ``alter`` takes the vector, which
       keeps double precision. The sweep deck does the same.
     - tests/test_ideal_sampler.py at a 1 ps step (second criterion within 0.2 ps of the closed
       form). Not covered by a test of its own.
   * - L2
     - The root search's step bound was checked after a step, so a search that needed one step
       more than its bound still finished.
     - medium
     - The bound is checked before a step is run.
     - tests/test_search.py (the bound set to the steps a search needs passes, one fewer fails
       with its error line).
   * - L3
     - The runner filed its results by cache key. Two units in one call whose decks differ only in
       their predictions had one key, so one result stood for both.
     - low
     - Results are filed by unit name, and a constraint unit's points by their own names. A unit
       and a copy of it with other predictions keep one name, so they must still not go into one
       call (tests/test_search.py calls the runner once a start).
     - Not covered by a test of its own.
   * - L4
     - The row deck and the unseen deck of the same clock transition placed the clock at different
       times (each from its widest ramp), so their relaxed delays, and the pushout deadlines, could
       differ in the last digits.
     - low
     - Each transient places its own clock edge, and the relaxed run of a clock transition has the
       same timing whichever point runs it (W3).
     - tests/test_point_cache.py (a point's key, which holds its relaxed run, is the same in every
       unit and place).
   * - L5
     - On the ideal sampler at a 1 ps largest step, the glitch bound at a 0.5 ns data edge lay
       0.33 to 0.41 ps from the closed form for three of four cases.
     - low
     - The sampler's switches turned at 0.9 V, exactly where the deck places a time step, so
       rounding decided whether the master froze at that step. They now turn at 0.8999999 V (M3),
       and the three cases lie within 0.07 ps.
     - tests/test_ideal_sampler.py.
   * - L6
     - The root search fed the previous point's slope into every step where the last two points lay
       more than 2 ps apart. From an end where the quantity is saturated (0.87 V above the
       threshold) it crept toward the root in 0.38 ps steps and passed its bound of 16 on sdfxtp_2 D
       setup fall and edfxtp_1 DE setup rise at tt-nominal-plain.
     - high
     - The previous point's slope is taken for the first step only, a bracket that two steps have
       not halved is bisected, and the bound is 24 steps.
     - The runs of the six cells at both tt configs in doc/method.md. Not covered by a test of its
       own.
   * - L7
     - The relaxed delay is not fully relaxed 0.4 ns ahead of the clock. For dlclkp_1 GATE setup
       rise at the middle grid point (tt-nominal-plain), CLK to GCLK is 133.430, 133.523 and
       133.657 ps with GATE 0.4, 1.0 and 3.0 ns plus both ramps ahead, and the written setup
       164.572, 164.419 and 163.793 ps. The old search ran its relaxed transient at the deck's
       widest ramp, so that table moved up by 0.73 ps on average (0.03 to 1.48 ps) against the
       committed library, where the other tables moved by less than 0.05 ps on average.
     - medium
     - Not fixed. The relaxed end stays 0.4 ns plus both ramps, as the plan gives it, with the
       relaxed run at the table's fastest data edge.
     - doc/method.md. Probe of one point, not kept as a run.

Point-timed transients and the point cache
------------------------------------------

W2 and W3 of the plan's review of the cheaper constraint search belong to this step (issue 18). M1
to M10 are cases found while it was built. The runs named are those of dfrtp_1 and dlclkp_1 at both
tt configs from empty caches: 20261220T222138Z-e72a0a77b1d7 (first placement, long window),
20261220T224346Z-07c50c525b41 (long window, the runs the settling multiple comes from) and
20261220T231342Z-a7b6af48a9fb (the settling rule).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W2
     - One settling window per corner is too short for a slower netlist at the same corner, and an
       output still at its first rail at the window's end is judged, so a late flip on a ``still``
       arc passes. A clean clone has no full run to take a window from.
     - high
     - The window is a stated multiple (11 at tt) of the point's own relaxed delay, from the end of
       both ramps, and never longer than the 4 ns long window. The multiple is 1.5 times the
       longest settling over relaxed delay (7.27, dlclkp_1 GATE hold rise at tt-nominal) in runs
       20261220T224346Z-07c50c525b41 with the long window, and stands in decks.py, so a clean
       clone has it. An output between 10 % and 90 % of the swing at a short window's end reruns
       with the long window and fails the unit if still undecided. A ``still`` arc takes its
       window's scale from a relaxed run at the tight end.
     - tests/test_window.py: a sampler whose output shows the captured level at once and flips up
       to 1 ns later (76.85 relaxed delays) gives the long window's values at 1.25 times its
       longest settling and wrong ones at 5 relaxed delays; a slow output reruns and then matches
       the long window; an output that stays between the levels fails and caches nothing. Every
       grid and unseen value of 20261220T231342Z-a7b6af48a9fb equals that of 20261220T224346Z-07c50c525b41 with the long
       window.
   * - W3
     - A deck altered only the data source, so its clock edge sat where the slowest point of its
       row needed it (6.4 ns into every transient of a tt row at CLK 0.01 ns), and units could not
       leave their row, so model loading took 15 to 27 % of the CPU.
     - high
     - Each transient alters the clock source too and places its clock edge from its own data
       edge. A point is parsed and cached by itself, keyed without its place, prediction or
       relaxed-run flag, and a unit holds whole rows of a table with their unseen points, at least
       32 points. A deck quits at its first failing point, and the points before it stay cached.
     - tests/test_point_cache.py (a new row runs only its points, counted in transients; an
       options change reruns every point; no neighbour's result enters a key; a failing step
       keeps the points before it; a partly cached run writes the same Liberty). Transients,
       CPU and model-load share in doc/method.md.
   * - M1
     - With the measured ramps 0.4 ns after the initialising edges, the level that a hold
       captures had not settled. The extracted dfrtp_1's D hold rise came out up to 206 ps above
       the committed library in the first grid row, and its unseen points missed by up to
       82.88 ps (run 20261220T222138Z-e72a0a77b1d7).
     - high
     - The measured ramps start 1 ns after the last initialising edge. At the first grid point
       the hold is -33.50 ps at 0.4 ns, -37.23 ps at 1 ns and -37.24 ps at 2 and 4 ns.
     - The unseen points of run 20261220T224346Z-07c50c525b41 and later (all within 2 ps). Probe
       of one point, not kept as a run.
   * - M2
     - Some values drift slowly with the time since the initialising cycle. dlclkp_1 GATE fall
       setup (glitch bound) at CLK and GATE 0.5 ns, tt-nominal-plain, is 214.671, 214.535,
       214.437, 214.322, 214.250, 214.169 and 214.100 ps with 0.1, 0.5, 1, 2, 3, 5 and 8 ns
       between the last initialising edge and the measured ramps. Without the initialising clock
       pulse it is 214.272 and 214.265 ps at 0.1 and 3 ns. dfrtp_1 D hold fall at CLK 1.5 ns and
       D 1.25 ns, tt-nominal-plain, is -391.549, -391.979, -392.568 and -393.220 ps at 1, 2, 4
       and 8 ns.
     - medium
     - Not fixed. No gap of a few nanoseconds settles it, so the gap stays 1 ns and the written
       values carry the history that it gives. This is why they moved by up to 1.47 ps against the
       libraries of the lattice search (doc/method.md).
     - Probes of one point each, not kept as runs.
   * - M3
     - The ideal sampler had no regeneration. Within about 0.5 ps of its capture time at a 0.5 ns
       data edge its output stayed between 10 % and 90 % for good, and the rule failed 7 of its 8
       decks. Its switches also turned exactly at the deck's half-supply time step.
     - medium
     - The test sampler's comparator is 10 uV wide (1 mV before), and its switches turn at
       0.8999999 V. With a near-binary comparator, pushout and the glitch bound of the ideal
       sampler and latch lie within 0.01 ps of pass-fail, so these benches no longer tell a wrong
       pushout ratio or glitch share apart (a ratio of 1.5 moved the old sampler's answer by about
       0.34 ps, in a probe not kept as a run). tests/test_window.py keeps samplers whose outputs settle late.
     - tests/test_ideal_sampler.py. The weaker check of the second criterion is not covered.
   * - M4
     - Settling taken over the final pass-fail bracket missed the root search's steps, which lie
       nearer the capture time. On the late-flipping sampler a root step settled 92.66 relaxed
       delays after the ramps where the point reported 27.66.
     - medium
     - A point reports the largest settling of all its judged steps. That figure depends on the
       steps its search happened to run (2.69868 and 2.71702 for one point from two starts), so
       it is a figure for the rule, never a written value.
     - tests/test_window.py; tests/test_point_cache.py (strict expected failure for the settling
       figure of a partly cached run).
   * - M5
     - After an error a deck went on to its later points, which predicted from a result never
       written (nutmeg's vector() fills a vector with 0, 1, 2 and so on) and ran for many minutes.
     - medium
     - A deck quits at a point's error, and the result vectors start at zero.
     - tests/test_point_cache.py, tests/test_runner.py (a planted error keeps earlier points).
   * - M6
     - A step of a point past the deck's last point was parsed and counted.
     - low
     - It fails the unit.
     - tests/test_parse.py.
   * - M7
     - A settling multiple given as NaN, infinity, a string or None passed to the deck.
     - low
     - decks.window_multiple refuses it, and a multiple below the pushout ratio.
     - tests/test_window.py.
   * - M8
     - A new row or column faster than the table's fastest changes every point's key, because the
       initialising cycle runs at the fastest clock transition and the relaxed run at the fastest
       data transition.
     - low
     - Not changed. Refinement only adds points between existing ones.
     - Not covered by a test.
   * - M9
     - A nutmeg vector of one entry is a scalar and cannot be indexed, so a unit of one point
       failed on its result vectors.
     - low
     - The unit's vectors hold at least two entries.
     - tests/test_search.py (one-point units).
   * - M10
     - ngspice 45 aborted one transient with "Timestep too small; time = 7.34e-09, timestep = 0" at
       its own stop time, in the planted fault's build (dfrtp_1 D setup fall at CLK and D 1.25 ns,
       tt-nominal-plain, with the data edge 200 ps early). The unit failed, so the fault's build
       failed and signoff counted no catch. None of the product runs of this step hit it.
     - medium
     - Not fixed in the product, where such a unit fails and the run stops, as it must. The
       planted fault now places the data edge of grid points only 150 ps early, which builds, and
       its unseen points, placed right, miss by up to 151.52 ps, so `liberty` leaves dfrtp_1 out
       (a uniform shift of grid and unseen points passed the unseen gate, and signoff did not
       catch it). A stop time half a step later ran the aborting deck through, a single trial that
       is not enough to change the rule.
     - signoff's faults in CI. Not covered by a test of its own.
   * - M11
     - Found in the first refinement round of issue 19: two units of edfxtp_1 at tt-nominal-plain
       (D hold rise and DE hold rise, state 1) aborted with "Timestep too small; time = 7.41e-09,
       timestep = 0" at the transient's own whole-step stop time, and every later transient of the
       deck with that stop time aborted the same way. Run on its own, the transient ended 8.5e-23 s
       short of its stop time. A sweep of that transient's deck (the deck of tests/cases/stop_time_abort.sp,
       run with ngspice 45 outside the project's runs, so it has no run id) over 80 stop times of
       whole steps (7.00 to 7.79 ns) ended 7.5e-23 to 9.3e-23 s short every time and aborted 13
       times, while 80 stop times half a step later ended within 8.3e-25 s and never aborted, nor
       did 40 each of four other clock and data transitions swept the same way. Stop times were then
       moved half a step past whole steps, and the first attempt of the round that run
       20261221T041302Z-153fe9907454 finished from the cache still aborted three units the same way
       at 7.315, 7.325 and 7.425 ns (sdfxtp_2 SCE setup rise, dfxtp_4 D setup fall, sdfxtp_2 SCD
       hold fall). The logs point at a last natural step that lands within the minimum step short
       of the stop time, after which ngspice takes a step of 0; ngspice's source was not read for
       this. The waveform reaches the stop time, and every measurement ends 1 ps before it. M10
       reads the same way.
     - high
     - Stop times stay half a step past a whole number of 10 ps steps, which made the abort rarer
       on the plain netlist but not on the extracted one. The parser drops an abort only when it
       reports a step of 0 at a time equal to the stop time of the next step reported, is followed by
       ngspice's "aborted" line, and that step's last time point reaches its stop time. Every other
       abort, and any other ngspice error, still fails the unit.
     - tests/test_parse.py: such an abort is dropped from a constraint and a delay log, and one a
       little before or past the stop time, with a step above zero, without the "aborted" line,
       short of its stop time or with no step after it fails. tests/test_stop_time.py runs the first
       aborting transient at its whole-step stop time, where it must abort, and at the stop time
       that ``decks.stop_time`` gives, where it must run through.

Grids placed by the measured error
----------------------------------

W5 of the plan's review of the cheaper constraint search belongs to this step (issue 19). G1 to G8
are cases found while refine was rebuilt and its rounds were run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W5
     - Intervals were split only where an unseen point missed 2 ps, so a table that passed might
       pass by 2 fs. tt-gear starts from tt-nominal's grids, a change of method moves values by a
       fraction of a picosecond, and dfrtp_1 would leave tt-gear for nothing that moved 2 ps.
     - high
     - refine splits every interval whose unseen point is past 1.5 ps, the 2 ps bound less the
       written values' precision, and the gate stays at 2 ps. Every grid of this step was refined
       until refine changed nothing. Every unseen point then lies within 1.5 ps, except in three
       tables at tt-nominal that reached the 12-point cap (G7).
     - tests/test_unseen.py: a miss of 1.501 ps is split while the table still passes the gate, and
       one of 1.499 ps, or of 1.5 ps a few ulps past it, is not; the gate passes 1.999 ps and fails
       2.001 ps. Runs 20261221T041943Z-41cf1eed8be4 (tt-nominal-plain) and
       20261221T044232Z-3595e27257c1 (tt-nominal), after which refine changed nothing.
       The tt-gear half of the case needs tt-gear, which is not built yet (issue 6).
   * - G1
     - The curvature of an interval is read from its largest miss over its width squared. An interval
       whose edge rows hold and whose interior point misses reads both neighbours at the 0.1 ps
       floor, so the narrower one looked more bent by its width alone, and the cuts crowded toward
       it for no measured reason.
     - low
     - An interval whose own edge rows do not miss is cut evenly.
     - tests/test_unseen.py (an interior miss on the kit's grid cuts both axes at 1.0 ns).
   * - G2
     - A miss of exactly four targets is 6.0 ps, and 0.006 / 0.0015 need not be exactly 4 in floating
       point, so the interval could be cut in three.
     - low
     - The ratio is rounded to nine decimals before its square root.
     - tests/test_unseen.py (6.0 ps gives two parts, 6.001 ps three, 13.5 ps three and 13.501 ps four).
   * - G3
     - A table at the 12-point cap whose worst unseen point lies between 1.5 and 2 ps passes the gate.
       Leaving its cell out for it would ease nothing but would drop a cell that holds.
     - low
     - The capped table keeps its grid and is printed, and a pending row comes with it only when the
       table also misses 2 ps.
     - tests/test_unseen.py (a capped table at 10 ps gives the cell's pending row, one at 1.9 ps
       none, and a grid one point under the cap is refined to the cap).
   * - G4
     - The kit's constraint index at tt (0.01, 0.5 and 1.5 ns) is the grid every table starts from,
       so "kit values first" adds nothing at tt, and every point of the tt grids is our own.
     - low
     - Not changed. The rule takes effect where a kit index holds values inside an interval.
     - tests/test_unseen.py with a kit index of 0.01, 0.5, 0.8 and 1.5 ns.
   * - G5
     - The ends of an interval are graded from the curvature of the intervals beside it. On the
       kit's 3x3 grid an axis has two intervals, so the bend inside the first clock interval (most
       of it between 0.01 and 0.07 ns) cannot be seen, and round 1 places its first point near 0.1 ns.
     - medium
     - Not changed. Round 2 found the largest misses, 2 to 4.3 ps at tt-nominal-plain, at 0.05 to
       0.08 ns and added a point there in nearly every table, so a table took three rounds and
       ended at 82 points on average at tt-nominal-plain and 86 at tt-nominal, against the plan's
       aim of 60 (signoff/pending).
     - The rounds of this step in doc/method.md.
   * - G6
     - A miss is the difference of two written values, so one of exactly 1.5 ps came out as
       1.5000000000000013 ps (dlxtp_1 D hold fall at tt-nominal-plain, run
       20261221T031516Z-ce608cc24c78). It counted as past the target, cut the interval into one part,
       and refine recorded a change that added no point.
     - low
     - A miss counts only when it calls for two parts or more, with the ratio to the target rounded
       as in G2.
     - tests/test_unseen.py (1.499 ps, 1.5 ps and 1.5 ps plus a few ulps of either sign add nothing).
   * - G7
     - Three tables of tt-nominal reached 12 values on their data axis. edfxtp_1 DE hold fall bends
       in that axis at CLK 1.5 ns, where its slope goes from -309 ps/ns between 0.84 and 1.03 ns to
       -181 ps/ns between 1.25 and 1.5 ns, and its unseen point at 1.5, 1.196 ns still misses by
       2.38 ps on an interval 0.113 ns wide. sdfxtp_2 SCE setup rise (1.51 ps) and edfxtp_1 DE setup
       fall (1.71 ps) hold the gate but not the target.
     - medium
     - Not changed: the cap stays. edfxtp_1 is left out of tt-nominal and stands in signoff/pending
       with its miss, and the other two tables are written with less margin than W5 asks. (The
       crease rule of issue 24, below, brought all three within 1.5 ps.)
     - Run 20261221T044232Z-3595e27257c1 and reports/unseen-tt-nominal.md.
   * - G8
     - A point should give the same written value whatever bracket its search starts from (W1), and
       its cache key names no row. Yet 3 of the 4,170 written values of tt-nominal-plain differ
       between the run whose points came from the cache of the rounds
       (20261221T041943Z-41cf1eed8be4) and the run from an empty cache
       (20261221T044930Z-3274299a1e90): dlclkp_1 GATE setup rise at 0.5, 0.1446 ns (118.872 and
       119.006 ps), edfxtp_1 D hold fall at 0.03389, 0.01 ns (-100.233 and -99.938 ps) and dlxtp_1
       D setup fall rise at 1.5, 0.04928 ns (40.565 and 40.352 ps).
     - medium
     - Not found yet. The differences lie within signoff's 1 % for ``[[rebuilt]]``, and the plain
       libraries are written from the run from an empty cache, as CI builds its sample. The cause
       is open. (Found and removed in issue 24, below.)
     - Not covered by a test; tests/test_point_cache.py holds the one case of a path-dependent
       settling figure, as an expected failure.

The falling-clock fault, one value a point and the crease rule
--------------------------------------------------------------

X1 and X2 come from the plan's review of the repairs, the other corners and the cluster runner.
G7 and G8 are the open rows of the step before. H1 to H5 were found while this step was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Timed from the only falling CLK edge of the deck (the initialising pulse's fall at 0.7 ns),
       dfrtp_1's setup data edge lies about 1.2 ns ahead of the capturing rise, the wide bracket's
       tight end passes, and the fault build crashes, which signoff counts as no catch.
     - high
     - tests/faults/setup_on_falling_clock.patch keeps CLK high from the initialising rise, drops it
       200 ps ahead of the capturing rise and times the data edge from that fall. Where the clock
       ramp is too slow for a full swing in 200 ps (clock transitions from about 0.27 ns), the low
       pulse is made just long enough for CLK to reach 0 before it rises. The search brackets and
       the build writes its library. The patched setup tables are 150 to 200 ps too small up to
       clock transitions of 0.2 ns and far more above, and the unseen-point gate leaves dfrtp_1 out
       (12.17 ps at 0.2672, 1.5 ns in the patched build), so the ``[[fault]]`` names the presence
       item of signoff's liberty check. A second entry on the same patch needs "fine sweep
       disagrees" (bisection -353.5 ps, while every offset of the sweep from -369.7 to -329.7 ps
       fails). The patched run's dfrtp_1 was also written without the gate, in a copy, and
       signoff's arcs check failed both its setup items (294.8 ps written where the cell still
       fails at 309.5 ps, and -558.3 ps where it fails at -530.4 ps) while the committed library
       passes them, so no 'tool:' row is needed.
     - signoff's faults check on every CI run (setup_on_falling_clock and
       setup_on_falling_clock_sweep). The ungated library and its arcs run were a probe in a copy
       (patched run 20261221T074613Z-2eb7ba7e2694-dirty), not kept.
   * - X2
     - edfxtp_1 DE hold fall at tt-nominal already holds 12 values on its data axis, so a cut at
       the crossing of its two stored levels would be a 13th and refine would keep the old grid.
     - high
     - refine cuts an interval at the crossing of the two levels, read from their own tables on the
       grid line of the missing point, before it splits the interval by its miss, and a creased
       interval is not split by its miss in the same round. Crease cuts stand in the grids file
       (``creases_1``, ``creases_2``) and the cap counts an axis without them.
     - tests/test_crease.py (the cut on the crossing of two planes with either level the larger on
       either side, a crossing just outside the interval, a table at its cap, a later round's cap,
       a missing level exiting 2). Round 4 at tt-nominal (run 20261221T073300Z-4ee81c1ce2cd) cut
       edfxtp_1 DE hold fall at 1.187 ns.
   * - G7
     - As in the step before: three tables of tt-nominal at the cap, edfxtp_1 DE hold fall 2.36 ps
       off at 1.5, 1.196 ns on the 1 ps lattice (run 20261221T073300Z-4ee81c1ce2cd).
     - medium
     - The crease rule (X2). Round 4 cut edfxtp_1 DE hold fall at 1.187 ns, edfxtp_1 DE setup fall
       at 0.4706 and 0.779 ns of clock and 0.7376 ns of data, and sdfxtp_2 SCE setup rise at
       1.101 ns. edfxtp_1 is written at tt-nominal and its pending row is gone.
     - Run 20261221T083014Z-aacedf93bebb and reports/unseen-tt-nominal.md: DE hold fall -1.43 ps,
       DE setup fall -1.35 ps, SCE setup rise +1.48 ps, and refine changes nothing.
   * - G8
     - As in the step before: 3 of the written values of tt-nominal-plain differed by 0.13 to
       0.30 ps between a run through the cache of the rounds and a run from an empty cache.
     - medium
     - Cause: on the 0.1 ps lattice the second criterion's quantity is not monotonic. The
       transient's 10 ps largest step makes the output at the deadline ripple by a few mV from one
       0.1 ps step to the next, as much as the quantity's own change, so a start from below and a
       start from above end on different crossings (edfxtp_1 D hold fall: -8.1, +4.0, +3.5, -2.8,
       +1.7 mV from -100.3 to -99.9 ps, written -100.233 or -99.938 ps, in probe sweeps at commit
       66b0218 that were not kept as runs). The transient at one lattice point gives the same
       quantity whatever ran before it in the deck. Fix: above the passing pass-fail point the
       second criterion ends on the 1 ps lattice, where the quantity changed by 8 to 47 mV a step,
       always in one direction, at the three points (the same probes). A root in the
       1 ps below the passing point is still found on the 0.1 ps lattice.
     - tests/test_one_value.py (each point from a cold start, three hinted starts and the values
       both earlier runs wrote: one value to the last digit). Runs 20261221T081954Z-80add9c80ff3-dirty
       (through the cache of run 20261221T073127Z-b93aeda44d31-dirty) and
       20261221T084032Z-aacedf93bebb (empty cache): 0 of 3,398 written values differ.
       Run 20261221T095450Z-0d81d7657304-dirty ran with the cache entries of 1,894 grid points of
       run 20261221T084032Z-aacedf93bebb removed at random (seed 2412), so that 1,179 of them started
       from their cached neighbours where that run started them from the row or the column: 0 of
       3,398 written values differ.
   * - H1
     - The 1 ps lattice moves written values by up to 0.63 ps against the libraries it replaces
       (sdfxtp_2 D hold fall at 0.01, 1.5 ns, run 20261221T081954Z-80add9c80ff3-dirty against
       the library of run 20261221T044930Z-3274299a1e90), and some tables that held 1.5 ps no
       longer do.
     - low
     - Both tt configs were refined again until refine changed nothing: round 4 added a point to
       four tables of tt-nominal-plain and two of tt-nominal, beside the crease cuts.
     - Runs 20261221T073127Z-b93aeda44d31-dirty and 20261221T073300Z-4ee81c1ce2cd, grids/.
   * - H2
     - A crease cut is placed where the straight line through the two levels' difference at the
       interval's ends meets zero. Where the levels bend, the cut lands beside the crossing, and
       since crease cuts lie outside the cap, nothing bounds how many later rounds cut again
       beside it.
     - low
     - Not changed. Each such cut lands closer to the crossing than the one before. Round 5 at
       tt-nominal added none.
     - Not covered by a test.
   * - H3
     - The interior unseen point lies off both axes. Its miss on one axis could be the crease of
       the other.
     - low
     - It reads the crossing on the line through itself, each level taken linearly between the
       grid lines either side, and its miss on the other axis is not split in the same round when
       its interval on this axis is cut at a crossing. A real bend on the other axis then waits a
       round.
     - tests/test_crease.py (the interior point reads the line through itself).
   * - H4
     - Both build faults, setup_data_early and setup_on_falling_clock, are caught by the same
       presence item of signoff's liberty check, because the unseen-point gate leaves dfrtp_1 out
       first. No planted fault reaches signoff's arcs check.
     - medium
     - Not changed. X1's probe shows the arcs check failing the patched cell when it is written.
       A patch shaped for the arcs check alone was not made.
     - signoff's faults check.
   * - H5
     - A cell with more than two side states has no single crossing of two levels.
     - low
     - refine stops with exit 2 on such an arc. Every cell today has at most two.
     - tests/test_crease.py (missing levels exit 2).

The second criterion on the 1 ps lattice
----------------------------------------

A review of the change, given only the plan, the issue and the change with the sweeps behind it,
looked for cases where a point could still depend on its start, or lose accuracy or cost. It ran
seven whole tables at tt-nominal-plain and tt-nominal on the new template, each with its row
predictions and with every point hinted at four pairs of shifted starts, and the dlclkp_1 table
with ten starts in all: no point differed (the old template differed at 2 of 114 points of the
dlclkp_1 table, one of them the point of G8). Every probe sweep of the quantity in 1 ps steps, at
about 40 points, changed sign once, with slopes of 5.9 to 33 mV/ps and 3.1 mV/ps at a slow corner
made up for the probe. Those runs were the review's own, in a folder outside the project, and are
not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The second-criterion sweep at dlclkp_1 GATE setup rise (0.5, 0.5 ns) finds its one transition
       0.250 ps (tt-nominal-plain) and 0.450 ps (tt-nominal) below the bisection, past the test's
       0.2 ps. At the point of G8 the deck's own 0.1 ps sweep changes sign three times.
     - medium
     - Not changed. The 0.1 ps lattice of commit 66b0218 gave 164.565 and 208.241 ps there (a probe
       of that one point at each config, not kept as a run), within
       0.05 ps of the 1 ps lattice's 164.607 and 208.246 ps, so it misses the same way, and the
       sweep's own relaxed delay is 0.12 and 0.15 ps longer than the bisection deck's. The case
       stands as a listed miss, and the test's 0.2 ps stays.
     - tests/test_second_sweep.py, two expected failures (dlclkp_1 setup rise middle).
   * - P2
     - The written value's error against a smooth curve is larger than 0.35 ps in places: single
       lattice points lie up to 0.40 ps off a cubic through 17 points at dlclkp_1 GATE
       setup_rising rise_constraint (0.839, 0.01 ns), and near the pass-fail knee the line through two points 1 ps apart lands
       0.134 ps late at dlxtp_1 D hold_falling rise_constraint (1.5, 1.5 ns) and 0.082 ps late
       at dlclkp_1 GATE setup_rising fall_constraint (0.04714, 1.059 ns), 0.34 ps in a case made by moving the lattice 0.4 ps. An
       unseen point and the table around it carry such errors each, so the 0.5 ps between the
       1.5 ps refine target and the 2 ps gate can be used up.
     - medium
     - Not changed in this step. The gate stays at 2 ps and the target at 1.5 ps. The review
       proposes a lower target from a measured precision, or a fixed 0.1 ps bisection of the final
       pair where its lower end is the passing pass-fail point, which stays independent of the
       start because the pair is. Either reruns every point.
     - Not covered. Listed in the closing note of issue 24.
   * - P3
     - The passing points of the pass-fail bisection can show the quantity out of order (a passing
       point with a positive quantity below one with a negative quantity), which is the case the
       1 ps lattice rules out. The search then grows from the negative one and says nothing.
     - low
     - Not changed. A flag on the point line would let the runner list such points. The template
       text is part of every key, so any change to it reruns every point.
     - Not covered.
   * - P4
     - The template says a root below the passing point lies where the quantity jumps from the
       pass-fail margin. At dlxtp_1 D hold_falling rise_constraint (0.01, 0.01 ns) the root (-136.116 ps) lies
       0.5 ps above the jump, on a smooth part of the curve.
     - low
     - The method note says that the bracket below the passing point is fixed by pass-fail and
       searched on the 0.1 ps lattice from its own ends, so it does not depend on the start
       whatever the signs inside it. The template's comment stays until the template next
       changes, for the reason of P3.
     - doc/method.md, Search.
   * - P5
     - At dlclkp_1 (0.5, 0.1446 ns) the quantity at 119 ps is -0.05 mV, so another CPU's rounding
       could move that point to the next pair and the written value with it.
     - low
     - Not changed. It bears on the Dask runner's promise of byte-identical Liberty across
       machines (X4), which is not built yet.
     - Not covered.
   * - P6
     - A point solved on the 0.1 ps lattice below its passing point hands a slope of about 1.8 V per
       0.1 ps to the next point of its row, whose first step on the 1 ps lattice is then only one
       lattice step.
     - low
     - Not changed. dlxtp_1 D hold_falling rise_constraint, with 27 of 92 points on the 0.1 ps branch, took 5.92
       transients a point in the review's run.
     - Not covered.

tt-gear, the diff engine and the cache fault
--------------------------------------------

Y1 to Y12 come from a fresh reviewer given the plan, the issue and the design as first built. It
ran the diff command on committed libraries, on the result folders of earlier runs and on inputs
of its own, and started no simulation. Every row below was changed or is stated as open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A run of one arc (``run --arc D:setup_rising``) diffed against the committed one-cell
       library exits 1 with zero drift, because the library's other tables count as on one side
       only. The healthy and the faulty build of the dfxtp_4 fault would both exit 1.
     - medium
     - A run that selected an arc or a point holds only what it selected, so the tables and
       points of the other side that it lacks are counted as not selected and are no failure. A
       table that the partial run holds and the other side lacks still fails.
     - tests/test_diff.py (a one-point partial run against the library it came from exits 0).
   * - Y2
     - A binary file in a folder of libraries, or ``--build`` naming a plain file, ends in a
       traceback with exit 1, the status that means drift, and ``-o`` was written after the PNG,
       so not at all.
     - medium
     - A folder's files are told apart by their first bytes, so an unreadable one reaches the
       Liberty reader and exits 2. ``-o`` is written before the PNG, and a PNG or report that
       cannot be written exits 2. An unforeseen exception still ends in Python's traceback and
       exit 1. That is open.
     - tests/test_diff.py (a binary library in a folder, a build path that is a file).
   * - Y3
     - 5,448 of 6,216 points of lib/tt-nominal-plain against lib/tt-nominal (the libraries of runs
       20261221T084032Z-aacedf93bebb and 20261221T083014Z-aacedf93bebb) were not compared, and the
       report did not say which tables lost them. ``grids --from`` refused to run a
       second time, so when the base config was refined again no command brought the pair's
       grids back together.
     - medium
     - The report lists, for each table, the points compared and the points of either side that
       the other lacks. ``grids --config C --from B`` adds to C every grid point of B that C lacks,
       keeps C's own points, and can be rerun after either config is refined. diff does not fail
       on points held by one side, because two configs of different netlists (plain and
       extracted) are refined apart on purpose.
     - tests/test_diff.py, tests/test_cli.py (a point that only tt-gear holds stays, one that
       tt-nominal gains later is added).
   * - Y4
     - A recovery_rising table is refused with exit 2, and a min_pulse_width arc would have
       crashed the summary.
     - medium
     - diff keeps its own map of timing types: setup, hold, recovery and removal at either edge
       take the 2 ps bound, the delay types take max(5 %, 2 ps), and any other timing type exits
       2 naming it (min_pulse_width has no bound in the specification).
     - tests/test_diff.py (each constraint type, min_pulse_width exiting 2).
   * - Y5
     - The gear test required diff to exit 0 on the cached setup runs and a nonzero drift on each
       arc, before any tt-gear result had been measured.
     - medium
     - The test requires diff's exit status to be its own verdict. The nonzero drift stays,
       because where gear moves nothing the fault cannot show, and the test must then fail rather
       than pass. Measured: D setup fall at 0.5, 0.5 ns moves by +0.242 ps and the clock-to-Q
       tables by -0.0196 to +0.2067 ps, the same in the single-point runs of the test and in the
       whole runs 20261221T114908Z-8612a01e2945 (tt-nominal) and 20261221T114910Z-8612a01e2945
       (tt-gear).
     - tests/test_gear_drift.py.
   * - Y6
     - The fault's test needs build/extracted/sky130_fd_sc_hd__dfxtp_4.spice in signoff's copy of
       the project.
     - medium
     - signoff copies the build folder with the project. The fault was run by signoff with
       ``--only faults`` at commit d54a5e1 and caught (111 s).
     - signoff's faults check on every CI run.
   * - Y7
     - The clock-to-Q is taken at the delay grid's middle point (CLK 0.1225 ns, 0.0165 pF), not at
       the setup point's CLK 0.5 ns, which the delay grid does not hold.
     - low
     - Not changed. "The same point" is read as the middle point of each table's own grid. The
       setup point's own relaxed clock-to-Q is in the result but is not a Liberty table, and
       diff does not read it.
     - Stated in tests/test_gear_drift.py.
   * - Y8
     - In the healthy gear test every cache lookup missed, so a fault that reads a wrong entry
       would pass.
     - low
     - The cached pair runs a second time, must write no cache entry, and must give the same
       drift.
     - tests/test_gear_drift.py.
   * - Y9
     - diff of two configs takes each one's latest run whatever its commit, ngspice or netlist,
       so a re-extracted netlist would be reported as gear's drift.
     - low
     - The report names each run's commit and ngspice, and notes a different ngspice or a cell
       whose netlist digest differs. A run of a subset of cells still becomes the latest run, and
       its missing cells show as tables on one side only.
     - Not covered by a test.
   * - Y10
     - At exactly 5 %, 26 of 429 made-up delays (40 to 100 ps, head 1.05 times base) were judged
       past by the last bit of the float bound.
     - low
     - The bound is rounded to 1e-6 ps as the drift is.
     - tests/test_diff.py (a delay at exactly 5 % and a setup at exactly 2 ps pass).
   * - Y11
     - Two ``latest`` folders, or two configs' libraries of one cell, gave the same PNG name.
     - low
     - The PNG is named by each side's config and run id. A name that exists as a path is read as
       that path before it is read as a config.
     - tests/test_diff.py (the PNG name of the hand-calculation case).
   * - Y12
     - The worst point's column said ns for a load in pF, stdout mixed a "wrote" line into the
       Markdown, and grids/tt-gear.toml names tt-nominal's runs.
     - low
     - Units follow the arc type, and "wrote" lines go to standard error. The runs in
       grids/tt-gear.toml are the tt-nominal runs that showed the need for its points, and the
       file's header names ``grids --from`` as one of its generators.
     - tests/test_diff.py.
   * - Z1
     - With method=gear, ngspice 45 aborted one transient of dlclkp_1 GATE setup fall and the same
       transient of GATE hold fall (timestep too small at the GATE edge, 3.575 ns): the relaxed run
       at CLK 0.5 ns and GATE 0.01 ns. Both units failed and the first tt-gear run
       (20261221T110704Z-831aed80aedd) wrote nothing. Cut from the failed deck and run alone, the
       transient aborts again in the same place, and with the GATE edge moved by 3 fs, 0.1 ps,
       1 ps or 2 ps it runs through (probes at commit 74c7070, not kept). The abort depends on
       where the edge falls against ngspice's steps, not on the cell.
     - high
     - A constraint transient that stops short of its stop time is run once more with the clock
       and data edges 1 ps later, which keeps their spacing, and the deck prints a retry line. The
       parser drops an abort only when ngspice's "aborted" line and the retry line follow it,
       counts the retries of each point, and fails a second abort of the same transient, a retry
       of a transient that reached its stop time, or a retry of another point. Four transients of
       tt-gear ran again (run 20261221T130406Z-90dc169501cf).
     - tests/test_parse.py (a retried abort and each misplaced retry), tests/test_gear_drift.py
       (dlclkp_1 GATE setup fall at 0.5, 0.01 ns at tt-gear is retried and written). Both tt
       configs were run again from an empty cache with the retrying template (runs
       20261221T114906Z-8612a01e2945 and 20261221T114908Z-8612a01e2945): no transient aborted, and
       their libraries equal the ones they replace but for the line that names the run.
   * - Z2
     - Delay, capacitance and fine-sweep decks have no retry, so an abort there still fails the
       unit.
     - low
     - Not changed. None aborted in the tt-gear runs.
     - Not covered by a test.
   * - Z3
     - One value a point (W1) was shown under trap. Under gear a point could depend on the
       transients run before it in its deck.
     - low
     - Not changed. At dfxtp_4 D setup fall (0.5, 0.5 ns) and its clock-to-Q at the delay grid's
       middle point, the whole tt-gear run (20261221T114910Z-8612a01e2945) and single-point runs
       from a cold start give the same values to the last digit. No other point was compared.
     - tests/test_gear_drift.py compares single-point runs only.
   * - Z4
     - Found in the final reading: two partial runs of different tables compared nothing and diff
       exited 0, and a run.json that lists no cell read as an empty run.
     - medium
     - diff fails when no point was compared, and a run that holds no timing table exits 2. The
       result reader and the latest-run reader of the project, which diff now calls, exit 2 on a
       file that is not text or not JSON.
     - tests/test_diff.py (nothing compared, no cells, no grid, a garbled latest run, a binary
       result file).

kitcheck, the kit split and the ss corner on plain netlists
-----------------------------------------------------------

V1 to V15 come from a fresh reviewer given only the plan and the issue, before the design was
built. It read no code and ran nothing. K1 to K5 were found while the kit module was split, and
Q1 to Q4 while kitcheck and the ss runs were built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Mapping "the placed grids" through the transition index would move a delay table's load
       axis (0.0005 pF lies below the index's first value and stops the map).
     - high
     - Only the grids file is mapped, and it holds constraint tables alone (rise_constraint and
       fall_constraint, refused otherwise). Delay tables take the first, middle and last of the
       reference Liberty's own seven values at each corner, loads included.
     - tests/test_crease.py (a grids file entry of another table is refused);
       tests/test_corner_map.py.
   * - V2
     - The pass-fail settling multiple is measured at tt. Taken to ss, a window of a few relaxed
       delays could end before a slow output decides, and a `still` arc's late flip would be
       missed.
     - high
     - decks.py states no multiple for the ss section, so every ss step runs the 4 ns long window,
       counted from the end of both ramps. An output between 10 % and 90 % of the swing at the end
       of the long window fails the unit. In the ss runs the largest settling past the ramps was
       9.72 relaxed delays (dlclkp_1 GATE hold rise), well inside the 4 ns, and no step was
       undecided (run 20261221T175558Z-5261b0a28541).
     - tests/test_window.py (a section with no stated multiple gets 0, the long window).
   * - V3
     - ``-D libroot=build/lib`` moves every corner of the signoff file, so kitcheck at tt would
       meet a missing ss library, and a stale models/reference.K.csv could be read after a
       signoff that wrote nothing.
     - high
     - signoff empties build/signoff/NAME before each run, and kitcheck requires a report.json
       written by the run it started, K's own item and K's median figure. A missing library at
       another corner is an error item of that corner, which does not set the status (signoff
       1.6c on a probe file naming lib/ss-hot-plain before it existed: exit 1, the tt item passed;
       not kept).
     - tests/test_kitcheck.py (a report older than the run, a missing CSV, another corner's
       failing item in both orders).
   * - V4
     - tt-nominal and tt-gear are both extracted at tt_025C_1v80, so a scan of configs/ could
       pick tt-gear while signoff reads lib/tt-nominal.
     - high
     - kitcheck takes each config from the corner's lib pattern in signoff/seq-plain.toml and
       signoff/seq-extracted.toml and exits 2 when the pattern names a config of another kind or
       corner. kitcheck at ss_100C_1v60 exits 2 until an extracted config is built there, so the
       ss plain median comes from signoff run whole on seq-plain.
     - tests/test_kitcheck.py (tt-gear present, a config of the wrong kind).
   * - V5
     - The images of 0.01 and 1.5 ns meet the corner's own 0.01 and 5.0 ns, and a tt value of
       0.84 ns lands 6.5 ps from the added 2.5 ns.
     - high
     - Images are rounded to 4 significant figures before they are merged, and a mapped value
       next to a kit value gives way when the two lie closer than a quarter of the mapped value's
       interval on its other side.
     - tests/test_corner_map.py (2.49 and 2.51 ns give way, values just past and just inside a
       quarter on both sides, end values and kit values stay).
   * - V6
     - The cap counts only values added at ss, so a table could reach the mapped start plus 12
       values an axis.
     - high
     - Not changed: the plan lets the cap count only values refine adds at the corner. The ss
       tables grew from 96.8 to 271.4 points on average (largest 380) in three rounds, and no axis
       reached the cap (at most 10 values added). Points a table at ss stand beside tt's in Method
       and in the points-a-table row of signoff/pending.
     - tests/test_corner_map.py (the cap with and without a start).
   * - V7
     - Map points taken from both the transition index and the constraint index would not be
       monotone (0.5 ns to 2.5 ns beside 0.651 ns to 1.775 ns).
     - medium
     - The map uses the seven-value transition index of the cell's first delay arc at each corner,
       and the corner's constraint values are added afterwards.
     - tests/test_corner_map.py (every index value to its image, 0.5 to 1.306 ns, 1.0 to 3.101 ns
       in the last interval, values outside the index).
   * - V8
     - A 4 ns rerun window counted from the clock's threshold would end before an 8.33 ns clock
       ramp reaches its rail.
     - medium
     - The window is counted from the end of both ramps in the point template, so it does not
       apply.
     - Not by a test of its own. The ss runs' windows were 4 ns past the later ramp's end.
   * - V9
     - Two signoff runs writing one CSV would show one side twice.
     - medium
     - signoff writes build/signoff/seq-plain and build/signoff/seq-extracted apart.
     - tests/test_kitcheck.py (the two real fixtures give different medians).
   * - V10
     - A library newer than the run but written from an older one, a partial run as latest, and
       the merged etalon_C.lib beside the cell files would each feed signoff the wrong library.
     - medium
     - kitcheck rebuilds when a library is missing or older than the run, and then requires the
       first line of every library in the folder to name the latest run and config, so a merged
       or foreign library exits 2. Partial runs never become latest.
     - tests/test_kitcheck.py (a stale library rebuilt, a foreign library refused).
   * - V11
     - A cache of cell groups keyed by cell name alone would give tt's tables at ss.
     - medium
     - Cell groups are keyed by file and cell.
     - tests/test_corner_map.py reads dfrtp_1's transition index at both corners in one process,
       and the ss grid gains the ss value 2.5 ns.
   * - V12
     - Moving the model walk could change every cache key, or miss a nested include.
     - medium
     - One constraint point (tt-nominal-plain dfrtp_1 D setup rise at point 4,4) was run at commit
       94500fd and then at the split (71c044e) into one build folder, and the second run was
       served from the first's cache entry (probe, not kept). The splitting helper compared 91
       reader outputs and error messages before and after the split and found them equal.
     - tests/test_kit.py and tests/test_cache.py, unchanged.
   * - V13
     - Crease cuts carried from tt would be taken for ss crease cuts.
     - medium
     - They arrive as start values without a crease mark, and ss finds its own crossings.
     - tests/test_corner_map.py.
   * - V14
     - A split of simulated time into lead-in, ramps and window could overlap, and one table
       leaves out the two-level and `still` tables.
     - medium
     - The parts are disjoint by construction (lead-in to the end of the initialising gap, the
       ramps and their spacing, then the window, which sum to the stop time) and are recorded for
       every point of every run, so the whole ss run gives them per table beside CPU a transient.
     - tests/test_parse.py (a hand count of the split, a time shorter than its parts).
   * - V15
     - Relative error of constraints near 0 ps blows up.
     - low
     - Constraints are shown but not judged, and a kit value of 0 is counted and named, not
       divided by. The histograms still bin constraints in %, and beyond ±100 % they fall in open
       bins.
     - tests/test_kitcheck.py (a kit value of 0).
   * - K1
     - characterize and the fine sweep take the typical Liberty when no reference Liberty matches
       a config, while ``liberty`` fails, so a corner that fails to match would run on tt's
       thresholds and grids.
     - medium
     - Not changed: the plan lets ``run`` work without a reference. Every run records the
       reference Liberty it used, and ss-hot-plain matches sky130_fd_sc_hd__ss_100C_1v60.lib.
     - tests/test_corner_map.py (both corners matched).
   * - K2
     - A Liberty ``cell (...)`` is found only with its brace on the same line.
     - low
     - Not changed. The kit's files are written so.
     - Not covered.
   * - K3
     - diff's group reader names its file ``.`` in errors.
     - low
     - Not changed.
     - Not covered.
   * - K4
     - A garbled LEF SIZE is reported as "attribute SIZE".
     - low
     - Not changed, to keep the messages.
     - Not covered.
   * - K5
     - config.py reads the model file for its section apart from the model walk's cache.
     - low
     - Not changed.
     - Not covered.
   * - Q1
     - At ss, ngspice 45 aborted twelve units at their own stop time (14.255 ns, and 52.345 ns in
       two delay decks) with a step of 1.25e-23 s, where the parser dropped such an abort only with
       a step of 0. The first whole ss run failed.
     - high
     - An abort at the stop time with a step of at most 1e-20 s is dropped under the same
       conditions as before.
     - tests/test_parse.py (steps of 0, 1.25e-23 s and 1e-20 s dropped, 1.1e-20 s and 1.25e-16 s
       kept).
   * - Q2
     - edfxtp_1 D setup fall at ss aborted at 1.91667 ns where the data ramp and the clock ramp
       start 1.5e-17 s apart (data 0.01 ns, clock 0.1852 ns, t = 146 ps, equal to the deck's six
       digits), and the retry 1 ps later kept the spacing and aborted again.
     - high
     - The point template moves a data breakpoint within 1 fs of a clock breakpoint onto it. Every
       cache key changed, so ss-hot-plain was run again from an empty cache. The committed tt
       libraries come from the template before it. CI's sample, rebuilt with it, equals them but
       for the line that names the run (runs 20261221T181534Z-05ae844b4587).
     - The ss runs after it had no such abort. Not covered by a test of its own: a nutmeg probe
       of the loop (not kept) moved 1.5e-17 s and 3e-16 s gaps to 0 and left a point with no clock
       breakpoint near it alone.
   * - Q3
     - A deck whose last transient aborted at its stop time ends with ngspice's batch-mode
       complaint ("no simulations run!") and exit status 1, so the runner failed a unit whose
       points had all come through (edfxtp_1 DE setup rise, state 0, at ss).
     - high
     - The runner takes the exit status 1 and the three lines of the complaint off only when they
       close the log and the log's last abort is one that the parser drops at the stop time.
     - tests/test_parse.py (the complaint after a stop abort, after none, after an abort before the
       stop, after a larger step, after a later abort mid-run, and inside the log), tests/test_runner.py
       (exit 1 with and without the complaint, exit 2).
   * - Q4
     - A crease cut rounded inward (3.75 ns beside 3.749 ns) left an interval 1 ps wide whose unseen
       point rounded onto its end at 4 figures, and refine stopped on it.
     - medium
     - An unseen point keeps the figures that put it inside its interval, and a crossing within 2 %
       of an interval's width from an end is not cut. The grids file keeps the narrow intervals it
       had (edfxtp_1 DE hold fall at ss).
     - tests/test_crease.py (crossings just inside and past the edge share at both ends, midpoints
       of narrow intervals).
   * - Q5
     - The plain netlists miss signoff's kit median at ss_100C_1v60 (30.756 % against 25 %, 46.5 %
       on our own grid points), and the delay tables, on the kit's first, middle and last
       transition values, miss 5 % between grid points in 4 items at ss.
     - high
     - The ss corner is left out of the written libraries and listed in signoff/pending with both
       misses. The delay index at ss was not given more of the kit's values.
     - signoff's reference and arcs checks (run on a working copy with the ss corner, not
       committed); tests/test_pending.py (a corner with no library has its row).

kitcheck at any corner, and Liberty past its kit check
------------------------------------------------------

D1 to D3 come from the review of the plan's fifth change (the corner finding, the second model
library and the kit-points drift), and stand here beside the tests that cover them. A1 to A12 come
from a fresh reviewer given the issue and the change as first built, who ran the unit tests, the
real signoff on made-up runs and short probes against a copy, and no characterisation run. B1 was
found in the first CI run of the change, and B2 in a last read of it. V4 and
V10 above are replaced by D2 and A2: kitcheck no longer reads the committed signoff files or
build/lib.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``make lib`` wrote the merged etalon_C.lib into build/lib/C/, which kitcheck and signoff
       read whole, so kitcheck exited 2 after an ordinary ``make run``.
     - high
     - The merged library goes to build/lib/etalon_C.lib beside the per-cell folder, and kitcheck
       judges build/stage/C/, which only ``liberty`` writes.
     - tests/test_kitcheck.py (kitcheck runs with a per-cell folder and a merged library in
       build/lib, and ``make -n lib`` names the merged file beside the folder).
   * - D2
     - kitcheck found its configs through the corner's lib pattern in the committed signoff files,
       and signoff stops with an error on a pattern that finds no file, so a corner left out of
       lib/ (ss_100C_1v60) could never be judged.
     - high
     - kitcheck writes its own signoff configuration for each config under build/kitcheck/K/: the
       locked limits file of the kind, the staged libraries at K alone and, for extracted netlists,
       the netlist key of signoff/seq-extracted.toml. It takes the configs of record at K (one a
       kind, combined/sky130.lib.spice with no options at K's section, supply and temperature) or
       the one that ``--config`` names, and names a kind that has no such config or no complete
       run.
     - tests/test_kitcheck.py (ss_100C_1v60 with only ss-hot-plain built and a config at no kit
       corner beside it, a config of record with no run, two of one kind, tt-gear by name, a
       configuration that ``signoff validate`` reads); reports/kitcheck-ss_100C_1v60.md from a clean
       checkout.
   * - D3
     - ``liberty -o`` wrote a corner whose kit median missed, and a drift config with no kit check
       at all.
     - high
     - ``liberty`` stages the cells that pass their unseen points in build/stage/C/. kitcheck keeps
       a verdict with the run id and the sha256 of every staged file, and ``-o`` copies the staged
       bytes only under a passing verdict of that very run and those bytes. A miss prints the
       corner with its median, writes nothing of it and exits 1 unless signoff/pending lists it.
     - tests/test_liberty_gate.py (no verdict, a verdict of another run or other bytes, a missed
       verdict with and without its pending row, a passing one that writes the writer's own bytes).
   * - A1
     - After a passing run and ``make lib``, a run that misses its kit check left
       build/lib/etalon_C.lib from the earlier run, because make stopped at liberty's exit 1
       before the merge.
     - high
     - The lib recipe merges, or removes the merged file, after ``liberty -o`` whatever its status,
       and then exits with liberty's status.
     - Not by a test of its own: no test runs ``make lib``.
   * - A2
     - ``liberty -o`` removed only the cells it staged, so after a miss the cells of an older run
       stayed in DIR/C/ and were merged for a corner that was just left out.
     - high
     - A miss leaves DIR/C/ with no library and removes the folder. A pass writes the staged cells
       and removes the left-out ones, and cells of other runs stay, each naming its run on its
       first line, as a run of one cell needs. When the unseen gate leaves every cell out, only
       those cells are removed, which is what the planted setup faults rely on.
     - tests/test_liberty_gate.py (a miss with a cell of an earlier run in the folder, a pass beside
       one, a run whose only cell is left out).
   * - A3
     - kitcheck exited 2 when the unseen gate left every cell of a run out, which stopped
       ``make lib`` and left the other netlist kind unjudged.
     - medium
     - Such a config is named as not judged and the other kind is still judged. The exit status is
       1, because nothing of the config passed.
     - tests/test_kitcheck.py (nothing staged for either kind and for both).
   * - A4
     - The sample target stops at kitcheck's exit 1, where ``make lib`` goes on to liberty.
     - medium
     - Not changed. The sample's corner is tt, whose kit check must pass for CI.
     - CI.
   * - A5
     - A CSV that the load split cannot use (no row at the kit's largest load) lost signoff's
       verdict too.
     - medium
     - The verdict is written as soon as signoff's report is read, and the load split is added to
       it after. The command still exits 2 on such a CSV.
     - tests/test_kitcheck.py (the verdict stands after each unusable CSV, and not after an
       unusable report).
   * - A6
     - ``liberty -o`` hashed the staged files and read them again to copy them, so a staging in
       between could publish bytes that were never judged.
     - medium
     - The bytes that are hashed are the bytes written.
     - Not by a test of its own: a race.
   * - A7
     - A work tree of the former layout holds build/lib/C/etalon_C.lib, which the merge would read
       as a second copy of every cell.
     - low
     - ``liberty -o`` removes DIR/C/etalon_C.lib when it writes the folder.
     - tests/test_liberty_gate.py (a pass with a merged file in the folder).
   * - A8
     - signoff lets ``*`` stand in the name and item of a pending row, and liberty compared rows
       letter for letter.
     - low
     - Rows are matched as signoff's patterns.
     - tests/test_liberty_gate.py (any cell, any kind, another corner, the other kind).
   * - A9
     - An output path that is a file, or a folder named like a library in the stage, ended in a
       traceback.
     - low
     - Both are exit 2 with the path.
     - tests/test_liberty_gate.py.
   * - A10
     - ``kitcheck --config PATH`` staged configs/NAME.toml instead of the file named.
     - low
     - The staging command is given the path as it was named.
     - tests/test_kitcheck.py (a config named by path).
   * - A11
     - Two kitchecks of one config at once share build/signoff/kitcheck-K-C/, which signoff empties
       at the start of a run.
     - low
     - Not changed. kitcheck then finds no report of its own run and exits 2.
     - Not covered.
   * - A12
     - Method, the report of tt_025C_1v80 and a Makefile comment still described the former
       kitcheck.
     - low
     - Rewritten with the runs of this step.
     - Read with the change.
   * - B1
     - signoff runs a fault build under ``bash -eo pipefail``, so kitcheck's exit 1 (nothing staged,
       because the planted fault left dfrtp_1 out) ended the build inside its brace group, and
       both setup faults counted as no catch.
     - high
     - Each step of the two builds takes exit 1, and only exit 1, with ``|| test $? -eq 1``, so an
       exit 2 still fails the build.
     - signoff's faults check (4 of 4 caught by CI on a clean clone at commit 2dba44c, both setup faults by
       liberty:sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/present).
   * - B2
     - A delay or slew table that both Liberty files hold but signoff's CSV lacks altogether gave
       the load split no row to check, so it passed on missing input.
     - medium
     - Every such table must have a row at the kit's smallest and at its largest load, else exit 2.
     - tests/test_kitcheck.py (a table with no row, through the command and by hand).

The ss corner on extracted netlists
-----------------------------------

I1 to I9 come from a fresh reviewer given the plan and the issue, who read the repository as
first changed for it (ss-hot, the delay index and the report at common points) and signoff's own
source, and ran no characterisation. J1 to J4 were found in the runs of ss-hot and its arcs check, and N1 to N4 in a last read of
the change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The kit's seven delay values keep its last interval, 1.775 to 5.0 ns, where signoff's arcs
       check missed at ss with three and five values (dlclkp_1 CLK to GCLK rise -7.4 % at
       3.39 ns), so the seven values alone need not cure the between-points misses once a corner
       is written.
     - high
     - Not changed here. The check is signoff's and stays its own. With the seven values,
       signoff's arcs check, run alone on each kind's staged ss libraries through a copy of
       kitcheck's configuration, passes every delay and slew item of both kinds: 112 of 112 items
       on ss-hot-plain, where the thinned tables missed 4, and 111 of 112 on ss-hot, whose one
       miss is a hold (J3). By signoff's source as read in the review, the check draws one seeded
       interval on each axis, so an interval it did not draw is not judged.
     - signoff 1.6c's arcs check on the staged libraries of
       run 20261222T032813Z-5cc94be3b01a of ss-hot-plain and run 20261222T023929Z-d8094e9b87fc
       of ss-hot, recorded in the corner rows of signoff/pending.
   * - I2
     - signoff judges no cell of a corner without a library, so a pending row for a cell left out
       at such a corner covers nothing, and signoff fails on a row under which nothing fails.
     - high
     - At a corner left out whole, the corner's own row carries the miss of each cell that its
       unseen points leave out, no cell row stands, and ``liberty`` takes the corner row for its
       cells.
     - tests/test_pending.py (no cell row at a corner without a library, the corner row quotes
       each miss of the committed unseen report); tests/test_liberty_gate.py (a missed corner's
       row stands for a left-out cell, with and without that row).
   * - I3
     - ss-hot-plain thinned its delay tables (3 by 3, or 5 by 3) and ss-hot took all seven
       values, so the two kinds' kit medians and load splits at ss would be taken over different
       points, while at tt both are thinned alike.
     - medium
     - ss-hot-plain takes the seven values too, as the plan has it for ss, and both kinds are
       judged again on runs with the same delay grids.
     - tests/test_config.py (configs of one corner share their delay index, tt's are thinned);
       kitcheck at ss_100C_1v60 on run 20261222T032813Z-5cc94be3b01a
       of ss-hot-plain and run 20261222T023929Z-d8094e9b87fc of ss-hot, 1,470 entries each.
   * - I4
     - The delay index is a key of each config, so a drift config at ss that leaves it out would
       compare 9 to 15 of 49 points a table with its base.
     - medium
     - Kept as a key, because a config's file is what a run records. Every config of one kit
       corner must give the same value.
     - tests/test_config.py.
   * - I5
     - A run made before a change of the delay index was staged and judged without complaint,
       because only constraint grids were compared with the grids file.
     - medium
     - Staging compares each delay arc's index with the one the config's delay index gives, and
       refuses the run otherwise ("run the config again").
     - tests/test_unseen.py (each axis changed alone); tests/test_liberty_gate.py (the command
       exits 2 and stages nothing).
   * - I6
     - A median taken after a cell was left out by its unseen points covers fewer cells than the
       other kind's, and nothing said so.
     - medium
     - kitcheck gives the cells judged of the run's cells for each config and names those left
       out.
     - tests/test_kitcheck.py (edfxtp_1 left out of one kind's stage).
   * - I7
     - One table on its start grid does not project a refined config, whose tables grew 2.8-fold
       at ss-hot-plain, and the 40-minute budget for an ss config was not met there.
     - medium
     - The whole config is timed on 8 cores for its start grids and each refine round, and the
       budget row keeps the figures.
     - doc/method.md, section "The ss corner on extracted
       netlists" (runs 20261222T011346Z-cf643fc874fa to 20261222T023929Z-d8094e9b87fc of
       ss-hot); the budget row in signoff/pending.
   * - I8
     - signoff compares every refined constraint entry with a bilinear read of the kit's 3 by 3
       table, so "the constraints against the kit" is mostly the kit's own interpolation.
     - low
     - Not changed. The figure is shown as signoff's, and not judged.
     - Not covered.
   * - I9
     - The pending row of ss-hot's corner still read "not built yet", the row of the ss-hot
       config stood after the config landed, and the header of signoff/pending did not say that
       a corner left out by a gate stands there with its miss.
     - low
     - The rows are rewritten from kitcheck's report, and the header says it.
     - tests/test_pending.py (each corner row without a library quotes the run and the median
       of the committed kit check report, and the report is read).
   * - J1
     - The initialising clock pulse was 0.4 ns high at every corner. At ss the extracted edfxtp_1
       kept the level of its DC solution (Q high) through it, so every unit of the cell failed on a
       measurement out of interval. By probe it captures with 0.6 ns and not with 0.5 ns, and the
       kit's own minimum pulse widths at ss_100C_1v60 reach 0.85 ns (edfxtp_1 CLK high).
     - high
     - The pulse stays high 1 ns outside the tt and ff sections. Every deck at tt is unchanged,
       text and cache key alike (23,295 decks and points of the four configs compared before and
       after).
     - tests/test_decks.py (the pulse by section, the delay and clear stimuli after it);
       the whole config, whose six cells all ran (run
       20261222T011346Z-cf643fc874fa of ss-hot).
   * - J2
     - With the longer pulse, the extracted edfxtp_1 at ss still failed DE hold_rising
       rise_constraint, side state D=0 Q=1: the wide bracket's tight end put DE 434 ps ahead of the
       clock (0.4 ns past both ramps), and the flop did not take DE there, so the still arc's
       relaxed run found no switching output. The kit's own DE setup fall at ss_100C_1v60 is
       0.48 ns at its fastest edges.
     - high
     - The wide bracket reaches 1 ns past both ramps outside the tt and ff sections. tt's decks
       are unchanged, and the three fault patches apply as before.
     - tests/test_decks.py (the gap by section); a single-point run of that table at ss-hot
       (-235 ps, run 20261222T011242Z-cf643fc874fa) and the whole config.
   * - J3
     - signoff's arcs check on ss-hot's staged libraries finds edfxtp_1 DE hold rise at CLK
       1693 ps and DE 1009 ps failing at -254.8 ps in its own ngspice run from CLK=0 D=0 DE=0 Q=1,
       where our table gives -271.9 ps, 17 ps on the optimistic side, while our own unseen points
       of that table hold within 2 ps of our decks.
     - medium
     - Not found yet. The corner is not written, and the row of ss_100C_1v60 in signoff/pending
       names the item. The two decks' side states, ramps and criteria are still to be compared.
     - Not covered.
   * - J4
     - The fine sweep builds its own deck with a 0.4 ns initialising pulse (its INIT_RISE and
       INIT_FALL) and a 0.5 ns relaxed gap, so a sweep of edfxtp_1 at ss would fail as J1 and J2 did.
     - low
     - Not changed. The sweep runs at tt only.
     - Not covered.
   * - N1
     - The delay-grid comparison of staging ran only when its caller passed the grids, and an arc
       of the run that the cell file lacks ended in a KeyError.
     - medium
     - The grids are a required argument, and such an arc is an input error that names it.
     - tests/test_unseen.py (each axis changed alone, an arc with no grid).
   * - N2
     - kitcheck took a run record without a list of cells as a run of no cells, and printed
       "6 of 0" with no cell named as left out.
     - low
     - A record without a non-empty list of cell names is exit 2.
     - tests/test_kitcheck.py (the list missing, empty, or a string).
   * - N3
     - The check that a corner row quotes its kit check passed when the report was missing or no
       line of it parsed, and a config that failed its kit check needed no row.
     - medium
     - A row that cites kitcheck needs the report's figure for its config, and a failed config
       needs its corner row.
     - tests/test_pending.py (the committed rows, and a row with a changed median fails).
   * - N4
     - Method gave the pulse probe's figures (0.5 ns fails, 0.6 ns captures) as if from a run,
       though the probe deck was run outside the bench and kept nowhere.
     - low
     - Method says so, and names the whole config's run on the 1 ns pulse as the record.
     - Read with the change.

Tables between their points and the constraint decks
----------------------------------------------------

R1 to R12 come from a fresh reviewer given the plan, the three issues on delay tables between their
points, constraint tables inside their grid cells and the two deck errors, and the change then
proposed for all three, who read no source and ran nothing. Of that change the still step, the
side-pin order and the delay points between grid points, with their gate and delay refinement,
stand. Points inside every grid cell came in later, with the changes of S1 to S14 below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - Libraries written with a 10 ps step on still arcs and with edfxtp_1's D moved ahead of DE
       passed every gate, and so did tables that miss inside grid cells and between delay points.
     - high
     - Still arcs at 3 ps, side pins ordered by the master's level, delay points with their gate
       and refinement, and the middle and crease point of every grid cell under the 2 ps gate.
     - tests/test_deck_faults.py, tests/test_delay_between_points.py, tests/test_cell_interiors.py.
   * - R1
     - A cell's point at the arithmetic middle sees about 78 % of the error at the geometric middle
       for a bend like 1/x on 0.01 to 0.1074 ns (dfxtp_4 D setup fall at 0.0328, 0.0408 ns).
     - high
     - The unseen points hold the geometric middle of every grid cell (S1 to S14 below).
     - tests/test_cell_interiors.py runs the geometric middles.
   * - R2
     - A crease that runs diagonally through a cell (extracted edfxtp_1 DE setup rise, last cell) is
       not followed by cuts along the axes, and crease cuts stand outside the 12-value cap.
     - high
     - Crease cells take parts from a model of their two levels, and crease points put the gate on
       the crease (C1 to C12). sdfxtp_2 is written at both tt configs. edfxtp_1 stays out (S4).
     - tests/test_crease_cells.py, tests/test_pending.py.
   * - R3
     - The side-pin rule reads next_state only, so it cannot see charge left on internal nodes, and
       it ignores clear and preset.
     - medium
     - Not changed. The issue's figures agree within 0.5 ps whether both pins move 0.8 ns later,
       together or DE first.
     - tests/test_deck_faults.py (one point, the order checked on the rendered deck).
   * - R4
     - The change named none of the rows that each issue asks for first.
     - high
     - Each row runs a deck that differs from the product's in the suspect respect (a 1 ps step, an
       order checked on the deck's own sources, the geometric middles, the kit's delay points).
     - The three test files of R0.
   * - R5
     - The still step rests on one point, and edge arcs keep 10 ps with no comparison.
     - medium
     - Still arcs measured at 4, 3, 2.5, 2, 1 and 0.5 ps at the issue's point (Method).
     - Edge arcs not covered.
   * - R6
     - A cache key that left out the step or the move times would return stale values.
     - medium
     - Both are in the deck head, which is part of every point's key.
     - tests/test_decks.py (each changes every key of its tables and no other).
   * - R7
     - The plan's Checks say signoff alone runs delays and slews off the grid, and the change added
       our own runs and gate.
     - medium
     - Our delay points and gate stand beside signoff's arcs check, which keeps its own point between
       grid points; ours judge no signoff item (Method, Unseen points and refinement).
     - tests/test_delay_unseen.py, tests/test_delay_between_points.py.
   * - R8
     - A cell left out at tt drops its signoff rows and the sample cells of CI.
     - medium
     - The delay points leave no cell out. The points inside every cell, after two rounds, leave
       edfxtp_1 and sdfxtp_2 out of both tt libraries; the sample cells dfrtp_1 and dlclkp_1 are
       written.
     - tests/test_pending.py.
   * - R9
     - ss and ff take the kit's seven delay values, and same-corner configs need the base's delay
       grids for diff to compare like points.
     - medium
     - ss keeps the kit's seven values. `grids --from` copies delay grids within a corner (tt-gear
       from tt-nominal) and maps none to another corner, which refines its own.
     - tests/test_cli.py, tests/test_corner_map.py.
   * - R10
     - A miss inside a cell splits both axes, though one may be at fault.
     - medium
     - refine shares each miss by the edge points' misses and places both axes' parts together (S3).
     - tests/test_unseen.py.
   * - R11
     - Points in every cell and a finer still step add CPU, in CI too.
     - medium
     - The still step's cost is in the budget rows of signoff/pending. A delay arc's points cost 84
       to 177 transients at tt (runs 20261222T232940Z-27d1beb4f029), one a point.
     - signoff/pending budget rows.
   * - R12
     - A deck offset shared by grid and unseen points hides from our own gate.
     - low
     - Not changed. The rows of R0 that use other decks stand beside it.
     - Partly: the 1 ps step and the side-pin order.

Points inside every grid cell
-----------------------------

S1 to S14 come from a fresh reviewer given the plan, the issue on constraint tables inside their
grid cells and the change then proposed, who read no source and ran nothing. The change put the
geometric middle of every grid cell among the unseen points under the 2 ps gate, had refine split
the axis at fault by the written table's second differences, and kept the crease cuts and the cap.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A crease that clips a cell's corner reads small at the cell's middle, and no crease cut is
       made because neither line through the middle crosses it.
     - high
     - Such a cell holds a crease point on its crease (C1 below).
     - tests/test_crease_cells.py.
   * - S2
     - A crease cut on one axis moves the miss onto the new grid line, where no unseen point lies.
     - high
     - Not changed. The next round's cell middles either side of the cut read it at their own
       middles only.
     - Not covered.
   * - S3
     - Shares of a miss that each stay under 1.5 ps leave a failing cell with no cut.
     - high
     - refine places the parts of both axes together: a cell is taken to miss by e1 / p1² + e2 / p2²
       and one part at a time goes where it most lowers the excess summed over every missing cell.
     - tests/test_unseen.py (both orders, a row of cells, the 0.1 ps floor).
   * - S4
     - Axis cuts cannot bring a diagonal crease within 2 ps at the cap, so edfxtp_1 and sdfxtp_2
       would be left out.
     - high
     - Kept as the issue words it for edfxtp_1, which is left out of both tt libraries. At tt-nominal
       three DE tables pass their cap (4.11 ps off, run 20261223T055634Z-6b2cf4b2f9ca). At
       tt-nominal-plain the refined DE hold rise grid meets an ngspice abort at one cell middle, so
       the cell keeps its grids (2.91 ps off, run 20261223T054358Z-dad223da92b6). sdfxtp_2 is written
       at both. Writing each stored level as its own timing group is not built.
     - tests/test_pending.py, tests/test_cell_interiors.py.
   * - S5
     - One point a cell does not bound the cell: on a saddle the middle reads 0 while the cell's
       grid lines miss, and a 1/x bend on D 0.01 to 0.1661 ns shows 63 % at the geometric middle.
     - high
     - Not changed. Points on interior grid lines are not run.
     - Not covered.
   * - S6
     - The middles add about 70 % to the points of CI's sample and of every config.
     - high
     - Not met. A table with its unseen points takes 797 s and 1032 s of CPU at the two tt configs
       (runs 20261223T054358Z-dad223da92b6 and 20261223T055634Z-6b2cf4b2f9ca), with the crease
       points, against 280 to 292 s (runs 20261222T215936Z-e279d83390b2), and stands in the budget
       rows.
     - signoff/pending budget rows.
   * - S7
     - The forecast grids pass the cap on D tables (extracted dlxtp_1 D setup fall 21x15).
     - medium
     - With the joint parts rule the D and GATE tables gained one to three values an axis in the
       round from runs 20261222T235225Z-a2ba70aeabe7. The
       cap counts the values that refine adds at the corner, as the plan states, so the kit's three
       stand outside it (12 at most, 15 with the kit's own).
     - tests/test_crease.py, tests/test_corner_map.py (the cap).
   * - S8
     - A prediction from the table's second differences is low by up to 4.4x at an axis end and
       wrong across a crease.
     - medium
     - The shares come from the edge points' measured misses, not from second differences, which
       gave four fifths of each miss on extracted dfxtp_4 D setup fall to the clock axis (run
       20261222T211215Z-4921f1022ab5).
     - tests/test_unseen.py.
   * - S9
     - ss grids mapped from tt carry tt's crease cuts to where ss has no crease.
     - medium
     - Not changed. The ss configs were not run again.
     - Not covered.
   * - S10
     - If tt-gear refined on its own middles its grids would leave tt-nominal's.
     - medium
     - tt-gear takes tt-nominal's grids through `grids --from` and is not refined.
     - tests/test_cli.py.
   * - S11
     - A split moves every middle, so cached middles are lost each round.
     - medium
     - Not changed. Middles keep four significant figures, as every unseen point does.
     - tests/test_point_cache.py.
   * - S12
     - The change named no failing test row.
     - medium
     - tests/test_cell_interiors.py holds the issue's eight points and its five at the edge of the
       bound.
     - tests/test_cell_interiors.py.
   * - S13
     - The change's sign was the reverse of the issue's.
     - low
     - The reports keep the direct run less the table, as before. Method says which sign a figure
       uses.
     - Read with the change.
   * - S14
     - h²/8 times a second divided difference is half the straight-line error.
     - low
     - Moot: the second differences are no longer used.
     - Read with the change.


Crease cells and crease points
------------------------------

C1 to C12 come from a fresh reviewer given the plan, issue 44 and the change then proposed, who
read no source and ran nothing. The change gave a missing cell middle whose corners' two levels
differ in sign ceil(Dk / 6 ps) parts on each axis, Dk being the change of the levels' difference
across the cell, dropped the rule that kept such cells from splitting, and made a table past its
cap keep its whole grid. The change as built differs where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A crease that clips a cell's corner (differences of -12, -4, -4 and +4 ps at the corners)
       errs 2.25 ps on the crease and about 0.5 ps at the middle, so the gate passes it.
     - high
     - Every crease cell holds a crease point where the levels' bilinear model puts the table
       furthest from them. refine places it from the run's own levels, and a table that lacks one
       that its levels give fails the gate.
     - tests/test_crease_cells.py (the clipped corner, the gate, refine's fixed point).
   * - C2
     - max(D1, D2) / 4 is no bound and leaves out the smooth error (measured up to 1.59 times it on
       runs 20261223T015558Z-b0b13d7aeeb7 and 20261223T002853Z-cfd3667d9279).
     - high
     - No such estimate is used. Each part of a crease cell is judged on a model of the cell at its
       middle and on its crease, and the rest of the measured miss falls with the square of the
       narrower part. The levels' own bend past that is not modelled.
     - tests/test_crease_cells.py (the rest of a measured miss).
   * - C3
     - A saddle (differences -6, +6, +6, -6 ps) gives D1 = D2 = 0 and no parts.
     - high
     - The model reads the saddle's 3 ps and splits it.
     - tests/test_crease_cells.py (a saddle cell).
   * - C4
     - A table past its cap loses crossing cuts that X2 allowed and that might have brought it in.
     - high
     - Not taken. A table that needs only crossing cuts never passes the cap, because they do not
       count against it. A table past it keeps its grid, and its cell stays out with its miss.
     - tests/test_crease.py (the cap).
   * - C5
     - Uncounted crossing cuts have no limit, and p = 2 with a crossing is undefined.
     - medium
     - The parts beside a crossing count against the cap, so a crease that keeps missing reaches
       it. A creased interval is cut at its crossing and then evenly, no part wider than its share.
     - tests/test_crease_cells.py (splits).
   * - C6
     - A crossing rounded onto or next to another value makes a sliver or a repeated value.
     - medium
     - A crossing within 2 % of an interval from an end is cut nowhere, a cut rounded onto an end
       moves inside, and a split value that rounds onto another stops refine.
     - tests/test_crease.py.
   * - C7
     - The sign test reads the corners only, so a double crossing inside a cell is missed.
     - medium
     - Not changed. The results keep the larger level at unseen points, not each level, so the
       middle's own difference is not read.
     - Not covered.
   * - C8
     - A crossing found on a straight line between an interval's ends is off where the difference
       bends.
     - medium
     - Not changed. The next round's points either side judge the cut.
     - Not covered.
   * - C9
     - Grids mapped to ss carry tt's crease work, about 80,000 s of CPU for the SCE and DE tables.
     - medium
     - Crossing cuts arrive at ss as plain start values and crease points are not mapped. The ss
       configs were not run again.
     - tests/test_corner_map.py (crease points not mapped).
   * - C10
     - tt-gear refining on its own would move its grids away from tt-nominal's.
     - low
     - tt-gear takes tt-nominal's grids and crease points through ``grids --from`` and is not refined.
     - tests/test_crease_cells.py (crease points follow their grid).
   * - C11
     - A crease nearly along a grid line is split evenly where one crossing cut would do.
     - low
     - The model keeps the round's crossing cut, so such a crease asks nothing more.
     - tests/test_crease_cells.py (a crossing cut alone, the axis that the crease crosses).
   * - C12
     - Tests a maintainer wants: each limit, both orders, garbled input, a fixed point.
     - low
     - 6.0 and 6.02 ps swings, p of 1 and 2 with a crossing, both level orders, both axes, two
       cells asking one interval in both orders, a missing level, garbled crease points, the fixed
       point, the cap and refine run twice on one run.
     - tests/test_crease_cells.py.

K1 to K10 come from a second fresh reviewer given the plan, issue 44 and the change as built above,
who read no source and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Crease points placed from levels read onto a new grid move once its nodes are run, so every
       round that changes a grid needs one more run before the gate passes.
     - high
     - Not changed. The gate never passes a table on stale points, and the extra run holds only
       crease points (3 min 44 s and 3 min 19 s for runs 20261223T054358Z-dad223da92b6 and
       20261223T055634Z-6b2cf4b2f9ca). Placing them inside ``run`` is
       not built.
     - tests/test_crease_cells.py (the gate, the fixed point).
   * - K2
     - Crossing cuts have no cap, and a crossing found linearly can miss and be cut again beside
       itself, so a diagonal crease grows the grid (30x35 values on extracted sdfxtp_2, run
       20261223T055634Z-6b2cf4b2f9ca).
     - high
     - Not changed (C5). The budget rows carry the grown tables.
     - signoff/pending budget rows.
   * - K3
     - Interior grid lines hold no unseen point, so a miss along one (a crease on it, or bends of
       opposite sign on the two axes) is not run.
     - high
     - Not changed (S5).
     - Not covered.
   * - K4
     - A crease inside a cell whose corners share a sign gets no point, and a cell with two
       branches of the crease gets one point, on the branch the model puts worst.
     - medium
     - Not changed (C7). The point is taken over both branches.
     - Not covered.
   * - K5
     - tt-gear copies tt-nominal's crease points, and a level moved by method=gear moves them, so
       its gate fails until its own refine places them.
     - medium
     - Not changed. Such a refine adds crease points only, which are unseen points, so tt-gear's
       grid points still equal tt-nominal's. tt-gear was not run with them.
     - tests/test_crease_cells.py (crease points follow their grid).
   * - K6
     - A crease point rounded to four figures can leave its narrow cell.
     - medium
     - A point that rounds outside its own cell, onto an edge or onto the middle is dropped.
     - Not covered by a test of its own.
   * - K7
     - The rest of a miss is taken as its magnitude less the crease's, so a smooth error of the
       other sign is lost and the parts fall short.
     - medium
     - Not changed. A shortfall costs a round; the gate judges the points as run.
     - Not covered.
   * - K8
     - The 24-part limit can stop a crease cell above 1.5 ps, and its outcome is not stated.
     - medium
     - The parts that the search reached are placed, and the cap and the next round's points judge
       the table.
     - tests/test_crease_cells.py (a cell past every part).
   * - K9
     - edfxtp_1 at tt-nominal-plain is kept off refine by an ngspice abort.
     - medium
     - Not changed. Its pending row gives the miss on the grids it ran (2.91 ps). Curing the abort
       changes constraint_point.sp, which every constraint point's cache key holds.
     - tests/test_pending.py.
   * - K10
     - Tests a maintainer wants at each limit and in both orders.
     - low
     - Most stand in tests/test_crease_cells.py. A crease point one rounding step inside an edge,
       and 24 against 25 parts, are not tested.
     - tests/test_crease_cells.py.

