# Sign-off of lpflow

This report was written by `ucpathage report signoff/lpflow.toml` from `signoff run signoff/lpflow.toml` at commit 7de3a9762cc6. Its verdict line was `SIGNOFF OPEN`.

## 1 Checks

Each check of the run ended as follows.

| check | status | items passed |
|---|---|---|
| lock | pass | 2 of 2 |
| logic | pass | 144 of 144 |
| liberty | pass | 528 of 528 |
| arcs | open | 2276 of 2280 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | n/a | 0 of 0 |
| faults | n/a | 0 of 0 |

## 2 Figures

The kit median compares every delay and slew of the fresh tables with the kit's own at that corner. The two worst arcs are taken over the 1920 delay and slew items that signoff simulated again, one by relative error and one by its share of the bound of 5 % or 2 ps, whichever is larger.

| figure | value | bound |
|---|---|---|
| kit_median_error_tt_025C_1v80_constraints_pct | 24.7 % | 25 % |
| kit_median_error_tt_025C_1v80_plain_pct | 15.7 % | 25 % |
| largest relative arc error | 2.52 % (53.23 ps, 50 % of the bound), sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_0v90_aged/slew/A-Y/fall/between, table 2059.17 ps against ngspice 2112.40 ps | 5 % or 2 ps |
| largest arc error against its bound | 2.52 % (53.23 ps, 50 % of the bound), sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_0v90_aged/slew/A-Y/fall/between, table 2059.17 ps against ngspice 2112.40 ps | 5 % or 2 ps |

## 3 Items not passed

The items below did not pass. signoff found each of them in `signoff/pending`.

| check | item | status |
|---|---|---|
| arcs | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_1v80/capacitance/A | fail |
| arcs | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_1v80_aged/capacitance/A | fail |
| arcs | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_1v80/capacitance/A | fail |
| arcs | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_1v80_aged/capacitance/A | fail |

## 4 Index grids

Each arc starts from its starting grid and gains points where a simulated edge midpoint or cell centre misses the interpolated table by more than 2.5 % and 1 ps. The misses are shares of that limit in the last pass, and the centres are those simulated in it.

| corner | arc | slews by loads | passes | worst midpoint miss | centres | worst centre miss |
|---|---|---|---|---|---|---|
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.90 | 9 | 0.90 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 15 | 3 | 0.72 | 32 | 0.99 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.77 | 10 | 0.84 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.93 | 10 | 0.88 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.85 | 18 | 0.96 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.84 | 14 | 0.84 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 8 | 2 | 0.90 | 13 | 0.92 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.74 | 31 | 0.99 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 8 | 2 | 0.88 | 6 | 0.82 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 2 | 0.75 | 22 | 1.00 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.90 | 9 | 0.90 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 15 | 3 | 0.72 | 32 | 0.99 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.77 | 10 | 0.84 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.93 | 10 | 0.88 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.85 | 18 | 0.96 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.84 | 14 | 0.84 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 8 | 2 | 0.90 | 13 | 0.92 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.74 | 31 | 0.99 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 8 | 2 | 0.88 | 6 | 0.82 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 2 | 0.75 | 22 | 1.00 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 8 | 2 | 0.93 | 16 | 0.97 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 17 | 4 | 0.70 | 32 | 0.93 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.64 | 10 | 0.66 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.50 | 5 | 0.53 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.97 | 18 | 0.97 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.95 | 18 | 0.95 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.87 | 22 | 0.89 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 16 by 13 | 3 | 0.75 | 25 | 0.94 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 8 | 2 | 0.63 | 7 | 0.58 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 12 | 3 | 0.56 | 14 | 1.00 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 8 | 2 | 0.93 | 16 | 0.97 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 17 | 4 | 0.70 | 32 | 0.93 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.64 | 10 | 0.66 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.50 | 5 | 0.53 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.97 | 18 | 0.97 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.95 | 18 | 0.95 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.87 | 22 | 0.89 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 16 by 13 | 3 | 0.76 | 25 | 0.94 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 8 | 2 | 0.63 | 7 | 0.58 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 12 | 3 | 0.56 | 14 | 1.00 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.89 | 12 | 0.90 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 16 | 4 | 0.61 | 28 | 0.94 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.79 | 7 | 0.93 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.78 | 8 | 0.96 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.79 | 12 | 0.93 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.67 | 6 | 0.67 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 2 | 0.88 | 18 | 0.78 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 17 by 14 | 4 | 0.86 | 17 | 0.87 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 8 | 2 | 0.96 | 11 | 0.92 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.57 | 16 | 0.89 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.89 | 12 | 0.90 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 16 | 4 | 0.61 | 28 | 0.94 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.79 | 7 | 0.94 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.78 | 7 | 0.96 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.79 | 12 | 0.93 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.67 | 6 | 0.67 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 2 | 0.88 | 18 | 0.79 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 17 by 14 | 4 | 0.86 | 17 | 0.86 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 8 | 2 | 0.96 | 11 | 0.92 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.57 | 16 | 0.89 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 2 | 0.85 | 15 | 0.78 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 11 by 15 | 3 | 0.71 | 33 | 0.94 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.76 | 10 | 0.80 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.72 | 9 | 0.76 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 8 by 7 | 2 | 0.93 | 12 | 0.90 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.90 | 14 | 0.88 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 8 | 2 | 0.83 | 11 | 0.83 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 15 | 3 | 0.64 | 33 | 0.96 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 7 | 2 | 0.90 | 11 | 0.89 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 12 by 11 | 3 | 0.65 | 30 | 0.92 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 2 | 0.83 | 16 | 0.77 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 11 by 15 | 3 | 0.71 | 33 | 0.94 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.75 | 10 | 0.80 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.72 | 9 | 0.76 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 8 by 7 | 2 | 0.92 | 12 | 0.90 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.87 | 14 | 0.88 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 8 | 2 | 0.83 | 11 | 0.82 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 15 | 3 | 0.63 | 33 | 0.96 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 7 | 2 | 0.89 | 11 | 0.89 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 12 by 11 | 3 | 0.65 | 30 | 0.93 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 9 | 2 | 0.88 | 11 | 0.90 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 11 by 15 | 3 | 0.83 | 41 | 0.89 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 7 by 9 | 2 | 0.94 | 13 | 0.95 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.86 | 12 | 0.91 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.81 | 16 | 0.91 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.66 | 17 | 0.69 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.93 | 15 | 0.96 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 12 | 3 | 0.86 | 31 | 0.93 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 8 | 2 | 0.94 | 16 | 0.98 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 9 by 10 | 3 | 0.83 | 22 | 0.84 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 9 | 2 | 0.88 | 11 | 0.90 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 11 by 15 | 3 | 0.83 | 41 | 0.89 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 7 by 9 | 2 | 0.94 | 13 | 0.95 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.86 | 12 | 0.91 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.81 | 16 | 0.91 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.66 | 17 | 0.69 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.93 | 15 | 0.96 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 12 | 3 | 0.86 | 31 | 0.93 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 8 | 2 | 0.94 | 16 | 0.98 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 9 by 10 | 3 | 0.83 | 22 | 0.84 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 9 | 2 | 0.74 | 9 | 0.75 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.95 | 29 | 0.98 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 7 by 8 | 2 | 0.75 | 11 | 0.82 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.71 | 10 | 0.77 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 7 | 1 | 0.84 | 16 | 0.84 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.83 | 9 | 0.82 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.97 | 11 | 0.86 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.61 | 25 | 0.86 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 8 | 2 | 0.78 | 7 | 0.77 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 10 by 9 | 2 | 0.77 | 25 | 0.93 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 9 | 2 | 0.74 | 9 | 0.75 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.95 | 29 | 0.98 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 7 by 8 | 2 | 0.75 | 11 | 0.82 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.71 | 10 | 0.77 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 7 | 1 | 0.84 | 16 | 0.84 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.83 | 10 | 0.82 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.98 | 11 | 0.85 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.61 | 25 | 0.86 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 8 | 2 | 0.78 | 7 | 0.77 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 10 by 9 | 2 | 0.77 | 25 | 0.93 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 7 by 8 | 2 | 0.98 | 13 | 0.98 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.82 | 22 | 0.91 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 7 by 8 | 2 | 0.76 | 11 | 0.82 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.74 | 10 | 0.78 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 7 | 1 | 0.90 | 11 | 0.90 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.89 | 9 | 0.89 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.71 | 13 | 0.76 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.66 | 23 | 0.90 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.76 | 11 | 0.87 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 9 by 9 | 2 | 0.91 | 26 | 0.98 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 7 by 8 | 2 | 0.98 | 13 | 0.98 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.82 | 22 | 0.91 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 7 by 8 | 2 | 0.76 | 11 | 0.82 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.74 | 10 | 0.78 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 7 by 7 | 1 | 0.90 | 11 | 0.90 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.89 | 9 | 0.89 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.71 | 13 | 0.76 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.66 | 23 | 0.90 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.77 | 11 | 0.87 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 9 by 9 | 2 | 0.92 | 27 | 0.98 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 7 | 2 | 0.77 | 17 | 0.96 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 11 by 13 | 3 | 0.74 | 30 | 0.87 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.80 | 13 | 0.86 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.74 | 11 | 0.81 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 8 by 8 | 2 | 0.70 | 13 | 0.78 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.75 | 15 | 0.75 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.77 | 15 | 0.79 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 14 | 3 | 0.59 | 27 | 0.96 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.89 | 15 | 1.00 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 12 by 10 | 3 | 0.66 | 27 | 0.90 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 7 | 2 | 0.79 | 17 | 0.96 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 11 by 13 | 3 | 0.74 | 30 | 0.87 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.80 | 12 | 0.86 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.74 | 10 | 0.81 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 8 by 8 | 2 | 0.70 | 12 | 0.78 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.75 | 15 | 0.75 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.77 | 15 | 0.79 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 14 | 3 | 0.60 | 27 | 0.95 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 7 | 2 | 0.80 | 13 | 0.83 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 12 by 10 | 3 | 0.64 | 28 | 0.88 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 7 | 3 | 0.73 | 10 | 0.87 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 16 by 17 | 4 | 0.87 | 40 | 0.98 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.51 | 6 | 0.86 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 3 | 0.50 | 7 | 0.77 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 9 by 8 | 2 | 0.84 | 28 | 0.88 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.84 | 18 | 0.84 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.60 | 10 | 0.51 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 18 by 13 | 4 | 0.92 | 22 | 0.96 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.60 | 4 | 0.55 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 2 | 0.73 | 38 | 0.95 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 7 | 3 | 0.73 | 10 | 0.87 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 16 by 17 | 4 | 0.87 | 40 | 0.98 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.51 | 6 | 0.86 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 3 | 0.50 | 7 | 0.77 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 9 by 8 | 2 | 0.84 | 28 | 0.89 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.84 | 18 | 0.84 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.60 | 10 | 0.51 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 18 by 13 | 4 | 0.92 | 22 | 0.96 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.60 | 4 | 0.55 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 2 | 0.73 | 38 | 0.95 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.60 | 11 | 0.64 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 15 by 16 | 4 | 0.84 | 45 | 0.94 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.59 | 9 | 0.84 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.61 | 5 | 0.49 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 9 by 8 | 3 | 0.91 | 24 | 0.91 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.90 | 18 | 0.90 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.58 | 15 | 0.58 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 19 by 15 | 4 | 0.66 | 25 | 0.99 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.58 | 6 | 0.44 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.70 | 30 | 0.93 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.59 | 11 | 0.66 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 15 by 16 | 4 | 0.84 | 44 | 0.93 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.59 | 9 | 0.84 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.61 | 5 | 0.49 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 9 by 8 | 3 | 0.91 | 24 | 0.91 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.90 | 17 | 0.90 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.58 | 15 | 0.58 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 19 by 15 | 4 | 0.66 | 25 | 0.99 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.58 | 6 | 0.44 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.70 | 30 | 0.93 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.70 | 23 | 0.70 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 17 | 4 | 0.68 | 40 | 0.91 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.71 | 14 | 0.83 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.79 | 13 | 0.91 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 8 by 8 | 2 | 0.96 | 18 | 0.94 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 1.00 | 18 | 1.00 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 1.00 | 14 | 0.76 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 15 by 12 | 3 | 0.85 | 24 | 1.00 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.59 | 13 | 0.57 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 14 | 3 | 0.55 | 24 | 0.92 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.69 | 23 | 0.70 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 17 | 4 | 0.69 | 39 | 0.90 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.71 | 14 | 0.84 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.80 | 13 | 0.91 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 8 by 8 | 2 | 0.96 | 18 | 0.94 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 1.00 | 18 | 1.00 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.76 | 19 | 0.76 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 15 by 12 | 3 | 0.85 | 24 | 1.00 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.59 | 13 | 0.57 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 14 | 3 | 0.55 | 24 | 0.92 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 2 | 0.70 | 12 | 0.70 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 15 | 3 | 0.77 | 34 | 0.87 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.70 | 8 | 0.72 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.68 | 6 | 0.69 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 8 by 7 | 2 | 0.86 | 9 | 0.86 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.89 | 13 | 0.91 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.75 | 11 | 0.74 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 14 | 3 | 0.62 | 35 | 0.69 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 7 | 2 | 0.81 | 8 | 0.80 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 14 by 11 | 3 | 0.63 | 30 | 0.74 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 2 | 0.72 | 12 | 0.69 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 15 | 3 | 0.77 | 32 | 0.86 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.73 | 8 | 0.72 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.68 | 6 | 0.69 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/D/Q | 8 by 7 | 2 | 0.85 | 9 | 0.85 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.88 | 13 | 0.91 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.74 | 11 | 0.74 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 14 | 3 | 0.62 | 35 | 0.69 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 7 | 2 | 0.81 | 8 | 0.80 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 14 by 11 | 3 | 0.63 | 30 | 0.74 |
