# Input capacitance and the stage check

This report was written by `ucpathage characterise --set main` at commit 31e6fe8bc563.

## 1 Capacitance

Each edge's capacitance is the charge that the input draws from the start of its edge to its delay threshold, over the voltage to that threshold, at the middle slew and load of the arc's starting index. The charge over the whole settled edge, over the supply, is given beside it. It is the same on both edges and is not written.

| corner | cell | pin | rise_capacitance (fF) | fall_capacitance (fF) | charge over swing (fF) |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.679 | 1.295 | 1.709 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.497 | 13.051 | 17.981 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.929 | 0.902 | 1.090 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.943 | 0.902 | 1.082 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.234 | 1.049 | 1.287 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 1.118 | 1.003 | 1.235 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.651 | 6.543 | 8.226 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 30.396 | 25.880 | 32.903 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.912 | 1.636 | 2.056 |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.620 | 6.467 | 8.147 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.635 | 1.240 | 1.656 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.014 | 12.385 | 17.361 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.911 | 0.885 | 1.068 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.925 | 0.882 | 1.057 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.197 | 1.014 | 1.242 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 1.091 | 0.971 | 1.205 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.486 | 6.337 | 8.004 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 29.406 | 25.165 | 32.017 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.872 | 1.584 | 2.002 |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.442 | 6.270 | 7.901 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.718 | 1.403 | 1.792 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.867 | 14.380 | 18.958 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.952 | 0.929 | 1.124 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.964 | 0.941 | 1.119 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.276 | 1.126 | 1.352 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 1.148 | 1.061 | 1.283 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.807 | 6.950 | 8.574 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 31.241 | 27.197 | 34.296 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.951 | 1.738 | 2.143 |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.783 | 6.931 | 8.522 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.634 | 1.240 | 1.655 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.004 | 12.383 | 17.358 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.911 | 0.885 | 1.068 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.925 | 0.882 | 1.057 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.196 | 1.014 | 1.242 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 1.090 | 0.971 | 1.205 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.482 | 6.336 | 8.003 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 29.405 | 25.165 | 32.017 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.870 | 1.584 | 2.001 |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.441 | 6.270 | 7.901 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.679 | 1.295 | 1.708 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.488 | 13.050 | 17.978 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.928 | 0.902 | 1.090 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.943 | 0.902 | 1.082 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.233 | 1.049 | 1.286 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 1.117 | 1.003 | 1.235 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.647 | 6.543 | 8.224 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 30.392 | 25.880 | 32.902 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.911 | 1.636 | 2.056 |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.619 | 6.467 | 8.147 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.717 | 1.403 | 1.792 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 18.860 | 14.379 | 18.956 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.951 | 0.929 | 1.124 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.964 | 0.941 | 1.119 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.276 | 1.126 | 1.352 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 1.147 | 1.061 | 1.282 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 7.804 | 6.950 | 8.573 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 31.224 | 27.196 | 34.293 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.950 | 1.738 | 2.143 |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 7.781 | 6.930 | 8.521 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.917 | 0.972 | 1.135 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 9.610 | 10.214 | 11.746 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.595 | 0.616 | 0.747 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.596 | 0.616 | 0.724 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.700 | 0.748 | 0.796 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.667 | 0.692 | 0.834 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.466 | 4.736 | 5.584 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 17.592 | 18.851 | 22.334 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.117 | 1.184 | 1.396 |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.460 | 4.723 | 5.360 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.971 | 0.972 | 1.166 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 10.261 | 10.111 | 12.059 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.621 | 0.632 | 0.773 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.623 | 0.631 | 0.757 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.740 | 0.756 | 0.854 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.708 | 0.705 | 0.865 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.687 | 4.787 | 5.736 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 18.429 | 19.000 | 22.942 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.171 | 1.197 | 1.434 |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.678 | 4.757 | 5.589 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.175 | 1.033 | 1.308 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 12.670 | 10.691 | 13.682 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.704 | 0.680 | 0.845 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.707 | 0.678 | 0.838 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.877 | 0.816 | 0.989 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.831 | 0.764 | 0.962 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.517 | 5.104 | 6.360 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 21.855 | 20.225 | 25.441 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.379 | 1.276 | 1.590 |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.513 | 5.069 | 6.295 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.937 | 1.007 | 1.164 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 9.856 | 10.446 | 12.003 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.610 | 0.655 | 0.777 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.611 | 0.654 | 0.757 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.717 | 0.784 | 0.840 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.689 | 0.731 | 0.866 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.550 | 4.978 | 5.752 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 17.831 | 19.782 | 23.004 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.137 | 1.245 | 1.438 |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.535 | 4.950 | 5.556 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.051 | 1.016 | 1.230 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 11.231 | 10.449 | 12.740 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.660 | 0.678 | 0.817 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.664 | 0.676 | 0.803 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.802 | 0.802 | 0.914 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.763 | 0.751 | 0.918 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.017 | 5.068 | 6.048 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 19.623 | 20.088 | 24.198 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.254 | 1.267 | 1.512 |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.007 | 5.032 | 5.920 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.280 | 1.087 | 1.395 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 13.938 | 11.169 | 14.628 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.747 | 0.727 | 0.895 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.753 | 0.725 | 0.888 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.947 | 0.865 | 1.054 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.888 | 0.813 | 1.022 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.959 | 5.410 | 6.757 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 23.376 | 21.368 | 27.028 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.490 | 1.352 | 1.689 |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.951 | 5.359 | 6.694 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.014 | 1.060 | 1.231 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 10.780 | 10.837 | 12.684 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.653 | 0.713 | 0.829 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.656 | 0.711 | 0.811 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.780 | 0.839 | 0.907 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.745 | 0.787 | 0.924 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.859 | 5.317 | 6.082 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 18.976 | 21.106 | 24.330 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.215 | 1.330 | 1.521 |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.849 | 5.282 | 5.911 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.168 | 1.068 | 1.320 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 12.641 | 10.862 | 13.705 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.712 | 0.731 | 0.873 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.718 | 0.729 | 0.861 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.885 | 0.855 | 0.988 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.831 | 0.805 | 0.983 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.505 | 5.385 | 6.465 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 21.326 | 21.312 | 25.859 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.376 | 1.346 | 1.616 |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.493 | 5.341 | 6.349 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.381 | 1.145 | 1.481 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 15.134 | 11.697 | 15.567 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.789 | 0.775 | 0.945 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.798 | 0.773 | 0.939 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.012 | 0.917 | 1.118 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.941 | 0.865 | 1.079 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 6.384 | 5.724 | 7.151 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 24.805 | 22.592 | 28.603 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.596 | 1.431 | 1.788 |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 6.372 | 5.663 | 7.089 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.917 | 0.972 | 1.135 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 9.610 | 10.214 | 11.746 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.595 | 0.616 | 0.747 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.596 | 0.616 | 0.724 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.700 | 0.748 | 0.796 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.667 | 0.692 | 0.834 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.466 | 4.736 | 5.584 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 17.592 | 18.851 | 22.334 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.117 | 1.184 | 1.396 |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.460 | 4.723 | 5.360 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.971 | 0.972 | 1.166 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 10.261 | 10.111 | 12.059 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.621 | 0.632 | 0.773 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.623 | 0.631 | 0.757 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.740 | 0.756 | 0.854 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.708 | 0.705 | 0.865 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.687 | 4.787 | 5.735 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 18.429 | 19.000 | 22.942 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.171 | 1.197 | 1.434 |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.678 | 4.757 | 5.589 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.175 | 1.033 | 1.308 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 12.670 | 10.691 | 13.682 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.704 | 0.680 | 0.845 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.707 | 0.678 | 0.838 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.877 | 0.816 | 0.989 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.831 | 0.764 | 0.962 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.517 | 5.104 | 6.360 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 21.855 | 20.225 | 25.441 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.379 | 1.276 | 1.590 |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.513 | 5.069 | 6.295 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.937 | 1.007 | 1.164 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 9.856 | 10.446 | 12.002 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.610 | 0.655 | 0.777 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.611 | 0.654 | 0.757 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.717 | 0.784 | 0.840 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.689 | 0.730 | 0.866 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.550 | 4.978 | 5.752 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 17.831 | 19.782 | 23.004 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.137 | 1.245 | 1.438 |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.535 | 4.950 | 5.556 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.051 | 1.016 | 1.230 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 11.231 | 10.449 | 12.740 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.660 | 0.678 | 0.817 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.664 | 0.676 | 0.803 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.802 | 0.802 | 0.914 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.763 | 0.751 | 0.917 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.017 | 5.068 | 6.048 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 19.624 | 20.088 | 24.198 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.254 | 1.267 | 1.512 |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.007 | 5.032 | 5.920 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.280 | 1.087 | 1.395 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 13.938 | 11.169 | 14.628 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.747 | 0.727 | 0.895 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.753 | 0.725 | 0.888 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.947 | 0.865 | 1.054 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.888 | 0.813 | 1.022 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.959 | 5.410 | 6.757 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 23.376 | 21.367 | 27.027 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.490 | 1.352 | 1.689 |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.951 | 5.359 | 6.694 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.014 | 1.060 | 1.230 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 10.781 | 10.836 | 12.684 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.653 | 0.712 | 0.829 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.656 | 0.711 | 0.811 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.780 | 0.839 | 0.907 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.745 | 0.787 | 0.924 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 4.859 | 5.316 | 6.082 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 18.976 | 21.106 | 24.330 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.215 | 1.330 | 1.521 |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 4.849 | 5.282 | 5.911 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.168 | 1.068 | 1.320 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 12.636 | 10.861 | 13.703 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.712 | 0.731 | 0.873 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.718 | 0.729 | 0.860 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.885 | 0.855 | 0.988 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.831 | 0.804 | 0.983 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 5.505 | 5.385 | 6.464 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 21.326 | 21.312 | 25.859 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.376 | 1.346 | 1.616 |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 5.493 | 5.341 | 6.349 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 1.381 | 1.145 | 1.481 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | 15.134 | 11.697 | 15.567 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | 0.789 | 0.775 | 0.945 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | 0.798 | 0.773 | 0.939 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 1.012 | 0.917 | 1.118 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.941 | 0.865 | 1.079 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | 6.384 | 5.724 | 7.150 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | 24.804 | 22.592 | 28.602 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | 1.596 | 1.431 | 1.788 |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | 6.372 | 5.663 | 7.089 |

## 2 Stage check

Each pin is driven by 2 driver arcs at 2 input slews each, once into the real pin, whose cell drives the middle load of its index, and once into a capacitor of the written value of that pin edge. The driver's delays must agree within 5 % or 2 ps, whichever is larger. The table gives the worst of the stages of each pin by its share of that bound.

| corner | cell | pin | driver | driver slew (ns) | pin edge | real pin (ps) | capacitor (ps) | error (ps) | share of bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 71.74 | 72.24 | +0.50 | 14 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 97.28 | 96.60 | -0.68 | 14 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.89 | 68.29 | +0.40 | 12 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.13 | 68.36 | +0.23 | 7 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 69.41 | 69.95 | +0.54 | 16 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.93 | 69.34 | +0.41 | 12 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 96.72 | 97.19 | +0.47 | 10 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.05313 | rise | 183.65 | 177.44 | -6.21 | 68 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 73.13 | 73.38 | +0.25 | 7 % | pass |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 96.43 | 97.07 | +0.64 | 13 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 70.76 | 71.22 | +0.46 | 13 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | rise | 379.49 | 378.20 | -1.29 | 7 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 66.98 | 67.32 | +0.35 | 10 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.19 | 67.40 | +0.21 | 6 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.43 | 68.92 | +0.49 | 14 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.96 | 68.34 | +0.38 | 11 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 96.85 | 97.27 | +0.42 | 9 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.05313 | rise | 197.20 | 190.91 | -6.29 | 64 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 72.20 | 72.42 | +0.22 | 6 % | pass |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 96.46 | 97.08 | +0.62 | 13 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 72.87 | 73.38 | +0.50 | 14 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 103.86 | 102.49 | -1.37 | 26 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.90 | 69.34 | +0.44 | 13 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 69.17 | 69.41 | +0.24 | 7 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 70.53 | 71.13 | +0.60 | 17 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 70.02 | 70.44 | +0.42 | 12 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 75.53 | 74.94 | -0.59 | 16 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | rise | 310.26 | 297.34 | -12.92 | 83 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 51.53 | 51.29 | -0.24 | 9 % | pass |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 75.50 | 74.86 | -0.64 | 17 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 70.90 | 71.35 | +0.45 | 13 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | rise | 379.42 | 378.15 | -1.28 | 7 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.11 | 67.46 | +0.35 | 10 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 67.32 | 67.54 | +0.22 | 6 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.57 | 69.05 | +0.49 | 14 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.10 | 68.48 | +0.38 | 11 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 96.97 | 97.39 | +0.42 | 9 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.05313 | rise | 197.20 | 190.91 | -6.29 | 64 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 72.33 | 72.54 | +0.21 | 6 % | pass |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 96.60 | 97.22 | +0.62 | 13 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 71.86 | 72.36 | +0.50 | 14 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 97.41 | 96.74 | -0.67 | 14 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.01 | 68.40 | +0.39 | 12 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 68.25 | 68.48 | +0.23 | 7 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 69.54 | 70.08 | +0.54 | 16 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 69.06 | 69.46 | +0.40 | 12 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 96.84 | 97.30 | +0.47 | 10 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.05313 | rise | 183.63 | 177.43 | -6.20 | 68 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 73.25 | 73.50 | +0.25 | 7 % | pass |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 96.55 | 97.20 | +0.64 | 13 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 72.98 | 73.48 | +0.50 | 14 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 104.32 | 102.95 | -1.37 | 26 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 69.01 | 69.44 | +0.44 | 13 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 69.28 | 69.52 | +0.24 | 7 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 70.63 | 71.23 | +0.60 | 17 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.05313 | rise | 70.12 | 70.54 | +0.42 | 12 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 75.98 | 75.39 | -0.59 | 16 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | rise | 310.07 | 297.17 | -12.90 | 83 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 51.96 | 51.72 | -0.24 | 9 % | pass |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.6507 | fall | 75.95 | 75.31 | -0.64 | 17 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13922529.69 | 13934552.37 | +12022.68 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5845 | fall | 4193469.47 | 4198873.33 | +5403.86 | 3 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13795431.77 | 13806221.67 | +10789.90 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13795887.29 | 13806249.80 | +10362.51 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13845978.20 | 13856329.22 | +10351.01 | 1 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13825499.10 | 13836647.01 | +11147.91 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 14684021.88 | 14702015.20 | +17993.32 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5845 | rise | 34076125.24 | 33789551.00 | -286574.23 | 17 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13988956.97 | 14002338.02 | +13381.05 | 2 % | pass |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 14682949.11 | 14701203.18 | +18254.08 | 2 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 218429.84 | 218590.45 | +160.61 | 1 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 258261.72 | 258944.62 | +682.91 | 5 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 216146.58 | 216307.60 | +161.02 | 1 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 216154.27 | 216299.18 | +144.91 | 1 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 217050.95 | 217179.71 | +128.75 | 1 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 216662.84 | 216813.08 | +150.25 | 1 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 195778.65 | 196014.74 | +236.10 | 2 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 101 | fall | 108033.67 | 108338.34 | +304.67 | 6 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 219742.09 | 219923.94 | +181.85 | 2 % | pass |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 195628.04 | 195902.18 | +274.15 | 3 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 11027.26 | 11039.97 | +12.71 | 2 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 14698.99 | 14742.64 | +43.65 | 6 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5.845 | rise | 7266.96 | 7272.34 | +5.38 | 1 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 10805.97 | 10811.56 | +5.60 | 1 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 10892.72 | 10898.49 | +5.77 | 1 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 10863.95 | 10874.31 | +10.36 | 2 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 12554.88 | 12572.94 | +18.07 | 3 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5.845 | fall | 8897.53 | 8928.80 | +31.26 | 7 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 11122.06 | 11130.42 | +8.37 | 2 % | pass |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 12550.76 | 12571.62 | +20.86 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 400403.51 | 401022.21 | +618.70 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | rise | 415606.41 | 416917.04 | +1310.63 | 6 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 397225.84 | 397855.64 | +629.80 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 397236.18 | 397843.99 | +607.80 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 398472.12 | 399058.77 | +586.65 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 397945.75 | 398553.44 | +607.69 | 3 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 420627.77 | 421571.28 | +943.51 | 4 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 170 | rise | 969300.00 | 966005.25 | -3294.75 | 7 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 402181.20 | 402894.20 | +713.00 | 4 % | pass |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 420534.15 | 421443.55 | +909.40 | 4 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19279.43 | 19300.47 | +21.05 | 2 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 22542.91 | 22677.94 | +135.03 | 12 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19095.33 | 19118.52 | +23.19 | 2 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19096.02 | 19117.30 | +21.28 | 2 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19168.63 | 19187.62 | +18.99 | 2 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19138.07 | 19158.95 | +20.87 | 2 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 16299.59 | 16342.15 | +42.56 | 5 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 8.501 | rise | 40141.47 | 39989.04 | -152.43 | 8 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19395.09 | 19420.29 | +25.20 | 3 % | pass |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 16285.81 | 16331.54 | +45.74 | 6 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1892.17 | 1894.92 | +2.75 | 3 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 2740.70 | 2751.20 | +10.50 | 8 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.01 | rise | 1441.63 | 1443.05 | +1.41 | 2 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1847.91 | 1848.79 | +0.88 | 1 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1865.30 | 1866.38 | +1.08 | 1 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1858.95 | 1861.14 | +2.19 | 2 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 2224.14 | 2227.81 | +3.67 | 3 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.01 | fall | 1512.24 | 1518.55 | +6.30 | 8 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1910.65 | 1912.07 | +1.42 | 1 % | pass |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 2222.86 | 2227.25 | +4.39 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22967.67 | 23014.66 | +47.00 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 24416.23 | 24646.56 | +230.33 | 19 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22786.53 | 22834.75 | +48.22 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22788.00 | 22834.43 | +46.43 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22857.34 | 22902.24 | +44.91 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22828.75 | 22874.62 | +45.87 | 4 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 16691.06 | 16760.92 | +69.86 | 8 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 35345.59 | 35537.58 | +191.99 | 11 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 23083.85 | 23138.38 | +54.54 | 5 % | pass |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 16670.89 | 16746.73 | +75.84 | 9 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 1634.86 | 1636.91 | +2.05 | 3 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 3026.43 | 3047.88 | +21.45 | 14 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2413.52 | 2416.38 | +2.85 | 2 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2413.68 | 2416.25 | +2.58 | 2 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2422.70 | 2424.94 | +2.24 | 2 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 1591.25 | 1593.02 | +1.77 | 2 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 2170.51 | 2176.95 | +6.44 | 6 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.116 | rise | 5376.24 | 5345.86 | -30.39 | 11 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2452.46 | 2455.46 | +3.01 | 2 % | pass |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 2168.73 | 2175.49 | +6.76 | 6 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 604.67 | 605.88 | +1.21 | 4 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 934.00 | 937.98 | +3.97 | 9 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 586.56 | 587.33 | +0.77 | 3 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 587.30 | 587.65 | +0.35 | 1 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 594.01 | 594.59 | +0.59 | 2 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 591.45 | 592.40 | +0.95 | 3 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 731.75 | 733.10 | +1.35 | 4 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.3454 | rise | 1178.20 | 1172.04 | -6.16 | 10 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.3454 | rise | 519.33 | 519.78 | +0.45 | 2 % | pass |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 731.06 | 732.82 | +1.75 | 5 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13923398.31 | 13935420.22 | +12021.90 | 2 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5845 | fall | 4193489.07 | 4198892.44 | +5403.38 | 3 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13796291.95 | 13807082.13 | +10790.18 | 2 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13796748.80 | 13807108.95 | +10360.15 | 2 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13846842.57 | 13857195.89 | +10353.32 | 1 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13826360.89 | 13837508.27 | +11147.38 | 2 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 14684949.78 | 14702943.51 | +17993.73 | 2 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5845 | rise | 34076134.81 | 33789627.16 | -286507.65 | 17 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 13989830.26 | 14003209.81 | +13379.54 | 2 % | pass |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5845 | fall | 14683879.59 | 14702137.62 | +18258.02 | 2 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 218437.07 | 218597.67 | +160.60 | 1 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 258282.04 | 258964.86 | +682.82 | 5 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 216153.66 | 216314.68 | +161.02 | 1 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 216161.38 | 216306.30 | +144.93 | 1 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 217058.09 | 217186.85 | +128.77 | 1 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 216669.94 | 216820.18 | +150.24 | 1 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 195798.61 | 196034.68 | +236.07 | 2 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 101 | fall | 108035.68 | 108340.36 | +304.68 | 6 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | fall | 219749.41 | 219931.20 | +181.79 | 2 % | pass |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 101 | rise | 195647.99 | 195922.11 | +274.12 | 3 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 11027.91 | 11040.61 | +12.70 | 2 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 14699.69 | 14743.34 | +43.65 | 6 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5.845 | rise | 7267.02 | 7272.40 | +5.38 | 1 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 10806.59 | 10812.19 | +5.60 | 1 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 10893.29 | 10899.07 | +5.78 | 1 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 10864.57 | 10874.93 | +10.36 | 2 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 12555.57 | 12573.63 | +18.06 | 3 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 5.845 | fall | 8897.86 | 8929.13 | +31.26 | 7 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 11122.70 | 11131.07 | +8.36 | 2 % | pass |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 5.845 | rise | 12551.45 | 12572.30 | +20.85 | 3 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 400474.17 | 401092.72 | +618.56 | 3 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | rise | 415683.26 | 416993.84 | +1310.58 | 6 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 397295.37 | 397925.45 | +630.08 | 3 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 397306.00 | 397913.95 | +607.95 | 3 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 398543.05 | 399129.59 | +586.54 | 3 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 398015.60 | 398623.33 | +607.73 | 3 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 420702.10 | 421645.36 | +943.27 | 4 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 170 | rise | 969300.50 | 966005.71 | -3294.79 | 7 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 402251.58 | 402964.81 | +713.24 | 4 % | pass |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 170 | fall | 420608.96 | 421518.72 | +909.76 | 4 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19281.39 | 19302.44 | +21.05 | 2 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 22546.81 | 22681.82 | +135.02 | 12 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19097.27 | 19120.17 | +22.90 | 2 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19097.98 | 19119.26 | +21.28 | 2 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19170.59 | 19189.58 | +18.99 | 2 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19140.01 | 19160.90 | +20.89 | 2 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 16303.49 | 16346.04 | +42.55 | 5 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 8.501 | rise | 40141.55 | 39989.66 | -151.89 | 8 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | fall | 19397.06 | 19422.27 | +25.21 | 3 % | pass |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 8.501 | rise | 16289.68 | 16335.38 | +45.70 | 6 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1892.49 | 1895.24 | +2.75 | 3 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 2741.03 | 2751.53 | +10.50 | 8 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.01 | rise | 1441.66 | 1443.07 | +1.41 | 2 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1848.23 | 1849.11 | +0.88 | 1 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1865.62 | 1866.70 | +1.08 | 1 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1859.27 | 1861.46 | +2.19 | 2 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 2224.47 | 2228.14 | +3.67 | 3 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.01 | fall | 1512.46 | 1518.77 | +6.30 | 8 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 1910.97 | 1912.39 | +1.42 | 1 % | pass |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.01 | rise | 2223.19 | 2227.60 | +4.41 | 4 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22975.24 | 23022.23 | +46.99 | 4 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 24424.20 | 24654.61 | +230.41 | 19 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22794.60 | 22842.50 | +47.90 | 4 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22795.55 | 22842.01 | +46.46 | 4 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22864.83 | 22909.87 | +45.04 | 4 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 22836.20 | 22882.11 | +45.92 | 4 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 16698.95 | 16768.79 | +69.84 | 8 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 35353.39 | 35545.44 | +192.06 | 11 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | fall | 23091.28 | 23145.86 | +54.58 | 5 % | pass |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 9.564 | rise | 16678.07 | 16753.87 | +75.80 | 9 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 1635.78 | 1637.82 | +2.04 | 2 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 3027.36 | 3048.29 | +20.93 | 14 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2413.94 | 2416.80 | +2.85 | 2 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2414.11 | 2416.68 | +2.57 | 2 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2423.13 | 2425.37 | +2.24 | 2 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 1592.16 | 1593.92 | +1.77 | 2 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 2171.44 | 2177.89 | +6.44 | 6 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 1.116 | rise | 5376.27 | 5345.89 | -30.38 | 11 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | fall | 2452.89 | 2455.90 | +3.01 | 2 % | pass |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 1.116 | rise | 2169.66 | 2176.42 | +6.76 | 6 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 604.85 | 606.06 | +1.21 | 4 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 934.19 | 938.16 | +3.97 | 9 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 586.74 | 587.51 | +0.77 | 3 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 587.49 | 587.84 | +0.35 | 1 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 594.19 | 594.78 | +0.59 | 2 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 591.63 | 592.58 | +0.95 | 3 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | A | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 731.94 | 733.29 | +1.35 | 4 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_16 | SLEEP | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.3454 | rise | 1178.21 | 1172.04 | -6.16 | 10 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP | 0.3454 | rise | 519.34 | 519.79 | +0.45 | 2 % | pass |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A | 0.3454 | rise | 731.25 | 733.00 | +1.75 | 5 % | pass |

## 3 Two-stage paths

The same decks are two-stage paths. The whole delay from the driver's input to the receiver's output is compared with the sum that OpenSTA forms from the tables, the driver's delay into the pin's written capacitance and the receiver's delay at the slew that the driver's table gives there. Every path must agree within 10 %. The receiver's own error, its table delay at that slew against its delay from the real pin in the same deck, is a reported figure. A latch's closing enable moves no Q and has no path. The table gives each corner's input edge, its worst path and its worst receiver.

| corner | input edge | paths | within bound | worst path | whole (ps) | sum (ps) | error | worst receiver | receiver error |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_clkbufkapwr_2 A, 0.6507 ns, pin fall | 157.19 | 166.07 | +5.7 % | lpflow_clkbufkapwr_2 A into lpflow_clkinvkapwr_8 A, 0.05313 ns, pin fall | -13.8 % |
| tt_n40C_1v80 | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_clkbufkapwr_2 A, 0.6507 ns, pin fall | 161.81 | 170.67 | +5.5 % | lpflow_clkbufkapwr_2 A into lpflow_clkinvkapwr_8 A, 0.05313 ns, pin fall | -13.9 % |
| tt_125C_1v80 | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_isobufsrc_4 A, 0.6507 ns, pin fall | 181.10 | 190.18 | +5.0 % | lpflow_clkbufkapwr_2 A into lpflow_clkinvkapwr_8 A, 0.05313 ns, pin fall | -11.5 % |
| tt_n40C_1v80_aged | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_clkbufkapwr_2 A, 0.6507 ns, pin fall | 161.95 | 170.81 | +5.5 % | lpflow_clkbufkapwr_2 A into lpflow_clkinvkapwr_8 A, 0.05313 ns, pin fall | -13.9 % |
| tt_025C_1v80_aged | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_clkbufkapwr_2 A, 0.6507 ns, pin fall | 157.41 | 166.31 | +5.7 % | lpflow_clkbufkapwr_2 A into lpflow_clkinvkapwr_8 A, 0.05313 ns, pin fall | -13.8 % |
| tt_125C_1v80_aged | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_isobufsrc_4 A, 0.6507 ns, pin fall | 181.61 | 190.71 | +5.0 % | lpflow_clkbufkapwr_2 A into lpflow_clkinvkapwr_8 A, 0.05313 ns, pin fall | -11.5 % |
| tt_n40C_0v60 | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 5845 ns, pin rise | 36798192.82 | 33766591.84 | -8.2 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 5845 ns, pin rise | -18.9 % |
| tt_025C_0v60 | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 101 ns, pin rise | 610883.19 | 570538.27 | -6.6 % | lpflow_isobufsrc_4 SLEEP into lpflow_isobufsrc_4 SLEEP, 1236 ns, pin rise | +15.7 % |
| tt_125C_0v60 | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_clkinvkapwr_8 A, 71.58 ns, pin rise | 58787.32 | 62462.09 | +6.3 % | lpflow_isobufsrc_4 SLEEP into lpflow_clkinvkapwr_8 A, 71.58 ns, pin rise | +24.8 % |
| tt_n40C_0v75 | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 170 ns, pin rise | 1073793.37 | 972467.40 | -9.4 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 170 ns, pin rise | -21.8 % |
| tt_025C_0v75 | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 8.501 ns, pin rise | 53828.23 | 49868.60 | -7.4 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 8.501 ns, pin rise | -17.7 % |
| tt_125C_0v75 | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_isobufsrc_16 A, 12.36 ns, pin rise | 11124.44 | 11669.16 | +4.9 % | lpflow_isobufsrc_4 SLEEP into lpflow_clkinvkapwr_8 A, 12.36 ns, pin rise | +21.3 % |
| tt_n40C_0v90 | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 9.564 ns, pin rise | 61091.84 | 56706.18 | -7.2 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 9.564 ns, pin rise | -17.7 % |
| tt_025C_0v90 | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 1.116 ns, pin rise | 6691.67 | 6304.04 | -5.8 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 1.116 ns, pin rise | -15.0 % |
| tt_125C_0v90 | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_clkinvkapwr_8 A, 0.3454 ns, pin fall | 1214.93 | 1167.44 | -3.9 % | lpflow_isobufsrc_4 SLEEP into lpflow_clkinvkapwr_8 A, 4.23 ns, pin rise | +16.0 % |
| tt_n40C_0v60_aged | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 5845 ns, pin rise | 36799326.65 | 33767809.66 | -8.2 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 5845 ns, pin rise | -18.9 % |
| tt_025C_0v60_aged | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 101 ns, pin rise | 610907.65 | 570564.02 | -6.6 % | lpflow_isobufsrc_4 SLEEP into lpflow_isobufsrc_4 SLEEP, 1236 ns, pin rise | +15.7 % |
| tt_125C_0v60_aged | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_clkinvkapwr_8 A, 71.58 ns, pin rise | 58787.86 | 62462.85 | +6.3 % | lpflow_isobufsrc_4 SLEEP into lpflow_clkinvkapwr_8 A, 71.58 ns, pin rise | +24.8 % |
| tt_n40C_0v75_aged | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 170 ns, pin rise | 1073863.82 | 972551.30 | -9.4 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 170 ns, pin rise | -21.8 % |
| tt_025C_0v75_aged | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 8.501 ns, pin rise | 53833.24 | 49874.80 | -7.4 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 8.501 ns, pin rise | -17.7 % |
| tt_125C_0v75_aged | isolation_chain | 76 | 76 | lpflow_isobufsrc_4 SLEEP into lpflow_isobufsrc_16 A, 12.36 ns, pin rise | 11124.89 | 11669.73 | +4.9 % | lpflow_isobufsrc_4 SLEEP into lpflow_clkinvkapwr_8 A, 12.36 ns, pin rise | +21.3 % |
| tt_n40C_0v90_aged | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 9.564 ns, pin rise | 61100.37 | 56715.25 | -7.2 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 9.564 ns, pin rise | -17.7 % |
| tt_025C_0v90_aged | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 1.116 ns, pin rise | 6692.84 | 6305.34 | -5.8 % | lpflow_clkbufkapwr_2 A into lpflow_isobufsrc_16 SLEEP, 1.116 ns, pin rise | -15.0 % |
| tt_125C_0v90_aged | isolation_chain | 76 | 76 | lpflow_clkbufkapwr_2 A into lpflow_clkinvkapwr_8 A, 0.3454 ns, pin fall | 1215.19 | 1167.68 | -3.9 % | lpflow_isobufsrc_4 SLEEP into lpflow_clkinvkapwr_8 A, 4.23 ns, pin rise | +16.0 % |

The pairs of the hidden path set that first showed the ramp's error (design review DR-21) are among the paths. The table gives the worst path of each pair at each corner.

| corner | driver | receiver | paths | worst error | receiver error there |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -4.5 % | -13.8 % |
| tt_025C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +3.9 % | +6.3 % |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -4.7 % | -13.9 % |
| tt_n40C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +3.7 % | +5.9 % |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -3.4 % | -11.5 % |
| tt_125C_1v80 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +3.2 % | +6.0 % |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -4.7 % | -13.9 % |
| tt_n40C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +3.7 % | +5.9 % |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -4.5 % | -13.8 % |
| tt_025C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +3.9 % | +6.3 % |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -3.4 % | -11.5 % |
| tt_125C_1v80_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +3.2 % | +6.0 % |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -5.7 % | -12.5 % |
| tt_n40C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -6.2 % | -15.5 % |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -2.5 % | -7.6 % |
| tt_025C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -4.0 % | -10.4 % |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -4.2 % | -11.3 % |
| tt_125C_0v60 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +5.3 % | +14.0 % |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -6.7 % | -15.2 % |
| tt_n40C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -6.1 % | -16.8 % |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -1.2 % | -3.7 % |
| tt_025C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -4.8 % | -13.4 % |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -4.0 % | -11.5 % |
| tt_125C_0v75 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +4.9 % | +13.5 % |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -5.2 % | -13.2 % |
| tt_n40C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -4.2 % | -12.5 % |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | +2.4 % | +5.1 % |
| tt_025C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -4.4 % | -13.1 % |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -3.9 % | -11.8 % |
| tt_125C_0v90 | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +3.9 % | +10.2 % |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -5.7 % | -12.4 % |
| tt_n40C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -6.2 % | -15.5 % |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -2.5 % | -7.6 % |
| tt_025C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -4.0 % | -10.4 % |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -4.2 % | -11.3 % |
| tt_125C_0v60_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +5.3 % | +14.0 % |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -6.7 % | -15.2 % |
| tt_n40C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -6.1 % | -16.8 % |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -1.2 % | -3.7 % |
| tt_025C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -4.8 % | -13.4 % |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -4.0 % | -11.5 % |
| tt_125C_0v75_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +4.9 % | +13.5 % |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -5.2 % | -13.2 % |
| tt_n40C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -4.2 % | -12.5 % |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | +2.4 % | +5.1 % |
| tt_025C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | -4.4 % | -13.1 % |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 4 | -3.9 % | -11.8 % |
| tt_125C_0v90_aged | sky130_fd_sc_hd__lpflow_isobufsrc_4 | sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8 | +3.9 % | +10.2 % |
