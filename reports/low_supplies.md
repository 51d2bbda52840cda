# Corners below 1.80 V

This report was written by `ucpathage low-supplies signoff/lpflow.toml` at commit bc1ccbeb2547. The corners were built by `ucpathage characterise --set main` at commit bc1ccbeb2547, and judged by `signoff run signoff/lpflow.toml`, whose verdict line was `SIGNOFF OPEN`.

## 1 Slew scale

The slew index of each corner is the kit's, scaled by the ratio of the lpflow_clkinvkapwr_8 fanout-of-four delay at that corner to the one at tt_025C_1v80, rounded to two significant digits. The delay is the mean of the rising and falling delays of the third stage of a chain in which every node drives four inputs.

| corner | rise (ns) | fall (ns) | fanout-of-four delay (ns) | ratio to the reference | slew scale |
|---|---|---|---|---|---|
| tt_n40C_0v60 | 8148.9 | 11301 | 9725 | 1.11e+05 | 110000 |
| tt_025C_0v60 | 141.9 | 183.64 | 162.77 | 1857.8 | 1900 |
| tt_125C_0v60 | 10.363 | 9.0733 | 9.7183 | 110.93 | 110 |
| tt_n40C_0v75 | 235.3 | 317.46 | 276.38 | 3154.6 | 3200 |
| tt_025C_0v75 | 12.431 | 15.628 | 14.029 | 160.13 | 160 |
| tt_125C_0v75 | 1.7564 | 1.6311 | 1.6938 | 19.333 | 19 |
| tt_n40C_0v90 | 14.491 | 17.821 | 16.156 | 184.41 | 180 |
| tt_025C_0v90 | 1.7499 | 1.86 | 1.805 | 20.602 | 21 |
| tt_125C_0v90 | 0.58775 | 0.54921 | 0.56848 | 6.4886 | 6.5 |

At tt_025C_1v80 the chain gave 98.61 ps rising and 76.61 ps falling, a delay of 87.61 ps.

## 2 Index grids

Each arc starts from the scaled slew index and the kit's load index and gains points where a simulated midpoint misses the table by more than 2.5 % and 1 ps.

| corner | arc | slews by loads | passes | worst midpoint miss |
|---|---|---|---|---|
| tt_n40C_0v60 | lpflow_clkbufkapwr_2/A/X | 9 by 7 | 3 | 0.97 |
| tt_n40C_0v60 | lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.96 |
| tt_n40C_0v60 | lpflow_inputiso1p_1/A/X | 11 by 7 | 3 | 0.84 |
| tt_n40C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 11 by 7 | 4 | 0.89 |
| tt_n40C_0v60 | lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.66 |
| tt_n40C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 11 by 11 | 3 | 0.95 |
| tt_n40C_0v60 | lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.68 |
| tt_n40C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.95 |
| tt_025C_0v60 | lpflow_clkbufkapwr_2/A/X | 9 by 7 | 3 | 0.99 |
| tt_025C_0v60 | lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.92 |
| tt_025C_0v60 | lpflow_inputiso1p_1/A/X | 10 by 7 | 4 | 0.71 |
| tt_025C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.66 |
| tt_025C_0v60 | lpflow_isobufsrc_16/A/X | 9 by 8 | 3 | 0.94 |
| tt_025C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 14 by 11 | 3 | 0.89 |
| tt_025C_0v60 | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.87 |
| tt_025C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 14 by 10 | 3 | 0.95 |
| tt_125C_0v60 | lpflow_clkbufkapwr_2/A/X | 12 by 8 | 3 | 0.89 |
| tt_125C_0v60 | lpflow_clkinvkapwr_8/A/Y | 16 by 14 | 3 | 1.00 |
| tt_125C_0v60 | lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.96 |
| tt_125C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.90 |
| tt_125C_0v60 | lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.76 |
| tt_125C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 14 by 11 | 3 | 0.97 |
| tt_125C_0v60 | lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.99 |
| tt_125C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 3 | 0.96 |
| tt_n40C_0v75 | lpflow_clkbufkapwr_2/A/X | 10 by 7 | 4 | 0.83 |
| tt_n40C_0v75 | lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.73 |
| tt_n40C_0v75 | lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.92 |
| tt_n40C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.90 |
| tt_n40C_0v75 | lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.72 |
| tt_n40C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 12 by 11 | 3 | 0.82 |
| tt_n40C_0v75 | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.51 |
| tt_n40C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 12 by 9 | 2 | 0.90 |
| tt_025C_0v75 | lpflow_clkbufkapwr_2/A/X | 9 by 7 | 3 | 0.97 |
| tt_025C_0v75 | lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.92 |
| tt_025C_0v75 | lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.65 |
| tt_025C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 8 by 7 | 2 | 0.88 |
| tt_025C_0v75 | lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.97 |
| tt_025C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 14 by 11 | 3 | 0.80 |
| tt_025C_0v75 | lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.80 |
| tt_025C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 15 by 10 | 3 | 0.89 |
| tt_125C_0v75 | lpflow_clkbufkapwr_2/A/X | 8 by 8 | 2 | 1.00 |
| tt_125C_0v75 | lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.78 |
| tt_125C_0v75 | lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.99 |
| tt_125C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 2 | 0.84 |
| tt_125C_0v75 | lpflow_isobufsrc_16/A/X | 9 by 7 | 2 | 0.91 |
| tt_125C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 13 by 11 | 3 | 0.96 |
| tt_125C_0v75 | lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.84 |
| tt_125C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 3 | 0.92 |
| tt_n40C_0v90 | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 4 | 0.64 |
| tt_n40C_0v90 | lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.96 |
| tt_n40C_0v90 | lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.90 |
| tt_n40C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.78 |
| tt_n40C_0v90 | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.84 |
| tt_n40C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 12 by 10 | 3 | 0.92 |
| tt_n40C_0v90 | lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.73 |
| tt_n40C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 3 | 0.82 |
| tt_025C_0v90 | lpflow_clkbufkapwr_2/A/X | 9 by 7 | 3 | 0.79 |
| tt_025C_0v90 | lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.93 |
| tt_025C_0v90 | lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.98 |
| tt_025C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 8 by 7 | 2 | 0.86 |
| tt_025C_0v90 | lpflow_isobufsrc_16/A/X | 10 by 7 | 4 | 0.80 |
| tt_025C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 14 by 10 | 3 | 0.86 |
| tt_025C_0v90 | lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.95 |
| tt_025C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 14 by 10 | 3 | 0.99 |
| tt_125C_0v90 | lpflow_clkbufkapwr_2/A/X | 8 by 7 | 2 | 0.94 |
| tt_125C_0v90 | lpflow_clkinvkapwr_8/A/Y | 14 by 13 | 3 | 0.95 |
| tt_125C_0v90 | lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.94 |
| tt_125C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 8 by 7 | 2 | 0.85 |
| tt_125C_0v90 | lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.86 |
| tt_125C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 14 by 10 | 3 | 0.93 |
| tt_125C_0v90 | lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.65 |
| tt_125C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 12 by 9 | 2 | 0.97 |

## 3 Arcs against signoff

signoff simulates every delay and slew table again at one grid point and one point between grid points, and each must lie within 5 % or 2 ps of its ngspice value. The table gives the worst item of each corner by its share of that bound. The kit ships no tables at these corners, so signoff's comparison with the kit's median does not apply to them.

| corner | items | worst item | table (ns) | ngspice (ns) | error | share of the bound |
|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_0v60/slew/A-Y/fall | 8660.3 | 8925.4 | 2.97 % | 59 % |
| tt_025C_0v60 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_0v60/slew/A-Y/fall | 7.4811 | 7.6143 | 1.75 % | 35 % |
| tt_125C_0v60 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_125C_0v60/slew/A-Y/fall/between | 5.0277 | 5.1399 | 2.18 % | 44 % |
| tt_n40C_0v75 | 64 | sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_n40C_0v75/slew/SLEEP-X/fall/between | 19.092 | 18.683 | 2.19 % | 44 % |
| tt_025C_0v75 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_0v75/slew/A-Y/rise/between | 4.6497 | 4.556 | 2.06 % | 41 % |
| tt_125C_0v75 | 64 | sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_125C_0v75/slew/SLEEP-X/fall/between | 1.239 | 1.2171 | 1.79 % | 36 % |
| tt_n40C_0v90 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_0v90/slew/A-Y/fall/between | 1.0043 | 1.0277 | 2.28 % | 46 % |
| tt_025C_0v90 | 64 | sky130_fd_sc_hd__lpflow_isobufsrc_16/tt_025C_0v90/slew/SLEEP-X/fall/between | 3.933 | 4.0281 | 2.36 % | 47 % |
| tt_125C_0v90 | 64 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_125C_0v90/delay/A-X/fall/between | 4.5692 | 4.6489 | 1.71 % | 34 % |

## 4 Cost

The thread-seconds of a corner are the seconds that its workers spent on the fanout-of-four chain, the probes, the row decks and the stage check, each worker running one ngspice thread. Architecture section 8.4 budgets 830 s of one thread for a corner. Where a corner costs more, the last column names its 3 largest kinds of deck by cell.

| corner | thread-seconds | workers | wall (s) | share of 830 s | largest decks |
|---|---|---|---|---|---|
| tt_n40C_0v60 | 1634 | 5 | 383 | 197 % | row lpflow_isobufsrc_16 799 s, row lpflow_clkinvkapwr_8 261 s, row lpflow_isobufsrc_4 241 s |
| tt_025C_0v60 | 1932 | 5 | 430 | 233 % | row lpflow_isobufsrc_16 1086 s, row lpflow_clkinvkapwr_8 287 s, row lpflow_isobufsrc_4 251 s |
| tt_125C_0v60 | 1903 | 5 | 409 | 229 % | row lpflow_isobufsrc_16 995 s, row lpflow_clkinvkapwr_8 328 s, row lpflow_isobufsrc_4 290 s |
| tt_n40C_0v75 | 1648 | 5 | 376 | 198 % | row lpflow_isobufsrc_16 872 s, row lpflow_clkinvkapwr_8 257 s, row lpflow_isobufsrc_4 212 s |
| tt_025C_0v75 | 1949 | 5 | 428 | 235 % | row lpflow_isobufsrc_16 1048 s, row lpflow_clkinvkapwr_8 313 s, row lpflow_isobufsrc_4 312 s |
| tt_125C_0v75 | 2006 | 5 | 429 | 242 % | row lpflow_isobufsrc_16 1098 s, row lpflow_clkinvkapwr_8 323 s, row lpflow_isobufsrc_4 297 s |
| tt_n40C_0v90 | 1758 | 5 | 389 | 212 % | row lpflow_isobufsrc_16 880 s, row lpflow_clkinvkapwr_8 287 s, row lpflow_isobufsrc_4 255 s |
| tt_025C_0v90 | 1750 | 5 | 391 | 211 % | row lpflow_isobufsrc_16 942 s, row lpflow_clkinvkapwr_8 273 s, row lpflow_isobufsrc_4 256 s |
| tt_125C_0v90 | 1816 | 5 | 391 | 219 % | row lpflow_isobufsrc_16 1024 s, row lpflow_clkinvkapwr_8 278 s, row lpflow_isobufsrc_4 254 s |
