# Cost of the corners

This report was written by `ucpathage cost --set main` at commit e55b1b882e97 from the cost files of `ucpathage characterise --set main` at commit e55b1b882e97.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, and the stage check of the five combinational cells. Architecture section 8.4 budgets 700 s of one thread for them. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck. Where a corner costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | thread-seconds | share of 700 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 8 | 56 | 28 | 611 | 29 | 731 | 104 % | 6 | 146 | row lpflow_isobufsrc_16 204 s, row lpflow_isobufsrc_4 146 s, row lpflow_clkinvkapwr_8 129 s |
| tt_025C_0v60 | 7 | 68 | 28 | 538 | 30 | 672 | 96 % | 6 | 142 |  |
| tt_125C_0v60 | 5 | 57 | 20 | 460 | 31 | 574 | 82 % | 6 | 120 |  |
| tt_n40C_0v75 | 8 | 52 | 29 | 631 | 28 | 747 | 107 % | 6 | 151 | row lpflow_isobufsrc_16 243 s, row lpflow_isobufsrc_4 146 s, row lpflow_clkinvkapwr_8 110 s |
| tt_025C_0v75 | 5 | 65 | 24 | 540 | 29 | 663 | 95 % | 6 | 133 |  |
| tt_125C_0v75 | 5 | 51 | 19 | 422 | 30 | 526 | 75 % | 6 | 105 |  |
| tt_n40C_0v90 | 6 | 50 | 31 | 529 | 30 | 647 | 92 % | 6 | 129 |  |
| tt_025C_0v90 | 5 | 57 | 27 | 636 | 34 | 759 | 108 % | 6 | 153 | row lpflow_isobufsrc_16 236 s, row lpflow_isobufsrc_4 157 s, row lpflow_clkinvkapwr_8 117 s |
| tt_125C_0v90 | 4 | 70 | 26 | 458 | 30 | 589 | 84 % | 6 | 120 |  |
| tt_n40C_1v80 | 3 | 57 | 24 | 589 | 32 | 706 | 101 % | 6 | 139 | row lpflow_isobufsrc_16 194 s, row lpflow_isobufsrc_4 168 s, row lpflow_inputiso1p_1 95 s |
| tt_025C_1v80 | 4 | 55 | 23 | 631 | 37 | 750 | 107 % | 6 | 149 | row lpflow_isobufsrc_16 223 s, row lpflow_isobufsrc_4 168 s, row lpflow_inputiso1p_1 103 s |
| tt_125C_1v80 | 3 | 50 | 21 | 477 | 31 | 582 | 83 % | 6 | 116 |  |

5 of 12 corners cost more than the budget.
