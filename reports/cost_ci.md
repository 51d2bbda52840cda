# Cost of the corners

This report was written by `ucpathage cost --set ci --steps` at commit 31e6fe8bc563 from the cost files of `ucpathage characterise --set ci` at commit 31e6fe8bc563.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, the stage check, and the latch's constraint searches. Architecture section 8.4 budgets 700 s of one thread for the five combinational cells and 300 s for the latch. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck, then those of the five combinational cells and of the latch. Where either costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | setup (s) | hold (s) | pulse width (s) | five cells (s) | share of 700 s | latch (s) | share of 300 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 8 | 60 | 34 | 625 | 29 | 53 | 55 | 18 | 563 | 80 % | 320 | 107 % | 2 | 456 | row lpflow_inputisolatch_1 162 s, hold search lpflow_inputisolatch_1 55 s, setup search lpflow_inputisolatch_1 53 s |
| tt_n40C_1v80_aged | 2 | 43 | 23 | 541 | 34 | 67 | 72 | 28 | 460 | 66 % | 350 | 117 % | 2 | 415 | row lpflow_inputisolatch_1 157 s, hold search lpflow_inputisolatch_1 72 s, setup search lpflow_inputisolatch_1 67 s |
| tt_025C_1v80 | 2 | 43 | 22 | 494 | 30 | 64 | 65 | 28 | 426 | 61 % | 322 | 107 % | 2 | 384 | row lpflow_inputisolatch_1 141 s, hold search lpflow_inputisolatch_1 65 s, setup search lpflow_inputisolatch_1 64 s |

0 of 3 corners cost more than the budget of the five cells, and 3 more than the latch's.

## 3 Steps

Each step of the command ran under `ucpathage step`, which keeps its wall time and the processor seconds of all its processes, one ngspice thread each, as its thread-seconds. A step whose command is not the project's, such as `signoff run`, has its start and stop marked and its wall time alone. The table gives the steps in the order they started, each with its start from the first step's and the steps that ran beside it.

| step | command | commit | start (s) | wall (s) | thread-seconds | beside |
|---|---|---|---|---|---|---|
| tables-ci | `.venv/bin/ucpathage tables --set ci --jobs 2` | 31e6fe8bc563 | 0 | 191 | 377 |  |
| unit | `.venv/bin/pytest -q` | 31e6fe8bc563 | 192 | 321 | 199 | stress-ci, unseen-ci |
| stress-ci | `.venv/bin/ucpathage stress --set ci --harsh tests/cases/harsh_mission.toml --jobs 2` | 31e6fe8bc563 | 192 | 203 | 222 | unit |
| unseen-ci | `.venv/bin/ucpathage unseen --set ci --jobs 2` | 31e6fe8bc563 | 396 | 240 | 366 | unit |
| ci-sample | `.venv/bin/ucpathage characterise --set ci --jobs 2` | 31e6fe8bc563 | 638 | 1257 | 2408 |  |
| ageing-ci | `.venv/bin/ucpathage ageing --set ci --jobs 2` | 31e6fe8bc563 | 1896 | 122 | 233 |  |
| signoff-ci | marked | 31e6fe8bc563 | 2020 | 137 | not timed |  |
| reports-ci | `.venv/bin/ucpathage report signoff/lpflow_ci.toml --out build/reports/signoff_ci.md` | 31e6fe8bc563 | 2158 | 2 | 2 |  |
| low-supplies-ci | `.venv/bin/ucpathage low-supplies signoff/lpflow_ci.toml --out build/reports/low_supplies_ci.md` | 31e6fe8bc563 | 2161 | 1 | 1 |  |

The 9 steps ran over 2163 s from the first start to the last end, and the 8 timed steps took 3807 thread-seconds.
