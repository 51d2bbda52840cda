# Hot-carrier stress of the NMOS

This report was written by `ucpathage stress --set main --harsh tests/cases/harsh_mission.toml` at commit f1f767502be0.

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

## 3 Calibration

The reference stress per second comes from stress.py and a second time from the deck's own integrand in ngspice.

| figure | value |
|---|---|
| reference Id | 46.65 uA |
| reference Vdsat | 0.1258 V |
| integrand, stress.py | 0.059367 A/m |
| integrand, ngspice | 0.059367 A/m |
| calibration constant A | 2.47734e-11 m/(A s) |

## 4 Second simulation

Each NMOS integral of every transition and static state must agree with ngspice's own within 2 % of the larger. An integral below 1e-06 of its vector's largest is not judged.

939 integrals were judged. The largest difference is 0.0015 % at sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_n40C_1v80_aged/D-Q/fall/X10/rise, and 0 miss the bound.

## 5 Shifts at the default mission

The mission runs 10 years at 32768 Hz with an input slew of 2 ns. The table gives every NMOS's shift, the larger over a cell's vectors.

| corner | cell | NMOS and shift (mV) |
|---|---|---|
| tt_025C_1v80 | lpflow_clkbufkapwr_2 | X1 1.72, X4 1.52, X5 1.52 |
| tt_025C_1v80 | lpflow_clkinvkapwr_8 | X1 2.11, X2 2.11, X4 2.11, X5 2.11, X7 2.11, X9 2.11, X17 2.11, X18 2.11 |
| tt_025C_1v80 | lpflow_inputiso1p_1 | X1 1.46, X2 1.48, X3 0.203 |
| tt_025C_1v80 | lpflow_inputisolatch_1 | X2 1.56e-06, X4 0.35, X5 0.134, X6 1.51, X10 1.18, X11 0.25, X12 0, X13 0.581 |
| tt_025C_1v80 | lpflow_isobufsrc_16 | X1 1.43, X3 0.264, X5 1.43, X6 1.43, X8 1.75, X10 1.43, X14 0.264, X16 1.75, X17 0.264, X19 1.43, X20 0.264, X24 1.43, X25 1.75, X26 1.43, X27 0.264, X33 1.43, X36 0.264, X37 0.264, X41 1.43, X43 0.264, X45 1.43, X48 1.43, X49 0.264, X51 1.75, X52 1.43, X53 0.264, X55 1.43, X56 1.43, X60 1.43, X61 0.264, X63 0.264, X64 0.264, X66 0.264, X67 1.43, X68 0.264, X71 0.264 |
| tt_025C_1v80 | lpflow_isobufsrc_4 | X1 0.264, X5 0.264, X8 0.264, X9 1.35, X11 0.264, X12 1.35, X15 1.75, X16 1.35, X17 1.35 |
| tt_125C_1v80 | lpflow_clkbufkapwr_2 | X1 1.53, X4 1.19, X5 1.19 |
| tt_125C_1v80 | lpflow_clkinvkapwr_8 | X1 1.7, X2 1.7, X4 1.7, X5 1.7, X7 1.7, X9 1.7, X17 1.7, X18 1.7 |
| tt_125C_1v80 | lpflow_inputiso1p_1 | X1 1.22, X2 1.24, X3 0.828 |
| tt_125C_1v80 | lpflow_inputisolatch_1 | X2 1.75e-08, X4 0.55, X5 0.0385, X6 1.25, X10 1.14, X11 1.02, X12 0, X13 0.582 |
| tt_125C_1v80 | lpflow_isobufsrc_16 | X1 1.21, X3 0.962, X5 1.21, X6 1.21, X8 1.48, X10 1.21, X14 0.962, X16 1.48, X17 0.962, X19 1.21, X20 0.962, X24 1.21, X25 1.48, X26 1.21, X27 0.962, X33 1.21, X36 0.962, X37 0.962, X41 1.21, X43 0.962, X45 1.21, X48 1.21, X49 0.962, X51 1.48, X52 1.21, X53 0.962, X55 1.21, X56 1.21, X60 1.21, X61 0.962, X63 0.962, X64 0.962, X66 0.962, X67 1.21, X68 0.962, X71 0.962 |
| tt_125C_1v80 | lpflow_isobufsrc_4 | X1 0.962, X5 0.962, X8 0.962, X9 1.19, X11 0.962, X12 1.19, X15 1.48, X16 1.19, X17 1.19 |
| tt_n40C_1v80 | lpflow_clkbufkapwr_2 | X1 1.84, X4 1.84, X5 1.84 |
| tt_n40C_1v80 | lpflow_clkinvkapwr_8 | X1 2.41, X2 2.41, X4 2.41, X5 2.41, X7 2.41, X9 2.41, X17 2.41, X18 2.41 |
| tt_n40C_1v80 | lpflow_inputiso1p_1 | X1 1.76, X2 1.67, X3 0.035 |
| tt_n40C_1v80 | lpflow_inputisolatch_1 | X2 6.71e-06, X4 0.172, X5 0.25, X6 1.81, X10 1.35, X11 0.0431, X12 0, X13 0.624 |
| tt_n40C_1v80 | lpflow_isobufsrc_16 | X1 1.73, X3 0.0517, X5 1.73, X6 1.73, X8 1.99, X10 1.73, X14 0.0517, X16 1.99, X17 0.0517, X19 1.73, X20 0.0517, X24 1.73, X25 1.99, X26 1.73, X27 0.0517, X33 1.73, X36 0.0517, X37 0.0517, X41 1.73, X43 0.0517, X45 1.73, X48 1.73, X49 0.0517, X51 1.99, X52 1.73, X53 0.0517, X55 1.73, X56 1.73, X60 1.73, X61 0.0517, X63 0.0517, X64 0.0517, X66 0.0517, X67 1.73, X68 0.0517, X71 0.0517 |
| tt_n40C_1v80 | lpflow_isobufsrc_4 | X1 0.0517, X5 0.0517, X8 0.0517, X9 1.59, X11 0.0517, X12 1.59, X15 1.99, X16 1.59, X17 1.59 |

## 6 Shifts at the harsh mission

The mission runs 10 years at 1e+08 Hz with an input slew of 1.5 ns. The table gives every NMOS's shift, the larger over a cell's vectors.

| corner | cell | NMOS and shift (mV) |
|---|---|---|
| tt_025C_1v80 | lpflow_clkbufkapwr_2 | X1 18.3, X4 16.8, X5 16.8 |
| tt_025C_1v80 | lpflow_clkinvkapwr_8 | X1 22.8, X2 22.8, X4 22.8, X5 22.8, X7 22.8, X9 22.8, X17 22.8, X18 22.8 |
| tt_025C_1v80 | lpflow_inputiso1p_1 | X1 16.1, X2 16, X3 0.197 |
| tt_025C_1v80 | lpflow_inputisolatch_1 | X2 2.12e-05, X4 3.42, X5 1.55, X6 16.6, X10 12.9, X11 0.25, X12 0, X13 6.49 |
| tt_025C_1v80 | lpflow_isobufsrc_16 | X1 15.7, X3 0.266, X5 15.7, X6 15.7, X8 18.8, X10 15.7, X14 0.266, X16 18.8, X17 0.266, X19 15.7, X20 0.266, X24 15.7, X25 18.8, X26 15.7, X27 0.266, X33 15.7, X36 0.266, X37 0.266, X41 15.7, X43 0.266, X45 15.7, X48 15.7, X49 0.266, X51 18.8, X52 15.7, X53 0.266, X55 15.7, X56 15.7, X60 15.7, X61 0.266, X63 0.266, X64 0.266, X66 0.266, X67 15.7, X68 0.266, X71 0.266 |
| tt_025C_1v80 | lpflow_isobufsrc_4 | X1 0.266, X5 0.266, X8 0.266, X9 14.8, X11 0.266, X12 14.8, X15 18.9, X16 14.8, X17 14.8 |
| tt_125C_1v80 | lpflow_clkbufkapwr_2 | X1 15, X4 11.7, X5 11.7 |
| tt_125C_1v80 | lpflow_clkinvkapwr_8 | X1 17.3, X2 17.3, X4 17.3, X5 17.3, X7 17.3, X9 17.3, X17 17.3, X18 17.3 |
| tt_125C_1v80 | lpflow_inputiso1p_1 | X1 11.2, X2 12, X3 0.804 |
| tt_125C_1v80 | lpflow_inputisolatch_1 | X2 2.34e-07, X4 4.53, X5 0.446, X6 11.7, X10 9.73, X11 1.02, X12 0, X13 5.06 |
| tt_125C_1v80 | lpflow_isobufsrc_16 | X1 10.9, X3 0.963, X5 10.9, X6 10.9, X8 14.3, X10 10.9, X14 0.963, X16 14.3, X17 0.963, X19 10.9, X20 0.963, X24 10.9, X25 14.3, X26 10.9, X27 0.963, X33 10.9, X36 0.963, X37 0.963, X41 10.9, X43 0.963, X45 10.9, X48 10.9, X49 0.963, X51 14.3, X52 10.9, X53 0.963, X55 10.9, X56 10.9, X60 10.9, X61 0.963, X63 0.963, X64 0.963, X66 0.963, X67 10.9, X68 0.963, X71 0.963 |
| tt_125C_1v80 | lpflow_isobufsrc_4 | X1 0.964, X5 0.964, X8 0.964, X9 10.7, X11 0.964, X12 10.7, X15 14.3, X16 10.7, X17 10.7 |
| tt_n40C_1v80 | lpflow_clkbufkapwr_2 | X1 20.2, X4 20.4, X5 20.4 |
| tt_n40C_1v80 | lpflow_clkinvkapwr_8 | X1 26.4, X2 26.4, X4 26.4, X5 26.4, X7 26.4, X9 26.4, X17 26.4, X18 26.4 |
| tt_n40C_1v80 | lpflow_inputiso1p_1 | X1 19.4, X2 18.2, X3 0.034 |
| tt_n40C_1v80 | lpflow_inputisolatch_1 | X2 8.87e-05, X4 1.8, X5 2.91, X6 20.1, X10 15, X11 0.0432, X12 0, X13 6.96 |
| tt_n40C_1v80 | lpflow_isobufsrc_16 | X1 19.1, X3 0.0522, X5 19.1, X6 19.1, X8 21.8, X10 19.1, X14 0.0522, X16 21.8, X17 0.0522, X19 19.1, X20 0.0522, X24 19.1, X25 21.8, X26 19.1, X27 0.0522, X33 19.1, X36 0.0522, X37 0.0522, X41 19.1, X43 0.0522, X45 19.1, X48 19.1, X49 0.0522, X51 21.8, X52 19.1, X53 0.0522, X55 19.1, X56 19.1, X60 19.1, X61 0.0522, X63 0.0522, X64 0.0522, X66 0.0522, X67 19.1, X68 0.0522, X71 0.0522 |
| tt_n40C_1v80 | lpflow_isobufsrc_4 | X1 0.0522, X5 0.0522, X8 0.0522, X9 17.6, X11 0.0522, X12 17.6, X15 21.9, X16 17.6, X17 17.6 |

## 7 Not built

The vectors below are not built yet, and their cells get no aged netlist.

| corner | cell | vector |
|---|---|---|
| tt_025C_1v80 | lpflow_inputisolatch_1 | 1 |
| tt_n40C_1v80 | lpflow_inputisolatch_1 | 1 |
| tt_125C_1v80 | lpflow_inputisolatch_1 | 1 |
