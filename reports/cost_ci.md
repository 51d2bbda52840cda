# Cost of the corners

This report was written by `ucpathage cost --set ci --steps` at commit 28530f707a0a from the cost files of `ucpathage characterise --set ci` at commit 28530f707a0a.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, and the stage check of the five combinational cells. Architecture section 8.4 budgets 700 s of one thread for them. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck. Where a corner costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | thread-seconds | share of 700 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 7 | 50 | 28 | 592 | 23 | 700 | 100 % | 2 | 362 |  |
| tt_n40C_1v80_aged | 3 | 62 | 26 | 547 | 29 | 667 | 95 % | 2 | 340 |  |
| tt_025C_1v80 | 3 | 49 | 21 | 566 | 35 | 674 | 96 % | 2 | 342 |  |

0 of 3 corners cost more than the budget.

## 3 Steps

Each step of the command ran under `ucpathage step`, which keeps its wall time and the processor seconds of all its processes, one ngspice thread each, as its thread-seconds. A step whose command is not the project's, such as `signoff run`, has its start and stop marked and its wall time alone. The table gives the steps in the order they started, each with its start from the first step's and the steps that ran beside it.

| step | command | commit | start (s) | wall (s) | thread-seconds | beside |
|---|---|---|---|---|---|---|
| tables-ci | `.venv/bin/ucpathage tables --set ci --jobs 2` | 28530f707a0a | 0 | 271 | 536 |  |
| unit | `.venv/bin/pytest -q` | 28530f707a0a | 273 | 283 | 185 | stress-ci, unseen-ci |
| stress-ci | `.venv/bin/ucpathage stress --set ci --harsh tests/cases/harsh_mission.toml --jobs 2` | 28530f707a0a | 273 | 187 | 249 | unit |
| unseen-ci | `.venv/bin/ucpathage unseen --set ci --jobs 2` | 28530f707a0a | 462 | 215 | 362 | unit |
| ci-sample | `.venv/bin/ucpathage characterise --set ci --jobs 2` | 28530f707a0a | 679 | 1047 | 2018 |  |
| ageing-ci | `.venv/bin/ucpathage ageing --set ci --jobs 2` | 28530f707a0a | 1728 | 154 | 298 |  |
| signoff-ci | marked | 28530f707a0a | 1884 | 136 | not timed |  |
| reports-ci | `.venv/bin/ucpathage report signoff/lpflow_ci.toml --out build/reports/signoff_ci.md` | 28530f707a0a | 2021 | 2 | 2 |  |
| low-supplies-ci | `.venv/bin/ucpathage low-supplies signoff/lpflow_ci.toml --out build/reports/low_supplies_ci.md` | 28530f707a0a | 2025 | 2 | 2 |  |

The 9 steps ran over 2026 s from the first start to the last end, and the 8 timed steps took 3650 thread-seconds.
