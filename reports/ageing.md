# Ageing of the lpflow cells

This report was written by `ucpathage ageing --set main` at commit 272b03f15c8b. It reads the shifts of `ucpathage stress --set main --harsh tests/cases/harsh_mission.toml` and the twin decks of `ucpathage ageing --set main` at commit 272b03f15c8b.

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
| dwell at static bias | the integrand at each static state's operating point, times the half period less the edge's transient |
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
| tt_n40C_1v80_aged | 2.41 | lpflow_clkinvkapwr_8 | X1 |
| tt_025C_1v80_aged | 2.11 | lpflow_clkinvkapwr_8 | X1 |
| tt_125C_1v80_aged | 1.7 | lpflow_clkinvkapwr_8 | X1 |

## 4 Aged against fresh tables

An aged corner's grid refines on its own, so its tables are compared with its fresh twin's at the points (slew, load) that both grids hold. The table accuracy is the arcs bound of 5 % of the fresh value or 2 ps, whichever is larger. The delay change at every such point is plotted for each aged corner in `ageing_{corner}.png` beside the build.

The table gives the largest change, aged minus fresh, of each arc's delay and slew with the point where it occurs, and 94 of its 96 rows are marked below the table accuracy, where the change at every point is smaller than that accuracy.

| corner | cell | arc | output edge | figure | change (ps) | change (%) | at slew (ns) | at load (pF) | source | note |
|---|---|---|---|---|---|---|---|---|---|---|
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

## 5 Checks of aged arcs

Each aged arc runs in one deck with its fresh twin, a reference instance whose gate sources take the second simulation's shifts and a zero-shift instance, and it passes where it is never faster than its fresh twin by more than 5 % or 2 ps, whichever is larger, and where its delay shift lies within 10 % of the reference shift or the corner's floor, whichever is larger.

At the default mission of section 3, 48 of the 48 arcs and output edges below pass, each given by its worst point as a share of the bound, where a negative margin is an aged arc faster than its fresh twin.

| corner | cell | arc | output edge | points | never-faster margin | shift difference | aged shift (ps) | reference shift (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | +0 % (slew) | 0 % | 0.067 | 0.067 | pass |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -2 % (slew) | 0 % | 0.183 | 0.183 | pass |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -5 % (delay) | 0 % | -0.651 | -0.651 | pass |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +0 % (slew) | 0 % | 2.260 | 2.260 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.048 | 0.048 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -2 % (slew) | 0 % | 0.241 | 0.241 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | 0.001 | 0.001 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -1 % (slew) | 0 % | 0.193 | 0.193 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -5 % (slew) | 0 % | 0.080 | 0.080 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -3 % (slew) | 0 % | 0.263 | 0.263 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -0 % (delay) | 0 % | -0.000 | -0.000 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | -0 % (slew) | 0 % | 0.001 | 0.001 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | -13 % (slew) | 0 % | 0.090 | 0.090 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -1 % (slew) | 0 % | 0.240 | 0.240 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -0 % (slew) | 5 % | -0.000 | -0.000 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.001 | 0.001 | pass |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | -5 % (slew) | 0 % | 0.063 | 0.063 | pass |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -1 % (delay) | 0 % | -0.199 | -0.199 | pass |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -15 % (delay) | 0 % | -1.139 | -1.139 | pass |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +0 % (slew) | 0 % | 2.103 | 2.103 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -6 % (slew) | 0 % | 0.043 | 0.043 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -0 % (delay) | 0 % | -0.129 | -0.129 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | 0.193 | 0.193 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.196 | 0.196 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.082 | 0.082 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -0 % (delay) | 0 % | -0.010 | -0.010 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -1 % (delay) | 0 % | 0.001 | 0.001 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.003 | 0.003 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.081 | 0.081 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -0 % (delay) | 0 % | -0.060 | -0.060 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -1 % (delay) | 0 % | 0.004 | 0.004 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.005 | 0.005 | pass |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | +0 % (slew) | 0 % | 0.187 | 0.187 | pass |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -5 % (delay) | 0 % | 0.035 | 0.035 | pass |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -46 % (delay) | 0 % | -1.059 | -1.059 | pass |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +0 % (slew) | 0 % | 1.318 | 1.318 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -1 % (slew) | 0 % | 0.034 | 0.034 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -2 % (delay) | 0 % | -0.513 | -0.513 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -3 % (slew) | 0 % | 0.098 | 0.098 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -1 % (delay) | 0 % | -0.263 | -0.263 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.072 | 0.072 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -2 % (delay) | 0 % | -0.250 | -0.250 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -8 % (delay) | 0 % | -0.780 | -0.780 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | -1 % (slew) | 0 % | 0.144 | 0.144 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | -8 % (slew) | 0 % | 0.067 | 0.067 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -2 % (delay) | 0 % | -0.136 | -0.136 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -7 % (delay) | 0 % | -0.704 | -0.704 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.019 | 0.019 | pass |

At the harsh mission of 10 years at 1e+08 Hz with an input slew of 1.5 ns, 46 of the 48 arcs and output edges below pass, each given by its worst point as a share of the bound, where a negative margin is an aged arc faster than its fresh twin.

| corner | cell | arc | output edge | points | never-faster margin | shift difference | aged shift (ps) | reference shift (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | -0 % (slew) | 0 % | 24.657 | 24.657 | pass |
| tt_n40C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -8 % (slew) | 0 % | 2.153 | 2.153 | pass |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -50 % (delay) | 0 % | 0.063 | 0.063 | pass |
| tt_n40C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +4 % (slew) | 0 % | 55.207 | 55.207 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -0 % (slew) | 0 % | 22.107 | 22.107 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -15 % (slew) | 0 % | 2.820 | 2.820 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -3 % (delay) | 0 % | -0.256 | -0.256 | pass |
| tt_n40C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -20 % (slew) | 0 % | 3.119 | 3.119 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -4 % (slew) | 0 % | 27.379 | 27.379 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -12 % (slew) | 0 % | 3.699 | 3.699 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | -0.004 | -0.004 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | -0 % (slew) | 0 % | 0.001 | 0.001 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | +0 % (slew) | 0 % | 1.010 | 1.010 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -19 % (slew) | 0 % | 2.777 | 2.777 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | 0.007 | 0.007 | pass |
| tt_n40C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | -0 % (slew) | 0 % | -0.001 | -0.001 | pass |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | -0 % (slew) | 0 % | 19.155 | 19.155 | pass |
| tt_025C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -9 % (delay) | 0 % | 11.025 | 11.025 | pass |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -156 % (delay) | 0 % | -12.071 | -12.071 | miss |
| tt_025C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +3 % (slew) | 0 % | 0.317 | 0.317 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -0 % (slew) | 0 % | 17.601 | 17.601 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -4 % (delay) | 0 % | 7.588 | 7.588 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -2 % (delay) | 0 % | -0.097 | -0.097 | pass |
| tt_025C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -5 % (slew) | 0 % | 2.585 | 2.585 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | +0 % (slew) | 0 % | 0.839 | 0.839 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | +0 % (slew) | 0 % | 0.135 | 0.135 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -1 % (delay) | 0 % | -0.002 | -0.002 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | +0 % (slew) | 0 % | 0.003 | 0.003 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | rise | 5 | +0 % (slew) | 0 % | 2.657 | 2.657 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | A-X | fall | 5 | -1 % (delay) | 0 % | -0.379 | -0.379 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | rise | 5 | -1 % (delay) | 0 % | 0.038 | 0.038 | pass |
| tt_025C_1v80_aged | lpflow_isobufsrc_4 | SLEEP-X | fall | 5 | -0 % (slew) | 0 % | 0.003 | 0.003 | pass |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.606 | 0.606 | pass |
| tt_125C_1v80_aged | lpflow_clkbufkapwr_2 | A-X | fall | 5 | -45 % (delay) | 0 % | 3.596 | 3.596 | pass |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | rise | 5 | -466 % (delay) | 0 % | -0.097 | -0.097 | miss |
| tt_125C_1v80_aged | lpflow_clkinvkapwr_8 | A-Y | fall | 5 | +3 % (slew) | 0 % | 0.244 | 0.244 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | rise | 5 | -14 % (slew) | 0 % | 0.328 | 0.328 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | A-X | fall | 5 | -21 % (delay) | 0 % | 2.271 | 2.271 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | rise | 5 | -0 % (slew) | 0 % | 0.010 | 0.010 | pass |
| tt_125C_1v80_aged | lpflow_inputiso1p_1 | SLEEP-X | fall | 5 | -2 % (slew) | 0 % | 1.093 | 1.093 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | rise | 5 | -0 % (slew) | 0 % | 0.706 | 0.706 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | A-X | fall | 5 | -19 % (delay) | 0 % | 0.748 | 0.748 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | rise | 5 | -8 % (delay) | 13 % | -0.000 | -0.000 | pass |
| tt_125C_1v80_aged | lpflow_isobufsrc_16 | SLEEP-X | fall | 5 | -1 % (slew) | 0 % | 1.438 | 1.438 | pass |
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
| tt_025C_0v60 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 19 ns, 0.0005 pF |
| tt_125C_0v60 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 1.1 ns, 0.0005 pF |
| tt_n40C_0v75 | 8.79e-05 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 32 ns, 1.42457 pF |
| tt_025C_0v75 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 1.6 ns, 0.0005 pF |
| tt_125C_0v75 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.19 ns, 0.0005 pF |
| tt_n40C_0v90 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 1.8 ns, 0.0005 pF |
| tt_025C_0v90 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.21 ns, 0.0005 pF |
| tt_125C_0v90 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.065 ns, 0.0005 pF |
| tt_n40C_1v80 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.01 ns, 0.0005 pF |
| tt_n40C_1v80_aged | 7.33e-07 | 160 | lpflow_isobufsrc_16 A-X rise, 0.01 ns, 0.576792 pF |
| tt_025C_1v80 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.01 ns, 0.0005 pF |
| tt_025C_1v80_aged | 2.42e-07 | 160 | lpflow_isobufsrc_16 A-X rise, 1.5 ns, 0.0005 pF |
| tt_125C_1v80 | 0 | 10 | lpflow_clkinvkapwr_8 A-Y fall, 0.01 ns, 0.0005 pF |
| tt_125C_1v80_aged | 1.07e-07 | 160 | lpflow_isobufsrc_16 A-X rise, 1.5 ns, 0.576792 pF |
