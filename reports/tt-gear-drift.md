# Drift

Written by `etalon-drift diff --base tt-nominal --head tt-gear -o reports/tt-gear-drift.md` (src/etalon_drift/diff.py).

- base: tt-nominal, run 20261221T114908Z-8612a01e2945 of config tt-nominal
- head: tt-gear, run 20261221T130406Z-90dc169501cf of config tt-gear
- base run: commit 8612a01e2945, ngspice-45 : Circuit level simulation program
- head run: commit 90dc169501cf, ngspice-45 : Circuit level simulation program
- drift: head minus base, in ps and in % of the base value
- tolerance: max(5 %, 2 ps) for delays and slews, 2 ps for setup, hold, recovery and removal

3586 grid points compared on 66 tables of 6 cells, and 0 points on 0 tables past tolerance. 0 tables are on one side only and 0 have no grid point in both. 0 points of the base's grids and 173 of the head's are not on the other side's grid and were not compared.

## Past tolerance

None.

## On one side only

None.

## Grid points not compared

| arc and table | compared | base only | head only |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 D hold_rising from CLK fall_constraint | 80 | 0 | 8 |
| sky130_fd_sc_hd__dfxtp_4 D hold_rising from CLK fall_constraint | 80 | 0 | 10 |
| sky130_fd_sc_hd__dlclkp_1 GATE hold_rising from CLK rise_constraint | 81 | 0 | 9 |
| sky130_fd_sc_hd__dlxtp_1 D hold_falling from GATE fall_constraint | 88 | 0 | 8 |
| sky130_fd_sc_hd__dlxtp_1 D hold_falling from GATE rise_constraint | 63 | 0 | 9 |
| sky130_fd_sc_hd__dlxtp_1 D setup_falling from GATE fall_constraint | 88 | 0 | 20 |
| sky130_fd_sc_hd__dlxtp_1 D setup_falling from GATE rise_constraint | 64 | 0 | 8 |
| sky130_fd_sc_hd__edfxtp_1 D setup_rising from CLK fall_constraint | 80 | 0 | 10 |
| sky130_fd_sc_hd__sdfxtp_2 D hold_rising from CLK fall_constraint | 99 | 0 | 9 |
| sky130_fd_sc_hd__sdfxtp_2 SCD hold_rising from CLK fall_constraint | 64 | 0 | 17 |
| sky130_fd_sc_hd__sdfxtp_2 SCD hold_rising from CLK rise_constraint | 56 | 0 | 16 |
| sky130_fd_sc_hd__sdfxtp_2 SCE hold_rising from CLK fall_constraint | 64 | 0 | 8 |
| sky130_fd_sc_hd__sdfxtp_2 SCE hold_rising from CLK rise_constraint | 72 | 0 | 8 |
| sky130_fd_sc_hd__sdfxtp_2 SCE setup_rising from CLK fall_constraint | 99 | 0 | 33 |

## Summary per cell and arc type

| cell | arc type | tables | points | past | median drift ps | largest drift ps | at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 | delay | 3 | 39 | 0 | +0.232 | +0.500 (+0.11 %) | Q rising_edge cell_rise at 0.282311 ns, 0.00935082 pF |
| sky130_fd_sc_hd__dfrtp_1 | slew | 3 | 39 | 0 | +0.052 | +0.760 (+2.28 %) | Q rising_edge rise_transition at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dfrtp_1 | setup | 2 | 171 | 0 | +0.138 | -0.499 (-0.35 %) | D setup_rising rise_constraint at 0.01 ns, 0.222 ns |
| sky130_fd_sc_hd__dfrtp_1 | hold | 2 | 161 | 0 | -0.390 | -1.227 (-0.27 %) | D hold_rising fall_constraint at 0.05394 ns, 1.5 ns |
| sky130_fd_sc_hd__dfxtp_4 | delay | 2 | 18 | 0 | +0.062 | +0.284 (+0.08 %) | Q rising_edge cell_rise at 0.01 ns, 0.0165315 pF |
| sky130_fd_sc_hd__dfxtp_4 | slew | 2 | 18 | 0 | +0.017 | -0.405 (-1.45 %) | Q rising_edge fall_transition at 0.122474 ns, 0.0005 pF |
| sky130_fd_sc_hd__dfxtp_4 | setup | 2 | 162 | 0 | +0.203 | -0.540 (-0.29 %) | D setup_rising rise_constraint at 0.01 ns, 0.5 ns |
| sky130_fd_sc_hd__dfxtp_4 | hold | 2 | 161 | 0 | -0.406 | -1.024 (-0.21 %) | D hold_rising fall_constraint at 0.07484 ns, 1.5 ns |
| sky130_fd_sc_hd__dlclkp_1 | delay | 2 | 30 | 0 | +0.006 | +0.202 (+0.07 %) | GCLK combinational cell_rise at 0.650743 ns, 0.00874366 pF |
| sky130_fd_sc_hd__dlclkp_1 | slew | 2 | 30 | 0 | +0.034 | +0.630 (+1.62 %) | GCLK combinational rise_transition at 0.650743 ns, 0.0005 pF |
| sky130_fd_sc_hd__dlclkp_1 | setup | 2 | 162 | 0 | -0.048 | -1.953 (-2.88 %) | GATE setup_rising fall_constraint at 1.5 ns, 0.01 ns |
| sky130_fd_sc_hd__dlclkp_1 | hold | 2 | 161 | 0 | -0.400 | -1.199 (-0.42 %) | GATE hold_rising fall_constraint at 0.2161 ns, 0.6438 ns |
| sky130_fd_sc_hd__dlxtp_1 | delay | 4 | 60 | 0 | +0.335 | +0.806 (+0.22 %) | Q rising_edge cell_fall at 0.282311 ns, 0.00895062 pF |
| sky130_fd_sc_hd__dlxtp_1 | slew | 4 | 60 | 0 | +0.019 | -0.385 (-2.09 %) | Q combinational fall_transition at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dlxtp_1 | setup | 2 | 152 | 0 | +0.364 | +1.114 (+0.73 %) | D setup_falling rise_constraint at 0.147 ns, 0.01 ns |
| sky130_fd_sc_hd__dlxtp_1 | hold | 2 | 151 | 0 | -0.299 | -0.793 (-0.37 %) | D hold_falling rise_constraint at 0.2013 ns, 1.5 ns |
| sky130_fd_sc_hd__edfxtp_1 | delay | 2 | 30 | 0 | +0.226 | +0.551 (+0.12 %) | Q rising_edge cell_rise at 0.282311 ns, 0.00925239 pF |
| sky130_fd_sc_hd__edfxtp_1 | slew | 2 | 30 | 0 | +0.178 | +0.911 (+2.71 %) | Q rising_edge rise_transition at 0.650743 ns, 0.0005 pF |
| sky130_fd_sc_hd__edfxtp_1 | setup | 4 | 411 | 0 | +0.104 | +0.600 (+0.14 %) | DE setup_rising fall_constraint at 0.4204 ns, 0.8767 ns |
| sky130_fd_sc_hd__edfxtp_1 | hold | 4 | 458 | 0 | -0.317 | -0.794 (-0.54 %) | DE hold_rising fall_constraint at 0.1453 ns, 0.01 ns |
| sky130_fd_sc_hd__sdfxtp_2 | delay | 2 | 30 | 0 | +0.200 | +0.430 (+0.10 %) | Q rising_edge cell_rise at 0.282311 ns, 0.0124206 pF |
| sky130_fd_sc_hd__sdfxtp_2 | slew | 2 | 30 | 0 | +0.033 | -0.527 (-2.68 %) | Q rising_edge fall_transition at 0.282311 ns, 0.0005 pF |
| sky130_fd_sc_hd__sdfxtp_2 | setup | 6 | 595 | 0 | +0.159 | -0.589 (-0.19 %) | SCE setup_rising rise_constraint at 0.01 ns, 0.1081 ns |
| sky130_fd_sc_hd__sdfxtp_2 | hold | 6 | 427 | 0 | -0.405 | -1.966 (-0.38 %) | SCD hold_rising fall_constraint at 0.06135 ns, 1.5 ns |

## Drift per arc type

delay: 207 points, drift ps

```
    -0.371 to     -0.253 | ##                                       2
    -0.253 to     -0.136 | #########                                10
    -0.136 to     -0.018 | #################                        20
    -0.018 to     +0.100 | ######################################## 46
    +0.100 to     +0.218 | #################################        38
    +0.218 to     +0.335 | ####################################     41
    +0.335 to     +0.453 | ##########################               30
    +0.453 to     +0.571 | ###########                              13
    +0.571 to     +0.688 | ####                                     5
    +0.688 to     +0.806 | ##                                       2
```

slew: 207 points, drift ps

```
    -0.602 to     -0.451 | ##                                       4
    -0.451 to     -0.300 | ##                                       6
    -0.300 to     -0.148 | #####                                    12
    -0.148 to     +0.003 | ########                                 22
    +0.003 to     +0.154 | ######################################## 105
    +0.154 to     +0.305 | #############                            33
    +0.305 to     +0.457 | #######                                  19
    +0.457 to     +0.608 | #                                        3
    +0.608 to     +0.759 | #                                        1
    +0.759 to     +0.911 | #                                        2
```

setup: 1653 points, drift ps

```
    -1.953 to     -1.646 | #                                        4
    -1.646 to     -1.340 | #                                        4
    -1.340 to     -1.033 | #                                        22
    -1.033 to     -0.726 | #                                        13
    -0.726 to     -0.420 | #                                        25
    -0.420 to     -0.113 | ############                             212
    -0.113 to     +0.194 | ######################################   652
    +0.194 to     +0.501 | ######################################## 681
    +0.501 to     +0.807 | ##                                       31
    +0.807 to     +1.114 | #                                        9
```

hold: 1519 points, drift ps

```
    -1.966 to     -1.716 | #                                        5
    -1.716 to     -1.466 |                                          0
    -1.466 to     -1.215 | #                                        5
    -1.215 to     -0.965 | ###                                      45
    -0.965 to     -0.715 | #########                                131
    -0.715 to     -0.465 | #######################                  333
    -0.465 to     -0.215 | ######################################## 570
    -0.215 to     +0.036 | ####################                     279
    +0.036 to     +0.286 | ########                                 116
    +0.286 to     +0.536 | ##                                       35
```
