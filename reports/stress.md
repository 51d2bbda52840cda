# Hot-carrier stress of the NMOS

This report was written by `ucpathage stress --set main --harsh tests/cases/harsh_mission.toml` at commit 31e6fe8bc563.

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

3087 integrals were judged. The largest difference is 0.35 % at sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_125C_0v90_aged/SLEEP_B-Q/fall/X4/open_fall, and 0 miss the bound.

## 5 Shifts at the default mission

The mission runs 10 years at 32768 Hz with an input slew of 2 ns. The table gives every NMOS's shift, the larger over a cell's vectors.

| corner | cell | NMOS and shift (mV) |
|---|---|---|
| tt_025C_0v60 | lpflow_clkbufkapwr_2 | X1 0.0211, X4 0.0189, X5 0.0189 |
| tt_025C_0v60 | lpflow_clkinvkapwr_8 | X1 0.0212, X2 0.0212, X4 0.0212, X5 0.0212, X7 0.0212, X9 0.0212, X17 0.0212, X18 0.0212 |
| tt_025C_0v60 | lpflow_inputiso1p_1 | X1 0.0166, X2 0.0194, X3 0.00218 |
| tt_025C_0v60 | lpflow_inputisolatch_1 | X2 8.81e-06, X4 0.0133, X5 0.0105, X6 0.0161, X10 0.0165, X11 0.0201, X12 0.0209, X13 0.00278 |
| tt_025C_0v60 | lpflow_isobufsrc_16 | X1 0.0165, X3 0.00289, X5 0.0165, X6 0.0165, X8 0.0185, X10 0.0165, X14 0.00289, X16 0.0185, X17 0.00289, X19 0.0165, X20 0.00289, X24 0.0165, X25 0.0185, X26 0.0165, X27 0.00289, X33 0.0165, X36 0.00289, X37 0.00289, X41 0.0165, X43 0.00289, X45 0.0165, X48 0.0165, X49 0.00289, X51 0.0185, X52 0.0165, X53 0.00289, X55 0.0165, X56 0.0165, X60 0.0165, X61 0.00289, X63 0.00289, X64 0.00289, X66 0.00289, X67 0.0165, X68 0.00289, X71 0.00289 |
| tt_025C_0v60 | lpflow_isobufsrc_4 | X1 0.00289, X5 0.00289, X8 0.00289, X9 0.0172, X11 0.00289, X12 0.0172, X15 0.0185, X16 0.0172, X17 0.0172 |
| tt_025C_0v75 | lpflow_clkbufkapwr_2 | X1 0.0755, X4 0.0743, X5 0.0743 |
| tt_025C_0v75 | lpflow_clkinvkapwr_8 | X1 0.0791, X2 0.0791, X4 0.0791, X5 0.0791, X7 0.0791, X9 0.0791, X17 0.0791, X18 0.0791 |
| tt_025C_0v75 | lpflow_inputiso1p_1 | X1 0.0653, X2 0.0689, X3 0.00838 |
| tt_025C_0v75 | lpflow_inputisolatch_1 | X2 0.000271, X4 0.0471, X5 0.043, X6 0.064, X10 0.0617, X11 0.0751, X12 0.0715, X13 0.0133 |
| tt_025C_0v75 | lpflow_isobufsrc_16 | X1 0.0651, X3 0.0111, X5 0.0651, X6 0.0651, X8 0.0689, X10 0.0651, X14 0.0111, X16 0.0689, X17 0.0111, X19 0.0651, X20 0.0111, X24 0.0651, X25 0.0689, X26 0.0651, X27 0.0111, X33 0.0651, X36 0.0111, X37 0.0111, X41 0.0651, X43 0.0111, X45 0.0651, X48 0.0651, X49 0.0111, X51 0.0689, X52 0.0651, X53 0.0111, X55 0.0651, X56 0.0651, X60 0.0651, X61 0.0111, X63 0.0111, X64 0.0111, X66 0.0111, X67 0.0651, X68 0.0111, X71 0.0111 |
| tt_025C_0v75 | lpflow_isobufsrc_4 | X1 0.0111, X5 0.0111, X8 0.0111, X9 0.0672, X11 0.0111, X12 0.0672, X15 0.0688, X16 0.0672, X17 0.0672 |
| tt_025C_0v90 | lpflow_clkbufkapwr_2 | X1 0.173, X4 0.178, X5 0.178 |
| tt_025C_0v90 | lpflow_clkinvkapwr_8 | X1 0.193, X2 0.193, X4 0.193, X5 0.193, X7 0.193, X9 0.193, X17 0.193, X18 0.193 |
| tt_025C_0v90 | lpflow_inputiso1p_1 | X1 0.162, X2 0.157, X3 0.0204 |
| tt_025C_0v90 | lpflow_inputisolatch_1 | X2 0.00219, X4 0.111, X5 0.0986, X6 0.161, X10 0.152, X11 0.181, X12 0.158, X13 0.0381 |
| tt_025C_0v90 | lpflow_isobufsrc_16 | X1 0.162, X3 0.0269, X5 0.162, X6 0.162, X8 0.168, X10 0.162, X14 0.0269, X16 0.168, X17 0.0269, X19 0.162, X20 0.0269, X24 0.162, X25 0.168, X26 0.162, X27 0.0269, X33 0.162, X36 0.0269, X37 0.0269, X41 0.162, X43 0.0269, X45 0.162, X48 0.162, X49 0.0269, X51 0.168, X52 0.162, X53 0.0269, X55 0.162, X56 0.162, X60 0.162, X61 0.0269, X63 0.0269, X64 0.0269, X66 0.0269, X67 0.162, X68 0.0269, X71 0.0269 |
| tt_025C_0v90 | lpflow_isobufsrc_4 | X1 0.0269, X5 0.0269, X8 0.0269, X9 0.169, X11 0.0269, X12 0.169, X15 0.168, X16 0.169, X17 0.169 |
| tt_025C_1v80 | lpflow_clkbufkapwr_2 | X1 1.72, X4 1.52, X5 1.52 |
| tt_025C_1v80 | lpflow_clkinvkapwr_8 | X1 2.11, X2 2.11, X4 2.11, X5 2.11, X7 2.11, X9 2.11, X17 2.11, X18 2.11 |
| tt_025C_1v80 | lpflow_inputiso1p_1 | X1 1.46, X2 1.48, X3 0.203 |
| tt_025C_1v80 | lpflow_inputisolatch_1 | X2 0.136, X4 0.787, X5 0.957, X6 1.51, X10 1.18, X11 1.16, X12 1.55, X13 0.581 |
| tt_025C_1v80 | lpflow_isobufsrc_16 | X1 1.43, X3 0.264, X5 1.43, X6 1.43, X8 1.75, X10 1.43, X14 0.264, X16 1.75, X17 0.264, X19 1.43, X20 0.264, X24 1.43, X25 1.75, X26 1.43, X27 0.264, X33 1.43, X36 0.264, X37 0.264, X41 1.43, X43 0.264, X45 1.43, X48 1.43, X49 0.264, X51 1.75, X52 1.43, X53 0.264, X55 1.43, X56 1.43, X60 1.43, X61 0.264, X63 0.264, X64 0.264, X66 0.264, X67 1.43, X68 0.264, X71 0.264 |
| tt_025C_1v80 | lpflow_isobufsrc_4 | X1 0.264, X5 0.264, X8 0.264, X9 1.35, X11 0.264, X12 1.35, X15 1.75, X16 1.35, X17 1.35 |
| tt_125C_0v60 | lpflow_clkbufkapwr_2 | X1 0.00779, X4 0.0076, X5 0.0076 |
| tt_125C_0v60 | lpflow_clkinvkapwr_8 | X1 0.00743, X2 0.00743, X4 0.00743, X5 0.00743, X7 0.00743, X9 0.00743, X17 0.00743, X18 0.00743 |
| tt_125C_0v60 | lpflow_inputiso1p_1 | X1 0.00653, X2 0.00718, X3 0.00422 |
| tt_125C_0v60 | lpflow_inputisolatch_1 | X2 0.000248, X4 0.00697, X5 0.00348, X6 0.00635, X10 0.00629, X11 0.00905, X12 0.00728, X13 0.00248 |
| tt_125C_0v60 | lpflow_isobufsrc_16 | X1 0.00677, X3 0.00493, X5 0.00677, X6 0.00677, X8 0.00689, X10 0.00677, X14 0.00493, X16 0.00689, X17 0.00493, X19 0.00677, X20 0.00493, X24 0.00677, X25 0.00689, X26 0.00677, X27 0.00493, X33 0.00677, X36 0.00493, X37 0.00493, X41 0.00677, X43 0.00493, X45 0.00677, X48 0.00677, X49 0.00493, X51 0.00689, X52 0.00677, X53 0.00493, X55 0.00677, X56 0.00677, X60 0.00677, X61 0.00493, X63 0.00493, X64 0.00493, X66 0.00493, X67 0.00677, X68 0.00493, X71 0.00493 |
| tt_125C_0v60 | lpflow_isobufsrc_4 | X1 0.00493, X5 0.00493, X8 0.00493, X9 0.00735, X11 0.00493, X12 0.00735, X15 0.00687, X16 0.00735, X17 0.00735 |
| tt_125C_0v75 | lpflow_clkbufkapwr_2 | X1 0.0321, X4 0.0339, X5 0.0339 |
| tt_125C_0v75 | lpflow_clkinvkapwr_8 | X1 0.0345, X2 0.0345, X4 0.0345, X5 0.0345, X7 0.0345, X9 0.0345, X17 0.0345, X18 0.0345 |
| tt_125C_0v75 | lpflow_inputiso1p_1 | X1 0.0325, X2 0.0304, X3 0.021 |
| tt_125C_0v75 | lpflow_inputisolatch_1 | X2 0.00273, X4 0.0287, X5 0.0177, X6 0.032, X10 0.0312, X11 0.0376, X12 0.0297, X13 0.0107 |
| tt_125C_0v75 | lpflow_isobufsrc_16 | X1 0.0329, X3 0.0246, X5 0.0329, X6 0.0329, X8 0.0325, X10 0.0329, X14 0.0246, X16 0.0325, X17 0.0246, X19 0.0329, X20 0.0246, X24 0.0329, X25 0.0325, X26 0.0329, X27 0.0246, X33 0.0329, X36 0.0246, X37 0.0246, X41 0.0329, X43 0.0246, X45 0.0329, X48 0.0329, X49 0.0246, X51 0.0325, X52 0.0329, X53 0.0246, X55 0.0329, X56 0.0329, X60 0.0329, X61 0.0246, X63 0.0246, X64 0.0246, X66 0.0246, X67 0.0329, X68 0.0246, X71 0.0246 |
| tt_125C_0v75 | lpflow_isobufsrc_4 | X1 0.0246, X5 0.0246, X8 0.0246, X9 0.0355, X11 0.0246, X12 0.0355, X15 0.0325, X16 0.0355, X17 0.0355 |
| tt_125C_0v90 | lpflow_clkbufkapwr_2 | X1 0.0844, X4 0.0871, X5 0.0871 |
| tt_125C_0v90 | lpflow_clkinvkapwr_8 | X1 0.0962, X2 0.0962, X4 0.0962, X5 0.0962, X7 0.0962, X9 0.0962, X17 0.0962, X18 0.0962 |
| tt_125C_0v90 | lpflow_inputiso1p_1 | X1 0.0894, X2 0.0799, X3 0.0602 |
| tt_125C_0v90 | lpflow_inputisolatch_1 | X2 0.0124, X4 0.0711, X5 0.0506, X6 0.0899, X10 0.086, X11 0.0862, X12 0.0786, X13 0.0302 |
| tt_125C_0v90 | lpflow_isobufsrc_16 | X1 0.0881, X3 0.0703, X5 0.0881, X6 0.0881, X8 0.0905, X10 0.0881, X14 0.0703, X16 0.0905, X17 0.0703, X19 0.0881, X20 0.0703, X24 0.0881, X25 0.0905, X26 0.0881, X27 0.0703, X33 0.0881, X36 0.0703, X37 0.0703, X41 0.0881, X43 0.0703, X45 0.0881, X48 0.0881, X49 0.0703, X51 0.0905, X52 0.0881, X53 0.0703, X55 0.0881, X56 0.0881, X60 0.0881, X61 0.0703, X63 0.0703, X64 0.0703, X66 0.0703, X67 0.0881, X68 0.0703, X71 0.0703 |
| tt_125C_0v90 | lpflow_isobufsrc_4 | X1 0.0703, X5 0.0703, X8 0.0703, X9 0.0917, X11 0.0703, X12 0.0917, X15 0.0905, X16 0.0917, X17 0.0917 |
| tt_125C_1v80 | lpflow_clkbufkapwr_2 | X1 1.53, X4 1.19, X5 1.19 |
| tt_125C_1v80 | lpflow_clkinvkapwr_8 | X1 1.7, X2 1.7, X4 1.7, X5 1.7, X7 1.7, X9 1.7, X17 1.7, X18 1.7 |
| tt_125C_1v80 | lpflow_inputiso1p_1 | X1 1.22, X2 1.24, X3 0.828 |
| tt_125C_1v80 | lpflow_inputisolatch_1 | X2 0.448, X4 0.654, X5 0.769, X6 1.25, X10 1.14, X11 1.03, X12 1.37, X13 0.582 |
| tt_125C_1v80 | lpflow_isobufsrc_16 | X1 1.21, X3 0.962, X5 1.21, X6 1.21, X8 1.48, X10 1.21, X14 0.962, X16 1.48, X17 0.962, X19 1.21, X20 0.962, X24 1.21, X25 1.48, X26 1.21, X27 0.962, X33 1.21, X36 0.962, X37 0.962, X41 1.21, X43 0.962, X45 1.21, X48 1.21, X49 0.962, X51 1.48, X52 1.21, X53 0.962, X55 1.21, X56 1.21, X60 1.21, X61 0.962, X63 0.962, X64 0.962, X66 0.962, X67 1.21, X68 0.962, X71 0.962 |
| tt_125C_1v80 | lpflow_isobufsrc_4 | X1 0.962, X5 0.962, X8 0.962, X9 1.19, X11 0.962, X12 1.19, X15 1.48, X16 1.19, X17 1.19 |
| tt_n40C_0v60 | lpflow_clkbufkapwr_2 | X1 0.0351, X4 0.0307, X5 0.0307 |
| tt_n40C_0v60 | lpflow_clkinvkapwr_8 | X1 0.0367, X2 0.0367, X4 0.0367, X5 0.0367, X7 0.0367, X9 0.0367, X17 0.0367, X18 0.0367 |
| tt_n40C_0v60 | lpflow_inputiso1p_1 | X1 0.0288, X2 0.0329, X3 0.00044 |
| tt_n40C_0v60 | lpflow_inputisolatch_1 | X2 2.03e-08, X4 0.00304, X5 0.0202, X6 0.0279, X10 0.0284, X11 0.0319, X12 0.0346, X13 0.00117 |
| tt_n40C_0v60 | lpflow_isobufsrc_16 | X1 0.0264, X3 0.00074, X5 0.0264, X6 0.0264, X8 0.0331, X10 0.0264, X14 0.00074, X16 0.0331, X17 0.00074, X19 0.0264, X20 0.00074, X24 0.0264, X25 0.0331, X26 0.0264, X27 0.00074, X33 0.0264, X36 0.00074, X37 0.00074, X41 0.0264, X43 0.00074, X45 0.0264, X48 0.0264, X49 0.00074, X51 0.0331, X52 0.0264, X53 0.00074, X55 0.0264, X56 0.0264, X60 0.0264, X61 0.00074, X63 0.00074, X64 0.00074, X66 0.00074, X67 0.0264, X68 0.00074, X71 0.00074 |
| tt_n40C_0v60 | lpflow_isobufsrc_4 | X1 0.000772, X5 0.000772, X8 0.000772, X9 0.0266, X11 0.000772, X12 0.0266, X15 0.0331, X16 0.0266, X17 0.0266 |
| tt_n40C_0v75 | lpflow_clkbufkapwr_2 | X1 0.112, X4 0.107, X5 0.107 |
| tt_n40C_0v75 | lpflow_clkinvkapwr_8 | X1 0.123, X2 0.123, X4 0.123, X5 0.123, X7 0.123, X9 0.123, X17 0.123, X18 0.123 |
| tt_n40C_0v75 | lpflow_inputiso1p_1 | X1 0.0987, X2 0.0969, X3 0.00179 |
| tt_n40C_0v75 | lpflow_inputisolatch_1 | X2 9.8e-06, X4 0.0134, X5 0.0756, X6 0.0972, X10 0.0929, X11 0.102, X12 0.106, X13 0.00927 |
| tt_n40C_0v75 | lpflow_isobufsrc_16 | X1 0.0951, X3 0.00269, X5 0.0951, X6 0.0951, X8 0.106, X10 0.0951, X14 0.00269, X16 0.106, X17 0.00269, X19 0.0951, X20 0.00269, X24 0.0951, X25 0.106, X26 0.0951, X27 0.00269, X33 0.0951, X36 0.00269, X37 0.00269, X41 0.0951, X43 0.00269, X45 0.0951, X48 0.0951, X49 0.00269, X51 0.106, X52 0.0951, X53 0.00269, X55 0.0951, X56 0.0951, X60 0.0951, X61 0.00269, X63 0.00269, X64 0.00269, X66 0.00269, X67 0.0951, X68 0.00269, X71 0.00269 |
| tt_n40C_0v75 | lpflow_isobufsrc_4 | X1 0.0027, X5 0.0027, X8 0.0027, X9 0.0961, X11 0.0027, X12 0.0961, X15 0.106, X16 0.0961, X17 0.0961 |
| tt_n40C_0v90 | lpflow_clkbufkapwr_2 | X1 0.249, X4 0.251, X5 0.251 |
| tt_n40C_0v90 | lpflow_clkinvkapwr_8 | X1 0.276, X2 0.276, X4 0.276, X5 0.276, X7 0.276, X9 0.276, X17 0.276, X18 0.276 |
| tt_n40C_0v90 | lpflow_inputiso1p_1 | X1 0.23, X2 0.228, X3 0.00406 |
| tt_n40C_0v90 | lpflow_inputisolatch_1 | X2 0.000419, X4 0.0341, X5 0.171, X6 0.227, X10 0.209, X11 0.236, X12 0.233, X13 0.0328 |
| tt_n40C_0v90 | lpflow_isobufsrc_16 | X1 0.222, X3 0.00608, X5 0.222, X6 0.222, X8 0.243, X10 0.222, X14 0.00608, X16 0.243, X17 0.00608, X19 0.222, X20 0.00608, X24 0.222, X25 0.243, X26 0.222, X27 0.00608, X33 0.222, X36 0.00608, X37 0.00608, X41 0.222, X43 0.00608, X45 0.222, X48 0.222, X49 0.00608, X51 0.243, X52 0.222, X53 0.00608, X55 0.222, X56 0.222, X60 0.222, X61 0.00608, X63 0.00608, X64 0.00608, X66 0.00608, X67 0.222, X68 0.00608, X71 0.00608 |
| tt_n40C_0v90 | lpflow_isobufsrc_4 | X1 0.00608, X5 0.00608, X8 0.00608, X9 0.224, X11 0.00608, X12 0.224, X15 0.243, X16 0.224, X17 0.224 |
| tt_n40C_1v80 | lpflow_clkbufkapwr_2 | X1 1.84, X4 1.84, X5 1.84 |
| tt_n40C_1v80 | lpflow_clkinvkapwr_8 | X1 2.41, X2 2.41, X4 2.41, X5 2.41, X7 2.41, X9 2.41, X17 2.41, X18 2.41 |
| tt_n40C_1v80 | lpflow_inputiso1p_1 | X1 1.76, X2 1.67, X3 0.035 |
| tt_n40C_1v80 | lpflow_inputisolatch_1 | X2 0.125, X4 0.436, X5 1.2, X6 1.81, X10 1.35, X11 1.37, X12 1.67, X13 0.624 |
| tt_n40C_1v80 | lpflow_isobufsrc_16 | X1 1.73, X3 0.0517, X5 1.73, X6 1.73, X8 1.99, X10 1.73, X14 0.0517, X16 1.99, X17 0.0517, X19 1.73, X20 0.0517, X24 1.73, X25 1.99, X26 1.73, X27 0.0517, X33 1.73, X36 0.0517, X37 0.0517, X41 1.73, X43 0.0517, X45 1.73, X48 1.73, X49 0.0517, X51 1.99, X52 1.73, X53 0.0517, X55 1.73, X56 1.73, X60 1.73, X61 0.0517, X63 0.0517, X64 0.0517, X66 0.0517, X67 1.73, X68 0.0517, X71 0.0517 |
| tt_n40C_1v80 | lpflow_isobufsrc_4 | X1 0.0517, X5 0.0517, X8 0.0517, X9 1.59, X11 0.0517, X12 1.59, X15 1.99, X16 1.59, X17 1.59 |

## 6 Shifts at the harsh mission

The mission runs 10 years at 1e+08 Hz with an input slew of 1.5 ns. The table gives every NMOS's shift, the larger over a cell's vectors.

| corner | cell | NMOS and shift (mV) |
|---|---|---|
| tt_025C_1v80 | lpflow_clkbufkapwr_2 | X1 18.3, X4 16.8, X5 16.8 |
| tt_025C_1v80 | lpflow_clkinvkapwr_8 | X1 22.8, X2 22.8, X4 22.8, X5 22.8, X7 22.8, X9 22.8, X17 22.8, X18 22.8 |
| tt_025C_1v80 | lpflow_inputiso1p_1 | X1 16.1, X2 16, X3 0.197 |
| tt_025C_1v80 | lpflow_inputisolatch_1 | X2 0.663, X4 5.89, X5 10.4, X6 16.6, X10 12.9, X11 12.9, X12 16.5, X13 6.49 |
| tt_025C_1v80 | lpflow_isobufsrc_16 | X1 15.7, X3 0.266, X5 15.7, X6 15.7, X8 18.8, X10 15.7, X14 0.266, X16 18.8, X17 0.266, X19 15.7, X20 0.266, X24 15.7, X25 18.8, X26 15.7, X27 0.266, X33 15.7, X36 0.266, X37 0.266, X41 15.7, X43 0.266, X45 15.7, X48 15.7, X49 0.266, X51 18.8, X52 15.7, X53 0.266, X55 15.7, X56 15.7, X60 15.7, X61 0.266, X63 0.266, X64 0.266, X66 0.266, X67 15.7, X68 0.266, X71 0.266 |
| tt_025C_1v80 | lpflow_isobufsrc_4 | X1 0.266, X5 0.266, X8 0.266, X9 14.8, X11 0.266, X12 14.8, X15 18.9, X16 14.8, X17 14.8 |
| tt_125C_1v80 | lpflow_clkbufkapwr_2 | X1 15, X4 11.7, X5 11.7 |
| tt_125C_1v80 | lpflow_clkinvkapwr_8 | X1 17.3, X2 17.3, X4 17.3, X5 17.3, X7 17.3, X9 17.3, X17 17.3, X18 17.3 |
| tt_125C_1v80 | lpflow_inputiso1p_1 | X1 11.2, X2 12, X3 0.804 |
| tt_125C_1v80 | lpflow_inputisolatch_1 | X2 0.506, X4 5.54, X5 6.82, X6 11.7, X10 9.73, X11 9.26, X12 13.3, X13 5.06 |
| tt_125C_1v80 | lpflow_isobufsrc_16 | X1 10.9, X3 0.963, X5 10.9, X6 10.9, X8 14.3, X10 10.9, X14 0.963, X16 14.3, X17 0.963, X19 10.9, X20 0.963, X24 10.9, X25 14.3, X26 10.9, X27 0.963, X33 10.9, X36 0.963, X37 0.963, X41 10.9, X43 0.963, X45 10.9, X48 10.9, X49 0.963, X51 14.3, X52 10.9, X53 0.963, X55 10.9, X56 10.9, X60 10.9, X61 0.963, X63 0.963, X64 0.963, X66 0.963, X67 10.9, X68 0.963, X71 0.963 |
| tt_125C_1v80 | lpflow_isobufsrc_4 | X1 0.964, X5 0.964, X8 0.964, X9 10.7, X11 0.964, X12 10.7, X15 14.3, X16 10.7, X17 10.7 |
| tt_n40C_1v80 | lpflow_clkbufkapwr_2 | X1 20.2, X4 20.4, X5 20.4 |
| tt_n40C_1v80 | lpflow_clkinvkapwr_8 | X1 26.4, X2 26.4, X4 26.4, X5 26.4, X7 26.4, X9 26.4, X17 26.4, X18 26.4 |
| tt_n40C_1v80 | lpflow_inputiso1p_1 | X1 19.4, X2 18.2, X3 0.034 |
| tt_n40C_1v80 | lpflow_inputisolatch_1 | X2 0.777, X4 4.5, X5 13.1, X6 20.1, X10 15, X11 15.3, X12 18.2, X13 6.96 |
| tt_n40C_1v80 | lpflow_isobufsrc_16 | X1 19.1, X3 0.0522, X5 19.1, X6 19.1, X8 21.8, X10 19.1, X14 0.0522, X16 21.8, X17 0.0522, X19 19.1, X20 0.0522, X24 19.1, X25 21.8, X26 19.1, X27 0.0522, X33 19.1, X36 0.0522, X37 0.0522, X41 19.1, X43 0.0522, X45 19.1, X48 19.1, X49 0.0522, X51 21.8, X52 19.1, X53 0.0522, X55 19.1, X56 19.1, X60 19.1, X61 0.0522, X63 0.0522, X64 0.0522, X66 0.0522, X67 19.1, X68 0.0522, X71 0.0522 |
| tt_n40C_1v80 | lpflow_isobufsrc_4 | X1 0.0522, X5 0.0522, X8 0.0522, X9 17.6, X11 0.0522, X12 17.6, X15 21.9, X16 17.6, X17 17.6 |

## 7 Transitions past the next edge

The window of each transition below, up to the first doubled hold at which its output lay within 1 % of its rail, runs longer than the time to the mission's next edge. Its integral stops at that edge, and the static state after it dwells for no time. The model assumes that the next edge finds the cell in the state that the transient had reached.

| corner | cell | vector | mission | transition | window (us) | to the next edge (us) |
|---|---|---|---|---|---|---|
| tt_n40C_0v60 | lpflow_clkinvkapwr_8 | 0 | default | fall | 32.77 | 30.52 |
| tt_n40C_0v60 | lpflow_inputiso1p_1 | 0 | default | rise | 32.77 | 30.52 |
| tt_n40C_0v60 | lpflow_inputisolatch_1 | 0 | default | fall | 32.77 | 30.52 |
| tt_n40C_0v60 | lpflow_inputisolatch_1 | 0 | default | rise | 32.77 | 30.52 |
| tt_n40C_0v60 | lpflow_isobufsrc_16 | 0 | default | fall | 32.77 | 30.52 |
| tt_n40C_0v60 | lpflow_isobufsrc_16 | 0 | default | rise | 32.77 | 30.52 |
| tt_n40C_0v60 | lpflow_isobufsrc_4 | 0 | default | fall | 32.77 | 30.52 |
| tt_n40C_0v60 | lpflow_isobufsrc_4 | 0 | default | rise | 32.77 | 30.52 |
