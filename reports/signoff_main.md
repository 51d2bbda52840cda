# Sign-off of lpflow

This report was written by `ucpathage report signoff/lpflow.toml` from `signoff run signoff/lpflow.toml` at commit 0ab4e33fcece. Its verdict line was `SIGNOFF OPEN`.

## 1 Checks

Each check of the run ended as follows.

| check | status | items passed |
|---|---|---|
| lock | pass | 2 of 2 |
| logic | pass | 60 of 60 |
| liberty | open | 228 of 252 |
| arcs | open | 862 of 864 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | n/a | 0 of 0 |
| faults | n/a | 0 of 0 |

## 2 Figures

The kit median compares every delay and slew of the fresh tables with the kit's own at that corner. The two worst arcs are taken over the 768 delay and slew items that signoff simulated again, one by relative error and one by its share of the bound of 5 % or 2 ps, whichever is larger.

| figure | value | bound |
|---|---|---|
| kit_median_error_tt_025C_1v80_plain_pct | 17.4 % | 25 % |
| largest relative arc error | 2.43 % (87.68 ps, 49 % of the bound), sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_0v75/slew/SLEEP-X/fall/between, table 3518.07 ps against ngspice 3605.74 ps | 5 % or 2 ps |
| largest arc error against its bound | 2.43 % (87.68 ps, 49 % of the bound), sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_0v75/slew/SLEEP-X/fall/between, table 3518.07 ps against ngspice 3605.74 ps | 5 % or 2 ps |

## 3 Items not passed

The items below did not pass. signoff found each of them in `signoff/pending`.

| check | item | status |
|---|---|---|
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_n40C_0v60/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_0v60/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_125C_0v60/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_n40C_0v75/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_0v75/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_125C_0v75/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_n40C_0v90/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_0v90/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_125C_0v90/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_n40C_1v80/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_1v80/present | fail |
| liberty | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_125C_1v80/present | fail |
| liberty | tt_n40C_0v60_aged/present | fail |
| liberty | tt_025C_0v60_aged/present | fail |
| liberty | tt_125C_0v60_aged/present | fail |
| liberty | tt_n40C_0v75_aged/present | fail |
| liberty | tt_025C_0v75_aged/present | fail |
| liberty | tt_125C_0v75_aged/present | fail |
| liberty | tt_n40C_0v90_aged/present | fail |
| liberty | tt_025C_0v90_aged/present | fail |
| liberty | tt_125C_0v90_aged/present | fail |
| liberty | tt_n40C_1v80_aged/present | fail |
| liberty | tt_025C_1v80_aged/present | fail |
| liberty | tt_125C_1v80_aged/present | fail |
| arcs | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_1v80/capacitance/A | fail |
| arcs | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_1v80/capacitance/A | fail |

## 4 Index grids

Each arc starts from its starting grid and gains points where a simulated edge midpoint or cell centre misses the interpolated table by more than 2.5 % and 1 ps. The misses are shares of that limit in the last pass, and the centres are those simulated in it.

| corner | arc | slews by loads | passes | worst midpoint miss | centres | worst centre miss |
|---|---|---|---|---|---|---|
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.99 | 10 | 0.75 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 18 by 14 | 4 | 0.92 | 42 | 0.97 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 4 | 0.71 | 5 | 0.65 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.66 | 5 | 0.61 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 10 by 8 | 3 | 0.94 | 10 | 0.75 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.72 | 27 | 0.99 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.78 | 9 | 0.97 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 16 by 12 | 3 | 0.91 | 26 | 0.94 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 9 | 3 | 0.64 | 9 | 0.88 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 19 by 15 | 4 | 0.73 | 40 | 0.87 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.65 | 9 | 0.81 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.66 | 6 | 0.63 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.97 | 22 | 0.93 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.79 | 30 | 0.95 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.80 | 6 | 0.77 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 17 by 12 | 3 | 0.66 | 29 | 0.92 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.79 | 12 | 0.78 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 19 by 15 | 4 | 0.72 | 35 | 0.96 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.98 | 5 | 0.70 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 8 by 7 | 2 | 0.86 | 6 | 0.79 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 11 by 7 | 4 | 0.83 | 22 | 0.79 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 15 by 12 | 3 | 0.80 | 25 | 0.84 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.95 | 3 | 0.80 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 16 by 10 | 3 | 0.99 | 29 | 0.95 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 2 | 0.91 | 18 | 0.96 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 12 by 16 | 3 | 0.74 | 45 | 0.99 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.92 | 12 | 0.96 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.91 | 12 | 0.94 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.93 | 14 | 0.93 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 16 by 15 | 4 | 0.83 | 21 | 0.70 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 7 | 2 | 0.72 | 5 | 0.65 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 12 | 3 | 0.70 | 40 | 0.81 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 13 by 9 | 3 | 0.49 | 7 | 0.90 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 19 by 16 | 4 | 0.70 | 47 | 0.96 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 11 by 9 | 3 | 0.67 | 8 | 0.69 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 10 by 8 | 3 | 0.84 | 8 | 0.86 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.76 | 8 | 0.73 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.56 | 32 | 0.88 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 9 | 3 | 0.99 | 7 | 0.96 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 14 by 12 | 4 | 0.78 | 31 | 0.99 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 9 | 3 | 0.72 | 6 | 0.72 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 18 by 16 | 4 | 0.75 | 33 | 0.85 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 2 | 0.97 | 9 | 0.98 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 2 | 0.84 | 7 | 0.91 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 2 | 0.91 | 10 | 0.88 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.82 | 23 | 0.99 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.84 | 9 | 0.92 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 14 by 12 | 4 | 0.89 | 33 | 0.89 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 8 | 2 | 0.94 | 15 | 0.97 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 16 by 16 | 4 | 0.66 | 29 | 0.93 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.78 | 8 | 0.93 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.79 | 6 | 0.80 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.86 | 5 | 0.70 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 15 by 12 | 3 | 0.70 | 29 | 0.91 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.65 | 4 | 0.61 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 3 | 0.97 | 27 | 0.99 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.83 | 15 | 0.91 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 12 by 14 | 3 | 0.53 | 34 | 0.83 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 2 | 0.77 | 16 | 1.00 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 2 | 0.76 | 16 | 0.83 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.95 | 17 | 0.91 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 15 | 3 | 0.96 | 34 | 0.82 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 2 | 0.91 | 15 | 0.94 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 12 by 11 | 3 | 0.67 | 38 | 0.83 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.97 | 16 | 0.78 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 18 by 15 | 4 | 0.75 | 38 | 0.99 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 12 by 7 | 4 | 0.72 | 11 | 0.65 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 11 by 7 | 4 | 0.89 | 22 | 0.70 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.66 | 10 | 0.51 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 11 | 3 | 0.83 | 30 | 0.98 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.68 | 2 | 0.69 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 13 | 3 | 0.68 | 30 | 0.99 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 4 | 0.74 | 13 | 0.63 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 14 | 3 | 0.73 | 41 | 0.98 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.92 | 8 | 0.70 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.90 | 12 | 0.80 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.72 | 20 | 0.63 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 12 by 11 | 3 | 0.82 | 18 | 0.98 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.51 | 3 | 0.38 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.90 | 32 | 0.94 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 11 by 8 | 4 | 0.75 | 26 | 0.77 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.82 | 37 | 0.96 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.90 | 16 | 0.83 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.78 | 14 | 0.63 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.84 | 16 | 0.80 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 11 | 4 | 0.92 | 23 | 0.89 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.73 | 10 | 0.63 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 12 | 3 | 0.82 | 20 | 1.00 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 2 | 0.84 | 12 | 0.88 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 16 | 3 | 0.71 | 45 | 0.91 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.85 | 13 | 0.85 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.82 | 10 | 0.84 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.86 | 14 | 0.86 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 15 by 14 | 3 | 0.98 | 35 | 0.92 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 7 | 2 | 0.93 | 11 | 0.92 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.68 | 46 | 0.82 |
