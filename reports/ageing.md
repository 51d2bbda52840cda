# Ageing of the lpflow cells

This report was written by `ucpathage ageing --set main` at commit 7de3a9762cc6. It reads the shifts of `ucpathage stress --set main --harsh tests/cases/harsh_mission.toml` and the twin decks of `ucpathage ageing --set main` at commit 7de3a9762cc6.

## 1 Assumptions

The model rests on the assumptions below. They are this project's choices, not the kit's.

| assumption | value |
|---|---|
| barrier height phi_b | 3.1 eV |
| mean free path lambda at 25 C | 12 nm |
| optical phonon energy E_p of lambda(T) | 63 meV |
| pinch-off length | l = sqrt(3 tox xj) |
| power law of the shift | dVt = (A S)^n, n = 0.3 |
| reference stress | sky130_fd_pr__nfet_01v8, W = 1 um, L = 0.15 um, VGS = 0.9 V, VDS = 1.8 V, 25 C, 100 mV in 10 years |
| current | per unit width, Id / W |
| stress load and vector | 4 times the toggled pin's own charge over swing, the vectors of `src/ucpathage/cells.toml` |
| dwell at static bias | the integrand at the operating point of each static state of a combinational vector, times the time to the next edge less the transient before it |
| enable vector of the latch | SLEEP_B toggles at the mission's rate, and D moves half way through each closed phase so that it is opposite to Q before each opening. The cycle of two openings runs as one transient in the mission's time from a transparent start, and each transition's integral covers the whole time to the next edge, with no dwell of its own. A closed latch's operating point does not hold its state (design review DR-4), and its floating nodes relax for tens of microseconds after an edge |
| transient past the next edge | integrated up to the next edge, with no dwell, and listed in the stress report |
| devices | NMOS only |
| shift | a uniform gate offset, with no change of mobility and no drain-side asymmetry |

## 2 Kit data

The model reads the data below from the kit, through ngspice's model card of each device's bin.

| device | W (um) | L (um) | toxe (nm) | xj (nm) |
|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4.148 | 150 |
| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 4.148 | 150 |
| sky130_fd_pr__nfet_01v8 | 1 | 0.15 | 4.148 | 150 |
| sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 4.148 | 150 |

## 3 Shifts

The default mission runs 10 years at 32768 Hz with an input slew of 2 ns, and the calibration constant A is 2.47734e-11 m/(A s). The table gives the largest NMOS shift of each aged corner at that mission, from the stress run at its fresh twin's corner.

| aged corner | largest shift (mV) | cell | NMOS |
|---|---|---|---|
| tt_n40C_0v60_aged | 0.0367 | lpflow_clkinvkapwr_8 | X1 |
| tt_025C_0v60_aged | 0.0212 | lpflow_clkinvkapwr_8 | X1 |
| tt_125C_0v60_aged | 0.00905 | lpflow_inputisolatch_1 | X11 |
| tt_n40C_0v75_aged | 0.123 | lpflow_clkinvkapwr_8 | X1 |
| tt_025C_0v75_aged | 0.0791 | lpflow_clkinvkapwr_8 | X1 |
| tt_125C_0v75_aged | 0.0376 | lpflow_inputisolatch_1 | X11 |
| tt_n40C_0v90_aged | 0.276 | lpflow_clkinvkapwr_8 | X1 |
| tt_025C_0v90_aged | 0.193 | lpflow_clkinvkapwr_8 | X1 |
| tt_125C_0v90_aged | 0.0962 | lpflow_clkinvkapwr_8 | X1 |
| tt_n40C_1v80_aged | 2.41 | lpflow_clkinvkapwr_8 | X1 |
| tt_025C_1v80_aged | 2.11 | lpflow_clkinvkapwr_8 | X1 |
| tt_125C_1v80_aged | 1.7 | lpflow_clkinvkapwr_8 | X1 |

## 4 Aged against fresh tables

An aged corner's grid refines on its own, so its tables are compared with its fresh twin's at the points (slew, load) that both grids hold. The table accuracy is the arcs bound of 5 % of the fresh value or 2 ps, whichever is larger. The delay change at every such point is plotted for each aged corner in `ageing_{corner}.png` beside the build.

The table gives the largest change, aged minus fresh, of each arc's delay and slew with the point where it occurs, and 478 of its 480 rows are marked below the table accuracy, where the change at every point is smaller than that accuracy.

| corner | cell | arc | output edge | figure | change (ps) | change (%) | at slew (ns) | at load (pF) | source | note |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +20188.326 | +0.02 % | 1.65e+05 | 0.01187 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +969.582 | +0.02 % | 1.183e+05 | 0.001437 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +3884.545 | +0.00 % | 1.65e+05 | 0.282 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +5475.326 | +0.08 % | 3.105e+04 | 0.282 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | -280.340 | -0.00 % | 1.65e+05 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | +995.818 | +0.00 % | 1.65e+05 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +40183.363 | +0.03 % | 1.65e+05 | 0.5091 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +14964.847 | +0.03 % | 1.65e+05 | 0.2394 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +17950.355 | +0.01 % | 1.65e+05 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +1037.837 | +0.01 % | 1.65e+05 | 0.001314 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +2037.533 | +0.00 % | 1.65e+05 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +2262.928 | +0.06 % | 2536 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +251.388 | +0.00 % | 1.65e+05 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | -6.446 | -0.00 % | 1.183e+05 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +2040.276 | +0.00 % | 1.65e+05 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +2258.549 | +0.06 % | 5845 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +1300.891 | +0.00 % | 1.65e+05 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +156.415 | +0.00 % | 7.158e+04 | 0.003435 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +2371.700 | +0.01 % | 2536 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +1941.875 | +0.04 % | 5845 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +32335.032 | +0.04 % | 1.65e+05 | 0.003435 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | -2553.114 | -0.09 % | 1.65e+05 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +20723.049 | +0.02 % | 1.65e+05 | 0.003435 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +2561.176 | +0.09 % | 1.65e+05 | 0.0163 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +20977.379 | +0.02 % | 1.65e+05 | 0.1781 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +835.501 | +0.01 % | 1.65e+05 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +3386.208 | +0.00 % | 1.65e+05 | 0.1781 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | slew | -4003.127 | -0.06 % | 1.65e+05 | 0.1781 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | -284.286 | -0.00 % | 3363 | 0.01698 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +21.606 | +0.00 % | 1.183e+05 | 0.5768 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +687.340 | +0.00 % | 1.65e+05 | 0.2778 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +249.780 | +0.00 % | 1.65e+05 | 0.1166 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +18180.031 | +0.00 % | 1.65e+05 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +598.353 | +0.01 % | 1.65e+05 | 0.001413 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +2334.001 | +0.00 % | 1.65e+05 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +679.567 | +0.01 % | 1.347e+04 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +537.216 | +0.00 % | 4190 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | +23.909 | +0.00 % | 9658 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +622.641 | +0.00 % | 1.65e+05 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | -562.213 | -0.00 % | 5.132e+04 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +200.374 | +0.01 % | 2850 | 0.03413 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +13.359 | +0.02 % | 2043 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +243.175 | +0.02 % | 536.4 | 0.282 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +375.394 | +0.04 % | 19 | 0.282 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | +2.492 | +0.00 % | 2850 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | -4.675 | -0.00 % | 2850 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +520.416 | +0.01 % | 2850 | 1.425 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +532.294 | +0.05 % | 232.7 | 1.425 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +183.098 | +0.00 % | 2850 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +11.430 | +0.01 % | 2043 | 0.001314 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +132.585 | +0.01 % | 2850 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +192.057 | +0.04 % | 232.7 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +19.925 | +0.00 % | 2850 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | -0.415 | -0.00 % | 2850 | 0.003454 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +124.961 | +0.02 % | 101 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +192.250 | +0.04 % | 19 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +36.470 | +0.00 % | 2850 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +2.158 | +0.00 % | 2850 | 0.00131 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +120.943 | +0.01 % | 101 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +182.976 | +0.03 % | 536.4 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +254.849 | +0.00 % | 2850 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | -8.538 | -0.01 % | 2850 | 0.00131 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +309.823 | +0.01 % | 2850 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +183.082 | +0.03 % | 101 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +184.411 | +0.01 % | 2850 | 0.1781 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +4.596 | +0.00 % | 2850 | 0.001619 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +33.967 | +0.00 % | 2850 | 0.5768 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +39.063 | +0.03 % | 886.4 | 0.5768 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | +2.059 | +0.00 % | 31.4 | 0.3774 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.542 | +0.00 % | 31.4 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +48.553 | +0.00 % | 2850 | 0.5768 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +18.149 | +0.00 % | 2850 | 0.1781 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +174.195 | +0.01 % | 2850 | 0.01128 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +7.952 | +0.01 % | 2850 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +53.248 | +0.00 % | 2850 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +75.027 | +0.03 % | 536.4 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +2.655 | +0.00 % | 101 | 0.001413 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | -1.118 | -0.00 % | 1236 | 0.001413 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +40.143 | +0.00 % | 2850 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +17.235 | +0.00 % | 2850 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +3.953 | +0.00 % | 165 | 0.09811 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +0.333 | +0.00 % | 165 | 0.008003 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +12.982 | +0.01 % | 1.1 | 0.282 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +19.479 | +0.01 % | 2.536 | 0.282 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | -0.386 | -0.00 % | 165 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | +0.276 | +0.00 % | 165 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +19.766 | +0.01 % | 165 | 1.425 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +23.811 | +0.01 % | 13.47 | 1.425 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +3.476 | +0.00 % | 165 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +0.242 | +0.00 % | 165 | 0.003454 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +8.181 | +0.00 % | 165 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +11.926 | +0.01 % | 71.58 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +2.070 | +0.00 % | 165 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | +0.164 | +0.00 % | 165 | 0.003454 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +8.084 | +0.01 % | 13.47 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +11.957 | +0.01 % | 31.05 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +1.764 | +0.00 % | 165 | 0.009002 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +0.224 | +0.00 % | 165 | 0.009002 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +8.289 | +0.00 % | 165 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +11.960 | +0.01 % | 165 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +4.135 | +0.00 % | 165 | 0.009002 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | +0.776 | +0.02 % | 165 | 0.00131 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +11.077 | +0.01 % | 165 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +11.826 | +0.01 % | 13.47 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +3.696 | +0.00 % | 165 | 0.1781 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +0.440 | +0.01 % | 165 | 0.001619 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +1.971 | +0.01 % | 2.536 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +2.804 | +0.01 % | 13.47 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | -0.250 | -0.00 % | 165 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.162 | +0.00 % | 165 | 0.001619 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +4.551 | +0.00 % | 165 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +2.911 | +0.00 % | 165 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +3.541 | +0.00 % | 165 | 0.03188 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | slew | -0.386 | -0.01 % | 31.05 | 0.001413 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +3.602 | +0.01 % | 13.47 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +5.238 | +0.01 % | 1.1 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +0.063 | +0.00 % | 1.1 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | +0.056 | +0.00 % | 1.1 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +4.512 | +0.00 % | 165 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +3.579 | +0.01 % | 71.58 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +1493.883 | +0.06 % | 4800 | 0.004131 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +45.385 | +0.06 % | 2082 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +229.967 | +0.01 % | 4800 | 0.282 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +254.225 | +0.15 % | 903.4 | 0.282 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | +21.242 | +0.00 % | 4800 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | +41.319 | +0.00 % | 4800 | 0.04514 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +3059.201 | +0.08 % | 4800 | 0.6399 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +1001.319 | +0.11 % | 4800 | 0.1005 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +1274.533 | +0.01 % | 4800 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +62.140 | +0.05 % | 4800 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +159.038 | +0.00 % | 4800 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +113.944 | +0.09 % | 1493 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | -714.442 | -0.01 % | 3441 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | +0.434 | +0.00 % | 4800 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +143.925 | +0.00 % | 4800 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +112.535 | +0.09 % | 2082 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +172.352 | +0.01 % | 4800 | 0.003435 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | -4.545 | -0.00 % | 2762 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +153.220 | +0.00 % | 4800 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +86.979 | +0.06 % | 2762 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +2800.406 | +0.10 % | 4800 | 0.009002 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | +113.302 | +0.08 % | 4800 | 0.00131 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +1503.194 | +0.05 % | 4800 | 0.003435 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +108.384 | +0.09 % | 4800 | 0.0163 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +1541.318 | +0.07 % | 4800 | 0.001619 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +34.823 | +0.02 % | 4800 | 0.001619 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +200.652 | +0.00 % | 4800 | 0.5768 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +36.746 | +0.02 % | 903.4 | 0.5768 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | +6.246 | +0.00 % | 170 | 0.1781 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.907 | +0.00 % | 519.8 | 0.001619 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +66.037 | +0.00 % | 4800 | 0.2778 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +29.475 | +0.00 % | 4800 | 0.1166 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +1364.619 | +0.06 % | 4800 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +16.887 | +0.01 % | 2762 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +205.261 | +0.00 % | 4800 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +121.331 | +0.06 % | 2082 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +1.406 | +0.00 % | 32 | 0.01128 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | +0.455 | +0.00 % | 903.4 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +52.777 | +0.00 % | 4800 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +17.588 | +0.00 % | 4800 | 0.09008 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +48.968 | +0.01 % | 240 | 0.282 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +2.537 | +0.02 % | 240 | 0.004131 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +37.422 | +0.02 % | 240 | 0.282 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +56.951 | +0.12 % | 1.6 | 0.282 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | +0.816 | +0.00 % | 240 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | -1.348 | -0.00 % | 240 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +107.601 | +0.04 % | 240 | 0.9015 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +76.280 | +0.13 % | 6.095 | 1.425 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +42.556 | +0.03 % | 240 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +1.688 | +0.02 % | 240 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +22.408 | +0.01 % | 240 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +32.858 | +0.10 % | 74.64 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +5.041 | +0.00 % | 240 | 0.009078 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | +0.133 | +0.00 % | 172.1 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +21.985 | +0.02 % | 104.1 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +32.791 | +0.10 % | 74.64 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +11.208 | +0.00 % | 240 | 0.06183 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +0.301 | +0.00 % | 240 | 0.003435 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +21.193 | +0.03 % | 8.501 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +31.060 | +0.09 % | 19.6 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +47.858 | +0.04 % | 240 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | +4.575 | +0.13 % | 240 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +65.542 | +0.03 % | 240 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +31.053 | +0.09 % | 1.6 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +47.096 | +0.03 % | 240 | 0.01698 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +1.483 | +0.01 % | 240 | 0.01698 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +7.565 | +0.00 % | 240 | 0.5768 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +6.101 | +0.06 % | 19.6 | 0.5768 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | +0.128 | +0.00 % | 32.38 | 0.5768 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | -0.160 | -0.00 % | 240 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +12.174 | +0.01 % | 240 | 0.3774 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +4.928 | +0.01 % | 240 | 0.1781 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +44.246 | +0.01 % | 240 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +3.214 | +0.02 % | 240 | 0.003992 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +10.131 | +0.00 % | 240 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +12.130 | +0.08 % | 1.6 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +0.214 | +0.00 % | 8.501 | 0.06098 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | +0.085 | +0.00 % | 19.6 | 0.02158 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +10.813 | +0.01 % | 240 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +4.323 | +0.01 % | 240 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +2.398 | +0.01 % | 28.5 | 0.09811 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +0.196 | +0.02 % | 20.43 | 0.004131 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +5.481 | +0.02 % | 28.5 | 0.282 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +7.913 | +0.04 % | 12.36 | 0.282 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | -0.152 | -0.00 % | 28.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | +0.129 | +0.00 % | 28.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +10.298 | +0.02 % | 28.5 | 1.425 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +10.165 | +0.04 % | 3.845 | 1.425 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +2.130 | +0.01 % | 28.5 | 0.06271 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +0.207 | +0.01 % | 28.5 | 0.006266 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +4.101 | +0.01 % | 28.5 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +5.875 | +0.04 % | 12.36 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +1.508 | +0.00 % | 28.5 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | +0.107 | +0.01 % | 28.5 | 0.001314 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +4.106 | +0.01 % | 28.5 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +5.874 | +0.04 % | 5.364 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +1.061 | +0.00 % | 28.5 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +0.094 | +0.01 % | 28.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +3.984 | +0.02 % | 12.36 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +5.710 | +0.04 % | 1.01 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +2.361 | +0.01 % | 28.5 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | -0.240 | -0.06 % | 28.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +6.057 | +0.02 % | 28.5 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +5.678 | +0.04 % | 5.364 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +2.525 | +0.01 % | 28.5 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +0.214 | +0.02 % | 28.5 | 0.005244 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +1.025 | +0.00 % | 28.5 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +1.351 | +0.04 % | 0.438 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | -0.103 | -0.00 % | 28.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.082 | +0.00 % | 28.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +3.315 | +0.01 % | 28.5 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +1.573 | +0.01 % | 28.5 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +2.493 | +0.01 % | 28.5 | 0.01128 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +0.280 | +0.02 % | 28.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +1.790 | +0.01 % | 28.5 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +2.512 | +0.04 % | 0.438 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +0.035 | +0.00 % | 0.19 | 0.01128 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | -0.027 | -0.00 % | 28.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +3.133 | +0.01 % | 28.5 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +2.076 | +0.02 % | 20.43 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +153.924 | +0.03 % | 270 | 0.282 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +9.220 | +0.11 % | 270 | 0.001437 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +28.129 | +0.01 % | 270 | 0.282 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +33.495 | +0.26 % | 67.4 | 0.282 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | +2.837 | +0.00 % | 270 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | -4.471 | -0.01 % | 270 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +288.867 | +0.16 % | 270 | 0.3784 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +121.129 | +0.22 % | 270 | 0.1352 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +131.624 | +0.11 % | 270 | 0.001314 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +7.174 | +0.07 % | 270 | 0.001314 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +19.143 | +0.01 % | 270 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +16.932 | +0.17 % | 1.8 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +2.012 | +0.00 % | 270 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | -0.075 | -0.00 % | 117.1 | 0.003454 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +17.835 | +0.01 % | 270 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +17.031 | +0.17 % | 1.8 | 0.1648 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +25.906 | +0.01 % | 270 | 0.02359 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | -1.998 | -0.01 % | 270 | 0.002373 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +18.455 | +0.01 % | 270 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +12.795 | +0.11 % | 4.149 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +197.278 | +0.16 % | 270 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | +10.281 | +0.13 % | 270 | 0.00131 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +153.345 | +0.09 % | 270 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +13.518 | +0.12 % | 9.564 | 0.1621 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +156.584 | +0.12 % | 270 | 0.01698 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +6.664 | +0.06 % | 270 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +21.777 | +0.01 % | 270 | 0.5768 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +6.476 | +0.05 % | 270 | 0.5768 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | +0.147 | +0.00 % | 22.05 | 0.5768 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.109 | +0.00 % | 270 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +6.324 | +0.00 % | 270 | 0.3774 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +1.687 | +0.00 % | 270 | 0.1781 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +153.314 | +0.02 % | 270 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +4.072 | +0.03 % | 270 | 0.0005 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +23.211 | +0.01 % | 270 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +5.710 | +0.05 % | 9.564 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +0.206 | +0.00 % | 2.975 | 0.03188 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | +0.061 | +0.00 % | 117.1 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +5.636 | +0.00 % | 270 | 0.2545 | tables | below the table accuracy |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +2.013 | +0.00 % | 270 | 0.1312 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +11.727 | +0.07 % | 31.5 | 0.001437 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +0.309 | +0.04 % | 22.58 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +9.202 | +0.03 % | 31.5 | 0.282 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +12.816 | +0.16 % | 4.25 | 0.282 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | +0.239 | +0.00 % | 31.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | -0.406 | -0.01 % | 31.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +26.542 | +0.08 % | 31.5 | 0.9015 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +17.443 | +0.18 % | 0.7999 | 1.425 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +10.430 | +0.07 % | 31.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +0.224 | +0.02 % | 31.5 | 0.001314 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +6.159 | +0.02 % | 31.5 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +8.199 | +0.14 % | 13.67 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +1.297 | +0.01 % | 31.5 | 0.001314 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | -0.019 | -0.00 % | 31.5 | 0.003454 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +6.043 | +0.02 % | 31.5 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +8.178 | +0.14 % | 5.929 | 0.1648 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +3.186 | +0.01 % | 31.5 | 0.06183 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | -0.223 | -0.01 % | 31.5 | 0.009002 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +5.830 | +0.02 % | 31.5 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +7.853 | +0.13 % | 0.21 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +11.036 | +0.06 % | 31.5 | 0.002373 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | +1.086 | +0.24 % | 31.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +16.296 | +0.06 % | 31.5 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +7.852 | +0.13 % | 5.929 | 0.1621 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +12.093 | +0.07 % | 31.5 | 0.005244 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | slew | -0.513 | -0.06 % | 22.58 | 0.001619 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +1.993 | +0.01 % | 31.5 | 0.5768 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +1.668 | +0.10 % | 5.929 | 0.5768 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | +0.031 | +0.00 % | 31.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | -0.046 | -0.00 % | 31.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +3.123 | +0.02 % | 31.5 | 0.3774 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +1.106 | +0.01 % | 31.5 | 0.1781 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +11.369 | +0.06 % | 31.5 | 0.01128 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +0.191 | +0.02 % | 31.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +2.823 | +0.01 % | 31.5 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +3.258 | +0.13 % | 1.116 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +0.056 | +0.00 % | 0.7999 | 0.02158 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | +0.027 | +0.00 % | 31.5 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +2.686 | +0.01 % | 31.5 | 0.2545 | tables | below the table accuracy |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +1.139 | +0.01 % | 31.5 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +1.705 | +0.03 % | 9.75 | 0.03413 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +0.135 | +0.03 % | 9.75 | 0.001437 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +2.457 | +0.03 % | 9.75 | 0.282 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +3.313 | +0.06 % | 0.3454 | 0.282 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | -0.154 | -0.01 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | +0.141 | +0.01 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +5.918 | +0.04 % | 9.75 | 1.425 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +4.614 | +0.06 % | 1.316 | 1.425 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +1.535 | +0.01 % | 9.75 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +0.247 | +0.07 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +2.038 | +0.02 % | 9.75 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +2.707 | +0.06 % | 9.75 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +1.176 | +0.03 % | 9.75 | 0.003454 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | -0.068 | -0.02 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +2.051 | +0.02 % | 9.75 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +2.694 | +0.06 % | 9.75 | 0.1648 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +0.773 | +0.01 % | 9.75 | 0.06183 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +0.120 | +0.03 % | 9.75 | 0.00131 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +2.032 | +0.04 % | 0.7961 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +2.699 | +0.06 % | 9.75 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +1.780 | +0.02 % | 9.75 | 0.06183 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | -0.280 | -0.21 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +3.531 | +0.04 % | 9.75 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +2.656 | +0.06 % | 1.835 | 0.1621 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +1.889 | +0.03 % | 9.75 | 0.1781 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +0.242 | +0.09 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +0.544 | +0.01 % | 9.75 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +0.605 | +0.06 % | 0.7961 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | -0.097 | -0.00 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.088 | +0.01 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +2.431 | +0.03 % | 9.75 | 0.5768 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +1.017 | +0.03 % | 9.75 | 0.3774 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +1.882 | +0.04 % | 9.75 | 0.003992 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +0.295 | +0.06 % | 9.75 | 0.001413 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +0.873 | +0.01 % | 9.75 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +1.085 | +0.06 % | 0.1498 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +0.016 | +0.00 % | 0.065 | 0.001413 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | -0.021 | -0.00 % | 9.75 | 0.0005 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +2.293 | +0.03 % | 9.75 | 0.2545 | tables | below the table accuracy |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +1.225 | +0.03 % | 9.75 | 0.2545 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +2.269 | +1.07 % | 1.5 | 0.004131 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +0.147 | +0.27 % | 1.5 | 0.004131 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +1.433 | +0.13 % | 1.075 | 0.282 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +1.759 | +0.20 % | 1.075 | 0.282 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | -0.651 | -0.25 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | +0.364 | +0.29 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +4.962 | +0.32 % | 1.5 | 1.425 | tables |  |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +2.895 | +0.27 % | 0.05313 | 1.425 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +2.043 | +1.48 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | slew | +0.326 | +0.92 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +1.063 | +0.11 % | 0.6507 | 0.1648 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +1.232 | +0.19 % | 1.075 | 0.1648 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +0.018 | +0.01 % | 1.5 | 0.009078 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | -0.008 | -0.02 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +1.112 | +0.09 % | 1.5 | 0.1648 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +1.231 | +0.19 % | 1.075 | 0.1648 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +0.862 | +0.30 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +0.078 | +0.24 % | 1.075 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +1.131 | +0.09 % | 1.5 | 0.1621 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +1.234 | +0.20 % | 0.2823 | 0.1621 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +2.122 | +0.88 % | 1.5 | 0.00131 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | +0.460 | +2.30 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +3.138 | +0.36 % | 1.5 | 0.1621 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +1.232 | +0.20 % | 0.6507 | 0.1621 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +2.498 | +0.98 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | slew | -0.105 | -0.27 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +0.325 | +0.05 % | 1.075 | 0.5768 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +0.265 | +0.18 % | 0.01 | 0.5768 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | -0.015 | -0.00 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.009 | +0.01 % | 1.5 | 0.001619 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +0.086 | +0.03 % | 1.5 | 0.2778 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +0.016 | +0.01 % | 1.5 | 0.08577 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +2.470 | +0.95 % | 1.5 | 0.003992 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | slew | -0.306 | -0.63 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +0.425 | +0.06 % | 1.075 | 0.2545 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +0.433 | +0.17 % | 0.2823 | 0.2545 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | +0.005 | +0.00 % | 0.01 | 0.01128 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | -0.003 | -0.00 % | 1.288 | 0.0005 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +0.073 | +0.01 % | 1.5 | 0.2545 | tables | below the table accuracy |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +0.020 | +0.00 % | 0.8631 | 0.2545 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +1.839 | +0.82 % | 1.5 | 0.01187 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | -0.190 | -0.33 % | 1.5 | 0.004131 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +1.228 | +0.14 % | 0.2823 | 0.282 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +1.515 | +0.16 % | 0.2823 | 0.282 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | -1.139 | -0.74 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | +0.328 | +0.16 % | 1.5 | 0.02669 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +4.446 | +0.27 % | 1.5 | 1.425 | tables |  |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +2.643 | +0.22 % | 0.05313 | 1.425 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +1.638 | +0.56 % | 1.5 | 0.02386 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | slew | -0.112 | -0.29 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +0.945 | +0.13 % | 0.05313 | 0.1648 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +1.098 | +0.16 % | 0.6507 | 0.1648 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +0.210 | +0.10 % | 1.5 | 0.009078 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | -0.034 | -0.08 % | 1.5 | 0.001314 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +0.968 | +0.09 % | 1.5 | 0.1648 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +1.092 | +0.15 % | 1.5 | 0.1648 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +0.724 | +0.16 % | 1.5 | 0.02359 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +0.109 | +0.21 % | 1.5 | 0.00131 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +0.989 | +0.10 % | 0.6507 | 0.1621 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +1.101 | +0.16 % | 0.6507 | 0.1621 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +1.736 | +0.84 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | +0.237 | +0.79 % | 1.5 | 0.00131 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +2.649 | +0.30 % | 1.5 | 0.1621 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +1.104 | +0.16 % | 0.2823 | 0.1621 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +2.079 | +0.50 % | 1.5 | 0.1781 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | slew | +0.130 | +0.29 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | delay | +0.258 | +0.09 % | 0.1225 | 0.5768 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +0.238 | +0.14 % | 0.05313 | 0.5768 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | -0.168 | -0.06 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.059 | +0.02 % | 1.5 | 0.03599 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +0.422 | +0.08 % | 1.5 | 0.5768 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +0.064 | +0.03 % | 1.5 | 0.08577 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +1.991 | +0.17 % | 1.5 | 0.2545 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | slew | -0.186 | -0.33 % | 1.5 | 0.001413 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | delay | +0.364 | +0.10 % | 0.1225 | 0.2545 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +0.391 | +0.14 % | 0.05313 | 0.2545 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | -0.119 | -0.04 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | +0.037 | +0.02 % | 1.5 | 0.003992 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +0.377 | +0.06 % | 1.5 | 0.2545 | tables | below the table accuracy |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +0.094 | +0.02 % | 0.8631 | 0.2545 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | delay | +1.307 | +0.43 % | 1.5 | 0.03413 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | slew | +0.377 | +1.03 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | delay | +1.004 | +0.11 % | 0.02305 | 0.282 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | slew | +1.222 | +0.11 % | 0.2823 | 0.282 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | delay | -1.059 | -2.30 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | slew | +0.243 | +0.06 % | 1.5 | 0.17 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | delay | +3.606 | +0.20 % | 1.5 | 1.425 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | slew | +2.188 | +0.16 % | 0.0878 | 1.425 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | delay | +1.208 | +0.48 % | 1.5 | 0.02386 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | slew | -0.134 | -0.29 % | 1.5 | 0.001314 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | delay | +0.854 | +0.11 % | 0.02305 | 0.1648 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | slew | +0.978 | +0.12 % | 1.5 | 0.1648 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | delay | +0.808 | +0.45 % | 1.5 | 0.009078 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | slew | +0.159 | +0.36 % | 1.5 | 0.001314 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | delay | +0.856 | +0.10 % | 0.1225 | 0.1648 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | slew | +0.978 | +0.12 % | 1.5 | 0.1648 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | delay | +0.624 | +0.15 % | 1.5 | 0.02359 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | slew | +0.140 | +0.26 % | 1.5 | 0.00131 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | delay | +0.882 | +0.10 % | 0.02305 | 0.1621 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | slew | +0.974 | +0.12 % | 0.1225 | 0.1621 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | delay | +1.284 | +0.60 % | 1.5 | 0.00131 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | slew | +0.084 | +0.26 % | 1.5 | 0.00131 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | delay | +2.121 | +0.22 % | 1.5 | 0.1621 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | slew | +0.971 | +0.12 % | 0.2823 | 0.1621 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | delay | +1.589 | +0.72 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | slew | -0.119 | -0.21 % | 1.5 | 0.001619 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | delay | -0.466 | -0.11 % | 1.5 | 0.001619 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | slew | +0.217 | +0.11 % | 0.05313 | 0.5768 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | delay | -0.780 | -0.41 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | slew | +0.218 | +0.05 % | 1.5 | 0.1781 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | delay | +1.437 | +0.29 % | 1.5 | 0.5768 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | slew | +0.168 | +0.09 % | 0.01 | 0.5768 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | delay | +1.414 | +0.27 % | 1.5 | 0.09008 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | slew | +0.286 | +0.52 % | 1.5 | 0.001413 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | delay | -0.444 | -0.11 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | slew | +0.370 | +0.11 % | 0.1225 | 0.2545 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | delay | -0.704 | -0.37 % | 1.5 | 0.0005 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | slew | +0.167 | +0.05 % | 1.5 | 0.03188 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | delay | +1.364 | +0.20 % | 1.5 | 0.2545 | tables | below the table accuracy |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | slew | +0.362 | +0.06 % | 1.5 | 0.2545 | tables | below the table accuracy |

The table below gives, for each aged corner by supply and temperature, the largest delay change of any arc in the table above, and whether all delay changes of that corner lie below the table accuracy.

| supply (V) | -40 C | 25 C | 125 C |
|---|---|---|---|
| 0.60 | +40.1834 ns (+0.029 %), lpflow_clkinvkapwr_8 A-Y, all below | +520.416 ps (+0.014 %), lpflow_clkinvkapwr_8 A-Y, all below | +19.7656 ps (+0.0067 %), lpflow_clkinvkapwr_8 A-Y, all below |
| 0.75 | +3.0592 ns (+0.081 %), lpflow_clkinvkapwr_8 A-Y, all below | +107.601 ps (+0.042 %), lpflow_clkinvkapwr_8 A-Y, all below | +10.298 ps (+0.022 %), lpflow_clkinvkapwr_8 A-Y, all below |
| 0.90 | +288.867 ps (+0.16 %), lpflow_clkinvkapwr_8 A-Y, all below | +26.5423 ps (+0.081 %), lpflow_clkinvkapwr_8 A-Y, all below | +5.91771 ps (+0.041 %), lpflow_clkinvkapwr_8 A-Y, all below |
| 1.80 | +4.96229 ps (+0.32 %), lpflow_clkinvkapwr_8 A-Y, not all below | +4.44551 ps (+0.27 %), lpflow_clkinvkapwr_8 A-Y, not all below | +3.60598 ps (+0.2 %), lpflow_clkinvkapwr_8 A-Y, all below |

## 5 Checks of aged arcs

Each aged arc runs in one deck with its fresh twin, a reference instance whose gate sources take the second simulation's shifts and a zero-shift instance, and it passes where it is never faster than its fresh twin by more than 5 % or 2 ps, whichever is larger, and where its delay shift lies within 10 % of the reference shift or the corner's floor, whichever is larger.

At the default mission of section 3, 240 of the 240 arcs and output edges below pass, each given by its worst point as a share of the bound, where a negative margin is an aged arc faster than its fresh twin.

| corner | cell | arc | output edge | points | never-faster margin | shift difference | aged shift (ps) | reference shift (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 2495.126 | 2495.126 | pass |
| tt_n40C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 999.375 | 999.382 | pass |
| tt_n40C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 1 % | 16.433 | 16.414 | pass |
| tt_n40C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +0 % (slew) | 1 % | 3272.327 | 3269.045 | pass |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | +0 % (slew) | 0 % | 2212.933 | 2212.933 | pass |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (delay) | 0 % | 690.464 | 690.459 | pass |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 48.954 | 48.954 | pass |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 653.780 | 653.795 | pass |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 207.838 | 207.838 | pass |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (delay) | 0 % | 985.905 | 985.907 | pass |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 2816.785 | 2816.785 | pass |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (slew) | 0 % | 3326.408 | 3326.401 | pass |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 2652.621 | 2652.729 | pass |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +0 % (delay) | 0 % | 1446.263 | 1446.232 | pass |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 10.808 | 10.808 | pass |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | -0 % (slew) | 0 % | 46.754 | 46.754 | pass |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 2366.482 | 2366.482 | pass |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +0 % (delay) | 0 % | 1535.936 | 1535.949 | pass |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 16 % | 8.290 | 8.427 | pass |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +0 % (slew) | 0 % | 49.024 | 49.024 | pass |
| tt_025C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 29.925 | 29.925 | pass |
| tt_025C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 13.783 | 13.783 | pass |
| tt_025C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 0 % | 0.176 | 0.176 | pass |
| tt_025C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +0 % (delay) | 0 % | 31.844 | 31.841 | pass |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | +0 % (slew) | 0 % | 23.669 | 23.669 | pass |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (delay) | 0 % | 13.593 | 13.593 | pass |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 2.736 | 2.736 | pass |
| tt_025C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 13.007 | 13.007 | pass |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 9.505 | 9.505 | pass |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (delay) | 0 % | 15.278 | 15.278 | pass |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 33.961 | 33.961 | pass |
| tt_025C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (delay) | 0 % | 40.122 | 40.122 | pass |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 31.868 | 31.864 | pass |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +0 % (delay) | 0 % | 12.221 | 12.221 | pass |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.387 | 0.387 | pass |
| tt_025C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | +0 % (slew) | 0 % | 3.852 | 3.852 | pass |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 25.236 | 25.236 | pass |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +0 % (delay) | 0 % | 13.449 | 13.449 | pass |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 1 % | 0.475 | 0.475 | pass |
| tt_025C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 3.190 | 3.190 | pass |
| tt_125C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.855 | 0.855 | pass |
| tt_125C_0v60_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.642 | 0.642 | pass |
| tt_125C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 0 % | 0.004 | 0.004 | pass |
| tt_125C_0v60_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +0 % (delay) | 0 % | 0.669 | 0.669 | pass |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.632 | 0.632 | pass |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.545 | 0.545 | pass |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 0.390 | 0.390 | pass |
| tt_125C_0v60_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.540 | 0.540 | pass |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 0.630 | 0.630 | pass |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (delay) | 0 % | 0.543 | 0.543 | pass |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 1.177 | 1.177 | pass |
| tt_125C_0v60_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (delay) | 0 % | 1.179 | 1.179 | pass |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.914 | 0.914 | pass |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.215 | 0.215 | pass |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 0.008 | 0.008 | pass |
| tt_125C_0v60_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.335 | 0.335 | pass |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.827 | 0.827 | pass |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.276 | 0.276 | pass |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.023 | 0.023 | pass |
| tt_125C_0v60_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.358 | 0.358 | pass |
| tt_n40C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 191.416 | 191.416 | pass |
| tt_n40C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 79.628 | 79.628 | pass |
| tt_n40C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 0 % | 1.569 | 1.569 | pass |
| tt_n40C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +1 % (slew) | 0 % | 240.075 | 240.072 | pass |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | -0 % (slew) | 0 % | 159.506 | 159.505 | pass |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (slew) | 0 % | 81.242 | 81.242 | pass |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 4.000 | 4.000 | pass |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (slew) | 0 % | 76.520 | 76.520 | pass |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 22.614 | 22.614 | pass |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (slew) | 0 % | 111.544 | 111.544 | pass |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 210.712 | 210.712 | pass |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (slew) | 0 % | 288.000 | 288.000 | pass |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 202.801 | 202.815 | pass |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +0 % (delay) | 0 % | 124.708 | 124.708 | pass |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.573 | 0.573 | pass |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | -0 % (slew) | 0 % | 4.596 | 4.596 | pass |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 186.430 | 186.430 | pass |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +0 % (delay) | 0 % | 132.088 | 132.088 | pass |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 4 % | 0.386 | 0.387 | pass |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +0 % (slew) | 0 % | 4.212 | 4.212 | pass |
| tt_025C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 6.472 | 6.472 | pass |
| tt_025C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 2.754 | 2.754 | pass |
| tt_025C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 0 % | 0.048 | 0.048 | pass |
| tt_025C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +1 % (delay) | 0 % | 7.800 | 7.800 | pass |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | +0 % (slew) | 0 % | 5.228 | 5.228 | pass |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (delay) | 0 % | 3.603 | 3.603 | pass |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 0.642 | 0.642 | pass |
| tt_025C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 3.439 | 3.439 | pass |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 2.140 | 2.140 | pass |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (delay) | 0 % | 4.305 | 4.305 | pass |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 7.185 | 7.185 | pass |
| tt_025C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (slew) | 0 % | 9.927 | 9.927 | pass |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 7.548 | 7.548 | pass |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +0 % (delay) | 0 % | 3.447 | 3.447 | pass |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.072 | 0.072 | pass |
| tt_025C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | -0 % (slew) | 0 % | 0.968 | 0.968 | pass |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 5.941 | 5.941 | pass |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +0 % (delay) | 0 % | 3.725 | 3.725 | pass |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.082 | 0.082 | pass |
| tt_025C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.842 | 0.842 | pass |
| tt_125C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.457 | 0.457 | pass |
| tt_125C_0v75_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.292 | 0.292 | pass |
| tt_125C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 0 % | 0.003 | 0.003 | pass |
| tt_125C_0v75_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +0 % (delay) | 0 % | 0.405 | 0.405 | pass |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.359 | 0.359 | pass |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.355 | 0.355 | pass |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 0.259 | 0.259 | pass |
| tt_125C_0v75_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.351 | 0.351 | pass |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 0.326 | 0.326 | pass |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (delay) | 0 % | 0.376 | 0.376 | pass |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 0.606 | 0.606 | pass |
| tt_125C_0v75_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (delay) | 0 % | 0.726 | 0.726 | pass |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.569 | 0.569 | pass |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.155 | 0.155 | pass |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | -0 % (slew) | 0 % | 0.006 | 0.006 | pass |
| tt_125C_0v75_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.243 | 0.243 | pass |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.515 | 0.515 | pass |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.189 | 0.189 | pass |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.016 | 0.016 | pass |
| tt_125C_0v75_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.253 | 0.253 | pass |
| tt_n40C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 19.421 | 19.421 | pass |
| tt_n40C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 8.626 | 8.626 | pass |
| tt_n40C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 0 % | 0.161 | 0.161 | pass |
| tt_n40C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +0 % (slew) | 0 % | 23.460 | 23.460 | pass |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | +0 % (slew) | 0 % | 16.664 | 16.664 | pass |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (slew) | 0 % | 9.432 | 9.432 | pass |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 0.374 | 0.374 | pass |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (slew) | 0 % | 8.896 | 8.896 | pass |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 3.315 | 3.315 | pass |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (slew) | 0 % | 13.002 | 13.002 | pass |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 20.089 | 20.089 | pass |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (slew) | 0 % | 30.238 | 30.238 | pass |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 19.953 | 19.952 | pass |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +1 % (delay) | 0 % | 13.459 | 13.459 | pass |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.079 | 0.079 | pass |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | -0 % (slew) | 0 % | 0.502 | 0.502 | pass |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 19.433 | 19.433 | pass |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +1 % (delay) | 0 % | 14.241 | 14.241 | pass |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 1 % | 0.054 | 0.054 | pass |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +0 % (slew) | 0 % | 0.447 | 0.447 | pass |
| tt_025C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 1.540 | 1.540 | pass |
| tt_025C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.679 | 0.679 | pass |
| tt_025C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 0 % | 0.013 | 0.013 | pass |
| tt_025C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +2 % (delay) | 0 % | 1.902 | 1.902 | pass |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | +0 % (slew) | 0 % | 1.251 | 1.251 | pass |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (delay) | 0 % | 1.044 | 1.044 | pass |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 0.158 | 0.158 | pass |
| tt_025C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 1.000 | 1.000 | pass |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 0.615 | 0.615 | pass |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (delay) | 0 % | 1.225 | 1.225 | pass |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 1.720 | 1.720 | pass |
| tt_025C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (slew) | 0 % | 2.511 | 2.511 | pass |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 1.896 | 1.896 | pass |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.781 | 0.781 | pass |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.015 | 0.015 | pass |
| tt_025C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | -0 % (slew) | 0 % | 0.262 | 0.262 | pass |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 1.550 | 1.550 | pass |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.851 | 0.851 | pass |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.029 | 0.029 | pass |
| tt_025C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.209 | 0.209 | pass |
| tt_125C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.281 | 0.281 | pass |
| tt_125C_0v90_aged | lpflow_clkbufkapwr_2 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.149 | 0.149 | pass |
| tt_125C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 1 | -0 % (slew) | 0 % | 0.002 | 0.002 | pass |
| tt_125C_0v90_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 1 | +1 % (delay) | 0 % | 0.275 | 0.275 | pass |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.230 | 0.230 | pass |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.238 | 0.238 | pass |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 1 | +0 % (slew) | 0 % | 0.180 | 0.180 | pass |
| tt_125C_0v90_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 1 | +0 % (delay) | 0 % | 0.235 | 0.235 | pass |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | D-Q | rise | 1 | +0 % (slew) | 0 % | 0.192 | 0.192 | pass |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | D-Q | fall | 1 | +0 % (delay) | 0 % | 0.270 | 0.270 | pass |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 1 | +0 % (slew) | 0 % | 0.360 | 0.360 | pass |
| tt_125C_0v90_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 1 | +0 % (delay) | 0 % | 0.501 | 0.501 | pass |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.354 | 0.354 | pass |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.111 | 0.111 | pass |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 1 | -0 % (slew) | 0 % | 0.005 | 0.005 | pass |
| tt_125C_0v90_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 1 | +1 % (slew) | 0 % | 0.183 | 0.183 | pass |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | A-X | rise | 1 | +0 % (slew) | 0 % | 0.333 | 0.333 | pass |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | A-X | fall | 1 | +0 % (delay) | 0 % | 0.124 | 0.124 | pass |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 1 | +0 % (delay) | 0 % | 0.010 | 0.010 | pass |
| tt_125C_0v90_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 1 | +1 % (delay) | 0 % | 0.189 | 0.189 | pass |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | +0 % (slew) | 0 % | 2.249 | 2.249 | pass |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -2 % (slew) | 0 % | 1.417 | 1.417 | pass |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -5 % (delay) | 0 % | -0.651 | -0.651 | pass |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +0 % (slew) | 0 % | 0.291 | 0.291 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.197 | 0.197 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -2 % (slew) | 0 % | 1.015 | 1.015 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | 0.001 | 0.001 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -1 % (slew) | 0 % | 0.153 | 0.153 | pass |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | 5 | +0 % (slew) | 0 % | 0.863 | 0.863 | pass |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | 5 | -2 % (slew) | 0 % | 1.131 | 1.131 | pass |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 5 | +0 % (slew) | 0 % | 2.115 | 2.115 | pass |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 5 | -1 % (slew) | 0 % | 0.331 | 0.331 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -5 % (slew) | 0 % | 0.080 | 0.080 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -3 % (slew) | 0 % | 0.324 | 0.324 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -0 % (delay) | 0 % | -0.000 | -0.000 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | -0 % (slew) | 0 % | 0.001 | 0.001 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | -13 % (slew) | 0 % | 0.277 | 0.277 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -1 % (slew) | 0 % | 0.398 | 0.398 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -0 % (slew) | 7 % | -0.000 | -0.000 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.001 | 0.001 | pass |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | -5 % (slew) | 0 % | 1.832 | 1.832 | pass |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -1 % (delay) | 0 % | 1.219 | 1.219 | pass |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -15 % (delay) | 0 % | -1.139 | -1.139 | pass |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +0 % (slew) | 0 % | 0.029 | 0.029 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -6 % (slew) | 0 % | 1.624 | 1.624 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -0 % (delay) | 0 % | 0.652 | 0.652 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | 0.193 | 0.193 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.196 | 0.196 | pass |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | 5 | -0 % (slew) | 0 % | 0.059 | 0.059 | pass |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | 5 | -0 % (slew) | 0 % | 0.982 | 0.982 | pass |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 5 | +0 % (slew) | 0 % | 0.106 | 0.106 | pass |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 5 | -7 % (slew) | 0 % | 0.273 | 0.273 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.082 | 0.082 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -0 % (delay) | 0 % | 0.093 | 0.093 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -1 % (delay) | 0 % | 0.001 | 0.001 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.003 | 0.003 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | -0 % (slew) | 0 % | 1.970 | 1.970 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -0 % (delay) | 0 % | -0.060 | -0.060 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -1 % (delay) | 0 % | 0.003 | 0.003 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.005 | 0.005 | pass |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | +0 % (slew) | 0 % | 0.055 | 0.055 | pass |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -5 % (delay) | 0 % | 0.035 | 0.035 | pass |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -46 % (delay) | 0 % | 0.001 | 0.001 | pass |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +0 % (slew) | 0 % | 0.199 | 0.199 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -1 % (slew) | 0 % | 1.199 | 1.199 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -2 % (delay) | 0 % | 0.266 | 0.266 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -3 % (slew) | 0 % | 0.025 | 0.025 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -1 % (delay) | 0 % | -0.263 | -0.263 | pass |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | 5 | -0 % (slew) | 0 % | 0.620 | 0.620 | pass |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | 5 | -1 % (slew) | 0 % | 0.684 | 0.684 | pass |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 5 | -0 % (slew) | 0 % | 0.096 | 0.096 | pass |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 5 | -0 % (slew) | 0 % | 0.197 | 0.197 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -0 % (slew) | 0 % | 1.594 | 1.594 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -2 % (delay) | 0 % | 0.077 | 0.077 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -8 % (delay) | 0 % | -0.780 | -0.780 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | -1 % (slew) | 0 % | 0.144 | 0.144 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | -8 % (slew) | 0 % | 1.413 | 1.413 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -2 % (delay) | 0 % | -0.136 | -0.136 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -7 % (delay) | 0 % | -0.704 | -0.704 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.019 | 0.019 | pass |

At the harsh mission of 10 years at 1e+08 Hz with an input slew of 1.5 ns, 58 of the 60 arcs and output edges below pass, each given by its worst point as a share of the bound, where a negative margin is an aged arc faster than its fresh twin.

| corner | cell | arc | output edge | points | never-faster margin | shift difference | aged shift (ps) | reference shift (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | -0 % (slew) | 0 % | 24.717 | 24.717 | pass |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -8 % (slew) | 0 % | 2.153 | 2.153 | pass |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -50 % (delay) | 0 % | 0.037 | 0.037 | pass |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +4 % (slew) | 0 % | 25.503 | 25.503 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.455 | 0.455 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -15 % (slew) | 0 % | 2.820 | 2.820 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -3 % (delay) | 0 % | 0.003 | 0.003 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -20 % (slew) | 0 % | 3.119 | 3.119 | pass |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | 5 | -3 % (slew) | 0 % | 0.785 | 0.785 | pass |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | 5 | -26 % (slew) | 0 % | 12.366 | 12.366 | pass |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 5 | +0 % (slew) | 0 % | 22.836 | 22.836 | pass |
| tt_n40C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 5 | -10 % (slew) | 0 % | 12.990 | 12.990 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -4 % (slew) | 0 % | 0.892 | 0.892 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -12 % (slew) | 0 % | 3.231 | 3.231 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | -0.004 | -0.004 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | -0 % (slew) | 0 % | 0.062 | 0.062 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | +0 % (slew) | 0 % | 1.010 | 1.010 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -19 % (slew) | 0 % | 1.292 | 1.292 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | 0.041 | 0.041 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | -0 % (slew) | 0 % | -0.001 | -0.001 | pass |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.679 | 0.679 | pass |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -9 % (delay) | 0 % | -1.786 | -1.786 | pass |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -156 % (delay) | 0 % | -12.071 | -12.071 | miss |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +3 % (slew) | 0 % | 48.458 | 48.458 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.464 | 0.464 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -4 % (delay) | 0 % | -1.128 | -1.128 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -2 % (delay) | 0 % | -0.023 | -0.023 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -5 % (slew) | 0 % | 1.865 | 1.865 | pass |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | 5 | +0 % (slew) | 0 % | 0.657 | 0.657 | pass |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | 5 | -7 % (slew) | 0 % | 2.699 | 2.699 | pass |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 5 | -24 % (slew) | 0 % | 1.221 | 1.221 | pass |
| tt_025C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 5 | +1 % (slew) | 0 % | 3.005 | 3.005 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | +0 % (slew) | 0 % | 0.839 | 0.839 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | +0 % (slew) | 0 % | 0.135 | 0.135 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -1 % (delay) | 0 % | -0.002 | -0.002 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.003 | 0.003 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | +0 % (slew) | 0 % | 2.657 | 2.657 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -1 % (delay) | 0 % | -0.379 | -0.379 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -1 % (delay) | 0 % | 0.029 | 0.029 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | -0 % (slew) | 0 % | 0.003 | 0.003 | pass |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.543 | 0.543 | pass |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -45 % (delay) | 0 % | -5.934 | -5.934 | pass |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -466 % (delay) | 0 % | -10.725 | -10.725 | miss |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +3 % (slew) | 0 % | 2.037 | 2.037 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -14 % (slew) | 0 % | 11.272 | 11.272 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -21 % (delay) | 0 % | 2.271 | 2.270 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | 0.647 | 0.647 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -2 % (slew) | 0 % | 1.358 | 1.358 | pass |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | D-Q | rise | 5 | +0 % (slew) | 0 % | 0.918 | 0.918 | pass |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | D-Q | fall | 5 | -4 % (slew) | 0 % | -0.193 | -0.193 | pass |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | rise | 5 | +0 % (slew) | 0 % | 12.239 | 12.239 | pass |
| tt_125C_1v80_aged | lpflow_inputisolatch_1 | SLEEP_B-Q | fall | 5 | -4 % (slew) | 0 % | 8.781 | 8.781 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -0 % (slew) | 0 % | 14.698 | 14.698 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -19 % (delay) | 0 % | -2.498 | -2.498 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -8 % (delay) | 0 % | -0.780 | -0.780 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | -1 % (slew) | 0 % | 0.111 | 0.111 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | +0 % (slew) | 0 % | 0.653 | 0.653 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -21 % (delay) | 0 % | -1.485 | -1.485 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -7 % (delay) | 0 % | 0.024 | 0.024 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.017 | 0.017 | pass |

The twin run listed the items below as misses.

| item | reason |
|---|---|
| ucpathage:ageing:sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_1v80_aged/A-Y/rise/harsh | never faster missed at sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_1v80_aged/A-Y/rise at the harsh mission: aged delay -12.071 ps from fresh, past 7.727 ps at slew 1.5 load 0.0005 |
| ucpathage:ageing:sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_125C_1v80_aged/A-Y/rise/harsh | never faster missed at sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_125C_1v80_aged/A-Y/rise at the harsh mission: aged delay -10.725 ps from fresh, past 2.302 ps at slew 1.5 load 0.0005 |

The floor of each corner is the largest difference between the fresh instance and a zero-shift twin in the same deck, over the points measured.

| corner | floor (ps) | points measured | largest at |
|---|---|---|---|
| tt_n40C_0v60 | 0.135 | 10 | lpflow_clkinvkapwr_8 A-Y rise, 165000 ns, 0.0005 pF |
| tt_n40C_0v60_aged | 0.86 | 20 | lpflow_isobufsrc_16 A-X rise, 13472.1 ns, 0.0169822 pF |
| tt_025C_0v60 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 19 ns, 0.0005 pF |
| tt_025C_0v60_aged | 0.00282 | 20 | lpflow_isobufsrc_16 A-X rise, 232.701 ns, 0.0169822 pF |
| tt_125C_0v60 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 1.1 ns, 0.0005 pF |
| tt_125C_0v60_aged | 2.51e-06 | 20 | lpflow_isobufsrc_16 A-X rise, 13.4721 ns, 0.0169822 pF |
| tt_n40C_0v75 | 8.79e-05 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 32 ns, 1.42457 pF |
| tt_n40C_0v75_aged | 0.00697 | 20 | lpflow_isobufsrc_16 A-X rise, 391.917 ns, 0.0169822 pF |
| tt_025C_0v75 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 1.6 ns, 0.0005 pF |
| tt_025C_0v75_aged | 0.000114 | 20 | lpflow_isobufsrc_16 A-X rise, 19.5958 ns, 0.0169822 pF |
| tt_125C_0v75 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.19 ns, 0.0005 pF |
| tt_125C_0v75_aged | 0 | 20 | lpflow_inputiso1p_1 A-X rise, 2.32701 ns, 0.00907758 pF |
| tt_n40C_0v90 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 1.8 ns, 0.0005 pF |
| tt_n40C_0v90_aged | 0.000374 | 20 | lpflow_isobufsrc_16 A-X rise, 22.0453 ns, 0.0169822 pF |
| tt_025C_0v90 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.21 ns, 0.0005 pF |
| tt_025C_0v90_aged | 1.75e-05 | 20 | lpflow_isobufsrc_16 A-X rise, 2.57195 ns, 0.0169822 pF |
| tt_125C_0v90 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.065 ns, 0.0005 pF |
| tt_125C_0v90_aged | 0 | 20 | lpflow_inputiso1p_1 A-X rise, 0.796081 ns, 0.00907758 pF |
| tt_n40C_1v80 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.01 ns, 0.0005 pF |
| tt_n40C_1v80_aged | 1.37e-06 | 200 | lpflow_inputisolatch_1 D-Q rise, 0.01 ns, 0.162058 pF |
| tt_025C_1v80 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.01 ns, 0.0005 pF |
| tt_025C_1v80_aged | 2.42e-07 | 200 | lpflow_isobufsrc_16 A-X rise, 1.5 ns, 0.0005 pF |
| tt_125C_1v80 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.01 ns, 0.0005 pF |
| tt_125C_1v80_aged | 1.07e-07 | 200 | lpflow_isobufsrc_16 A-X rise, 1.5 ns, 0.576792 pF |
