# Drift

Written by `etalon-drift diff --base build/results/ss-hot-plain/20261221T214828Z-93b0ce721165 --head build/results/ss-hot-plain/20261222T032813Z-5cc94be3b01a -o reports/ss-hot-plain-pulse-drift.md` (src/etalon_drift/diff.py).

- base: build/results/ss-hot-plain/20261221T214828Z-93b0ce721165, run 20261221T214828Z-93b0ce721165 of config ss-hot-plain
- head: build/results/ss-hot-plain/20261222T032813Z-5cc94be3b01a, run 20261222T032813Z-5cc94be3b01a of config ss-hot-plain
- base run: commit 93b0ce721165, ngspice-45 : Circuit level simulation program
- head run: commit 5cc94be3b01a, ngspice-45 : Circuit level simulation program
- drift: head minus base, in ps and in % of the base value
- tolerance: max(5 %, 2 ps) for delays and slews, 2 ps for setup, hold, recovery and removal

10186 grid points compared on 66 tables of 6 cells, and 1 points on 1 tables past tolerance. 0 tables are on one side only and 0 have no grid point in both. 0 points of the base's grids and 1148 of the head's are not on the other side's grid and were not compared.

## Past tolerance

| arc and table | points past | worst at index_1, index_2 | base ns | head ns | drift ps | drift | tolerance ps |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dlxtp_1 D setup_falling from GATE rise_constraint | 1 of 255 | 3.437 ns, 0.01 ns | 0.194335 | 0.192321 | -2.014 | -1.04 % | 2.000 |

## On one side only

None.

## Grid points not compared

| arc and table | compared | base only | head only |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 D hold_rising from CLK rise_constraint | 204 | 0 | 12 |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge from CLK cell_fall | 15 | 0 | 34 |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge from CLK cell_rise | 15 | 0 | 34 |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge from CLK fall_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge from CLK rise_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__dfrtp_1 Q clear from RESET_B cell_fall | 9 | 0 | 40 |
| sky130_fd_sc_hd__dfrtp_1 Q clear from RESET_B fall_transition | 9 | 0 | 40 |
| sky130_fd_sc_hd__dfxtp_4 Q rising_edge from CLK cell_fall | 9 | 0 | 40 |
| sky130_fd_sc_hd__dfxtp_4 Q rising_edge from CLK cell_rise | 9 | 0 | 40 |
| sky130_fd_sc_hd__dfxtp_4 Q rising_edge from CLK fall_transition | 9 | 0 | 40 |
| sky130_fd_sc_hd__dfxtp_4 Q rising_edge from CLK rise_transition | 9 | 0 | 40 |
| sky130_fd_sc_hd__dlclkp_1 GATE hold_rising from CLK rise_constraint | 225 | 0 | 30 |
| sky130_fd_sc_hd__dlclkp_1 GATE setup_rising from CLK fall_constraint | 224 | 0 | 16 |
| sky130_fd_sc_hd__dlclkp_1 GATE setup_rising from CLK rise_constraint | 225 | 0 | 15 |
| sky130_fd_sc_hd__dlclkp_1 GCLK combinational from CLK cell_fall | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlclkp_1 GCLK combinational from CLK cell_rise | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlclkp_1 GCLK combinational from CLK fall_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlclkp_1 GCLK combinational from CLK rise_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlxtp_1 Q combinational from D cell_fall | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlxtp_1 Q combinational from D cell_rise | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlxtp_1 Q combinational from D fall_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlxtp_1 Q combinational from D rise_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlxtp_1 Q rising_edge from GATE cell_fall | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlxtp_1 Q rising_edge from GATE cell_rise | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlxtp_1 Q rising_edge from GATE fall_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__dlxtp_1 Q rising_edge from GATE rise_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__edfxtp_1 Q rising_edge from CLK cell_fall | 15 | 0 | 34 |
| sky130_fd_sc_hd__edfxtp_1 Q rising_edge from CLK cell_rise | 15 | 0 | 34 |
| sky130_fd_sc_hd__edfxtp_1 Q rising_edge from CLK fall_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__edfxtp_1 Q rising_edge from CLK rise_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__sdfxtp_2 Q rising_edge from CLK cell_fall | 15 | 0 | 34 |
| sky130_fd_sc_hd__sdfxtp_2 Q rising_edge from CLK cell_rise | 15 | 0 | 34 |
| sky130_fd_sc_hd__sdfxtp_2 Q rising_edge from CLK fall_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__sdfxtp_2 Q rising_edge from CLK rise_transition | 15 | 0 | 34 |
| sky130_fd_sc_hd__sdfxtp_2 SCE setup_rising from CLK rise_constraint | 361 | 0 | 19 |

## Summary per cell and arc type

| cell | arc type | tables | points | past | median drift ps | largest drift ps | at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__dfrtp_1 | delay | 3 | 39 | 0 | +0.000 | -0.218 (-0.13 %) | Q clear cell_fall at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dfrtp_1 | slew | 3 | 39 | 0 | +0.000 | +0.405 (+1.40 %) | Q rising_edge fall_transition at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dfrtp_1 | setup | 2 | 561 | 0 | +0.079 | +0.860 (+0.05 %) | D setup_rising fall_constraint at 0.1268 ns, 5 ns |
| sky130_fd_sc_hd__dfrtp_1 | hold | 2 | 510 | 0 | -0.000 | +1.940 (+0.18 %) | D hold_rising fall_constraint at 0.01 ns, 4.051 ns |
| sky130_fd_sc_hd__dfxtp_4 | delay | 2 | 18 | 0 | +0.000 | +0.029 (+0.01 %) | Q rising_edge cell_rise at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dfxtp_4 | slew | 2 | 18 | 0 | +0.000 | -0.259 (-0.98 %) | Q rising_edge fall_transition at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dfxtp_4 | setup | 2 | 561 | 0 | +0.246 | +0.700 (+0.05 %) | D setup_rising fall_constraint at 0.1292 ns, 5 ns |
| sky130_fd_sc_hd__dfxtp_4 | hold | 2 | 539 | 0 | -0.001 | -0.850 (-0.07 %) | D hold_rising fall_constraint at 0.02617 ns, 5 ns |
| sky130_fd_sc_hd__dlclkp_1 | delay | 2 | 30 | 0 | +0.000 | +0.000 (+0.00 %) | GCLK combinational cell_fall at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dlclkp_1 | slew | 2 | 30 | 0 | +0.000 | +0.000 (+0.00 %) | GCLK combinational fall_transition at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dlclkp_1 | setup | 2 | 449 | 0 | -0.049 | -0.976 (-0.13 %) | GATE setup_rising rise_constraint at 0.01 ns, 5 ns |
| sky130_fd_sc_hd__dlclkp_1 | hold | 2 | 465 | 0 | -0.100 | -0.200 (-0.07 %) | GATE hold_rising fall_constraint at 1.639 ns, 1.306 ns |
| sky130_fd_sc_hd__dlxtp_1 | delay | 4 | 60 | 0 | +0.000 | +0.087 (+0.03 %) | Q rising_edge cell_fall at 0.01 ns, 0.013073 pF |
| sky130_fd_sc_hd__dlxtp_1 | slew | 4 | 60 | 0 | +0.000 | -0.443 (-2.67 %) | Q rising_edge fall_transition at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__dlxtp_1 | setup | 2 | 465 | 1 | +0.135 | -2.014 (-1.04 %) | D setup_falling rise_constraint at 3.437 ns, 0.01 ns |
| sky130_fd_sc_hd__dlxtp_1 | hold | 2 | 433 | 0 | -0.197 | -0.827 (-2.00 %) | D hold_falling rise_constraint at 3.583 ns, 0.8005 ns |
| sky130_fd_sc_hd__edfxtp_1 | delay | 2 | 30 | 0 | +0.000 | +0.082 (+0.03 %) | Q rising_edge cell_rise at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__edfxtp_1 | slew | 2 | 30 | 0 | +0.000 | +0.578 (+1.80 %) | Q rising_edge rise_transition at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__edfxtp_1 | setup | 4 | 1223 | 0 | +0.137 | +1.606 (+0.40 %) | DE setup_rising rise_constraint at 0.01 ns, 0.3071 ns |
| sky130_fd_sc_hd__edfxtp_1 | hold | 4 | 1137 | 0 | -0.001 | -0.400 (-12.86 %) | DE hold_rising rise_constraint at 5 ns, 0.6832 ns |
| sky130_fd_sc_hd__sdfxtp_2 | delay | 2 | 30 | 0 | +0.000 | -0.045 (-0.01 %) | Q rising_edge cell_fall at 0.01 ns, 0.0180282 pF |
| sky130_fd_sc_hd__sdfxtp_2 | slew | 2 | 30 | 0 | +0.000 | +0.027 (+0.14 %) | Q rising_edge fall_transition at 0.01 ns, 0.0005 pF |
| sky130_fd_sc_hd__sdfxtp_2 | setup | 6 | 1847 | 0 | +0.172 | +0.680 (+0.05 %) | D setup_rising fall_constraint at 0.1258 ns, 5 ns |
| sky130_fd_sc_hd__sdfxtp_2 | hold | 6 | 1582 | 0 | -0.000 | +0.236 (+0.23 %) | D hold_rising fall_constraint at 0.01 ns, 0.01 ns |

## Drift per arc type

delay: 207 points, drift ps

```
    -0.218 to     -0.188 | #                                        1
    -0.188 to     -0.157 | #                                        1
    -0.157 to     -0.127 |                                          0
    -0.127 to     -0.096 |                                          0
    -0.096 to     -0.066 |                                          0
    -0.066 to     -0.035 | #                                        3
    -0.035 to     -0.005 | ###                                      13
    -0.005 to     +0.026 | ######################################## 177
    +0.026 to     +0.056 | #                                        6
    +0.056 to     +0.087 | #                                        6
```

slew: 207 points, drift ps

```
    -0.443 to     -0.341 | #                                        1
    -0.341 to     -0.239 | #                                        1
    -0.239 to     -0.137 |                                          0
    -0.137 to     -0.035 | #                                        4
    -0.035 to     +0.068 | ######################################## 198
    +0.068 to     +0.170 | #                                        1
    +0.170 to     +0.272 |                                          0
    +0.272 to     +0.374 |                                          0
    +0.374 to     +0.476 | #                                        1
    +0.476 to     +0.578 | #                                        1
```

setup: 5106 points, drift ps

```
    -2.014 to     -1.652 | #                                        2
    -1.652 to     -1.290 |                                          0
    -1.290 to     -0.928 | #                                        2
    -0.928 to     -0.566 | #                                        34
    -0.566 to     -0.204 | ###                                      172
    -0.204 to     +0.158 | ######################################## 2626
    +0.158 to     +0.520 | #########################                1653
    +0.520 to     +0.882 | ########                                 507
    +0.882 to     +1.244 | #                                        80
    +1.244 to     +1.606 | #                                        30
```

hold: 4666 points, drift ps

```
    -0.850 to     -0.571 | #                                        5
    -0.571 to     -0.292 | ##                                       182
    -0.292 to     -0.013 | ###########                              966
    -0.013 to     +0.266 | ######################################## 3491
    +0.266 to     +0.545 | #                                        12
    +0.545 to     +0.824 | #                                        2
    +0.824 to     +1.103 | #                                        2
    +1.103 to     +1.382 | #                                        3
    +1.382 to     +1.661 | #                                        1
    +1.661 to     +1.940 | #                                        2
```
