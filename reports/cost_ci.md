# Cost of the corners

This report was written by `ucpathage cost --set ci --steps` at commit 99888aa8b0dc from the cost files of `ucpathage characterise --set ci` at commit b6035208372c.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, and the stage check of the five combinational cells. Architecture section 8.4 budgets 700 s of one thread for them. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck. Where a corner costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | thread-seconds | share of 700 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 6 | 40 | 24 | 429 | 19 | 519 | 74 % | 2 | 266 |  |
| tt_n40C_1v80_aged | 2 | 35 | 16 | 464 | 24 | 541 | 77 % | 2 | 276 |  |
| tt_025C_1v80 | 3 | 50 | 18 | 411 | 25 | 506 | 72 % | 2 | 259 |  |

0 of 3 corners cost more than the budget.

## 3 Steps

Each step of the command ran under `ucpathage step`, which keeps its wall time and the processor seconds of all its processes, one ngspice thread each, as its thread-seconds. A step whose command is not the project's, such as `signoff run`, has its start and stop marked and its wall time alone. The table gives the steps in the order they started, each with its start from the first step's and the steps that ran beside it.

| step | command | commit | start (s) | wall (s) | thread-seconds | beside |
|---|---|---|---|---|---|---|
| tables-ci | `.venv/bin/ucpathage tables --set ci --jobs 2` | b6035208372c | 0 | 529 | 1036 |  |
| stress-ci | `.venv/bin/ucpathage stress --set ci --harsh tests/cases/harsh_mission.toml --jobs 2` | b6035208372c | 531 | 136 | 178 | unit |
| unit | `.venv/bin/pytest -q` | b6035208372c | 531 | 196 | 137 | stress-ci, unseen-ci |
| unseen-ci | `.venv/bin/ucpathage unseen --set ci --jobs 2` | b6035208372c | 668 | 212 | 378 | unit |
| ci-sample | `.venv/bin/ucpathage characterise --set ci --jobs 2` | b6035208372c | 882 | 803 | 1567 |  |
| ageing-ci | `.venv/bin/ucpathage ageing --set ci --jobs 2` | b6035208372c | 1686 | 144 | 276 |  |
| signoff-ci | marked | b6035208372c | 1832 | 145 | not timed |  |
| reports-ci | `.venv/bin/ucpathage report signoff/lpflow_ci.toml --out build/reports/signoff_ci.md` | b6035208372c | 1978 | 2 | 2 |  |
| low-supplies-ci | `.venv/bin/ucpathage low-supplies signoff/lpflow_ci.toml --out build/reports/low_supplies_ci.md` | b6035208372c | 1982 | 1 | 2 |  |

The 9 steps ran over 1983 s from the first start to the last end, and the 8 timed steps took 3575 thread-seconds.
