# Solver accuracy at unseen points

This report was written by `ucpathage unseen --set main --benchmark` at commit 31e6fe8bc563.

## 1 Points

Each point is simulated by ngspice on the kit's netlist, its parallel transistors merged, and by the solver on the device tables, with the same transient for each input edge and the same holds, and both are read by the same measurement. ngspice steps at most a 10,000th of the window and the solver at most a 1,000th, with its own step control. The 4 figures of each point are both edges' delay and slew. Each must agree within 5 % or 2 ps, whichever is larger. The table gives each point's worst figure by its share of that bound. The solver runs each point with its aged runs of section 3 as one batch where their holds agree, and a point's solver time is that of its batch.

| cell | arc from | supply (V) | temperature (C) | slew (ns) | load (pF) | worst figure | ngspice | solver | share of bound | result | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 0.66 | -40 | 0.015182 | 0.014716 | fall slew | 485.79 ns | 485.661 ns | 0.5 % | pass | 10.7 | 4.4 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | -40 | 0.034996 | 0.038679 | fall slew | 537.662 ns | 537.552 ns | 0.4 % | pass | 9.9 | 4.4 |
| lpflow_isobufsrc_4 | A | 0.66 | -40 | 0.080668 | 0.15142 | rise delay | 38.9824 us | 38.9647 us | 0.9 % | pass | 10.7 | 4.5 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | -40 | 0.18595 | 0.00084049 | fall delay | 2.90262 ns | 2.90034 ns | 1.6 % | pass | 10.9 | 3.7 |
| lpflow_isobufsrc_16 | A | 0.66 | -40 | 0.42862 | 0.0029139 | rise delay | 1.69512 us | 1.69377 us | 1.6 % | pass | 10.2 | 4.2 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | -40 | 0.98799 | 0.0094368 | rise slew | 1.92944 us | 1.92871 us | 0.8 % | pass | 9.4 | 3.7 |
| lpflow_clkbufkapwr_2 | A | 0.66 | -40 | 0.015182 | 0.020131 | fall slew | 529.252 ns | 529.134 ns | 0.4 % | pass | 1.3 | 3.7 |
| lpflow_clkinvkapwr_8 | A | 0.66 | -40 | 0.034996 | 0.19499 | fall slew | 180.729 ns | 180.746 ns | 0.2 % | pass | 1.1 | 3.9 |
| lpflow_inputisolatch_1 | D | 0.66 | -40 | 0.015182 | 0.014573 | fall slew | 712.537 ns | 712.768 ns | 0.6 % | pass | 3.3 | 6.7 |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | -40 | 0.034996 | 0.038194 | rise delay | 13.8006 us | 13.7873 us | 1.9 % | pass | 4.5 | 11.4 |
| lpflow_inputiso1p_1 | A | 0.66 | 25 | 0.080668 | 0.10166 | fall slew | 101.031 ns | 101.024 ns | 0.1 % | pass | 1.4 | 3.9 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 25 | 0.18595 | 0.0008106 | rise slew | 17.6915 ns | 17.6861 ns | 0.6 % | pass | 1.6 | 3.2 |
| lpflow_isobufsrc_4 | A | 0.66 | 25 | 0.42862 | 0.002375 | fall slew | 23.7497 ns | 23.7454 ns | 0.4 % | pass | 1.7 | 3.5 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 25 | 0.98799 | 0.006711 | fall delay | 2.55696 ns | 2.55652 ns | 0.3 % | pass | 1.6 | 3.5 |
| lpflow_isobufsrc_16 | A | 0.66 | 25 | 0.015182 | 0.030561 | fall slew | 22.0086 ns | 22.0027 ns | 0.5 % | pass | 1.5 | 3.5 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 25 | 0.034996 | 0.098971 | rise delay | 154.829 ns | 154.916 ns | 1.1 % | pass | 1.4 | 3.6 |
| lpflow_clkbufkapwr_2 | A | 0.66 | 25 | 0.080668 | 0.16633 | rise delay | 695.834 ns | 695.759 ns | 0.2 % | pass | 1.4 | 3.3 |
| lpflow_clkinvkapwr_8 | A | 0.66 | 25 | 0.18595 | 0.0009702 | rise slew | 6.18617 ns | 6.1813 ns | 1.6 % | pass | 1.4 | 2.9 |
| lpflow_inputisolatch_1 | D | 0.66 | 25 | 0.080668 | 0.1001 | fall delay | 266.344 ns | 266.304 ns | 0.3 % | pass | 2.7 | 5.8 |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | 25 | 0.18595 | 0.00080946 | rise delay | 59.7566 ns | 59.734 ns | 0.8 % | pass | 5.2 | 9.2 |
| lpflow_inputiso1p_1 | A | 0.66 | 125 | 0.42862 | 0.0021304 | rise delay | 2.70482 ns | 2.70453 ns | 0.2 % | pass | 1.5 | 3.1 |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 125 | 0.98799 | 0.0055993 | fall delay | 9.87582 ns | 9.8754 ns | 0.1 % | pass | 1.8 | 3.3 |
| lpflow_isobufsrc_4 | A | 0.66 | 125 | 0.015182 | 0.018963 | fall slew | 2.19281 ns | 2.19269 ns | 0.1 % | pass | 1.5 | 3.2 |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 125 | 0.034996 | 0.053585 | fall delay | 3.11912 ns | 3.11851 ns | 0.4 % | pass | 1.6 | 3.2 |
| lpflow_isobufsrc_16 | A | 0.66 | 125 | 0.080668 | 0.32052 | fall delay | 9.11442 ns | 9.11276 ns | 0.4 % | pass | 1.7 | 3.2 |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 125 | 0.18595 | 0.00089979 | fall delay | 421.893 ps | 421.776 ps | 0.6 % | pass | 2.2 | 2.9 |
| lpflow_clkbufkapwr_2 | A | 0.66 | 125 | 0.42862 | 0.0024366 | rise slew | 928.65 ps | 928.758 ps | 0.2 % | pass | 1.5 | 2.5 |
| lpflow_clkinvkapwr_8 | A | 0.66 | 125 | 0.98799 | 0.013754 | rise delay | 1.22823 ns | 1.22809 ns | 0.2 % | pass | 1.2 | 2.2 |
| lpflow_inputisolatch_1 | D | 0.66 | 125 | 0.42862 | 0.0021215 | rise delay | 6.45426 ns | 6.45337 ns | 0.3 % | pass | 2.8 | 5.2 |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | 125 | 0.98799 | 0.0055603 | fall slew | 3.14332 ns | 3.14349 ns | 0.1 % | pass | 5.7 | 9.2 |
| lpflow_inputiso1p_1 | A | 0.83 | -40 | 0.015182 | 0.014716 | fall slew | 19.1869 ns | 19.1904 ns | 0.4 % | pass | 1.4 | 4.3 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | -40 | 0.034996 | 0.038679 | fall slew | 21.345 ns | 21.3408 ns | 0.4 % | pass | 1.6 | 3.6 |
| lpflow_isobufsrc_4 | A | 0.83 | -40 | 0.080668 | 0.15142 | fall delay | 144.424 ns | 144.389 ns | 0.5 % | pass | 1.4 | 4.4 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | -40 | 0.18595 | 0.00084049 | rise delay | 56.5006 ns | 56.4731 ns | 1.0 % | pass | 1.8 | 2.9 |
| lpflow_isobufsrc_16 | A | 0.83 | -40 | 0.42862 | 0.0029139 | rise delay | 55.9499 ns | 55.9013 ns | 1.7 % | pass | 1.7 | 3.6 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | -40 | 0.98799 | 0.0094368 | rise delay | 60.4466 ns | 60.4131 ns | 1.1 % | pass | 1.8 | 3.7 |
| lpflow_clkbufkapwr_2 | A | 0.83 | -40 | 0.015182 | 0.020131 | fall delay | 67.8008 ns | 67.7789 ns | 0.6 % | pass | 1.2 | 3.2 |
| lpflow_clkinvkapwr_8 | A | 0.83 | -40 | 0.034996 | 0.19499 | fall delay | 3.52515 ns | 3.52482 ns | 0.2 % | pass | 1.3 | 2.8 |
| lpflow_inputisolatch_1 | D | 0.83 | -40 | 0.034996 | 0.038194 | fall slew | 29.1698 ns | 29.1641 ns | 0.4 % | pass | 2.6 | 6.3 |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | -40 | 0.080668 | 0.1001 | fall delay | 210.287 ns | 210.174 ns | 1.1 % | pass | 3.6 | 10.8 |
| lpflow_inputiso1p_1 | A | 0.83 | 25 | 0.080668 | 0.10166 | fall delay | 16.3649 ns | 16.3669 ns | 0.2 % | pass | 1.7 | 3.6 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 25 | 0.18595 | 0.0008106 | rise slew | 1.31548 ns | 1.3152 ns | 0.4 % | pass | 1.9 | 3.0 |
| lpflow_isobufsrc_4 | A | 0.83 | 25 | 0.42862 | 0.002375 | rise delay | 4.05398 ns | 4.05205 ns | 1.0 % | pass | 1.6 | 3.1 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 25 | 0.98799 | 0.006711 | rise slew | 5.33232 ns | 5.33397 ns | 0.6 % | pass | 1.8 | 3.0 |
| lpflow_isobufsrc_16 | A | 0.83 | 25 | 0.015182 | 0.030561 | rise slew | 5.80792 ns | 5.8097 ns | 0.6 % | pass | 2.0 | 3.0 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 25 | 0.034996 | 0.098971 | rise slew | 14.6673 ns | 14.6735 ns | 0.8 % | pass | 1.7 | 3.0 |
| lpflow_clkbufkapwr_2 | A | 0.83 | 25 | 0.080668 | 0.16633 | fall delay | 10.8683 ns | 10.8669 ns | 0.3 % | pass | 1.3 | 2.9 |
| lpflow_clkinvkapwr_8 | A | 0.83 | 25 | 0.18595 | 0.0009702 | fall slew | 80.346 ps | 80.2882 ps | 1.4 % | pass | 1.5 | 2.0 |
| lpflow_inputisolatch_1 | D | 0.83 | 25 | 0.18595 | 0.00080946 | rise delay | 2.81588 ns | 2.81507 ns | 0.6 % | pass | 2.8 | 4.9 |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | 25 | 0.42862 | 0.0021215 | rise delay | 5.83912 ns | 5.83721 ns | 0.7 % | pass | 5.4 | 8.9 |
| lpflow_inputiso1p_1 | A | 0.83 | 125 | 0.42862 | 0.0021304 | rise delay | 742.417 ps | 742.246 ps | 0.5 % | pass | 1.7 | 3.0 |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 125 | 0.98799 | 0.0055993 | fall delay | 2.78315 ns | 2.78274 ns | 0.3 % | pass | 2.0 | 3.0 |
| lpflow_isobufsrc_4 | A | 0.83 | 125 | 0.015182 | 0.018963 | fall delay | 1.30564 ns | 1.30535 ns | 0.4 % | pass | 2.0 | 3.0 |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 125 | 0.034996 | 0.053585 | fall delay | 530.397 ps | 530.209 ps | 0.7 % | pass | 2.2 | 3.2 |
| lpflow_isobufsrc_16 | A | 0.83 | 125 | 0.080668 | 0.32052 | rise delay | 4.25287 ns | 4.25203 ns | 0.4 % | pass | 1.8 | 3.0 |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 125 | 0.18595 | 0.00089979 | fall slew | 39.6373 ps | 39.6673 ps | 1.5 % | pass | 2.3 | 1.6 |
| lpflow_clkbufkapwr_2 | A | 0.83 | 125 | 0.42862 | 0.0024366 | rise slew | 194.325 ps | 194.405 ps | 0.8 % | pass | 1.6 | 2.4 |
| lpflow_clkinvkapwr_8 | A | 0.83 | 125 | 0.98799 | 0.013754 | rise slew | 242.58 ps | 242.647 ps | 0.6 % | pass | 1.5 | 2.0 |
| lpflow_inputisolatch_1 | D | 0.83 | 125 | 0.98799 | 0.0055603 | fall slew | 677.907 ps | 677.983 ps | 0.2 % | pass | 3.4 | 5.0 |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | 125 | 0.015182 | 0.014573 | rise delay | 2.48057 ns | 2.48005 ns | 0.4 % | pass | 4.7 | 9.8 |
| lpflow_inputiso1p_1 | A | 1.80 | -40 | 0.015182 | 0.014716 | rise delay | 160.136 ps | 159.894 ps | 3.0 % | pass | 1.9 | 1.6 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | -40 | 0.034996 | 0.038679 | fall delay | 314.57 ps | 314.248 ps | 2.0 % | pass | 2.8 | 4.0 |
| lpflow_isobufsrc_4 | A | 1.80 | -40 | 0.080668 | 0.15142 | fall delay | 272.428 ps | 272.237 ps | 1.4 % | pass | 1.9 | 3.7 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | -40 | 0.18595 | 0.00084049 | rise slew | 38.0525 ps | 38.1964 ps | 7.2 % | pass | 1.9 | 1.6 |
| lpflow_isobufsrc_16 | A | 1.80 | -40 | 0.42862 | 0.0029139 | rise slew | 30.4568 ps | 30.6338 ps | 8.8 % | pass | 2.4 | 1.8 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | -40 | 0.98799 | 0.0094368 | fall delay | 933.551 fs | 858.057 fs | 3.8 % | pass | 1.7 | 1.7 |
| lpflow_clkbufkapwr_2 | A | 1.80 | -40 | 0.015182 | 0.020131 | fall delay | 117.157 ps | 116.938 ps | 3.7 % | pass | 1.5 | 1.5 |
| lpflow_clkinvkapwr_8 | A | 1.80 | -40 | 0.034996 | 0.19499 | rise delay | 158.149 ps | 157.941 ps | 2.6 % | pass | 1.4 | 1.5 |
| lpflow_inputisolatch_1 | D | 1.80 | -40 | 0.080668 | 0.1001 | fall delay | 625.289 ps | 625.024 ps | 0.8 % | pass | 3.1 | 4.9 |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | -40 | 0.18595 | 0.00080946 | rise slew | 23.1749 ps | 23.2602 ps | 4.3 % | pass | 5.6 | 6.4 |
| lpflow_inputiso1p_1 | A | 1.80 | 25 | 0.080668 | 0.10166 | rise delay | 812.708 ps | 812.421 ps | 0.7 % | pass | 1.7 | 2.9 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 25 | 0.18595 | 0.0008106 | rise slew | 18.7812 ps | 18.995 ps | 10.7 % | pass | 2.0 | 1.6 |
| lpflow_isobufsrc_4 | A | 1.80 | 25 | 0.42862 | 0.002375 | rise slew | 42.3148 ps | 42.506 ps | 9.0 % | pass | 2.2 | 1.7 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 25 | 0.98799 | 0.006711 | fall delay | 63.5199 ps | 63.4251 ps | 3.0 % | pass | 1.9 | 1.8 |
| lpflow_isobufsrc_16 | A | 1.80 | 25 | 0.015182 | 0.030561 | rise delay | 113.955 ps | 113.685 ps | 4.7 % | pass | 2.1 | 1.8 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 25 | 0.034996 | 0.098971 | fall delay | 40.0425 ps | 39.955 ps | 4.4 % | pass | 1.6 | 1.6 |
| lpflow_clkbufkapwr_2 | A | 1.80 | 25 | 0.080668 | 0.16633 | rise delay | 686.922 ps | 686.669 ps | 0.7 % | pass | 1.6 | 2.7 |
| lpflow_clkinvkapwr_8 | A | 1.80 | 25 | 0.18595 | 0.0009702 | rise delay | 47.314 ps | 47.1674 ps | 6.2 % | pass | 1.4 | 1.2 |
| lpflow_inputisolatch_1 | D | 1.80 | 25 | 0.42862 | 0.0021215 | rise slew | 43.3472 ps | 43.4736 ps | 5.8 % | pass | 3.1 | 2.8 |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | 25 | 0.98799 | 0.0055603 | rise slew | 72.5285 ps | 72.6347 ps | 2.9 % | pass | 7.0 | 8.5 |
| lpflow_inputiso1p_1 | A | 1.80 | 125 | 0.42862 | 0.0021304 | rise slew | 36.9505 ps | 37.1009 ps | 7.5 % | pass | 1.6 | 1.6 |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 125 | 0.98799 | 0.0055993 | rise slew | 72.3355 ps | 72.4678 ps | 3.7 % | pass | 2.1 | 1.9 |
| lpflow_isobufsrc_4 | A | 1.80 | 125 | 0.015182 | 0.018963 | fall delay | 124.79 ps | 124.572 ps | 3.5 % | pass | 2.1 | 1.8 |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 125 | 0.034996 | 0.053585 | rise delay | 231.589 ps | 231.313 ps | 2.4 % | pass | 2.5 | 1.7 |
| lpflow_isobufsrc_16 | A | 1.80 | 125 | 0.080668 | 0.32052 | fall delay | 220.474 ps | 220.309 ps | 1.5 % | pass | 2.7 | 2.8 |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 125 | 0.18595 | 0.00089979 | rise slew | 42.498 ps | 42.6443 ps | 6.9 % | pass | 1.7 | 1.7 |
| lpflow_clkbufkapwr_2 | A | 1.80 | 125 | 0.42862 | 0.0024366 | rise slew | 33.024 ps | 33.1737 ps | 7.5 % | pass | 1.6 | 1.4 |
| lpflow_clkinvkapwr_8 | A | 1.80 | 125 | 0.98799 | 0.013754 | rise delay | 99.7499 ps | 99.6204 ps | 2.6 % | pass | 1.6 | 1.3 |
| lpflow_inputisolatch_1 | D | 1.80 | 125 | 0.015182 | 0.014573 | fall delay | 312.944 ps | 312.599 ps | 2.2 % | pass | 3.3 | 2.9 |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | 125 | 0.034996 | 0.038194 | rise delay | 417.738 ps | 417.488 ps | 1.2 % | pass | 5.1 | 7.8 |

## 2 Result

The worst of the 360 judged figures is the rise slew of lpflow_inputiso1p_1 SLEEP at 1.80 V, 25 C, 0.18595 ns, 0.0008106 pF, at 10.7 % of its bound. No judged figure misses the bound.

## 3 Aged points

Each point runs again with the threshold shifts of an aged netlist, once with those of the default mission at the set's aged corner nearest in temperature and then in supply, and once with those of the harsh mission at the aged 1.80 V corner chosen the same way. ngspice simulates the aged netlist with its series gate sources, and the solver reads its tables at each device's gate voltage lowered by its shift. The bound is that of section 1. The delay change is the larger change of ngspice's two delays, aged less fresh, from the same point in section 1.

| cell | arc from | supply (V) | temperature (C) | slew (ns) | load (pF) | shifts | largest shift (mV) | delay change | worst figure | ngspice | solver | share of bound | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 0.66 | -40 | 0.015182 | 0.014716 | default, tt_n40C_0v60_aged | 0.03291 | +146.412 ps | fall slew | 485.81 ns | 485.68 ns | 0.5 % | pass |
| lpflow_inputiso1p_1 | A | 0.66 | -40 | 0.015182 | 0.014716 | harsh, tt_n40C_1v80_aged | 19.44 | +102.562 ns | fall slew | 503.955 ns | 503.865 ns | 0.4 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | -40 | 0.034996 | 0.038679 | default, tt_n40C_0v60_aged | 0.03291 | +169.606 ps | fall slew | 537.718 ns | 537.61 ns | 0.4 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | -40 | 0.034996 | 0.038679 | harsh, tt_n40C_1v80_aged | 19.44 | +123.943 ns | fall delay | 3.36581 us | 3.36539 us | 0.3 % | pass |
| lpflow_isobufsrc_4 | A | 0.66 | -40 | 0.080668 | 0.15142 | default, tt_n40C_0v60_aged | 0.03308 | +338.122 ps | rise delay | 38.9824 us | 38.9647 us | 0.9 % | pass |
| lpflow_isobufsrc_4 | A | 0.66 | -40 | 0.080668 | 0.15142 | harsh, tt_n40C_1v80_aged | 21.85 | +231.682 ns | rise delay | 38.9849 us | 38.9655 us | 1.0 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | -40 | 0.18595 | 0.00084049 | default, tt_n40C_0v60_aged | 0.03308 | +1.48779 ps | fall delay | 2.90264 ns | 2.90038 ns | 1.6 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | -40 | 0.18595 | 0.00084049 | harsh, tt_n40C_1v80_aged | 21.85 | +1.01528 ns | fall delay | 2.89411 ns | 2.89188 ns | 1.5 % | pass |
| lpflow_isobufsrc_16 | A | 0.66 | -40 | 0.42862 | 0.0029139 | default, tt_n40C_0v60_aged | 0.03312 | +250.23 ps | rise delay | 1.69514 us | 1.69379 us | 1.6 % | pass |
| lpflow_isobufsrc_16 | A | 0.66 | -40 | 0.42862 | 0.0029139 | harsh, tt_n40C_1v80_aged | 21.82 | +190.696 ns | rise delay | 1.71601 us | 1.71511 us | 1.1 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | -40 | 0.98799 | 0.0094368 | default, tt_n40C_0v60_aged | 0.03312 | +724.944 fs | rise slew | 1.92944 us | 1.92871 us | 0.8 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | -40 | 0.98799 | 0.0094368 | harsh, tt_n40C_1v80_aged | 21.82 | +1.06113 ns | rise slew | 1.93091 us | 1.93022 us | 0.7 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.66 | -40 | 0.015182 | 0.020131 | default, tt_n40C_0v60_aged | 0.03507 | +187.516 ps | fall slew | 529.305 ns | 529.186 ns | 0.5 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.66 | -40 | 0.015182 | 0.020131 | harsh, tt_n40C_1v80_aged | 20.42 | +130.979 ns | fall slew | 572.56 ns | 572.432 ns | 0.4 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.66 | -40 | 0.034996 | 0.19499 | default, tt_n40C_0v60_aged | 0.03674 | +112.969 ps | fall slew | 180.91 ns | 180.927 ns | 0.2 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.66 | -40 | 0.034996 | 0.19499 | harsh, tt_n40C_1v80_aged | 26.44 | +125.38 ns | fall slew | 381.942 ns | 381.99 ns | 0.2 % | pass |
| lpflow_inputisolatch_1 | D | 0.66 | -40 | 0.015182 | 0.014573 | default, tt_n40C_0v60_aged | 0.0346 | +168.455 ps | fall slew | 712.561 ns | 712.789 ns | 0.6 % | pass |
| lpflow_inputisolatch_1 | D | 0.66 | -40 | 0.015182 | 0.014573 | harsh, tt_n40C_1v80_aged | 20.08 | +169.13 ns | fall slew | 717.062 ns | 717.23 ns | 0.5 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | -40 | 0.034996 | 0.038194 | default, tt_n40C_0v60_aged | 0.0346 | +256.455 ps | rise delay | 13.8007 us | 13.7874 us | 1.9 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | -40 | 0.034996 | 0.038194 | harsh, tt_n40C_1v80_aged | 20.08 | +193.459 ns | rise delay | 13.8435 us | 13.838 us | 0.8 % | pass |
| lpflow_inputiso1p_1 | A | 0.66 | 25 | 0.080668 | 0.10166 | default, tt_025C_0v60_aged | 0.01943 | +17.3358 ps | fall slew | 101.061 ns | 101.054 ns | 0.1 % | pass |
| lpflow_inputiso1p_1 | A | 0.66 | 25 | 0.080668 | 0.10166 | harsh, tt_025C_1v80_aged | 16.06 | +23.3004 ns | rise delay | 848.956 ns | 848.896 ns | 0.1 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 25 | 0.18595 | 0.0008106 | default, tt_025C_0v60_aged | 0.01943 | +3.18659 ps | rise slew | 17.6915 ns | 17.6861 ns | 0.6 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 25 | 0.18595 | 0.0008106 | harsh, tt_025C_1v80_aged | 16.06 | +3.15381 ns | rise slew | 17.693 ns | 17.6876 ns | 0.6 % | pass |
| lpflow_isobufsrc_4 | A | 0.66 | 25 | 0.42862 | 0.002375 | default, tt_025C_0v60_aged | 0.01848 | +3.98488 ps | fall slew | 23.7504 ns | 23.7461 ns | 0.4 % | pass |
| lpflow_isobufsrc_4 | A | 0.66 | 25 | 0.42862 | 0.002375 | harsh, tt_025C_1v80_aged | 18.87 | +3.53939 ns | rise delay | 50.0403 ns | 50.05 ns | 0.4 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 25 | 0.98799 | 0.006711 | default, tt_025C_0v60_aged | 0.01848 | +190.515 fs | fall delay | 2.55707 ns | 2.55663 ns | 0.3 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 25 | 0.98799 | 0.006711 | harsh, tt_025C_1v80_aged | 18.87 | +141.029 ps | fall delay | 2.56612 ns | 2.56569 ns | 0.3 % | pass |
| lpflow_isobufsrc_16 | A | 0.66 | 25 | 0.015182 | 0.030561 | default, tt_025C_0v60_aged | 0.01853 | +4.03572 ps | fall slew | 22.0093 ns | 22.0034 ns | 0.5 % | pass |
| lpflow_isobufsrc_16 | A | 0.66 | 25 | 0.015182 | 0.030561 | harsh, tt_025C_1v80_aged | 18.85 | +3.93478 ns | rise delay | 86.5145 ns | 86.534 ns | 0.5 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 25 | 0.034996 | 0.098971 | default, tt_025C_0v60_aged | 0.01853 | +1.34492 ps | rise delay | 154.83 ns | 154.916 ns | 1.1 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 25 | 0.034996 | 0.098971 | harsh, tt_025C_1v80_aged | 18.85 | +98.7304 ps | rise delay | 154.927 ns | 155.014 ns | 1.1 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.66 | 25 | 0.080668 | 0.16633 | default, tt_025C_0v60_aged | 0.02115 | +32.8174 ps | rise delay | 695.837 ns | 695.762 ns | 0.2 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.66 | 25 | 0.080668 | 0.16633 | harsh, tt_025C_1v80_aged | 18.28 | +37.8555 ns | rise delay | 699.258 ns | 699.201 ns | 0.2 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.66 | 25 | 0.18595 | 0.0009702 | default, tt_025C_0v60_aged | 0.02119 | +546.852 fs | rise slew | 6.18617 ns | 6.1813 ns | 1.6 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.66 | 25 | 0.18595 | 0.0009702 | harsh, tt_025C_1v80_aged | 22.76 | +775.42 ps | rise slew | 6.18618 ns | 6.18131 ns | 1.6 % | pass |
| lpflow_inputisolatch_1 | D | 0.66 | 25 | 0.080668 | 0.1001 | default, tt_025C_0v60_aged | 0.02086 | +9.99044 ps | fall delay | 266.354 ns | 266.323 ns | 0.2 % | pass |
| lpflow_inputisolatch_1 | D | 0.66 | 25 | 0.080668 | 0.1001 | harsh, tt_025C_1v80_aged | 16.61 | +23.8008 ns | fall delay | 290.144 ns | 290.115 ns | 0.2 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | 25 | 0.18595 | 0.00080946 | default, tt_025C_0v60_aged | 0.02086 | +3.66133 ps | rise delay | 59.7603 ns | 59.7383 ns | 0.7 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | 25 | 0.18595 | 0.00080946 | harsh, tt_025C_1v80_aged | 16.61 | +6.99914 ns | rise slew | 18.9096 ns | 18.9038 ns | 0.6 % | pass |
| lpflow_inputiso1p_1 | A | 0.66 | 125 | 0.42862 | 0.0021304 | default, tt_125C_0v60_aged | 0.007179 | +156.616 fs | rise delay | 2.70498 ns | 2.70467 ns | 0.2 % | pass |
| lpflow_inputiso1p_1 | A | 0.66 | 125 | 0.42862 | 0.0021304 | harsh, tt_125C_1v80_aged | 12.04 | +269.226 ps | rise delay | 2.97405 ns | 2.97369 ns | 0.2 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 125 | 0.98799 | 0.0055993 | default, tt_125C_0v60_aged | 0.007179 | +163.817 fs | fall delay | 9.87599 ns | 9.87557 ns | 0.1 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.66 | 125 | 0.98799 | 0.0055993 | harsh, tt_125C_1v80_aged | 12.04 | +300.293 ps | fall slew | 2.92916 ns | 2.92947 ns | 0.2 % | pass |
| lpflow_isobufsrc_4 | A | 0.66 | 125 | 0.015182 | 0.018963 | default, tt_125C_0v60_aged | 0.007352 | +257.63 fs | fall slew | 2.19297 ns | 2.19285 ns | 0.1 % | pass |
| lpflow_isobufsrc_4 | A | 0.66 | 125 | 0.015182 | 0.018963 | harsh, tt_125C_1v80_aged | 14.28 | +565.788 ps | fall delay | 6.07063 ns | 6.07045 ns | 0.1 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 125 | 0.034996 | 0.053585 | default, tt_125C_0v60_aged | 0.007352 | +220.211 fs | fall delay | 3.11934 ns | 3.11873 ns | 0.4 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.66 | 125 | 0.034996 | 0.053585 | harsh, tt_125C_1v80_aged | 14.28 | +54.8801 ps | fall delay | 3.1627 ns | 3.16209 ns | 0.4 % | pass |
| lpflow_isobufsrc_16 | A | 0.66 | 125 | 0.080668 | 0.32052 | default, tt_125C_0v60_aged | 0.006888 | +428.394 fs | fall delay | 9.11485 ns | 9.1132 ns | 0.4 % | pass |
| lpflow_isobufsrc_16 | A | 0.66 | 125 | 0.080668 | 0.32052 | harsh, tt_125C_1v80_aged | 14.27 | +770.982 ps | fall delay | 9.8854 ns | 9.8836 ns | 0.4 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 125 | 0.18595 | 0.00089979 | default, tt_125C_0v60_aged | 0.006888 | +19.4463 fs | fall delay | 421.913 ps | 421.797 ps | 0.5 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.66 | 125 | 0.18595 | 0.00089979 | harsh, tt_125C_1v80_aged | 14.27 | -5.22319 ps | fall delay | 425.833 ps | 425.717 ps | 0.5 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.66 | 125 | 0.42862 | 0.0024366 | default, tt_125C_0v60_aged | 0.007788 | +225.663 fs | rise slew | 928.682 ps | 928.79 ps | 0.2 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.66 | 125 | 0.42862 | 0.0024366 | harsh, tt_125C_1v80_aged | 14.99 | +491.554 ps | fall slew | 1.10772 ns | 1.10782 ns | 0.2 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.66 | 125 | 0.98799 | 0.013754 | default, tt_125C_0v60_aged | 0.007433 | +98.3224 fs | rise delay | 1.22823 ns | 1.22809 ns | 0.2 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.66 | 125 | 0.98799 | 0.013754 | harsh, tt_125C_1v80_aged | 17.28 | +264.603 ps | rise delay | 1.22917 ns | 1.22903 ns | 0.2 % | pass |
| lpflow_inputisolatch_1 | D | 0.66 | 125 | 0.42862 | 0.0021215 | default, tt_125C_0v60_aged | 0.009052 | +247.03 fs | rise delay | 6.45451 ns | 6.45357 ns | 0.3 % | pass |
| lpflow_inputisolatch_1 | D | 0.66 | 125 | 0.42862 | 0.0021215 | harsh, tt_125C_1v80_aged | 13.26 | +433.937 ps | rise delay | 6.8882 ns | 6.88732 ns | 0.3 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | 125 | 0.98799 | 0.0055603 | default, tt_125C_0v60_aged | 0.009052 | +360.196 fs | rise delay | 10.0565 ns | 10.0561 ns | 0.1 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.66 | 125 | 0.98799 | 0.0055603 | harsh, tt_125C_1v80_aged | 13.26 | +731.09 ps | fall slew | 3.42059 ns | 3.42086 ns | 0.2 % | pass |
| lpflow_inputiso1p_1 | A | 0.83 | -40 | 0.015182 | 0.014716 | default, tt_n40C_0v90_aged | 0.2296 | +33.8717 ps | fall slew | 19.1902 ns | 19.1934 ns | 0.3 % | pass |
| lpflow_inputiso1p_1 | A | 0.83 | -40 | 0.015182 | 0.014716 | harsh, tt_n40C_1v80_aged | 19.44 | +2.91729 ns | fall slew | 19.4911 ns | 19.4932 ns | 0.2 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | -40 | 0.034996 | 0.038679 | default, tt_n40C_0v90_aged | 0.2296 | +38.2552 ps | fall slew | 21.3512 ns | 21.3473 ns | 0.4 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | -40 | 0.034996 | 0.038679 | harsh, tt_n40C_1v80_aged | 19.44 | +3.32721 ns | fall slew | 22.0246 ns | 22.0207 ns | 0.4 % | pass |
| lpflow_isobufsrc_4 | A | 0.83 | -40 | 0.080668 | 0.15142 | default, tt_n40C_0v90_aged | 0.2427 | +68.1728 ps | fall delay | 144.492 ns | 144.458 ns | 0.5 % | pass |
| lpflow_isobufsrc_4 | A | 0.83 | -40 | 0.080668 | 0.15142 | harsh, tt_n40C_1v80_aged | 21.85 | +5.52244 ns | fall delay | 149.946 ns | 149.911 ns | 0.5 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | -40 | 0.18595 | 0.00084049 | default, tt_n40C_0v90_aged | 0.2427 | +1.20255 ps | rise delay | 56.5018 ns | 56.4732 ns | 1.0 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | -40 | 0.18595 | 0.00084049 | harsh, tt_n40C_1v80_aged | 21.85 | +11.7108 ps | rise delay | 56.5123 ns | 56.4837 ns | 1.0 % | pass |
| lpflow_isobufsrc_16 | A | 0.83 | -40 | 0.42862 | 0.0029139 | default, tt_n40C_0v90_aged | 0.2429 | +52.9714 ps | rise delay | 55.953 ns | 55.9044 ns | 1.7 % | pass |
| lpflow_isobufsrc_16 | A | 0.83 | -40 | 0.42862 | 0.0029139 | harsh, tt_n40C_1v80_aged | 21.82 | +4.6642 ns | rise delay | 56.2983 ns | 56.2392 ns | 2.1 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | -40 | 0.98799 | 0.0094368 | default, tt_n40C_0v90_aged | 0.2429 | +249.75 fs | rise delay | 60.4469 ns | 60.4134 ns | 1.1 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | -40 | 0.98799 | 0.0094368 | harsh, tt_n40C_1v80_aged | 21.82 | +15.8077 ps | rise delay | 60.4625 ns | 60.4288 ns | 1.1 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.83 | -40 | 0.015182 | 0.020131 | default, tt_n40C_0v90_aged | 0.2506 | +35.0624 ps | fall delay | 67.8359 ns | 67.8146 ns | 0.6 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.83 | -40 | 0.015182 | 0.020131 | harsh, tt_n40C_1v80_aged | 20.42 | +2.99627 ns | fall delay | 70.7971 ns | 70.7751 ns | 0.6 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.83 | -40 | 0.034996 | 0.19499 | default, tt_n40C_0v90_aged | 0.2765 | +15.2225 ps | fall delay | 3.54037 ns | 3.54004 ns | 0.2 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.83 | -40 | 0.034996 | 0.19499 | harsh, tt_n40C_1v80_aged | 26.44 | +1.90315 ns | fall delay | 5.4283 ns | 5.42787 ns | 0.2 % | pass |
| lpflow_inputisolatch_1 | D | 0.83 | -40 | 0.034996 | 0.038194 | default, tt_n40C_0v90_aged | 0.2362 | +52.1876 ps | fall slew | 29.1755 ns | 29.1697 ns | 0.4 % | pass |
| lpflow_inputisolatch_1 | D | 0.83 | -40 | 0.034996 | 0.038194 | harsh, tt_n40C_1v80_aged | 20.08 | +5.08396 ns | fall slew | 29.6636 ns | 29.6536 ns | 0.7 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | -40 | 0.080668 | 0.1001 | default, tt_n40C_0v90_aged | 0.2362 | +46.6254 ps | fall delay | 210.334 ns | 210.237 ns | 0.9 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | -40 | 0.080668 | 0.1001 | harsh, tt_n40C_1v80_aged | 20.08 | +5.87897 ns | fall delay | 216.166 ns | 216.089 ns | 0.7 % | pass |
| lpflow_inputiso1p_1 | A | 0.83 | 25 | 0.080668 | 0.10166 | default, tt_025C_0v90_aged | 0.1623 | +9.54607 ps | fall delay | 16.3745 ns | 16.3765 ns | 0.2 % | pass |
| lpflow_inputiso1p_1 | A | 0.83 | 25 | 0.080668 | 0.10166 | harsh, tt_025C_1v80_aged | 16.06 | +1.06015 ns | fall delay | 17.4251 ns | 17.4271 ns | 0.2 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 25 | 0.18595 | 0.0008106 | default, tt_025C_0v90_aged | 0.1623 | +2.08229 ps | rise slew | 1.31549 ns | 1.31521 ns | 0.4 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 25 | 0.18595 | 0.0008106 | harsh, tt_025C_1v80_aged | 16.06 | +207.827 ps | rise slew | 1.31554 ns | 1.31526 ns | 0.4 % | pass |
| lpflow_isobufsrc_4 | A | 0.83 | 25 | 0.42862 | 0.002375 | default, tt_025C_0v90_aged | 0.1686 | +2.30481 ps | rise delay | 4.05503 ns | 4.0531 ns | 1.0 % | pass |
| lpflow_isobufsrc_4 | A | 0.83 | 25 | 0.42862 | 0.002375 | harsh, tt_025C_1v80_aged | 18.87 | +205.952 ps | rise delay | 4.19039 ns | 4.18882 ns | 0.8 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 25 | 0.98799 | 0.006711 | default, tt_025C_0v90_aged | 0.1686 | +72.8247 fs | rise slew | 5.33239 ns | 5.33403 ns | 0.6 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 25 | 0.98799 | 0.006711 | harsh, tt_025C_1v80_aged | 18.87 | +7.79569 ps | rise slew | 5.34041 ns | 5.34206 ns | 0.6 % | pass |
| lpflow_isobufsrc_16 | A | 0.83 | 25 | 0.015182 | 0.030561 | default, tt_025C_0v90_aged | 0.168 | +2.22563 ps | rise slew | 5.80798 ns | 5.80976 ns | 0.6 % | pass |
| lpflow_isobufsrc_16 | A | 0.83 | 25 | 0.015182 | 0.030561 | harsh, tt_025C_1v80_aged | 18.85 | +220.423 ps | rise slew | 5.81481 ns | 5.81659 ns | 0.6 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 25 | 0.034996 | 0.098971 | default, tt_025C_0v90_aged | 0.168 | +108.383 fs | rise slew | 14.6674 ns | 14.6735 ns | 0.8 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 25 | 0.034996 | 0.098971 | harsh, tt_025C_1v80_aged | 18.85 | +3.00863 ps | rise slew | 14.674 ns | 14.6801 ns | 0.8 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.83 | 25 | 0.080668 | 0.16633 | default, tt_025C_0v90_aged | 0.1785 | +13.9513 ps | fall delay | 10.8822 ns | 10.8808 ns | 0.3 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.83 | 25 | 0.080668 | 0.16633 | harsh, tt_025C_1v80_aged | 18.28 | +1.49557 ns | fall delay | 12.3638 ns | 12.3625 ns | 0.2 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.83 | 25 | 0.18595 | 0.0009702 | default, tt_025C_0v90_aged | 0.1934 | +232.192 fs | fall slew | 80.5375 ps | 80.4821 ps | 1.4 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.83 | 25 | 0.18595 | 0.0009702 | harsh, tt_025C_1v80_aged | 22.76 | +32.4685 ps | fall slew | 107.665 ps | 107.591 ps | 1.4 % | pass |
| lpflow_inputisolatch_1 | D | 0.83 | 25 | 0.18595 | 0.00080946 | default, tt_025C_0v90_aged | 0.1805 | +2.64665 ps | rise delay | 2.81702 ns | 2.81614 ns | 0.6 % | pass |
| lpflow_inputisolatch_1 | D | 0.83 | 25 | 0.18595 | 0.00080946 | harsh, tt_025C_1v80_aged | 16.61 | +324.883 ps | rise delay | 2.96086 ns | 2.96001 ns | 0.6 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | 25 | 0.42862 | 0.0021215 | default, tt_025C_0v90_aged | 0.1805 | +3.32829 ps | rise delay | 5.84098 ns | 5.83906 ns | 0.7 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | 25 | 0.42862 | 0.0021215 | harsh, tt_025C_1v80_aged | 16.61 | +431.01 ps | rise delay | 6.07194 ns | 6.06967 ns | 0.7 % | pass |
| lpflow_inputiso1p_1 | A | 0.83 | 125 | 0.42862 | 0.0021304 | default, tt_125C_0v90_aged | 0.08935 | +272.032 fs | rise delay | 742.586 ps | 742.407 ps | 0.5 % | pass |
| lpflow_inputiso1p_1 | A | 0.83 | 125 | 0.42862 | 0.0021304 | harsh, tt_125C_1v80_aged | 12.04 | +35.0151 ps | rise delay | 768.376 ps | 768.217 ps | 0.4 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 125 | 0.98799 | 0.0055993 | default, tt_125C_0v90_aged | 0.08935 | +359.828 fs | fall delay | 2.78351 ns | 2.78309 ns | 0.3 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 0.83 | 125 | 0.98799 | 0.0055993 | harsh, tt_125C_1v80_aged | 12.04 | +44.5781 ps | fall delay | 2.82772 ns | 2.82731 ns | 0.3 % | pass |
| lpflow_isobufsrc_4 | A | 0.83 | 125 | 0.015182 | 0.018963 | default, tt_125C_0v90_aged | 0.0917 | +302.181 fs | fall delay | 1.3059 ns | 1.30561 ns | 0.4 % | pass |
| lpflow_isobufsrc_4 | A | 0.83 | 125 | 0.015182 | 0.018963 | harsh, tt_125C_1v80_aged | 14.28 | +52.5243 ps | fall delay | 1.337 ns | 1.33672 ns | 0.4 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 125 | 0.034996 | 0.053585 | default, tt_125C_0v90_aged | 0.0917 | +309.196 fs | fall delay | 530.706 ps | 530.518 ps | 0.7 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 0.83 | 125 | 0.034996 | 0.053585 | harsh, tt_125C_1v80_aged | 14.28 | +5.31601 ps | fall delay | 534.674 ps | 534.485 ps | 0.7 % | pass |
| lpflow_isobufsrc_16 | A | 0.83 | 125 | 0.080668 | 0.32052 | default, tt_125C_0v90_aged | 0.0905 | +615.211 fs | rise delay | 4.25321 ns | 4.25237 ns | 0.4 % | pass |
| lpflow_isobufsrc_16 | A | 0.83 | 125 | 0.080668 | 0.32052 | harsh, tt_125C_1v80_aged | 14.27 | +80.7792 ps | rise delay | 4.31202 ns | 4.31117 ns | 0.4 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 125 | 0.18595 | 0.00089979 | default, tt_125C_0v90_aged | 0.0905 | +33.3485 fs | fall slew | 39.6569 ps | 39.6867 ps | 1.5 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 0.83 | 125 | 0.18595 | 0.00089979 | harsh, tt_125C_1v80_aged | 14.27 | +448.642 fs | fall slew | 39.8945 ps | 39.9151 ps | 1.0 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.83 | 125 | 0.42862 | 0.0024366 | default, tt_125C_0v90_aged | 0.08711 | +241.449 fs | rise slew | 194.348 ps | 194.431 ps | 0.9 % | pass |
| lpflow_clkbufkapwr_2 | A | 0.83 | 125 | 0.42862 | 0.0024366 | harsh, tt_125C_1v80_aged | 14.99 | +46.1882 ps | rise slew | 198.972 ps | 199.048 ps | 0.8 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.83 | 125 | 0.98799 | 0.013754 | default, tt_125C_0v90_aged | 0.09617 | +193.209 fs | rise slew | 242.575 ps | 242.642 ps | 0.6 % | pass |
| lpflow_clkinvkapwr_8 | A | 0.83 | 125 | 0.98799 | 0.013754 | harsh, tt_125C_1v80_aged | 17.28 | +34.7214 ps | rise slew | 241.718 ps | 241.791 ps | 0.6 % | pass |
| lpflow_inputisolatch_1 | D | 0.83 | 125 | 0.98799 | 0.0055603 | default, tt_125C_0v90_aged | 0.08986 | +373.133 fs | fall delay | 3.59044 ns | 3.59008 ns | 0.2 % | pass |
| lpflow_inputisolatch_1 | D | 0.83 | 125 | 0.98799 | 0.0055603 | harsh, tt_125C_1v80_aged | 13.26 | +55.5351 ps | fall slew | 706.781 ps | 706.89 ps | 0.3 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | 125 | 0.015182 | 0.014573 | default, tt_125C_0v90_aged | 0.08986 | +683.977 fs | rise delay | 2.48098 ns | 2.48047 ns | 0.4 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 0.83 | 125 | 0.015182 | 0.014573 | harsh, tt_125C_1v80_aged | 13.26 | +108.068 ps | rise delay | 2.54796 ns | 2.5475 ns | 0.4 % | pass |
| lpflow_inputiso1p_1 | A | 1.80 | -40 | 0.015182 | 0.014716 | default, tt_n40C_1v80_aged | 1.756 | +227.001 fs | rise delay | 160.177 ps | 159.935 ps | 3.0 % | pass |
| lpflow_inputiso1p_1 | A | 1.80 | -40 | 0.015182 | 0.014716 | harsh, tt_n40C_1v80_aged | 19.44 | +2.55431 ps | rise delay | 160.593 ps | 160.35 ps | 3.0 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | -40 | 0.034996 | 0.038679 | default, tt_n40C_1v80_aged | 1.756 | +341.682 fs | fall delay | 314.911 ps | 314.592 ps | 2.0 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | -40 | 0.034996 | 0.038679 | harsh, tt_n40C_1v80_aged | 19.44 | +3.86086 ps | fall delay | 318.43 ps | 318.115 ps | 2.0 % | pass |
| lpflow_isobufsrc_4 | A | 1.80 | -40 | 0.080668 | 0.15142 | default, tt_n40C_1v80_aged | 1.991 | +272.495 fs | fall delay | 272.701 ps | 272.51 ps | 1.4 % | pass |
| lpflow_isobufsrc_4 | A | 1.80 | -40 | 0.080668 | 0.15142 | harsh, tt_n40C_1v80_aged | 21.85 | +3.07466 ps | fall delay | 275.503 ps | 275.313 ps | 1.4 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | -40 | 0.18595 | 0.00084049 | default, tt_n40C_1v80_aged | 1.991 | +8.55568 fs | rise slew | 38.0528 ps | 38.1966 ps | 7.2 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | -40 | 0.18595 | 0.00084049 | harsh, tt_n40C_1v80_aged | 21.85 | +16.0952 fs | rise slew | 38.0565 ps | 38.1996 ps | 7.2 % | pass |
| lpflow_isobufsrc_16 | A | 1.80 | -40 | 0.42862 | 0.0029139 | default, tt_n40C_1v80_aged | 1.988 | +768.476 fs | rise slew | 30.4558 ps | 30.6229 ps | 8.4 % | pass |
| lpflow_isobufsrc_16 | A | 1.80 | -40 | 0.42862 | 0.0029139 | harsh, tt_n40C_1v80_aged | 21.82 | +8.4384 ps | rise slew | 30.4452 ps | 30.6265 ps | 9.1 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | -40 | 0.98799 | 0.0094368 | default, tt_n40C_1v80_aged | 1.988 | +44.3703 fs | fall delay | 977.921 fs | 902.178 fs | 3.8 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | -40 | 0.98799 | 0.0094368 | harsh, tt_n40C_1v80_aged | 21.82 | +44.1818 fs | fall delay | 977.733 fs | 902.05 fs | 3.8 % | pass |
| lpflow_clkbufkapwr_2 | A | 1.80 | -40 | 0.015182 | 0.020131 | default, tt_n40C_1v80_aged | 1.844 | +146.708 fs | fall delay | 117.304 ps | 117.085 ps | 3.7 % | pass |
| lpflow_clkbufkapwr_2 | A | 1.80 | -40 | 0.015182 | 0.020131 | harsh, tt_n40C_1v80_aged | 20.42 | +1.65113 ps | fall delay | 118.808 ps | 118.591 ps | 3.7 % | pass |
| lpflow_clkinvkapwr_8 | A | 1.80 | -40 | 0.034996 | 0.19499 | default, tt_n40C_1v80_aged | 2.409 | +364.733 fs | rise delay | 158.149 ps | 157.941 ps | 2.6 % | pass |
| lpflow_clkinvkapwr_8 | A | 1.80 | -40 | 0.034996 | 0.19499 | harsh, tt_n40C_1v80_aged | 26.44 | +4.10196 ps | rise delay | 158.141 ps | 157.933 ps | 2.6 % | pass |
| lpflow_inputisolatch_1 | D | 1.80 | -40 | 0.080668 | 0.1001 | default, tt_n40C_1v80_aged | 1.813 | +739.399 fs | fall delay | 626.028 ps | 625.764 ps | 0.8 % | pass |
| lpflow_inputisolatch_1 | D | 1.80 | -40 | 0.080668 | 0.1001 | harsh, tt_n40C_1v80_aged | 20.08 | +8.33725 ps | fall delay | 633.626 ps | 633.359 ps | 0.8 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | -40 | 0.18595 | 0.00080946 | default, tt_n40C_1v80_aged | 1.813 | +566.912 fs | rise slew | 23.1782 ps | 23.2877 ps | 5.5 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | -40 | 0.18595 | 0.00080946 | harsh, tt_n40C_1v80_aged | 20.08 | +6.23258 ps | rise slew | 23.2123 ps | 23.3313 ps | 6.0 % | pass |
| lpflow_inputiso1p_1 | A | 1.80 | 25 | 0.080668 | 0.10166 | default, tt_025C_1v80_aged | 1.483 | +623.566 fs | rise delay | 812.811 ps | 812.525 ps | 0.7 % | pass |
| lpflow_inputiso1p_1 | A | 1.80 | 25 | 0.080668 | 0.10166 | harsh, tt_025C_1v80_aged | 16.06 | +6.96626 ps | rise delay | 813.813 ps | 813.546 ps | 0.7 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 25 | 0.18595 | 0.0008106 | default, tt_025C_1v80_aged | 1.483 | +129.949 fs | rise slew | 18.7795 ps | 18.9935 ps | 10.7 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 25 | 0.18595 | 0.0008106 | harsh, tt_025C_1v80_aged | 16.06 | +1.41766 ps | rise slew | 18.7654 ps | 18.9783 ps | 10.6 % | pass |
| lpflow_isobufsrc_4 | A | 1.80 | 25 | 0.42862 | 0.002375 | default, tt_025C_1v80_aged | 1.754 | +660.711 fs | rise slew | 42.3141 ps | 42.4943 ps | 8.5 % | pass |
| lpflow_isobufsrc_4 | A | 1.80 | 25 | 0.42862 | 0.002375 | harsh, tt_025C_1v80_aged | 18.87 | +7.11699 ps | rise slew | 42.3073 ps | 42.5011 ps | 9.2 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 25 | 0.98799 | 0.006711 | default, tt_025C_1v80_aged | 1.754 | +219.995 fs | fall delay | 63.7399 ps | 63.6461 ps | 2.9 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 25 | 0.98799 | 0.006711 | harsh, tt_025C_1v80_aged | 18.87 | +221.31 fs | fall delay | 63.7412 ps | 63.6475 ps | 2.9 % | pass |
| lpflow_isobufsrc_16 | A | 1.80 | 25 | 0.015182 | 0.030561 | default, tt_025C_1v80_aged | 1.752 | +99.6186 fs | rise delay | 114.039 ps | 113.768 ps | 4.7 % | pass |
| lpflow_isobufsrc_16 | A | 1.80 | 25 | 0.015182 | 0.030561 | harsh, tt_025C_1v80_aged | 18.85 | +1.09748 ps | rise delay | 114.868 ps | 114.596 ps | 4.7 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 25 | 0.034996 | 0.098971 | default, tt_025C_1v80_aged | 1.752 | +11.4695 fs | fall delay | 40.0539 ps | 39.9665 ps | 4.4 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 25 | 0.034996 | 0.098971 | harsh, tt_025C_1v80_aged | 18.85 | +11.4785 fs | fall delay | 40.0539 ps | 39.9665 ps | 4.4 % | pass |
| lpflow_clkbufkapwr_2 | A | 1.80 | 25 | 0.080668 | 0.16633 | default, tt_025C_1v80_aged | 1.718 | +737.992 fs | rise delay | 687.044 ps | 686.791 ps | 0.7 % | pass |
| lpflow_clkbufkapwr_2 | A | 1.80 | 25 | 0.080668 | 0.16633 | harsh, tt_025C_1v80_aged | 18.28 | +8.26757 ps | rise delay | 688.224 ps | 687.976 ps | 0.7 % | pass |
| lpflow_clkinvkapwr_8 | A | 1.80 | 25 | 0.18595 | 0.0009702 | default, tt_025C_1v80_aged | 2.114 | +323.658 fs | rise delay | 47.2747 ps | 47.128 ps | 6.2 % | pass |
| lpflow_clkinvkapwr_8 | A | 1.80 | 25 | 0.18595 | 0.0009702 | harsh, tt_025C_1v80_aged | 22.76 | +3.50728 ps | rise delay | 46.9261 ps | 46.7797 ps | 6.2 % | pass |
| lpflow_inputisolatch_1 | D | 1.80 | 25 | 0.42862 | 0.0021215 | default, tt_025C_1v80_aged | 1.554 | +239.221 fs | rise slew | 43.3466 ps | 43.4788 ps | 6.1 % | pass |
| lpflow_inputisolatch_1 | D | 1.80 | 25 | 0.42862 | 0.0021215 | harsh, tt_025C_1v80_aged | 16.61 | +2.67098 ps | rise slew | 43.3403 ps | 43.4733 ps | 6.1 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | 25 | 0.98799 | 0.0055603 | default, tt_025C_1v80_aged | 1.554 | +1.50735 ps | rise slew | 72.533 ps | 72.6292 ps | 2.7 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | 25 | 0.98799 | 0.0055603 | harsh, tt_025C_1v80_aged | 16.61 | +16.1995 ps | rise slew | 72.5795 ps | 72.6766 ps | 2.7 % | pass |
| lpflow_inputiso1p_1 | A | 1.80 | 125 | 0.42862 | 0.0021304 | default, tt_125C_1v80_aged | 1.244 | +440.398 fs | rise slew | 36.9529 ps | 37.116 ps | 8.2 % | pass |
| lpflow_inputiso1p_1 | A | 1.80 | 125 | 0.42862 | 0.0021304 | harsh, tt_125C_1v80_aged | 12.04 | +4.27581 ps | rise slew | 36.9749 ps | 37.1262 ps | 7.6 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 125 | 0.98799 | 0.0055993 | default, tt_125C_1v80_aged | 1.244 | +648.654 fs | rise slew | 72.337 ps | 72.4755 ps | 3.8 % | pass |
| lpflow_inputiso1p_1 | SLEEP | 1.80 | 125 | 0.98799 | 0.0055993 | harsh, tt_125C_1v80_aged | 12.04 | +1.5058 ps | rise slew | 72.3534 ps | 72.4876 ps | 3.7 % | pass |
| lpflow_isobufsrc_4 | A | 1.80 | 125 | 0.015182 | 0.018963 | default, tt_125C_1v80_aged | 1.477 | +89.4005 fs | fall delay | 124.879 ps | 124.661 ps | 3.5 % | pass |
| lpflow_isobufsrc_4 | A | 1.80 | 125 | 0.015182 | 0.018963 | harsh, tt_125C_1v80_aged | 14.28 | +805.33 fs | fall delay | 125.595 ps | 125.378 ps | 3.5 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 125 | 0.034996 | 0.053585 | default, tt_125C_1v80_aged | 1.477 | +76.344 fs | rise delay | 231.593 ps | 231.317 ps | 2.4 % | pass |
| lpflow_isobufsrc_4 | SLEEP | 1.80 | 125 | 0.034996 | 0.053585 | harsh, tt_125C_1v80_aged | 14.28 | +73.5436 fs | rise delay | 231.635 ps | 231.359 ps | 2.4 % | pass |
| lpflow_isobufsrc_16 | A | 1.80 | 125 | 0.080668 | 0.32052 | default, tt_125C_1v80_aged | 1.477 | +157.066 fs | fall delay | 220.631 ps | 220.466 ps | 1.5 % | pass |
| lpflow_isobufsrc_16 | A | 1.80 | 125 | 0.080668 | 0.32052 | harsh, tt_125C_1v80_aged | 14.27 | +1.43043 ps | fall delay | 221.904 ps | 221.74 ps | 1.5 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 125 | 0.18595 | 0.00089979 | default, tt_125C_1v80_aged | 1.477 | +139.893 fs | rise slew | 42.517 ps | 42.664 ps | 6.9 % | pass |
| lpflow_isobufsrc_16 | SLEEP | 1.80 | 125 | 0.18595 | 0.00089979 | harsh, tt_125C_1v80_aged | 14.27 | +139.651 fs | rise slew | 42.5165 ps | 42.6636 ps | 6.9 % | pass |
| lpflow_clkbufkapwr_2 | A | 1.80 | 125 | 0.42862 | 0.0024366 | default, tt_125C_1v80_aged | 1.525 | +489.345 fs | rise slew | 33.0363 ps | 33.1783 ps | 7.1 % | pass |
| lpflow_clkbufkapwr_2 | A | 1.80 | 125 | 0.42862 | 0.0024366 | harsh, tt_125C_1v80_aged | 14.99 | +4.83078 ps | rise slew | 33.1428 ps | 33.2904 ps | 7.4 % | pass |
| lpflow_clkinvkapwr_8 | A | 1.80 | 125 | 0.98799 | 0.013754 | default, tt_125C_1v80_aged | 1.701 | +1.03339 ps | rise delay | 99.1759 ps | 99.0456 ps | 2.6 % | pass |
| lpflow_clkinvkapwr_8 | A | 1.80 | 125 | 0.98799 | 0.013754 | harsh, tt_125C_1v80_aged | 17.28 | +10.5576 ps | rise delay | 93.9622 ps | 93.8316 ps | 2.8 % | pass |
| lpflow_inputisolatch_1 | D | 1.80 | 125 | 0.015182 | 0.014573 | default, tt_125C_1v80_aged | 1.373 | +214.879 fs | fall delay | 313.159 ps | 312.815 ps | 2.2 % | pass |
| lpflow_inputisolatch_1 | D | 1.80 | 125 | 0.015182 | 0.014573 | harsh, tt_125C_1v80_aged | 13.26 | +2.04933 ps | fall delay | 314.994 ps | 314.651 ps | 2.2 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | 125 | 0.034996 | 0.038194 | default, tt_125C_1v80_aged | 1.373 | +372.41 fs | rise delay | 417.845 ps | 417.596 ps | 1.2 % | pass |
| lpflow_inputisolatch_1 | SLEEP_B | 1.80 | 125 | 0.034996 | 0.038194 | harsh, tt_125C_1v80_aged | 13.26 | +3.49981 ps | rise delay | 418.729 ps | 418.481 ps | 1.2 % | pass |

The worst of the 720 judged figures is the rise slew of lpflow_inputiso1p_1 SLEEP at 1.80 V, 25 C, 0.18595 ns, 0.0008106 pF, default shifts of tt_025C_1v80_aged, at 10.7 % of its bound. No judged figure misses the bound.

## 4 Benchmark

One run simulated 100 samples of lpflow_clkinvkapwr_8 A at tt_025C_1v80, each with its own threshold shift on every transistor (normal, sigma 20 mV, seed 20261219), as one solver batch and as 100 ngspice decks with series gate sources, one after another on one thread. Each input edge is a transient of its own. The decks step at most a 1,000th of each window and the batch at most a 200th with its own step control. The solver batch took 9.1 s and the decks 70.6 s, so the solver is 7.74 times as fast per sample. Its worst error against the decks over the samples is 20.1 % of the bound.
