# Cost of the corners

This report was written by `ucpathage cost --set main` at commit 5e9782a495e9 from the cost files of `ucpathage characterise --set main` at commit 5e9782a495e9.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the probes, the row decks with their edge midpoints and cell centres, and the stage check of the five combinational cells. Architecture section 8.4 budgets 700 s of one thread for them. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck. Where a corner costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | probes (s) | rows (s) | stage check (s) | thread-seconds | share of 700 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 8 | 26 | 540 | 25 | 599 | 86 % | 6 | 120 |  |
| tt_025C_0v60 | 6 | 20 | 589 | 27 | 642 | 92 % | 6 | 127 |  |
| tt_125C_0v60 | 5 | 19 | 687 | 29 | 740 | 106 % | 6 | 142 | row lpflow_isobufsrc_16 190 s, row lpflow_isobufsrc_4 179 s, row lpflow_clkinvkapwr_8 136 s |
| tt_n40C_0v75 | 8 | 28 | 493 | 29 | 558 | 80 % | 6 | 117 |  |
| tt_025C_0v75 | 5 | 24 | 558 | 29 | 616 | 88 % | 6 | 120 |  |
| tt_125C_0v75 | 5 | 19 | 589 | 29 | 642 | 92 % | 6 | 124 |  |
| tt_n40C_0v90 | 5 | 29 | 516 | 29 | 580 | 83 % | 6 | 118 |  |
| tt_025C_0v90 | 4 | 26 | 557 | 31 | 618 | 88 % | 6 | 121 |  |
| tt_125C_0v90 | 3 | 19 | 449 | 30 | 501 | 72 % | 6 | 99 |  |
| tt_n40C_1v80 | 2 | 22 | 505 | 26 | 555 | 79 % | 6 | 106 |  |
| tt_025C_1v80 | 3 | 23 | 607 | 30 | 664 | 95 % | 6 | 132 |  |
| tt_125C_1v80 | 3 | 19 | 507 | 31 | 558 | 80 % | 6 | 108 |  |

1 of 12 corners cost more than the budget.
