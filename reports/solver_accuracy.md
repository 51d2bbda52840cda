# Solver accuracy at unseen points

This report was written by `ucpathage unseen --set main --benchmark` at commit e55b1b882e97.

## 1 Points

Each point is simulated by ngspice on the kit's netlist, its parallel transistors merged, and by the solver on the device tables, with the same transient for each input edge and the same holds, and both are read by the same measurement. ngspice steps at most a 10,000th of the window and the solver at most a 1,000th, with its own step control. The 4 figures of each point are both edges' delay and slew. Each must agree within 5 % or 2 ps, whichever is larger. The table gives each point's worst figure by its share of that bound.

| cell | arc from | supply (V) | temperature (C) | slew (ns) | load (pF) | worst figure | ngspice | solver | share of bound | result | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 0.66 | -40 | 0.015182 | 0.014716 | fall slew | 485.79 ns | 485.661 ns | 0.5 % | pass | 15.3 | 12.0 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | -40 | 0.034996 | 0.038679 | fall slew | 537.662 ns | 537.552 ns | 0.4 % | pass | 16.1 | 13.0 |
| lpflow_isobufsrc_4 | A | 0.66 | -40 | 0.080668 | 0.15142 | rise delay | 38.9824 us | 38.9647 us | 0.9 % | pass | 17.0 | 14.7 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | -40 | 0.18595 | 0.00084049 | fall delay | 2.90262 ns | 2.90035 ns | 1.6 % | pass | 17.5 | 11.0 |
| lpflow_isobufsrc_16 | A | 0.66 | -40 | 0.42862 | 0.0029139 | rise delay | 1.69512 us | 1.6937 us | 1.7 % | pass | 18.5 | 12.3 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | -40 | 0.98799 | 0.0094368 | rise slew | 1.92944 us | 1.92871 us | 0.8 % | pass | 16.7 | 9.7 |
| lpflow_clkbufkapwr_2 | A | 0.66 | -40 | 0.015182 | 0.020131 | fall slew | 529.252 ns | 529.134 ns | 0.4 % | pass | 7.1 | 11.6 |
| lpflow_clkinvkapwr_8 | A | 0.66 | -40 | 0.034996 | 0.19499 | fall slew | 180.729 ns | 180.746 ns | 0.2 % | pass | 6.0 | 10.6 |
| lpflow_inputiso1p_1 | A | 0.66 | 25 | 0.080668 | 0.10166 | fall slew | 101.031 ns | 101.024 ns | 0.1 % | pass | 7.4 | 11.1 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 25 | 0.18595 | 0.0008106 | rise slew | 17.6915 ns | 17.6861 ns | 0.6 % | pass | 8.5 | 8.0 |
| lpflow_isobufsrc_4 | A | 0.66 | 25 | 0.42862 | 0.002375 | rise delay | 46.8978 ns | 46.9072 ns | 0.4 % | pass | 8.4 | 7.6 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 25 | 0.98799 | 0.006711 | fall delay | 2.55696 ns | 2.55652 ns | 0.3 % | pass | 7.9 | 8.4 |
| lpflow_isobufsrc_16 | A | 0.66 | 25 | 0.015182 | 0.030561 | fall slew | 22.0086 ns | 22.0027 ns | 0.5 % | pass | 8.5 | 8.3 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 25 | 0.034996 | 0.098971 | rise delay | 154.829 ns | 154.916 ns | 1.1 % | pass | 7.4 | 8.1 |
| lpflow_clkbufkapwr_2 | A | 0.66 | 25 | 0.080668 | 0.16633 | rise delay | 695.834 ns | 695.759 ns | 0.2 % | pass | 7.0 | 8.9 |
| lpflow_clkinvkapwr_8 | A | 0.66 | 25 | 0.18595 | 0.0009702 | rise slew | 6.18617 ns | 6.1813 ns | 1.6 % | pass | 7.1 | 4.3 |
| lpflow_inputiso1p_1 | A | 0.66 | 125 | 0.42862 | 0.0021304 | rise delay | 2.70482 ns | 2.70453 ns | 0.2 % | pass | 7.8 | 6.1 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 125 | 0.98799 | 0.0055993 | fall delay | 9.87582 ns | 9.87537 ns | 0.1 % | pass | 8.7 | 5.3 |
| lpflow_isobufsrc_4 | A | 0.66 | 125 | 0.015182 | 0.018963 | fall slew | 2.19281 ns | 2.19268 ns | 0.1 % | pass | 7.4 | 6.5 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 125 | 0.034996 | 0.053585 | fall delay | 3.11912 ns | 3.11851 ns | 0.4 % | pass | 8.1 | 7.7 |
| lpflow_isobufsrc_16 | A | 0.66 | 125 | 0.080668 | 0.32052 | fall delay | 9.11442 ns | 9.11276 ns | 0.4 % | pass | 8.8 | 7.3 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 125 | 0.18595 | 0.00089979 | fall delay | 421.893 ps | 421.778 ps | 0.5 % | pass | 9.6 | 5.5 |
| lpflow_clkbufkapwr_2 | A | 0.66 | 125 | 0.42862 | 0.0024366 | rise delay | 2.97105 ns | 2.97084 ns | 0.1 % | pass | 6.9 | 5.9 |
| lpflow_clkinvkapwr_8 | A | 0.66 | 125 | 0.98799 | 0.013754 | rise delay | 1.22823 ns | 1.22809 ns | 0.2 % | pass | 7.1 | 3.8 |
| lpflow_inputiso1p_1 | A | 0.83 | -40 | 0.015182 | 0.014716 | fall slew | 19.1869 ns | 19.1896 ns | 0.3 % | pass | 7.3 | 8.5 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | -40 | 0.034996 | 0.038679 | fall slew | 21.345 ns | 21.3396 ns | 0.5 % | pass | 8.3 | 11.3 |
| lpflow_isobufsrc_4 | A | 0.83 | -40 | 0.080668 | 0.15142 | fall delay | 144.424 ns | 144.389 ns | 0.5 % | pass | 7.1 | 12.1 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | -40 | 0.18595 | 0.00084049 | rise delay | 56.5006 ns | 56.4731 ns | 1.0 % | pass | 9.2 | 9.6 |
| lpflow_isobufsrc_16 | A | 0.83 | -40 | 0.42862 | 0.0029139 | rise delay | 55.9499 ns | 55.9013 ns | 1.7 % | pass | 8.9 | 10.0 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | -40 | 0.98799 | 0.0094368 | rise delay | 60.4466 ns | 60.413 ns | 1.1 % | pass | 7.7 | 7.7 |
| lpflow_clkbufkapwr_2 | A | 0.83 | -40 | 0.015182 | 0.020131 | fall delay | 67.8008 ns | 67.7788 ns | 0.6 % | pass | 7.0 | 7.8 |
| lpflow_clkinvkapwr_8 | A | 0.83 | -40 | 0.034996 | 0.19499 | fall delay | 3.52515 ns | 3.52481 ns | 0.2 % | pass | 5.8 | 7.4 |
| lpflow_inputiso1p_1 | A | 0.83 | 25 | 0.080668 | 0.10166 | fall delay | 16.3649 ns | 16.3669 ns | 0.2 % | pass | 6.4 | 7.6 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 25 | 0.18595 | 0.0008106 | rise slew | 1.31548 ns | 1.3152 ns | 0.4 % | pass | 8.1 | 5.2 |
| lpflow_isobufsrc_4 | A | 0.83 | 25 | 0.42862 | 0.002375 | rise delay | 4.05398 ns | 4.05208 ns | 0.9 % | pass | 6.4 | 5.7 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 25 | 0.98799 | 0.006711 | rise slew | 5.33232 ns | 5.33397 ns | 0.6 % | pass | 8.0 | 5.0 |
| lpflow_isobufsrc_16 | A | 0.83 | 25 | 0.015182 | 0.030561 | rise slew | 5.80792 ns | 5.8097 ns | 0.6 % | pass | 9.0 | 5.6 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 25 | 0.034996 | 0.098971 | rise slew | 14.6673 ns | 14.6735 ns | 0.8 % | pass | 7.7 | 5.2 |
| lpflow_clkbufkapwr_2 | A | 0.83 | 25 | 0.080668 | 0.16633 | fall delay | 10.8683 ns | 10.8669 ns | 0.3 % | pass | 6.0 | 6.9 |
| lpflow_clkinvkapwr_8 | A | 0.83 | 25 | 0.18595 | 0.0009702 | fall slew | 80.346 ps | 80.2881 ps | 1.4 % | pass | 7.3 | 2.2 |
| lpflow_inputiso1p_1 | A | 0.83 | 125 | 0.42862 | 0.0021304 | rise delay | 742.417 ps | 742.25 ps | 0.4 % | pass | 7.3 | 4.0 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 125 | 0.98799 | 0.0055993 | fall delay | 2.78315 ns | 2.78273 ns | 0.3 % | pass | 8.0 | 3.9 |
| lpflow_isobufsrc_4 | A | 0.83 | 125 | 0.015182 | 0.018963 | fall delay | 1.30564 ns | 1.30536 ns | 0.4 % | pass | 7.7 | 3.7 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 125 | 0.034996 | 0.053585 | fall delay | 530.397 ps | 530.209 ps | 0.7 % | pass | 7.6 | 4.2 |
| lpflow_isobufsrc_16 | A | 0.83 | 125 | 0.080668 | 0.32052 | rise delay | 4.25287 ns | 4.25203 ns | 0.4 % | pass | 7.3 | 4.9 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 125 | 0.18595 | 0.00089979 | fall slew | 39.6373 ps | 39.6673 ps | 1.5 % | pass | 8.1 | 2.6 |
| lpflow_clkbufkapwr_2 | A | 0.83 | 125 | 0.42862 | 0.0024366 | rise slew | 194.325 ps | 194.401 ps | 0.8 % | pass | 6.4 | 2.5 |
| lpflow_clkinvkapwr_8 | A | 0.83 | 125 | 0.98799 | 0.013754 | rise slew | 242.58 ps | 242.647 ps | 0.6 % | pass | 6.6 | 2.1 |
| lpflow_inputiso1p_1 | A | 1.80 | -40 | 0.015182 | 0.014716 | rise delay | 160.136 ps | 159.891 ps | 3.1 % | pass | 7.2 | 2.4 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | -40 | 0.034996 | 0.038679 | fall delay | 314.57 ps | 314.274 ps | 1.9 % | pass | 8.5 | 2.9 |
| lpflow_isobufsrc_4 | A | 1.80 | -40 | 0.080668 | 0.15142 | fall delay | 272.428 ps | 272.245 ps | 1.3 % | pass | 7.2 | 3.4 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | -40 | 0.18595 | 0.00084049 | rise slew | 38.0525 ps | 38.1963 ps | 7.2 % | pass | 8.5 | 2.8 |
| lpflow_isobufsrc_16 | A | 1.80 | -40 | 0.42862 | 0.0029139 | rise slew | 30.4568 ps | 30.6378 ps | 9.0 % | pass | 7.7 | 2.6 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | -40 | 0.98799 | 0.0094368 | fall delay | 933.551 fs | 864.687 fs | 3.4 % | pass | 6.5 | 3.0 |
| lpflow_clkbufkapwr_2 | A | 1.80 | -40 | 0.015182 | 0.020131 | fall delay | 117.157 ps | 116.94 ps | 3.7 % | pass | 6.4 | 1.9 |
| lpflow_clkinvkapwr_8 | A | 1.80 | -40 | 0.034996 | 0.19499 | rise delay | 158.149 ps | 157.943 ps | 2.6 % | pass | 7.3 | 1.7 |
| lpflow_inputiso1p_1 | A | 1.80 | 25 | 0.080668 | 0.10166 | rise delay | 812.708 ps | 812.393 ps | 0.8 % | pass | 6.1 | 4.1 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 25 | 0.18595 | 0.0008106 | rise slew | 18.7812 ps | 18.996 ps | 10.7 % | pass | 7.9 | 2.4 |
| lpflow_isobufsrc_4 | A | 1.80 | 25 | 0.42862 | 0.002375 | rise slew | 42.3148 ps | 42.5083 ps | 9.1 % | pass | 7.4 | 2.2 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 25 | 0.98799 | 0.006711 | fall delay | 63.5199 ps | 63.4298 ps | 2.8 % | pass | 6.7 | 2.0 |
| lpflow_isobufsrc_16 | A | 1.80 | 25 | 0.015182 | 0.030561 | rise delay | 113.955 ps | 113.687 ps | 4.7 % | pass | 9.1 | 2.9 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 25 | 0.034996 | 0.098971 | fall delay | 40.0425 ps | 39.9559 ps | 4.3 % | pass | 7.3 | 1.9 |
| lpflow_clkbufkapwr_2 | A | 1.80 | 25 | 0.080668 | 0.16633 | rise delay | 686.922 ps | 686.679 ps | 0.7 % | pass | 7.0 | 3.1 |
| lpflow_clkinvkapwr_8 | A | 1.80 | 25 | 0.18595 | 0.0009702 | rise delay | 47.314 ps | 47.1691 ps | 6.1 % | pass | 6.2 | 1.8 |
| lpflow_inputiso1p_1 | A | 1.80 | 125 | 0.42862 | 0.0021304 | rise slew | 36.9505 ps | 37.1046 ps | 7.7 % | pass | 7.8 | 2.6 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 125 | 0.98799 | 0.0055993 | rise slew | 72.3355 ps | 72.4655 ps | 3.6 % | pass | 9.5 | 2.5 |
| lpflow_isobufsrc_4 | A | 1.80 | 125 | 0.015182 | 0.018963 | fall delay | 124.79 ps | 124.574 ps | 3.5 % | pass | 7.5 | 2.9 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 125 | 0.034996 | 0.053585 | rise delay | 231.589 ps | 231.317 ps | 2.3 % | pass | 9.7 | 2.5 |
| lpflow_isobufsrc_16 | A | 1.80 | 125 | 0.080668 | 0.32052 | fall delay | 220.474 ps | 220.312 ps | 1.5 % | pass | 8.9 | 3.7 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 125 | 0.18595 | 0.00089979 | rise slew | 42.498 ps | 42.6457 ps | 7.0 % | pass | 7.6 | 2.8 |
| lpflow_clkbufkapwr_2 | A | 1.80 | 125 | 0.42862 | 0.0024366 | rise slew | 33.024 ps | 33.1774 ps | 7.7 % | pass | 7.4 | 2.3 |
| lpflow_clkinvkapwr_8 | A | 1.80 | 125 | 0.98799 | 0.013754 | rise delay | 99.7499 ps | 99.6202 ps | 2.6 % | pass | 7.7 | 1.8 |

## 2 Result

The worst of the 288 judged figures is the rise slew of lpflow_inputiso1p_1 SLEEP at 1.80 V, 25 C, 0.18595 ns, 0.0008106 pF, at 10.7 % of its bound. No judged figure misses the bound.

## 3 Benchmark

One run simulated 100 samples of lpflow_clkinvkapwr_8 A at tt_025C_1v80, each with its own threshold shift on every transistor (normal, sigma 20 mV, seed 20261219), as one solver batch and as 100 ngspice decks with series gate sources, one after another on one thread. Each input edge is a transient of its own. The decks step at most a 1,000th of each window and the batch at most a 200th with its own step control. The solver batch took 12.7 s and the decks 104.6 s, so the solver is 8.22 times as fast per sample. Its worst error against the decks over the samples is 20.2 % of the bound.
