# Input capacitance and the stage check

This report was written by `ucpathage characterise --set main` at commit cea0f59b0c96.

## 1 Capacitance

Each edge's capacitance is the charge that the input draws from the start of its edge to its delay threshold, over the voltage to that threshold, at the middle slew and load of the arc's starting index. The charge over the whole settled edge, over the supply, is given beside it. It is the same on both edges and is not written.

| corner | cell | pin | rise_capacitance (fF) | fall_capacitance (fF) | charge over swing (fF) |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.689 | 1.294 | 1.709 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.556 | 13.050 | 17.981 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.938 | 0.902 | 1.090 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.947 | 0.902 | 1.077 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.674 | 6.541 | 8.226 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 30.516 | 25.873 | 32.903 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.918 | 1.635 | 2.056 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.652 | 6.469 | 8.097 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.642 | 1.240 | 1.656 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.062 | 12.386 | 17.361 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.917 | 0.885 | 1.068 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.928 | 0.883 | 1.053 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.501 | 6.335 | 8.005 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 29.601 | 25.162 | 32.019 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.875 | 1.583 | 2.001 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.465 | 6.276 | 7.854 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.732 | 1.403 | 1.793 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.967 | 14.382 | 18.958 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.967 | 0.929 | 1.124 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.972 | 0.940 | 1.114 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.848 | 6.948 | 8.574 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 31.451 | 27.199 | 34.296 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.962 | 1.737 | 2.143 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.835 | 6.910 | 8.476 |

## 2 Stage check

Each pin is driven by 2 driver arcs at 2 input slews each, once into the real pin, whose cell drives the middle load of its index, and once into a capacitor of the written value of that pin edge. The driver's delays must agree within 5 % or 2 ps, whichever is larger. The table gives the worst of the stages of each pin by its share of that bound.

| corner | cell | pin | driver | driver slew (ns) | pin edge | real pin (ps) | capacitor (ps) | error (ps) | share of bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 66.64 | 67.19 | +0.56 | 17 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 95.94 | 95.19 | -0.75 | 16 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 62.95 | 63.40 | +0.46 | 14 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 63.19 | 63.45 | +0.27 | 8 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 91.24 | 91.81 | +0.57 | 12 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.05313 | rise | 182.86 | 177.13 | -5.73 | 63 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.00 | 68.28 | +0.28 | 8 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 90.95 | 91.72 | +0.78 | 17 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 66.06 | 66.56 | +0.49 | 15 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 135.39 | 136.00 | +0.61 | 9 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 62.41 | 62.79 | +0.39 | 12 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 62.61 | 62.85 | +0.24 | 8 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 91.86 | 92.35 | +0.50 | 11 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.05313 | rise | 196.21 | 190.76 | -5.45 | 56 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.47 | 67.71 | +0.23 | 7 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 91.48 | 92.20 | +0.73 | 16 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.58 | 68.16 | +0.58 | 17 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 102.61 | 101.01 | -1.61 | 31 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 63.80 | 64.33 | +0.53 | 17 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 64.07 | 64.36 | +0.29 | 9 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 73.26 | 72.55 | -0.71 | 19 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | rise | 316.83 | 304.48 | -12.35 | 78 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 48.39 | 48.10 | -0.29 | 12 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 73.25 | 72.38 | -0.87 | 24 % | pass |
