# Sign-off of lpflow

This report was written by `ucpathage report signoff/lpflow.toml` from `signoff run signoff/lpflow.toml` at commit bc1ccbeb2547. Its verdict line was `SIGNOFF OPEN`.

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
| kit_median_error_tt_025C_1v80_plain_pct | 17.1 % | 25 % |
| largest relative arc error | 3.56 % (0.54 ps, 27 % of the bound), sky130_fd_sc_hd__lpflow_isobufsrc_16/tt_025C_1v80/delay/SLEEP-X/fall/between, table 14.60 ps against ngspice 15.14 ps | 5 % or 2 ps |
| largest arc error against its bound | 2.97 % (265089.92 ps, 59 % of the bound), sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_0v60/slew/A-Y/fall, table 8660323.24 ps against ngspice 8925413.16 ps | 5 % or 2 ps |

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

Each arc starts from the kit's index grid and gains the midpoint of every interval whose simulated midpoint misses the interpolated table by more than 2.5 % and 1 ps. The last column gives the worst such miss of the last pass as a share of that bound.

| corner | arc | slews by loads | passes | worst midpoint miss |
|---|---|---|---|---|
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 3 | 0.99 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.92 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 4 | 0.71 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.66 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 8 | 3 | 0.94 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 11 | 3 | 0.89 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.87 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 14 by 10 | 3 | 0.95 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 3 | 0.97 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.92 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.65 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 8 by 7 | 2 | 0.88 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.97 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 11 | 3 | 0.80 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.80 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 15 by 10 | 3 | 0.89 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 3 | 0.79 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.93 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.98 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 8 by 7 | 2 | 0.86 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 10 by 7 | 4 | 0.80 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 10 | 3 | 0.86 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.95 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 14 by 10 | 3 | 0.99 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 2 | 0.91 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 11 by 15 | 4 | 0.99 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.92 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.91 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.93 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 14 | 3 | 0.97 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 7 | 2 | 0.72 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 12 by 11 | 3 | 0.71 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 12 by 8 | 3 | 0.89 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 16 by 14 | 3 | 1.00 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.96 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.90 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.76 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 11 | 3 | 0.97 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 8 | 3 | 0.99 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 3 | 0.96 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 8 | 2 | 1.00 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 15 by 14 | 3 | 0.78 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.99 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 2 | 0.84 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 2 | 0.91 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 13 by 11 | 3 | 0.96 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.84 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 3 | 0.92 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 8 by 7 | 2 | 0.94 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 14 by 13 | 3 | 0.95 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.94 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 8 by 7 | 2 | 0.85 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 10 by 7 | 3 | 0.86 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 14 by 10 | 3 | 0.93 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 10 by 7 | 3 | 0.65 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 12 by 9 | 2 | 0.97 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 7 by 7 | 1 | 0.96 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 7 by 11 | 2 | 0.98 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 2 | 0.77 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.96 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.98 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 12 by 12 | 3 | 0.97 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 2 | 0.91 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 10 by 10 | 2 | 1.00 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 3 | 0.97 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.96 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 11 by 7 | 3 | 0.84 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 11 by 7 | 4 | 0.89 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.66 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 11 by 11 | 3 | 0.95 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.68 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.95 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 7 | 4 | 0.83 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.73 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 3 | 0.92 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.90 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.72 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 12 by 11 | 3 | 0.82 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.51 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 12 by 9 | 2 | 0.90 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 10 by 8 | 4 | 0.64 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.96 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.90 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 3 | 0.78 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.84 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 12 by 10 | 3 | 0.92 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.73 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 3 | 0.82 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/A/X | 9 by 7 | 2 | 0.84 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/A/Y | 12 by 15 | 4 | 0.95 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.85 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.82 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.86 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/SLEEP/X | 12 by 13 | 3 | 0.99 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/A/X | 8 by 7 | 2 | 0.93 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP/X | 11 by 11 | 3 | 0.98 |
