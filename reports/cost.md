# Cost of the corners

This report was written by `ucpathage cost --set main --steps` at commit 7de3a9762cc6 from the cost files of `ucpathage characterise --set main` at commit 31e6fe8bc563.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, the stage check, and the latch's constraint searches. Architecture section 8.4 budgets 700 s of one thread for the five combinational cells and 300 s for the latch. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck, then those of the five combinational cells and of the latch. Where either costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | setup (s) | hold (s) | pulse width (s) | five cells (s) | share of 700 s | latch (s) | share of 300 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 6 | 45 | 35 | 522 | 24 | 54 | 53 | 18 | 461 | 66 % | 295 | 98 % | 6 | 148 |  |
| tt_n40C_0v60_aged | 8 | 69 | 45 | 775 | 36 | 83 | 81 | 24 | 684 | 98 % | 435 | 145 % | 6 | 221 | row lpflow_inputisolatch_1 211 s, setup search lpflow_inputisolatch_1 83 s, hold search lpflow_inputisolatch_1 81 s |
| tt_025C_0v60 | 5 | 52 | 26 | 490 | 33 | 70 | 76 | 24 | 450 | 64 % | 326 | 109 % | 6 | 154 | row lpflow_inputisolatch_1 129 s, hold search lpflow_inputisolatch_1 76 s, setup search lpflow_inputisolatch_1 70 s |
| tt_025C_0v60_aged | 7 | 78 | 38 | 638 | 31 | 77 | 66 | 19 | 577 | 82 % | 376 | 125 % | 6 | 190 | row lpflow_inputisolatch_1 180 s, setup search lpflow_inputisolatch_1 77 s, hold search lpflow_inputisolatch_1 66 s |
| tt_125C_0v60 | 5 | 52 | 25 | 427 | 26 | 57 | 57 | 20 | 373 | 53 % | 295 | 98 % | 6 | 132 |  |
| tt_125C_0v60_aged | 4 | 58 | 27 | 568 | 40 | 87 | 87 | 28 | 491 | 70 % | 408 | 136 % | 6 | 174 | row lpflow_inputisolatch_1 177 s, setup search lpflow_inputisolatch_1 87 s, hold search lpflow_inputisolatch_1 87 s |
| tt_n40C_0v75 | 5 | 42 | 30 | 553 | 33 | 61 | 63 | 19 | 494 | 71 % | 311 | 104 % | 6 | 156 | row lpflow_inputisolatch_1 143 s, hold search lpflow_inputisolatch_1 63 s, setup search lpflow_inputisolatch_1 61 s |
| tt_n40C_0v75_aged | 9 | 56 | 38 | 734 | 40 | 66 | 70 | 28 | 636 | 91 % | 404 | 135 % | 6 | 202 | row lpflow_inputisolatch_1 208 s, hold search lpflow_inputisolatch_1 70 s, setup search lpflow_inputisolatch_1 66 s |
| tt_025C_0v75 | 4 | 57 | 31 | 574 | 33 | 69 | 61 | 24 | 522 | 75 % | 332 | 111 % | 6 | 168 | row lpflow_inputisolatch_1 147 s, setup search lpflow_inputisolatch_1 69 s, hold search lpflow_inputisolatch_1 61 s |
| tt_025C_0v75_aged | 5 | 71 | 41 | 639 | 36 | 82 | 73 | 24 | 605 | 86 % | 366 | 122 % | 6 | 194 | row lpflow_inputisolatch_1 153 s, setup search lpflow_inputisolatch_1 82 s, hold search lpflow_inputisolatch_1 73 s |
| tt_125C_0v75 | 3 | 63 | 27 | 536 | 36 | 88 | 86 | 31 | 473 | 68 % | 397 | 132 % | 6 | 168 | row lpflow_inputisolatch_1 160 s, setup search lpflow_inputisolatch_1 88 s, hold search lpflow_inputisolatch_1 86 s |
| tt_125C_0v75_aged | 5 | 65 | 24 | 568 | 33 | 72 | 69 | 24 | 511 | 73 % | 349 | 116 % | 6 | 167 | row lpflow_inputisolatch_1 154 s, setup search lpflow_inputisolatch_1 72 s, hold search lpflow_inputisolatch_1 69 s |
| tt_n40C_0v90 | 6 | 61 | 43 | 767 | 37 | 80 | 83 | 30 | 697 | 100 % | 410 | 137 % | 6 | 216 | row lpflow_inputisolatch_1 181 s, hold search lpflow_inputisolatch_1 83 s, setup search lpflow_inputisolatch_1 80 s |
| tt_n40C_0v90_aged | 4 | 47 | 28 | 516 | 25 | 58 | 57 | 19 | 459 | 66 % | 295 | 98 % | 6 | 146 |  |
| tt_025C_0v90 | 3 | 74 | 50 | 612 | 43 | 101 | 98 | 34 | 569 | 81 % | 446 | 149 % | 6 | 200 | row lpflow_inputisolatch_1 176 s, setup search lpflow_inputisolatch_1 101 s, hold search lpflow_inputisolatch_1 98 s |
| tt_025C_0v90_aged | 3 | 51 | 27 | 520 | 43 | 63 | 66 | 21 | 470 | 67 % | 325 | 108 % | 6 | 154 | row lpflow_inputisolatch_1 143 s, hold search lpflow_inputisolatch_1 66 s, setup search lpflow_inputisolatch_1 63 s |
| tt_125C_0v90 | 4 | 74 | 32 | 637 | 46 | 94 | 92 | 34 | 583 | 83 % | 429 | 143 % | 6 | 196 | row lpflow_inputisolatch_1 174 s, setup search lpflow_inputisolatch_1 94 s, hold search lpflow_inputisolatch_1 92 s |
| tt_125C_0v90_aged | 3 | 54 | 25 | 427 | 31 | 64 | 62 | 21 | 387 | 55 % | 302 | 101 % | 6 | 133 | row lpflow_inputisolatch_1 127 s, setup search lpflow_inputisolatch_1 64 s, hold search lpflow_inputisolatch_1 62 s |
| tt_n40C_1v80 | 2 | 49 | 23 | 520 | 33 | 66 | 68 | 23 | 466 | 67 % | 318 | 106 % | 6 | 149 | row lpflow_inputisolatch_1 136 s, hold search lpflow_inputisolatch_1 68 s, setup search lpflow_inputisolatch_1 66 s |
| tt_n40C_1v80_aged | 2 | 52 | 31 | 587 | 32 | 87 | 70 | 27 | 517 | 74 % | 371 | 124 % | 6 | 171 | row lpflow_inputisolatch_1 157 s, setup search lpflow_inputisolatch_1 87 s, hold search lpflow_inputisolatch_1 70 s |
| tt_025C_1v80 | 2 | 47 | 24 | 539 | 33 | 66 | 73 | 25 | 469 | 67 % | 340 | 113 % | 6 | 158 | row lpflow_inputisolatch_1 151 s, hold search lpflow_inputisolatch_1 73 s, setup search lpflow_inputisolatch_1 66 s |
| tt_025C_1v80_aged | 2 | 52 | 27 | 652 | 33 | 85 | 76 | 27 | 562 | 80 % | 391 | 130 % | 6 | 184 | row lpflow_inputisolatch_1 176 s, setup search lpflow_inputisolatch_1 85 s, hold search lpflow_inputisolatch_1 76 s |
| tt_125C_1v80 | 2 | 44 | 29 | 499 | 34 | 64 | 63 | 24 | 422 | 60 % | 337 | 112 % | 6 | 146 | row lpflow_inputisolatch_1 157 s, setup search lpflow_inputisolatch_1 64 s, hold search lpflow_inputisolatch_1 63 s |
| tt_125C_1v80_aged | 2 | 51 | 25 | 529 | 27 | 67 | 67 | 25 | 439 | 63 % | 354 | 118 % | 6 | 152 | row lpflow_inputisolatch_1 169 s, setup search lpflow_inputisolatch_1 67 s, hold search lpflow_inputisolatch_1 67 s |

0 of 24 corners cost more than the budget of the five cells, and 21 more than the latch's.

## 3 Steps

Each step of the command ran under `ucpathage step`, which keeps its wall time and the processor seconds of all its processes, one ngspice thread each, as its thread-seconds. A step whose command is not the project's, such as `signoff run`, has its start and stop marked and its wall time alone. The table gives the steps in the order they started, each with its start from the first step's and the steps that ran beside it.

| step | command | commit | start (s) | wall (s) | thread-seconds | beside |
|---|---|---|---|---|---|---|
| tables-main | `.venv/bin/ucpathage tables --set main --jobs 6` | 31e6fe8bc563 | 0 | 117 | 582 |  |
| stress-main | `.venv/bin/ucpathage stress --set main --harsh tests/cases/harsh_mission.toml --jobs 6` | 31e6fe8bc563 | 125 | 300 | 1448 |  |
| unseen-main | `.venv/bin/ucpathage unseen --set main --benchmark --jobs 6` | 31e6fe8bc563 | 426 | 282 | 1131 |  |
| characterise-main | `.venv/bin/ucpathage characterise --set main --jobs 6` | 31e6fe8bc563 | 710 | 4085 | 20627 |  |
| ageing-main | `.venv/bin/ucpathage ageing --set main --jobs 8` | 7de3a9762cc6 | 5322 | 337 | 1417 |  |
| signoff-main | marked | 7de3a9762cc6 | 5661 | 155 | not timed |  |

The 6 steps ran over 5816 s from the first start to the last end, and the 5 timed steps took 25205 thread-seconds.
