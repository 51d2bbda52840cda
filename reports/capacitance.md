# Input capacitance and the stage check

This report was written by `ucpathage characterise --set main` at commit 0ab4e33fcece.

## 1 Capacitance

Each edge's capacitance is the charge that the input draws from the start of its edge to its delay threshold, over the voltage to that threshold, at the middle slew and load of the arc's starting index. The charge over the whole settled edge, over the supply, is given beside it. It is the same on both edges and is not written.

| corner | cell | pin | rise_capacitance (fF) | fall_capacitance (fF) | charge over swing (fF) |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.689 | 1.294 | 1.709 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.555 | 13.050 | 17.981 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.938 | 0.902 | 1.090 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.947 | 0.901 | 1.082 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.674 | 6.541 | 8.226 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 30.519 | 25.871 | 32.903 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.918 | 1.635 | 2.056 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.653 | 6.465 | 8.147 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.642 | 1.240 | 1.656 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.062 | 12.385 | 17.361 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.917 | 0.885 | 1.068 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.928 | 0.882 | 1.057 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.501 | 6.337 | 8.005 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 29.603 | 25.162 | 32.018 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.875 | 1.584 | 2.001 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.467 | 6.268 | 7.900 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.732 | 1.403 | 1.793 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.967 | 14.381 | 18.958 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.967 | 0.929 | 1.124 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.972 | 0.941 | 1.119 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.848 | 6.948 | 8.574 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 31.455 | 27.198 | 34.296 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.962 | 1.737 | 2.143 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.836 | 6.930 | 8.522 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.918 | 0.973 | 1.136 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 9.614 | 10.221 | 11.752 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.595 | 0.616 | 0.748 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.596 | 0.616 | 0.725 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.469 | 4.740 | 5.587 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 17.640 | 18.831 | 22.327 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.117 | 1.185 | 1.397 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.462 | 4.721 | 5.361 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.971 | 0.971 | 1.166 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 10.261 | 10.106 | 12.059 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.621 | 0.631 | 0.773 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.623 | 0.630 | 0.757 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.686 | 4.785 | 5.736 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 18.464 | 18.992 | 22.942 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.171 | 1.196 | 1.434 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.678 | 4.756 | 5.589 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.175 | 1.033 | 1.309 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 12.668 | 10.692 | 13.682 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.704 | 0.680 | 0.845 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.707 | 0.678 | 0.838 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.516 | 5.103 | 6.361 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 21.873 | 20.242 | 25.441 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.379 | 1.276 | 1.590 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.512 | 5.068 | 6.295 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.937 | 1.006 | 1.164 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 9.858 | 10.443 | 12.003 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.610 | 0.655 | 0.777 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.611 | 0.654 | 0.757 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.548 | 4.977 | 5.751 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 17.864 | 19.777 | 23.005 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.137 | 1.244 | 1.438 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.535 | 4.949 | 5.556 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.052 | 1.016 | 1.230 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 11.230 | 10.445 | 12.740 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.661 | 0.678 | 0.817 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.664 | 0.676 | 0.803 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.017 | 5.067 | 6.049 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 19.679 | 20.081 | 24.195 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.254 | 1.267 | 1.512 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.007 | 5.030 | 5.920 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.280 | 1.087 | 1.395 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 13.937 | 11.167 | 14.629 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.748 | 0.727 | 0.895 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.753 | 0.725 | 0.888 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.958 | 5.408 | 6.757 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 23.421 | 21.375 | 27.028 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.489 | 1.353 | 1.690 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.951 | 5.359 | 6.692 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.014 | 1.059 | 1.231 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 10.783 | 10.834 | 12.685 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.653 | 0.712 | 0.829 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.656 | 0.711 | 0.811 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.861 | 5.316 | 6.082 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 19.019 | 21.103 | 24.331 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.215 | 1.329 | 1.521 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.850 | 5.281 | 5.911 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.169 | 1.068 | 1.320 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 12.634 | 10.858 | 13.704 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.712 | 0.731 | 0.873 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.718 | 0.729 | 0.861 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.505 | 5.383 | 6.465 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 21.420 | 21.304 | 25.860 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.376 | 1.346 | 1.616 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.493 | 5.339 | 6.349 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.382 | 1.145 | 1.481 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 15.135 | 11.695 | 15.567 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.789 | 0.775 | 0.945 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.798 | 0.772 | 0.939 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 6.384 | 5.722 | 7.151 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 24.933 | 22.597 | 28.602 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.596 | 1.430 | 1.788 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 6.373 | 5.663 | 7.090 |

## 2 Stage check

Each pin is driven by 2 driver arcs at 2 input slews each, once into the real pin, whose cell drives the middle load of its index, and once into a capacitor of the written value of that pin edge. The driver's delays must agree within 5 % or 2 ps, whichever is larger. The table gives the worst of the stages of each pin by its share of that bound.

| corner | cell | pin | driver | driver slew (ns) | pin edge | real pin (ps) | capacitor (ps) | error (ps) | share of bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 66.64 | 67.19 | +0.56 | 17 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 95.94 | 95.19 | -0.75 | 16 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 62.95 | 63.40 | +0.45 | 14 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 63.18 | 63.45 | +0.27 | 8 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 91.24 | 91.81 | +0.57 | 12 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.05313 | rise | 182.86 | 177.14 | -5.72 | 63 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.00 | 68.28 | +0.28 | 8 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 90.95 | 91.73 | +0.78 | 17 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 66.06 | 66.56 | +0.49 | 15 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 135.39 | 136.00 | +0.61 | 9 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 62.40 | 62.79 | +0.38 | 12 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 62.61 | 62.85 | +0.24 | 8 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 91.86 | 92.35 | +0.49 | 11 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.05313 | rise | 196.21 | 190.77 | -5.43 | 55 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.47 | 67.71 | +0.24 | 7 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 91.48 | 92.21 | +0.73 | 16 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.58 | 68.16 | +0.58 | 17 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 102.61 | 101.01 | -1.60 | 31 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 63.80 | 64.33 | +0.53 | 17 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 64.07 | 64.36 | +0.29 | 9 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 73.24 | 72.55 | -0.70 | 19 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | rise | 316.80 | 304.50 | -12.30 | 78 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 48.38 | 48.12 | -0.26 | 11 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 73.24 | 72.46 | -0.78 | 21 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13536773.87 | 13549010.51 | +12236.64 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 14850652.41 | 14868757.44 | +18105.03 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13405155.80 | 13416109.75 | +10953.95 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13405049.93 | 13415561.30 | +10511.37 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 14297306.27 | 14315792.98 | +18486.70 | 3 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5845 | rise | 33717406.61 | 33491453.84 | -225952.76 | 13 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13599036.81 | 13612721.46 | +13684.65 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 14290687.29 | 14308769.97 | +18082.68 | 3 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 212734.30 | 212888.61 | +154.32 | 1 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 231945.78 | 232630.90 | +685.12 | 6 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 210436.31 | 210593.23 | +156.91 | 1 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 210443.78 | 210585.40 | +141.62 | 1 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 169421.48 | 169653.20 | +231.72 | 3 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 260094.27 | 260686.80 | +592.53 | 5 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 214031.04 | 214209.79 | +178.75 | 2 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 169265.91 | 169538.43 | +272.52 | 3 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 9416.29 | 9428.29 | +12.00 | 3 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 13040.69 | 13083.67 | +42.98 | 7 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5.845 | rise | 6707.11 | 6712.63 | +5.52 | 2 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 9209.68 | 9214.71 | +5.02 | 1 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 10901.19 | 10918.58 | +17.40 | 3 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5.845 | fall | 7234.00 | 7268.68 | +34.67 | 10 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 9505.83 | 9513.44 | +7.61 | 2 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 10897.03 | 10917.38 | +20.34 | 4 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 386413.38 | 387032.04 | +618.66 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | rise | 388207.27 | 389567.50 | +1360.24 | 7 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 383144.19 | 383780.85 | +636.67 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 383154.52 | 383769.98 | +615.47 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 406615.56 | 407554.62 | +939.06 | 5 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 435780.25 | 437023.54 | +1243.29 | 6 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 388118.26 | 388831.11 | +712.85 | 4 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 406399.11 | 407307.09 | +907.98 | 4 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 18618.94 | 18639.83 | +20.90 | 2 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 20569.25 | 20703.85 | +134.60 | 13 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 18433.00 | 18455.52 | +22.52 | 2 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 18433.69 | 18454.59 | +20.90 | 2 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 14321.82 | 14363.18 | +41.36 | 6 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 29175.23 | 29289.63 | +114.40 | 8 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 18733.23 | 18758.28 | +25.05 | 3 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 14309.79 | 14354.35 | +44.56 | 6 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1536.43 | 1539.09 | +2.66 | 3 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 2378.16 | 2388.60 | +10.44 | 9 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.01 | rise | 1351.07 | 1352.50 | +1.43 | 2 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.01 | rise | 1352.54 | 1353.25 | +0.71 | 1 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1862.51 | 1866.14 | +3.62 | 4 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.01 | fall | 1170.36 | 1176.80 | +6.45 | 11 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1554.16 | 1555.42 | +1.26 | 2 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1861.21 | 1865.61 | +4.40 | 5 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 21882.30 | 21929.07 | +46.77 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 22930.08 | 23163.60 | +233.52 | 20 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 21696.17 | 21743.96 | +47.79 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 21696.60 | 21743.05 | +46.45 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 15206.97 | 15276.95 | +69.99 | 9 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 33892.09 | 34140.60 | +248.50 | 15 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 21994.49 | 22047.62 | +53.14 | 5 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 15191.62 | 15265.05 | +73.43 | 10 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 1388.19 | 1390.35 | +2.16 | 3 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 2780.56 | 2801.19 | +20.63 | 15 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2308.18 | 2311.04 | +2.86 | 2 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2308.34 | 2310.88 | +2.55 | 2 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 1924.15 | 1930.39 | +6.23 | 6 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 3854.63 | 3868.81 | +14.19 | 7 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2347.16 | 2350.15 | +2.98 | 3 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 1922.15 | 1928.78 | +6.62 | 7 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 495.14 | 496.38 | +1.24 | 5 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 821.49 | 825.54 | +4.06 | 10 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 478.01 | 478.82 | +0.81 | 3 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 478.74 | 479.08 | +0.34 | 1 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 619.81 | 621.19 | +1.38 | 4 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.3454 | fall | 376.09 | 378.57 | +2.48 | 13 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 501.89 | 502.38 | +0.49 | 2 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 619.12 | 620.91 | +1.79 | 6 % | pass |
