# Cost of the corners

This report was written by `ucpathage cost --set ci --steps` at commit 14ad53db6c00 from the cost files of `ucpathage characterise --set ci` at commit 14ad53db6c00.

## 1 Budget

The thread-seconds of a corner are the seconds that its workers spent in ngspice decks, each worker running one ngspice thread. They cover the fanout-of-four chain, the chains that record each input pin's driver edge, the probes, the row decks with their edge midpoints and cell centres, the stage check, and the latch's constraint searches. Architecture section 8.4 budgets 700 s of one thread for the five combinational cells and 300 s for the latch. Seconds on a loaded machine run longer, so the workers and the wall time of each run are given beside them.

## 2 Corners

The table below gives each corner's thread-seconds by kind of deck, then those of the five combinational cells and of the latch. Where either costs more than its budget, the last column names its 3 largest kinds of deck by cell.

| corner | chain (s) | driver edges (s) | probes (s) | rows (s) | stage check (s) | setup (s) | hold (s) | pulse width (s) | five cells (s) | share of 700 s | latch (s) | share of 300 s | workers | wall (s) | largest decks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 5 | 33 | 20 | 339 | 19 | 41 | 39 | 14 | 301 | 43 % | 208 | 69 % | 2 | 262 |  |
| tt_n40C_1v80_aged | 1 | 30 | 15 | 341 | 21 | 43 | 45 | 18 | 297 | 42 % | 217 | 72 % | 2 | 263 |  |
| tt_025C_1v80 | 1 | 31 | 16 | 345 | 19 | 45 | 41 | 16 | 291 | 42 % | 222 | 74 % | 2 | 263 |  |

0 of 3 corners cost more than the budget of the five cells, and 0 more than the latch's.

## 3 Steps

Each step of the command ran under `ucpathage step`, which keeps its wall time and the processor seconds of all its processes, one ngspice thread each, as its thread-seconds. A step whose command is not the project's, such as `signoff run`, has its start and stop marked and its wall time alone. The table gives the steps in the order they started, each with its start from the first step's and the steps that ran beside it.

| step | command | commit | start (s) | wall (s) | thread-seconds | beside |
|---|---|---|---|---|---|---|
| tables-ci | `.venv/bin/ucpathage tables --set ci --jobs 2` | 14ad53db6c00 | 0 | 146 | 288 |  |
| stress-ci | `.venv/bin/ucpathage stress --set ci --harsh tests/cases/harsh_mission.toml --jobs 2` | 14ad53db6c00 | 147 | 122 | 155 | unit |
| unit | `.venv/bin/pytest -q` | 14ad53db6c00 | 147 | 207 | 149 | stress-ci, unseen-ci |
| unseen-ci | `.venv/bin/ucpathage unseen --set ci --jobs 2` | 14ad53db6c00 | 270 | 172 | 261 | unit |
| ci-sample | `.venv/bin/ucpathage characterise --set ci --jobs 2` | 14ad53db6c00 | 443 | 790 | 1531 |  |
| ageing-ci | `.venv/bin/ucpathage ageing --set ci --jobs 2` | 14ad53db6c00 | 1235 | 104 | 199 |  |
| signoff-ci | marked | 14ad53db6c00 | 1340 | 98 | not timed |  |
| reports-ci | `.venv/bin/ucpathage report signoff/lpflow_ci.toml --out build/reports/signoff_ci.md` | 14ad53db6c00 | 1439 | 1 | 1 |  |
| low-supplies-ci | `.venv/bin/ucpathage low-supplies signoff/lpflow_ci.toml --out build/reports/low_supplies_ci.md` | 14ad53db6c00 | 1441 | 1 | 1 |  |

The 9 steps ran over 1441 s from the first start to the last end, and the 8 timed steps took 2586 thread-seconds.
