# Cost of the corners

This report was written by `ucpathage cost --set main` at commit e9f42558e49f from the cost files of `ucpathage characterise --set main` at commit e9f42558e49f.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, and the stage check of the five combinational cells. Architecture section 8.4 budgets 700 s of one thread for them. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck. Where a corner costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | thread-seconds | share of 700 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 9 | 54 | 27 | 565 | 26 | 681 | 97 % | 6 | 138 |  |
| tt_n40C_0v60_aged | 8 | 61 | 30 | 613 | 30 | 743 | 106 % | 6 | 150 | row lpflow_isobufsrc_16 202 s, row lpflow_isobufsrc_4 147 s, row lpflow_clkinvkapwr_8 125 s |
| tt_025C_0v60 | 6 | 66 | 26 | 472 | 28 | 598 | 85 % | 6 | 125 |  |
| tt_025C_0v60_aged | 7 | 71 | 24 | 520 | 29 | 651 | 93 % | 6 | 133 |  |
| tt_125C_0v60 | 5 | 50 | 17 | 440 | 29 | 541 | 77 % | 6 | 115 |  |
| tt_125C_0v60_aged | 5 | 57 | 19 | 516 | 36 | 632 | 90 % | 6 | 129 |  |
| tt_n40C_0v75 | 8 | 54 | 30 | 656 | 28 | 775 | 111 % | 6 | 157 | row lpflow_isobufsrc_16 260 s, row lpflow_isobufsrc_4 150 s, row lpflow_clkinvkapwr_8 112 s |
| tt_n40C_0v75_aged | 10 | 69 | 34 | 760 | 31 | 905 | 129 % | 6 | 187 | row lpflow_isobufsrc_16 301 s, row lpflow_isobufsrc_4 174 s, row lpflow_clkinvkapwr_8 133 s |
| tt_025C_0v75 | 5 | 65 | 24 | 599 | 31 | 723 | 103 % | 6 | 145 | row lpflow_isobufsrc_16 201 s, row lpflow_isobufsrc_4 162 s, row lpflow_clkinvkapwr_8 108 s |
| tt_025C_0v75_aged | 6 | 76 | 31 | 677 | 34 | 824 | 118 % | 6 | 167 | row lpflow_isobufsrc_16 223 s, row lpflow_isobufsrc_4 185 s, row lpflow_clkinvkapwr_8 122 s |
| tt_125C_0v75 | 5 | 59 | 19 | 471 | 33 | 586 | 84 % | 6 | 121 |  |
| tt_125C_0v75_aged | 5 | 64 | 21 | 550 | 35 | 676 | 97 % | 6 | 136 |  |
| tt_n40C_0v90 | 5 | 46 | 27 | 626 | 32 | 735 | 105 % | 6 | 146 | row lpflow_isobufsrc_4 193 s, row lpflow_isobufsrc_16 180 s, row lpflow_clkinvkapwr_8 121 s |
| tt_n40C_0v90_aged | 7 | 59 | 33 | 683 | 34 | 816 | 117 % | 6 | 162 | row lpflow_isobufsrc_4 206 s, row lpflow_isobufsrc_16 204 s, row lpflow_clkinvkapwr_8 122 s |
| tt_025C_0v90 | 5 | 63 | 27 | 523 | 32 | 650 | 93 % | 6 | 134 |  |
| tt_025C_0v90_aged | 5 | 70 | 27 | 635 | 36 | 774 | 111 % | 6 | 159 | row lpflow_isobufsrc_16 236 s, row lpflow_isobufsrc_4 166 s, row lpflow_clkinvkapwr_8 108 s |
| tt_125C_0v90 | 4 | 59 | 21 | 424 | 32 | 541 | 77 % | 6 | 110 |  |
| tt_125C_0v90_aged | 5 | 77 | 24 | 481 | 29 | 616 | 88 % | 6 | 124 |  |
| tt_n40C_1v80 | 3 | 54 | 21 | 524 | 30 | 631 | 90 % | 6 | 123 |  |
| tt_n40C_1v80_aged | 3 | 51 | 21 | 452 | 32 | 560 | 80 % | 6 | 112 |  |
| tt_025C_1v80 | 3 | 62 | 25 | 575 | 33 | 700 | 100 % | 6 | 141 |  |
| tt_025C_1v80_aged | 2 | 40 | 19 | 414 | 27 | 502 | 72 % | 6 | 99 |  |
| tt_125C_1v80 | 3 | 57 | 22 | 527 | 29 | 639 | 91 % | 6 | 128 |  |
| tt_125C_1v80_aged | 2 | 41 | 19 | 408 | 29 | 498 | 71 % | 6 | 98 |  |

8 of 24 corners cost more than the budget.
