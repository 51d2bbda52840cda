# Corners below 1.80 V

This report was written by `ucpathage low-supplies signoff/lpflow.toml` at commit 0ab4e33fcece. The corners were built by `ucpathage characterise --set main` at commit 0ab4e33fcece, and judged by `signoff run signoff/lpflow.toml`, whose verdict line was `SIGNOFF OPEN`.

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

Each arc starts from the scaled slew index and the kit's load index and gains points where a simulated edge midpoint or cell centre misses the table by more than 2.5 % and 1 ps. The misses are shares of that limit, in the last pass, and the centres are those simulated in it.

| corner | arc | slews by loads | passes | worst midpoint miss | centres | worst centre miss |
|---|---|---|---|---|---|---|
| tt_n40C_0v60 | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.97 | 16 | 0.78 |
| tt_n40C_0v60 | lpflow_clkinvkapwr_8/A/Y | 18 by 15 | 4 | 0.75 | 38 | 0.99 |
| tt_n40C_0v60 | lpflow_inputiso1p_1/A/X | 12 by 7 | 4 | 0.72 | 11 | 0.65 |
| tt_n40C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 11 by 7 | 4 | 0.89 | 22 | 0.70 |
| tt_n40C_0v60 | lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.66 | 10 | 0.51 |
| tt_n40C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 13 by 11 | 3 | 0.83 | 30 | 0.98 |
| tt_n40C_0v60 | lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.68 | 2 | 0.69 |
| tt_n40C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 13 by 13 | 3 | 0.68 | 30 | 0.99 |
| tt_025C_0v60 | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.99 | 10 | 0.75 |
| tt_025C_0v60 | lpflow_clkinvkapwr_8/A/Y | 18 by 14 | 4 | 0.92 | 42 | 0.97 |
| tt_025C_0v60 | lpflow_inputiso1p_1/A/X | 10 by 7 | 4 | 0.71 | 5 | 0.65 |
| tt_025C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.66 | 5 | 0.61 |
| tt_025C_0v60 | lpflow_isobufsrc_16/A/X | 10 by 8 | 3 | 0.94 | 10 | 0.75 |
| tt_025C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.72 | 27 | 0.99 |
| tt_025C_0v60 | lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.78 | 9 | 0.97 |
| tt_025C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 16 by 12 | 3 | 0.91 | 26 | 0.94 |
| tt_125C_0v60 | lpflow_clkbufkapwr_2/A/X | 13 by 9 | 3 | 0.49 | 7 | 0.90 |
| tt_125C_0v60 | lpflow_clkinvkapwr_8/A/Y | 19 by 16 | 4 | 0.70 | 47 | 0.96 |
| tt_125C_0v60 | lpflow_inputiso1p_1/A/X | 11 by 9 | 3 | 0.67 | 8 | 0.69 |
| tt_125C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 10 by 8 | 3 | 0.84 | 8 | 0.86 |
| tt_125C_0v60 | lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.76 | 8 | 0.73 |
| tt_125C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.56 | 32 | 0.88 |
| tt_125C_0v60 | lpflow_isobufsrc_4/A/X | 10 by 9 | 3 | 0.99 | 7 | 0.96 |
| tt_125C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 14 by 12 | 4 | 0.78 | 31 | 0.99 |
| tt_n40C_0v75 | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 4 | 0.74 | 13 | 0.63 |
| tt_n40C_0v75 | lpflow_clkinvkapwr_8/A/Y | 14 by 14 | 3 | 0.73 | 41 | 0.98 |
| tt_n40C_0v75 | lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.92 | 8 | 0.70 |
| tt_n40C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.90 | 12 | 0.80 |
| tt_n40C_0v75 | lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.72 | 20 | 0.63 |
| tt_n40C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 12 by 11 | 3 | 0.82 | 18 | 0.98 |
| tt_n40C_0v75 | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.51 | 3 | 0.38 |
| tt_n40C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.90 | 32 | 0.94 |
| tt_025C_0v75 | lpflow_clkbufkapwr_2/A/X | 10 by 9 | 3 | 0.64 | 9 | 0.88 |
| tt_025C_0v75 | lpflow_clkinvkapwr_8/A/Y | 19 by 15 | 4 | 0.73 | 40 | 0.87 |
| tt_025C_0v75 | lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.65 | 9 | 0.81 |
| tt_025C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.66 | 6 | 0.63 |
| tt_025C_0v75 | lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.97 | 22 | 0.93 |
| tt_025C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.79 | 30 | 0.95 |
| tt_025C_0v75 | lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.80 | 6 | 0.77 |
| tt_025C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 17 by 12 | 3 | 0.66 | 29 | 0.92 |
| tt_125C_0v75 | lpflow_clkbufkapwr_2/A/X | 10 by 9 | 3 | 0.72 | 6 | 0.72 |
| tt_125C_0v75 | lpflow_clkinvkapwr_8/A/Y | 18 by 16 | 4 | 0.75 | 33 | 0.85 |
| tt_125C_0v75 | lpflow_inputiso1p_1/A/X | 10 by 7 | 2 | 0.97 | 9 | 0.98 |
| tt_125C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 2 | 0.84 | 7 | 0.91 |
| tt_125C_0v75 | lpflow_isobufsrc_16/A/X | 9 by 7 | 2 | 0.91 | 10 | 0.88 |
| tt_125C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.82 | 23 | 0.99 |
| tt_125C_0v75 | lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.84 | 9 | 0.92 |
| tt_125C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 14 by 12 | 4 | 0.89 | 33 | 0.89 |
| tt_n40C_0v90 | lpflow_clkbufkapwr_2/A/X | 11 by 8 | 4 | 0.75 | 26 | 0.77 |
| tt_n40C_0v90 | lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.82 | 37 | 0.96 |
| tt_n40C_0v90 | lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.90 | 16 | 0.83 |
| tt_n40C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.78 | 14 | 0.63 |
| tt_n40C_0v90 | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.84 | 16 | 0.80 |
| tt_n40C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 13 by 11 | 4 | 0.92 | 23 | 0.89 |
| tt_n40C_0v90 | lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.73 | 10 | 0.63 |
| tt_n40C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 13 by 12 | 3 | 0.82 | 20 | 1.00 |
| tt_025C_0v90 | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.79 | 12 | 0.78 |
| tt_025C_0v90 | lpflow_clkinvkapwr_8/A/Y | 19 by 15 | 4 | 0.72 | 35 | 0.96 |
| tt_025C_0v90 | lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.98 | 5 | 0.70 |
| tt_025C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 8 by 7 | 2 | 0.86 | 6 | 0.79 |
| tt_025C_0v90 | lpflow_isobufsrc_16/A/X | 11 by 7 | 4 | 0.83 | 22 | 0.79 |
| tt_025C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 15 by 12 | 3 | 0.80 | 25 | 0.84 |
| tt_025C_0v90 | lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.95 | 3 | 0.80 |
| tt_025C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 16 by 10 | 3 | 0.99 | 29 | 0.95 |
| tt_125C_0v90 | lpflow_clkbufkapwr_2/A/X | 8 by 8 | 2 | 0.94 | 15 | 0.97 |
| tt_125C_0v90 | lpflow_clkinvkapwr_8/A/Y | 16 by 16 | 4 | 0.66 | 29 | 0.93 |
| tt_125C_0v90 | lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.78 | 8 | 0.93 |
| tt_125C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.79 | 6 | 0.80 |
| tt_125C_0v90 | lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.86 | 5 | 0.70 |
| tt_125C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 15 by 12 | 3 | 0.70 | 29 | 0.91 |
| tt_125C_0v90 | lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.65 | 4 | 0.61 |
| tt_125C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 3 | 0.97 | 27 | 0.99 |

## 3 Arcs against signoff

signoff simulates every delay and slew table again at one grid point and one point between grid points, and each must lie within 5 % or 2 ps of its ngspice value. The table gives the worst item of each corner by its share of that bound. The kit ships no tables at these corners, so signoff's comparison with the kit's median does not apply to them.

| corner | items | worst item | table (ns) | ngspice (ns) | error | share of the bound |
|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 64 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_0v60/slew/SLEEP-X/fall/between | 1843.6 | 1883.8 | 2.13 % | 43 % |
| tt_025C_0v60 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_0v60/slew/A-Y/rise/between | 366.74 | 375.68 | 2.38 % | 48 % |
| tt_125C_0v60 | 64 | sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_125C_0v60/slew/SLEEP-X/fall/between | 3.5274 | 3.5864 | 1.65 % | 33 % |
| tt_n40C_0v75 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_0v75/slew/A-Y/fall | 422.28 | 431.72 | 2.19 % | 44 % |
| tt_025C_0v75 | 64 | sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_0v75/slew/SLEEP-X/fall/between | 3.5181 | 3.6057 | 2.43 % | 49 % |
| tt_125C_0v75 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_125C_0v75/slew/A-Y/fall/between | 2.2808 | 2.3312 | 2.16 % | 43 % |
| tt_n40C_0v90 | 64 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_0v90/slew/A-Y/fall/between | 1.0043 | 1.0277 | 2.28 % | 46 % |
| tt_025C_0v90 | 64 | sky130_fd_sc_hd__lpflow_isobufsrc_16/tt_025C_0v90/slew/SLEEP-X/fall/between | 2.6609 | 2.7127 | 1.91 % | 38 % |
| tt_125C_0v90 | 64 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/tt_125C_0v90/delay/A-X/fall/between | 3.9811 | 4.0584 | 1.91 % | 38 % |
