# Sign-off of lpflow_ci

This report was written by `ucpathage report signoff/lpflow_ci.toml` from `signoff run signoff/lpflow_ci.toml` at commit 14ad53db6c00. Its verdict line was `SIGNOFF OPEN`.

## 1 Checks

Each check of the run ended as follows.

| check | status | items passed |
|---|---|---|
| lock | pass | 2 of 2 |
| logic | pass | 18 of 18 |
| liberty | pass | 66 of 66 |
| arcs | open | 283 of 285 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | pass | 3 of 3 |
| goals | n/a | 0 of 0 |
| faults | pass | 3 of 3 |

## 2 Figures

The kit median compares every delay and slew of the fresh tables with the kit's own at that corner. The two worst arcs are taken over the 240 delay and slew items that signoff simulated again, one by relative error and one by its share of the bound of 5 % or 2 ps, whichever is larger.

| figure | value | bound |
|---|---|---|
| kit_median_error_tt_025C_1v80_constraints_pct | 24.7 % | 25 % |
| kit_median_error_tt_025C_1v80_plain_pct | 15.7 % | 25 % |
| largest relative arc error | 2.32 % (1.21 ps, 46 % of the bound), sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_1v80/slew/SLEEP_B-Q/fall/between, table 51.20 ps against ngspice 52.42 ps | 5 % or 2 ps |
| largest arc error against its bound | 2.32 % (1.21 ps, 46 % of the bound), sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_1v80/slew/SLEEP_B-Q/fall/between, table 51.20 ps against ngspice 52.42 ps | 5 % or 2 ps |

## 3 Items not passed

The items below did not pass. signoff found each of them in `signoff/pending`.

| check | item | status |
|---|---|---|
| arcs | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_025C_1v80/capacitance/A | fail |
| arcs | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_1v80_aged/capacitance/A | fail |

## 4 Index grids

Each arc starts from its starting grid and gains points where a simulated edge midpoint or cell centre misses the interpolated table by more than 2.5 % and 1 ps. The misses are shares of that limit in the last pass, and the centres are those simulated in it.

| corner | arc | slews by loads | passes | worst midpoint miss | centres | worst centre miss |
|---|---|---|---|---|---|---|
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
