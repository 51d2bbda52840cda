# Cost of the corners

This report was written by `ucpathage cost --set main` at commit f1f767502be0 from the cost files of `ucpathage characterise --set main` at commit f1f767502be0.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, and the stage check of the five combinational cells. Architecture section 8.4 budgets 700 s of one thread for them. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck. Where a corner costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | thread-seconds | share of 700 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 10 | 71 | 34 | 619 | 31 | 765 | 109 % | 6 | 156 | row lpflow_isobufsrc_16 207 s, row lpflow_isobufsrc_4 147 s, row lpflow_clkinvkapwr_8 122 s |
| tt_025C_0v60 | 7 | 71 | 26 | 516 | 29 | 648 | 93 % | 6 | 137 |  |
| tt_125C_0v60 | 6 | 59 | 20 | 469 | 32 | 587 | 84 % | 6 | 122 |  |
| tt_n40C_0v75 | 7 | 53 | 31 | 696 | 33 | 819 | 117 % | 6 | 163 | row lpflow_isobufsrc_16 273 s, row lpflow_isobufsrc_4 158 s, row lpflow_clkinvkapwr_8 121 s |
| tt_025C_0v75 | 5 | 70 | 27 | 610 | 31 | 741 | 106 % | 6 | 148 | row lpflow_isobufsrc_16 198 s, row lpflow_isobufsrc_4 169 s, row lpflow_clkinvkapwr_8 109 s |
| tt_125C_0v75 | 5 | 58 | 21 | 470 | 29 | 582 | 83 % | 6 | 116 |  |
| tt_n40C_0v90 | 6 | 50 | 30 | 577 | 29 | 691 | 99 % | 6 | 140 |  |
| tt_025C_0v90 | 5 | 59 | 27 | 650 | 31 | 772 | 110 % | 6 | 156 | row lpflow_isobufsrc_16 235 s, row lpflow_isobufsrc_4 171 s, row lpflow_clkinvkapwr_8 112 s |
| tt_125C_0v90 | 4 | 65 | 22 | 447 | 33 | 570 | 81 % | 6 | 115 |  |
| tt_n40C_1v80 | 3 | 54 | 21 | 536 | 30 | 644 | 92 % | 6 | 127 |  |
| tt_n40C_1v80_aged | 2 | 48 | 21 | 588 | 45 | 703 | 100 % | 6 | 137 | row lpflow_isobufsrc_16 198 s, row lpflow_isobufsrc_4 163 s, row lpflow_clkinvkapwr_8 101 s |
| tt_025C_1v80 | 3 | 56 | 21 | 535 | 31 | 646 | 92 % | 6 | 129 |  |
| tt_025C_1v80_aged | 3 | 70 | 33 | 601 | 37 | 744 | 106 % | 6 | 146 | row lpflow_isobufsrc_16 209 s, row lpflow_isobufsrc_4 161 s, row lpflow_inputiso1p_1 107 s |
| tt_125C_1v80 | 3 | 51 | 23 | 490 | 28 | 595 | 85 % | 6 | 119 |  |
| tt_125C_1v80_aged | 3 | 58 | 25 | 541 | 39 | 666 | 95 % | 6 | 133 |  |

6 of 15 corners cost more than the budget.
