# Solver accuracy at unseen points

This report was written by `ucpathage unseen --set main --benchmark` at commit 126ad945ff95.

## 1 Points

Each point is simulated by ngspice on the kit's netlist, its parallel transistors merged, and by the solver on the device tables, with the same transient for each input edge and the same holds, and both are read by the same measurement. ngspice steps at most a 10,000th of the window and the solver at most a 1,000th, with its own step control. The 4 figures of each point are both edges' delay and slew. Each must agree within 5 % or 2 ps, whichever is larger. The table gives each point's worst figure by its share of that bound.

| cell | arc from | supply (V) | temperature (C) | slew (ns) | load (pF) | worst figure | ngspice | solver | share of bound | result | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 0.66 | -40 | 0.015182 | 0.014716 | fall slew | 485.79 ns | 485.661 ns | 0.5 % | pass | 15.4 | 10.8 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | -40 | 0.034996 | 0.038679 | fall slew | 537.662 ns | 537.552 ns | 0.4 % | pass | 17.1 | 12.0 |
| lpflow_isobufsrc_4 | A | 0.66 | -40 | 0.080668 | 0.15142 | rise delay | 38.9826 us | 38.9642 us | 0.9 % | pass | 13.7 | 13.6 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | -40 | 0.18595 | 0.00084049 | fall delay | 2.90262 ns | 2.8987 ns | 2.7 % | pass | 15.2 | 9.0 |
| lpflow_isobufsrc_16 | A | 0.66 | -40 | 0.42862 | 0.0029139 | rise delay | 1.69505 us | 1.6937 us | 1.6 % | pass | 18.2 | 10.5 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | -40 | 0.98799 | 0.0094368 | rise slew | 1.92944 us | 1.92871 us | 0.8 % | pass | 14.8 | 9.3 |
| lpflow_clkbufkapwr_2 | A | 0.66 | -40 | 0.015182 | 0.020131 | fall slew | 529.256 ns | 529.134 ns | 0.5 % | pass | 14.8 | 10.4 |
| lpflow_clkinvkapwr_8 | A | 0.66 | -40 | 0.034996 | 0.19499 | fall slew | 180.729 ns | 180.746 ns | 0.2 % | pass | 15.0 | 9.3 |
| lpflow_inputiso1p_1 | A | 0.66 | 25 | 0.080668 | 0.10166 | fall slew | 101.031 ns | 101.024 ns | 0.1 % | pass | 5.0 | 8.3 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 25 | 0.18595 | 0.0008106 | rise delay | 20.3969 ns | 20.3835 ns | 1.3 % | pass | 5.4 | 5.6 |
| lpflow_isobufsrc_4 | A | 0.66 | 25 | 0.42862 | 0.002375 | fall delay | 100.93 ns | 100.896 ns | 0.7 % | pass | 6.5 | 6.2 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 25 | 0.98799 | 0.006711 | rise delay | 70.7113 ns | 70.685 ns | 0.7 % | pass | 7.9 | 6.5 |
| lpflow_isobufsrc_16 | A | 0.66 | 25 | 0.015182 | 0.030561 | fall slew | 22.0086 ns | 22.0028 ns | 0.5 % | pass | 5.4 | 6.1 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 25 | 0.034996 | 0.098971 | fall delay | 4.43454 ns | 4.43012 ns | 2.0 % | pass | 4.5 | 6.3 |
| lpflow_clkbufkapwr_2 | A | 0.66 | 25 | 0.080668 | 0.16633 | fall delay | 146.135 ns | 146.113 ns | 0.3 % | pass | 5.9 | 8.0 |
| lpflow_clkinvkapwr_8 | A | 0.66 | 25 | 0.18595 | 0.0009702 | rise delay | 6.35481 ns | 6.3492 ns | 1.8 % | pass | 5.5 | 4.2 |
| lpflow_inputiso1p_1 | A | 0.66 | 125 | 0.42862 | 0.0021304 | rise delay | 2.70482 ns | 2.70449 ns | 0.2 % | pass | 6.8 | 3.1 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 125 | 0.98799 | 0.0055993 | fall delay | 9.87586 ns | 9.87521 ns | 0.1 % | pass | 5.1 | 3.7 |
| lpflow_isobufsrc_4 | A | 0.66 | 125 | 0.015182 | 0.018963 | fall delay | 5.83454 ns | 5.83354 ns | 0.3 % | pass | 6.5 | 3.2 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 125 | 0.034996 | 0.053585 | fall delay | 3.11912 ns | 3.11682 ns | 1.5 % | pass | 6.4 | 4.2 |
| lpflow_isobufsrc_16 | A | 0.66 | 125 | 0.080668 | 0.32052 | fall delay | 9.1144 ns | 9.10772 ns | 1.5 % | pass | 7.4 | 6.1 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 125 | 0.18595 | 0.00089979 | fall delay | 421.89 ps | 421.762 ps | 0.6 % | pass | 5.7 | 2.4 |
| lpflow_clkbufkapwr_2 | A | 0.66 | 125 | 0.42862 | 0.0024366 | rise slew | 928.654 ps | 928.574 ps | 0.2 % | pass | 7.2 | 4.6 |
| lpflow_clkinvkapwr_8 | A | 0.66 | 125 | 0.98799 | 0.013754 | rise delay | 1.22823 ns | 1.2281 ns | 0.2 % | pass | 5.2 | 2.4 |
| lpflow_inputiso1p_1 | A | 0.83 | -40 | 0.015182 | 0.014716 | fall slew | 19.187 ns | 19.1897 ns | 0.3 % | pass | 7.9 | 8.2 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | -40 | 0.034996 | 0.038679 | fall slew | 21.3451 ns | 21.3393 ns | 0.5 % | pass | 9.2 | 8.3 |
| lpflow_isobufsrc_4 | A | 0.83 | -40 | 0.080668 | 0.15142 | fall delay | 144.41 ns | 144.364 ns | 0.6 % | pass | 8.4 | 10.1 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | -40 | 0.18595 | 0.00084049 | rise delay | 56.4838 ns | 56.4454 ns | 1.4 % | pass | 10.1 | 6.1 |
| lpflow_isobufsrc_16 | A | 0.83 | -40 | 0.42862 | 0.0029139 | rise delay | 55.9498 ns | 55.9015 ns | 1.7 % | pass | 9.3 | 7.5 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | -40 | 0.98799 | 0.0094368 | rise delay | 60.4462 ns | 60.3788 ns | 2.2 % | pass | 7.0 | 7.6 |
| lpflow_clkbufkapwr_2 | A | 0.83 | -40 | 0.015182 | 0.020131 | fall delay | 67.7968 ns | 67.7759 ns | 0.6 % | pass | 6.5 | 10.0 |
| lpflow_clkinvkapwr_8 | A | 0.83 | -40 | 0.034996 | 0.19499 | fall delay | 3.52515 ns | 3.52078 ns | 2.5 % | pass | 6.2 | 8.2 |
| lpflow_inputiso1p_1 | A | 0.83 | 25 | 0.080668 | 0.10166 | rise delay | 64.0654 ns | 64.0774 ns | 0.4 % | pass | 5.6 | 8.4 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 25 | 0.18595 | 0.0008106 | rise delay | 1.70095 ns | 1.70057 ns | 0.5 % | pass | 6.6 | 6.0 |
| lpflow_isobufsrc_4 | A | 0.83 | 25 | 0.42862 | 0.002375 | fall delay | 8.00066 ns | 7.99885 ns | 0.5 % | pass | 6.5 | 5.5 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 25 | 0.98799 | 0.006711 | rise slew | 5.33233 ns | 5.33396 ns | 0.6 % | pass | 6.4 | 5.3 |
| lpflow_isobufsrc_16 | A | 0.83 | 25 | 0.015182 | 0.030561 | rise slew | 5.80792 ns | 5.80971 ns | 0.6 % | pass | 6.5 | 4.7 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 25 | 0.034996 | 0.098971 | rise slew | 14.6673 ns | 14.6735 ns | 0.8 % | pass | 6.7 | 5.5 |
| lpflow_clkbufkapwr_2 | A | 0.83 | 25 | 0.080668 | 0.16633 | fall delay | 10.8682 ns | 10.8614 ns | 1.3 % | pass | 5.6 | 6.8 |
| lpflow_clkinvkapwr_8 | A | 0.83 | 25 | 0.18595 | 0.0009702 | fall slew | 80.3461 ps | 80.2919 ps | 1.3 % | pass | 6.1 | 2.2 |
| lpflow_inputiso1p_1 | A | 0.83 | 125 | 0.42862 | 0.0021304 | rise delay | 742.408 ps | 742.252 ps | 0.4 % | pass | 7.0 | 3.5 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 125 | 0.98799 | 0.0055993 | rise delay | 1.37409 ns | 1.37391 ns | 0.3 % | pass | 5.1 | 3.6 |
| lpflow_isobufsrc_4 | A | 0.83 | 125 | 0.015182 | 0.018963 | rise delay | 1.48781 ns | 1.48665 ns | 1.6 % | pass | 4.8 | 3.7 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 125 | 0.034996 | 0.053585 | fall delay | 530.397 ps | 530.159 ps | 0.9 % | pass | 7.8 | 4.1 |
| lpflow_isobufsrc_16 | A | 0.83 | 125 | 0.080668 | 0.32052 | rise delay | 4.25287 ns | 4.25163 ns | 0.6 % | pass | 8.1 | 4.5 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 125 | 0.18595 | 0.00089979 | fall slew | 39.6375 ps | 39.6538 ps | 0.8 % | pass | 5.3 | 2.5 |
| lpflow_clkbufkapwr_2 | A | 0.83 | 125 | 0.42862 | 0.0024366 | rise slew | 194.325 ps | 194.396 ps | 0.7 % | pass | 6.3 | 1.8 |
| lpflow_clkinvkapwr_8 | A | 0.83 | 125 | 0.98799 | 0.013754 | rise slew | 242.58 ps | 242.667 ps | 0.7 % | pass | 6.4 | 1.6 |
| lpflow_inputiso1p_1 | A | 1.80 | -40 | 0.015182 | 0.014716 | rise delay | 160.136 ps | 159.891 ps | 3.1 % | pass | 8.2 | 2.4 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | -40 | 0.034996 | 0.038679 | fall delay | 314.569 ps | 314.275 ps | 1.9 % | pass | 9.0 | 3.4 |
| lpflow_isobufsrc_4 | A | 1.80 | -40 | 0.080668 | 0.15142 | fall delay | 272.428 ps | 272.244 ps | 1.3 % | pass | 6.6 | 3.8 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | -40 | 0.18595 | 0.00084049 | rise slew | 38.0526 ps | 38.203 ps | 7.5 % | pass | 7.5 | 2.9 |
| lpflow_isobufsrc_16 | A | 1.80 | -40 | 0.42862 | 0.0029139 | rise slew | 30.4573 ps | 30.697 ps | 12.0 % | pass | 7.2 | 2.8 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | -40 | 0.98799 | 0.0094368 | fall delay | 932.025 fs | 851.689 fs | 4.0 % | pass | 5.9 | 2.9 |
| lpflow_clkbufkapwr_2 | A | 1.80 | -40 | 0.015182 | 0.020131 | fall delay | 117.157 ps | 116.938 ps | 3.7 % | pass | 6.8 | 2.7 |
| lpflow_clkinvkapwr_8 | A | 1.80 | -40 | 0.034996 | 0.19499 | rise delay | 158.149 ps | 157.94 ps | 2.6 % | pass | 7.2 | 1.8 |
| lpflow_inputiso1p_1 | A | 1.80 | 25 | 0.080668 | 0.10166 | rise delay | 812.708 ps | 812.408 ps | 0.7 % | pass | 7.3 | 3.8 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 25 | 0.18595 | 0.0008106 | rise slew | 18.7818 ps | 19.0479 ps | 13.3 % | pass | 7.6 | 2.3 |
| lpflow_isobufsrc_4 | A | 1.80 | 25 | 0.42862 | 0.002375 | rise slew | 42.3155 ps | 42.5655 ps | 11.8 % | pass | 6.4 | 2.7 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 25 | 0.98799 | 0.006711 | fall delay | 63.5171 ps | 63.4148 ps | 3.2 % | pass | 6.4 | 3.1 |
| lpflow_isobufsrc_16 | A | 1.80 | 25 | 0.015182 | 0.030561 | rise delay | 113.955 ps | 113.688 ps | 4.7 % | pass | 8.2 | 2.8 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 25 | 0.034996 | 0.098971 | fall delay | 40.0425 ps | 39.9555 ps | 4.3 % | pass | 5.7 | 2.8 |
| lpflow_clkbufkapwr_2 | A | 1.80 | 25 | 0.080668 | 0.16633 | rise delay | 686.922 ps | 686.633 ps | 0.8 % | pass | 7.2 | 3.9 |
| lpflow_clkinvkapwr_8 | A | 1.80 | 25 | 0.18595 | 0.0009702 | rise delay | 47.3139 ps | 47.1648 ps | 6.3 % | pass | 5.5 | 2.2 |
| lpflow_inputiso1p_1 | A | 1.80 | 125 | 0.42862 | 0.0021304 | rise slew | 36.9498 ps | 37.192 ps | 12.1 % | pass | 6.5 | 2.9 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 125 | 0.98799 | 0.0055993 | rise slew | 72.3359 ps | 72.6332 ps | 8.2 % | pass | 7.9 | 2.5 |
| lpflow_isobufsrc_4 | A | 1.80 | 125 | 0.015182 | 0.018963 | fall delay | 124.79 ps | 124.572 ps | 3.5 % | pass | 6.3 | 2.8 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 125 | 0.034996 | 0.053585 | rise delay | 231.589 ps | 231.319 ps | 2.3 % | pass | 8.8 | 2.8 |
| lpflow_isobufsrc_16 | A | 1.80 | 125 | 0.080668 | 0.32052 | fall delay | 220.473 ps | 220.312 ps | 1.5 % | pass | 8.5 | 3.1 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 125 | 0.18595 | 0.00089979 | rise slew | 42.4985 ps | 42.6312 ps | 6.2 % | pass | 5.9 | 2.8 |
| lpflow_clkbufkapwr_2 | A | 1.80 | 125 | 0.42862 | 0.0024366 | rise slew | 33.0244 ps | 33.2296 ps | 10.3 % | pass | 6.0 | 2.5 |
| lpflow_clkinvkapwr_8 | A | 1.80 | 125 | 0.98799 | 0.013754 | rise delay | 99.7498 ps | 99.6173 ps | 2.7 % | pass | 6.3 | 1.9 |

## 2 Result

The worst of the 288 judged figures is the rise slew of lpflow_inputiso1p_1 SLEEP at 1.80 V, 25 C, 0.18595 ns, 0.0008106 pF, at 13.3 % of its bound. No judged figure misses the bound.

## 3 Benchmark

One run simulated 100 samples of lpflow_clkinvkapwr_8 A at tt_025C_1v80, each with its own threshold shift on every transistor (normal, sigma 20 mV, seed 20261219), as one solver batch and as 100 ngspice decks with series gate sources, one after another on one thread. Each input edge is a transient of its own. The decks step at most a 1,000th of each window and the batch at most a 200th with its own step control. The solver batch took 9.5 s and the decks 80.5 s, so the solver is 8.44 times as fast per sample. Its worst error against the decks over the samples is 23.4 % of the bound.
