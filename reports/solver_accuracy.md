# Solver accuracy at unseen points

This report was written by `ucpathage unseen --set main --benchmark` at commit 7f903b47f876.

## 1 Points

Each point is simulated by ngspice on the kit's netlist and by the solver on the device tables, with the same stimulus and hold, and both are read by the same measurement. ngspice steps at most a 20,000th of the window and the solver at most a 2,000th, with its own step control. The 4 figures of each point are both edges' delay and slew. Each must agree within 5 % or 2 ps, whichever is larger. The table gives each point's worst figure by its share of that bound.

| cell | arc from | supply (V) | temperature (C) | slew (ns) | load (pF) | worst figure | ngspice | solver | share of bound | result | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 0.66 | -40 | 0.015182 | 0.014716 | fall slew | 485.753 ns | 486.185 ns | 1.8 % | pass | 7.0 | 11.2 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | -40 | 0.034996 | 0.038679 | fall slew | 537.424 ns | 541.489 ns | 15.1 % | pass | 5.2 | 11.7 |
| lpflow_isobufsrc_4 | A | 0.66 | -40 | 0.080668 | 0.15142 | fall slew | 1.24753 us | 1.25521 us | 12.3 % | pass | 5.5 | 18.9 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | -40 | 0.18595 | 0.00084049 | fall delay | 2.88049 ns | 2.88872 ns | 5.7 % | pass | 7.5 | 14.6 |
| lpflow_isobufsrc_16 | A | 0.66 | -40 | 0.42862 | 0.0029139 | rise slew | 1.39327 us | 1.39274 us | 0.8 % | pass | 6.2 | 43.1 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | -40 | 0.98799 | 0.0094368 | fall delay | 4.33049 ns | 4.42373 ns | 43.1 % | pass | 6.8 | 41.0 |
| lpflow_clkbufkapwr_2 | A | 0.66 | -40 | 0.015182 | 0.020131 | fall slew | 529.225 ns | 529.62 ns | 1.5 % | pass | 5.3 | 10.3 |
| lpflow_clkinvkapwr_8 | A | 0.66 | -40 | 0.034996 | 0.19499 | fall delay | 113.494 ns | 113.867 ns | 6.6 % | pass | 5.1 | 19.6 |
| lpflow_inputiso1p_1 | A | 0.66 | 25 | 0.080668 | 0.10166 | fall delay | 192.653 ns | 192.752 ns | 1.0 % | pass | 5.5 | 9.9 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 25 | 0.18595 | 0.0008106 | rise delay | 20.3925 ns | 20.36 ns | 3.2 % | pass | 6.8 | 8.1 |
| lpflow_isobufsrc_4 | A | 0.66 | 25 | 0.42862 | 0.002375 | fall delay | 100.93 ns | 100.893 ns | 0.7 % | pass | 6.2 | 9.1 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 25 | 0.98799 | 0.006711 | fall delay | 2.55563 ns | 2.54665 ns | 7.0 % | pass | 7.2 | 10.1 |
| lpflow_isobufsrc_16 | A | 0.66 | 25 | 0.015182 | 0.030561 | fall delay | 105.79 ns | 105.769 ns | 0.4 % | pass | 7.9 | 32.8 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 25 | 0.034996 | 0.098971 | fall slew | 6.33961 ns | 6.35031 ns | 3.4 % | pass | 6.0 | 38.7 |
| lpflow_clkbufkapwr_2 | A | 0.66 | 25 | 0.080668 | 0.16633 | fall delay | 146.132 ns | 146.098 ns | 0.5 % | pass | 5.2 | 9.8 |
| lpflow_clkinvkapwr_8 | A | 0.66 | 25 | 0.18595 | 0.0009702 | fall delay | 1.40781 ns | 1.40458 ns | 4.6 % | pass | 5.9 | 9.3 |
| lpflow_inputiso1p_1 | A | 0.66 | 125 | 0.42862 | 0.0021304 | rise delay | 2.70491 ns | 2.70374 ns | 0.9 % | pass | 6.0 | 5.5 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 125 | 0.98799 | 0.0055993 | rise delay | 4.28192 ns | 4.28133 ns | 0.3 % | pass | 8.0 | 5.2 |
| lpflow_isobufsrc_4 | A | 0.66 | 125 | 0.015182 | 0.018963 | fall delay | 5.83454 ns | 5.83322 ns | 0.5 % | pass | 6.7 | 9.8 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 125 | 0.034996 | 0.053585 | fall delay | 3.11887 ns | 3.11736 ns | 1.0 % | pass | 7.1 | 9.7 |
| lpflow_isobufsrc_16 | A | 0.66 | 125 | 0.080668 | 0.32052 | fall delay | 9.11376 ns | 9.10748 ns | 1.4 % | pass | 7.3 | 27.5 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 125 | 0.18595 | 0.00089979 | fall delay | 421.871 ps | 421.637 ps | 1.1 % | pass | 6.6 | 22.9 |
| lpflow_clkbufkapwr_2 | A | 0.66 | 125 | 0.42862 | 0.0024366 | rise slew | 928.654 ps | 928.56 ps | 0.2 % | pass | 8.4 | 4.2 |
| lpflow_clkinvkapwr_8 | A | 0.66 | 125 | 0.98799 | 0.013754 | rise delay | 1.22822 ns | 1.22807 ns | 0.3 % | pass | 5.4 | 6.8 |
| lpflow_inputiso1p_1 | A | 0.83 | -40 | 0.015182 | 0.014716 | fall slew | 19.1858 ns | 19.1978 ns | 1.2 % | pass | 5.6 | 7.3 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | -40 | 0.034996 | 0.038679 | fall slew | 21.3421 ns | 21.5262 ns | 17.3 % | pass | 7.2 | 10.0 |
| lpflow_isobufsrc_4 | A | 0.83 | -40 | 0.080668 | 0.15142 | fall slew | 40.0144 ns | 40.2818 ns | 13.4 % | pass | 6.4 | 14.2 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | -40 | 0.18595 | 0.00084049 | fall delay | 237.211 ps | 237.867 ps | 5.5 % | pass | 7.2 | 10.9 |
| lpflow_isobufsrc_16 | A | 0.83 | -40 | 0.42862 | 0.0029139 | rise delay | 55.9498 ns | 55.9016 ns | 1.7 % | pass | 7.0 | 29.3 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | -40 | 0.98799 | 0.0094368 | fall slew | 171.251 ps | 172.209 ps | 11.2 % | pass | 6.2 | 33.5 |
| lpflow_clkbufkapwr_2 | A | 0.83 | -40 | 0.015182 | 0.020131 | fall slew | 16.7686 ns | 16.7831 ns | 1.7 % | pass | 5.0 | 7.9 |
| lpflow_clkinvkapwr_8 | A | 0.83 | -40 | 0.034996 | 0.19499 | fall delay | 3.51909 ns | 3.535 ns | 9.0 % | pass | 4.1 | 13.4 |
| lpflow_inputiso1p_1 | A | 0.83 | 25 | 0.080668 | 0.10166 | fall delay | 16.3587 ns | 16.3685 ns | 1.2 % | pass | 6.0 | 7.2 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 25 | 0.18595 | 0.0008106 | rise delay | 1.70091 ns | 1.69806 ns | 3.4 % | pass | 7.7 | 4.9 |
| lpflow_isobufsrc_4 | A | 0.83 | 25 | 0.42862 | 0.002375 | rise delay | 4.05398 ns | 4.05183 ns | 1.1 % | pass | 6.5 | 9.1 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 25 | 0.98799 | 0.006711 | fall slew | 197.669 ps | 197.974 ps | 3.1 % | pass | 7.1 | 8.6 |
| lpflow_isobufsrc_16 | A | 0.83 | 25 | 0.015182 | 0.030561 | rise slew | 5.80792 ns | 5.80971 ns | 0.6 % | pass | 7.6 | 25.2 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 25 | 0.034996 | 0.098971 | fall delay | 380.165 ps | 379.566 ps | 3.2 % | pass | 5.3 | 28.9 |
| lpflow_clkbufkapwr_2 | A | 0.83 | 25 | 0.080668 | 0.16633 | fall delay | 10.8591 ns | 10.856 ns | 0.6 % | pass | 5.3 | 8.0 |
| lpflow_clkinvkapwr_8 | A | 0.83 | 25 | 0.18595 | 0.0009702 | fall slew | 80.346 ps | 80.296 ps | 1.2 % | pass | 6.7 | 5.5 |
| lpflow_inputiso1p_1 | A | 0.83 | 125 | 0.42862 | 0.0021304 | rise delay | 742.427 ps | 742.217 ps | 0.6 % | pass | 6.7 | 3.7 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 125 | 0.98799 | 0.0055993 | rise delay | 1.37409 ns | 1.37391 ns | 0.3 % | pass | 5.6 | 3.3 |
| lpflow_isobufsrc_4 | A | 0.83 | 125 | 0.015182 | 0.018963 | fall delay | 1.30562 ns | 1.30447 ns | 1.8 % | pass | 5.8 | 6.7 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 125 | 0.034996 | 0.053585 | fall delay | 530.377 ps | 529.291 ps | 4.1 % | pass | 7.1 | 8.0 |
| lpflow_isobufsrc_16 | A | 0.83 | 125 | 0.080668 | 0.32052 | fall delay | 1.90403 ns | 1.90137 ns | 2.8 % | pass | 7.6 | 24.2 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 125 | 0.18595 | 0.00089979 | fall slew | 39.6372 ps | 39.6718 ps | 1.7 % | pass | 7.1 | 12.9 |
| lpflow_clkbufkapwr_2 | A | 0.83 | 125 | 0.42862 | 0.0024366 | rise slew | 194.325 ps | 194.389 ps | 0.7 % | pass | 6.3 | 2.6 |
| lpflow_clkinvkapwr_8 | A | 0.83 | 125 | 0.98799 | 0.013754 | rise delay | 736.391 ps | 736.216 ps | 0.5 % | pass | 4.6 | 3.5 |
| lpflow_inputiso1p_1 | A | 1.80 | -40 | 0.015182 | 0.014716 | rise delay | 160.136 ps | 159.892 ps | 3.1 % | pass | 4.5 | 2.6 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | -40 | 0.034996 | 0.038679 | fall delay | 313.463 ps | 313.122 ps | 2.2 % | pass | 6.5 | 3.1 |
| lpflow_isobufsrc_4 | A | 1.80 | -40 | 0.080668 | 0.15142 | fall slew | 154.866 ps | 155.046 ps | 2.3 % | pass | 4.5 | 7.0 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | -40 | 0.18595 | 0.00084049 | rise slew | 38.9874 ps | 39.1634 ps | 8.8 % | pass | 7.2 | 3.7 |
| lpflow_isobufsrc_16 | A | 1.80 | -40 | 0.42862 | 0.0029139 | rise slew | 30.4571 ps | 30.6807 ps | 11.2 % | pass | 8.3 | 14.9 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | -40 | 0.98799 | 0.0094368 | fall delay | 932.057 fs | 859.768 fs | 3.6 % | pass | 7.6 | 18.1 |
| lpflow_clkbufkapwr_2 | A | 1.80 | -40 | 0.015182 | 0.020131 | fall delay | 117.157 ps | 116.937 ps | 3.8 % | pass | 5.3 | 2.2 |
| lpflow_clkinvkapwr_8 | A | 1.80 | -40 | 0.034996 | 0.19499 | rise delay | 158.149 ps | 157.939 ps | 2.7 % | pass | 5.3 | 5.1 |
| lpflow_inputiso1p_1 | A | 1.80 | 25 | 0.080668 | 0.10166 | fall delay | 530.906 ps | 530.65 ps | 1.0 % | pass | 7.9 | 4.2 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 25 | 0.18595 | 0.0008106 | rise slew | 18.781 ps | 19.0316 ps | 12.5 % | pass | 8.0 | 2.3 |
| lpflow_isobufsrc_4 | A | 1.80 | 25 | 0.42862 | 0.002375 | rise slew | 42.3149 ps | 42.5349 ps | 10.4 % | pass | 6.9 | 4.8 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 25 | 0.98799 | 0.006711 | fall delay | 63.5169 ps | 63.4153 ps | 3.2 % | pass | 7.6 | 6.2 |
| lpflow_isobufsrc_16 | A | 1.80 | 25 | 0.015182 | 0.030561 | rise delay | 113.955 ps | 113.688 ps | 4.7 % | pass | 8.6 | 14.8 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 25 | 0.034996 | 0.098971 | fall delay | 40.0425 ps | 39.9558 ps | 4.3 % | pass | 5.5 | 13.9 |
| lpflow_clkbufkapwr_2 | A | 1.80 | 25 | 0.080668 | 0.16633 | fall delay | 524.366 ps | 524.106 ps | 1.0 % | pass | 6.2 | 3.5 |
| lpflow_clkinvkapwr_8 | A | 1.80 | 25 | 0.18595 | 0.0009702 | rise delay | 47.314 ps | 47.1677 ps | 6.2 % | pass | 5.3 | 3.6 |
| lpflow_inputiso1p_1 | A | 1.80 | 125 | 0.42862 | 0.0021304 | rise slew | 36.9503 ps | 37.1887 ps | 11.9 % | pass | 6.6 | 2.2 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 125 | 0.98799 | 0.0055993 | rise slew | 72.336 ps | 72.5701 ps | 6.5 % | pass | 7.3 | 2.3 |
| lpflow_isobufsrc_4 | A | 1.80 | 125 | 0.015182 | 0.018963 | fall delay | 124.79 ps | 124.569 ps | 3.5 % | pass | 6.8 | 4.8 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 125 | 0.034996 | 0.053585 | rise delay | 230.316 ps | 230.045 ps | 2.4 % | pass | 6.9 | 4.8 |
| lpflow_isobufsrc_16 | A | 1.80 | 125 | 0.080668 | 0.32052 | fall delay | 220.471 ps | 220.303 ps | 1.5 % | pass | 7.0 | 15.6 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 125 | 0.18595 | 0.00089979 | rise slew | 42.4982 ps | 42.6725 ps | 8.2 % | pass | 4.0 | 14.9 |
| lpflow_clkbufkapwr_2 | A | 1.80 | 125 | 0.42862 | 0.0024366 | rise slew | 33.0244 ps | 33.1844 ps | 8.0 % | pass | 6.6 | 2.1 |
| lpflow_clkinvkapwr_8 | A | 1.80 | 125 | 0.98799 | 0.013754 | rise delay | 99.7498 ps | 99.6211 ps | 2.6 % | pass | 6.3 | 4.2 |

## 2 Result

The worst of the 288 judged figures is the fall delay of lpflow_isobufsrc_16 SLEEP at 0.66 V, -40 C, 0.98799 ns, 0.0094368 pF, at 43.1 % of its bound. No judged figure misses the bound.

## 3 Benchmark

One run simulated 100 samples of lpflow_clkinvkapwr_8 A at tt_025C_1v80, each with its own threshold shift on every transistor (normal, sigma 20 mV, seed 20261219), as one solver batch and as 100 ngspice decks with series gate sources, one after another on one thread. The decks step at most a 2,000th of the window and the batch at most a 200th with its own step control. The solver batch took 6.7 s and the decks 90.6 s, so the solver is 13.52 times as fast per sample. Its worst error against the decks over the samples is 33.5 % of the bound.
