# Corners below 1.80 V

This report was written by `ucpathage low-supplies signoff/lpflow.toml` at commit 7de3a9762cc6. The corners were built by `ucpathage characterise --set main` at commit 31e6fe8bc563, and judged by `signoff run signoff/lpflow.toml`, whose verdict line was `SIGNOFF OPEN`.

## 1 Slew scale

The slew index of each corner is the kit's, scaled by the ratio of the lpflow_clkinvkapwr_8 fanout-of-four delay at that corner to the one at tt_025C_1v80, rounded to two significant digits. The delay is the mean of the rising and falling delays of the third stage of a chain in which every node drives four inputs.

| corner | rise (ns) | fall (ns) | fanout-of-four delay (ns) | ratio to the reference | slew scale |
|---|---|---|---|---|---|
| tt_n40C_0v60 | 8148.9 | 11301 | 9725 | 1.11e+05 | 110000 |
| tt_n40C_0v60_aged | 8148.9 | 11301 | 9725 | 1.11e+05 | 110000 |
| tt_025C_0v60 | 141.9 | 183.64 | 162.77 | 1857.8 | 1900 |
| tt_025C_0v60_aged | 141.9 | 183.64 | 162.77 | 1857.8 | 1900 |
| tt_125C_0v60 | 10.363 | 9.0733 | 9.7183 | 110.93 | 110 |
| tt_125C_0v60_aged | 10.363 | 9.0733 | 9.7183 | 110.93 | 110 |
| tt_n40C_0v75 | 235.3 | 317.46 | 276.38 | 3154.6 | 3200 |
| tt_n40C_0v75_aged | 235.3 | 317.46 | 276.38 | 3154.6 | 3200 |
| tt_025C_0v75 | 12.431 | 15.628 | 14.029 | 160.13 | 160 |
| tt_025C_0v75_aged | 12.431 | 15.628 | 14.029 | 160.13 | 160 |
| tt_125C_0v75 | 1.7564 | 1.6311 | 1.6938 | 19.333 | 19 |
| tt_125C_0v75_aged | 1.7564 | 1.6311 | 1.6938 | 19.333 | 19 |
| tt_n40C_0v90 | 14.491 | 17.821 | 16.156 | 184.41 | 180 |
| tt_n40C_0v90_aged | 14.491 | 17.821 | 16.156 | 184.41 | 180 |
| tt_025C_0v90 | 1.7499 | 1.86 | 1.805 | 20.602 | 21 |
| tt_025C_0v90_aged | 1.7499 | 1.86 | 1.805 | 20.602 | 21 |
| tt_125C_0v90 | 0.58775 | 0.54921 | 0.56848 | 6.4886 | 6.5 |
| tt_125C_0v90_aged | 0.58775 | 0.54921 | 0.56848 | 6.4886 | 6.5 |

At tt_025C_1v80 the chain gave 98.61 ps rising and 76.61 ps falling, a delay of 87.61 ps.

## 2 Index grids

Each arc starts from the scaled slew index and the kit's load index and gains points where a simulated edge midpoint or cell centre misses the table by more than 2.5 % and 1 ps. The misses are shares of that limit, in the last pass, and the centres are those simulated in it.

| corner | arc | slews by loads | passes | worst midpoint miss | centres | worst centre miss |
|---|---|---|---|---|---|---|
| tt_n40C_0v60 | lpflow_clkbufkapwr_2/A/X | 10 by 7 | 3 | 0.73 | 10 | 0.87 |
| tt_n40C_0v60 | lpflow_clkinvkapwr_8/A/Y | 16 by 17 | 4 | 0.87 | 40 | 0.98 |
| tt_n40C_0v60 | lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.51 | 6 | 0.86 |
| tt_n40C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 3 | 0.50 | 7 | 0.77 |
| tt_n40C_0v60 | lpflow_inputisolatch_1/D/Q | 9 by 8 | 2 | 0.84 | 28 | 0.88 |
| tt_n40C_0v60 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.84 | 18 | 0.84 |
| tt_n40C_0v60 | lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.60 | 10 | 0.51 |
| tt_n40C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 18 by 13 | 4 | 0.92 | 22 | 0.96 |
| tt_n40C_0v60 | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.60 | 4 | 0.55 |
| tt_n40C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 2 | 0.73 | 38 | 0.95 |
| tt_n40C_0v60_aged | lpflow_clkbufkapwr_2/A/X | 10 by 7 | 3 | 0.73 | 10 | 0.87 |
| tt_n40C_0v60_aged | lpflow_clkinvkapwr_8/A/Y | 16 by 17 | 4 | 0.87 | 40 | 0.98 |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1/A/X | 10 by 7 | 3 | 0.51 | 6 | 0.86 |
| tt_n40C_0v60_aged | lpflow_inputiso1p_1/SLEEP/X | 10 by 7 | 3 | 0.50 | 7 | 0.77 |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1/D/Q | 9 by 8 | 2 | 0.84 | 28 | 0.89 |
| tt_n40C_0v60_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.84 | 18 | 0.84 |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.60 | 10 | 0.51 |
| tt_n40C_0v60_aged | lpflow_isobufsrc_16/SLEEP/X | 18 by 13 | 4 | 0.92 | 22 | 0.96 |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.60 | 4 | 0.55 |
| tt_n40C_0v60_aged | lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 2 | 0.73 | 38 | 0.95 |
| tt_025C_0v60 | lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.90 | 9 | 0.90 |
| tt_025C_0v60 | lpflow_clkinvkapwr_8/A/Y | 14 by 15 | 3 | 0.72 | 32 | 0.99 |
| tt_025C_0v60 | lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.77 | 10 | 0.84 |
| tt_025C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.93 | 10 | 0.88 |
| tt_025C_0v60 | lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.85 | 18 | 0.96 |
| tt_025C_0v60 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.84 | 14 | 0.84 |
| tt_025C_0v60 | lpflow_isobufsrc_16/A/X | 8 by 8 | 2 | 0.90 | 13 | 0.92 |
| tt_025C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.74 | 31 | 0.99 |
| tt_025C_0v60 | lpflow_isobufsrc_4/A/X | 9 by 8 | 2 | 0.88 | 6 | 0.82 |
| tt_025C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 2 | 0.75 | 22 | 1.00 |
| tt_025C_0v60_aged | lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.90 | 9 | 0.90 |
| tt_025C_0v60_aged | lpflow_clkinvkapwr_8/A/Y | 14 by 15 | 3 | 0.72 | 32 | 0.99 |
| tt_025C_0v60_aged | lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.77 | 10 | 0.84 |
| tt_025C_0v60_aged | lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.93 | 10 | 0.88 |
| tt_025C_0v60_aged | lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.85 | 18 | 0.96 |
| tt_025C_0v60_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.84 | 14 | 0.84 |
| tt_025C_0v60_aged | lpflow_isobufsrc_16/A/X | 8 by 8 | 2 | 0.90 | 13 | 0.92 |
| tt_025C_0v60_aged | lpflow_isobufsrc_16/SLEEP/X | 17 by 12 | 4 | 0.74 | 31 | 0.99 |
| tt_025C_0v60_aged | lpflow_isobufsrc_4/A/X | 9 by 8 | 2 | 0.88 | 6 | 0.82 |
| tt_025C_0v60_aged | lpflow_isobufsrc_4/SLEEP/X | 13 by 10 | 2 | 0.75 | 22 | 1.00 |
| tt_125C_0v60 | lpflow_clkbufkapwr_2/A/X | 8 by 9 | 2 | 0.88 | 11 | 0.90 |
| tt_125C_0v60 | lpflow_clkinvkapwr_8/A/Y | 11 by 15 | 3 | 0.83 | 41 | 0.89 |
| tt_125C_0v60 | lpflow_inputiso1p_1/A/X | 7 by 9 | 2 | 0.94 | 13 | 0.95 |
| tt_125C_0v60 | lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.86 | 12 | 0.91 |
| tt_125C_0v60 | lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.81 | 16 | 0.91 |
| tt_125C_0v60 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.66 | 17 | 0.69 |
| tt_125C_0v60 | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.93 | 15 | 0.96 |
| tt_125C_0v60 | lpflow_isobufsrc_16/SLEEP/X | 13 by 12 | 3 | 0.86 | 31 | 0.93 |
| tt_125C_0v60 | lpflow_isobufsrc_4/A/X | 7 by 8 | 2 | 0.94 | 16 | 0.98 |
| tt_125C_0v60 | lpflow_isobufsrc_4/SLEEP/X | 9 by 10 | 3 | 0.83 | 22 | 0.84 |
| tt_125C_0v60_aged | lpflow_clkbufkapwr_2/A/X | 8 by 9 | 2 | 0.88 | 11 | 0.90 |
| tt_125C_0v60_aged | lpflow_clkinvkapwr_8/A/Y | 11 by 15 | 3 | 0.83 | 41 | 0.89 |
| tt_125C_0v60_aged | lpflow_inputiso1p_1/A/X | 7 by 9 | 2 | 0.94 | 13 | 0.95 |
| tt_125C_0v60_aged | lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.86 | 12 | 0.91 |
| tt_125C_0v60_aged | lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.81 | 16 | 0.91 |
| tt_125C_0v60_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.66 | 17 | 0.69 |
| tt_125C_0v60_aged | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.93 | 15 | 0.96 |
| tt_125C_0v60_aged | lpflow_isobufsrc_16/SLEEP/X | 13 by 12 | 3 | 0.86 | 31 | 0.93 |
| tt_125C_0v60_aged | lpflow_isobufsrc_4/A/X | 7 by 8 | 2 | 0.94 | 16 | 0.98 |
| tt_125C_0v60_aged | lpflow_isobufsrc_4/SLEEP/X | 9 by 10 | 3 | 0.83 | 22 | 0.84 |
| tt_n40C_0v75 | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.60 | 11 | 0.64 |
| tt_n40C_0v75 | lpflow_clkinvkapwr_8/A/Y | 15 by 16 | 4 | 0.84 | 45 | 0.94 |
| tt_n40C_0v75 | lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.59 | 9 | 0.84 |
| tt_n40C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.61 | 5 | 0.49 |
| tt_n40C_0v75 | lpflow_inputisolatch_1/D/Q | 9 by 8 | 3 | 0.91 | 24 | 0.91 |
| tt_n40C_0v75 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.90 | 18 | 0.90 |
| tt_n40C_0v75 | lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.58 | 15 | 0.58 |
| tt_n40C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 19 by 15 | 4 | 0.66 | 25 | 0.99 |
| tt_n40C_0v75 | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.58 | 6 | 0.44 |
| tt_n40C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.70 | 30 | 0.93 |
| tt_n40C_0v75_aged | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.59 | 11 | 0.66 |
| tt_n40C_0v75_aged | lpflow_clkinvkapwr_8/A/Y | 15 by 16 | 4 | 0.84 | 44 | 0.93 |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.59 | 9 | 0.84 |
| tt_n40C_0v75_aged | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.61 | 5 | 0.49 |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1/D/Q | 9 by 8 | 3 | 0.91 | 24 | 0.91 |
| tt_n40C_0v75_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.90 | 17 | 0.90 |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.58 | 15 | 0.58 |
| tt_n40C_0v75_aged | lpflow_isobufsrc_16/SLEEP/X | 19 by 15 | 4 | 0.66 | 25 | 0.99 |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.58 | 6 | 0.44 |
| tt_n40C_0v75_aged | lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.70 | 30 | 0.93 |
| tt_025C_0v75 | lpflow_clkbufkapwr_2/A/X | 8 by 8 | 2 | 0.93 | 16 | 0.97 |
| tt_025C_0v75 | lpflow_clkinvkapwr_8/A/Y | 14 by 17 | 4 | 0.70 | 32 | 0.93 |
| tt_025C_0v75 | lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.64 | 10 | 0.66 |
| tt_025C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.50 | 5 | 0.53 |
| tt_025C_0v75 | lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.97 | 18 | 0.97 |
| tt_025C_0v75 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.95 | 18 | 0.95 |
| tt_025C_0v75 | lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.87 | 22 | 0.89 |
| tt_025C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 16 by 13 | 3 | 0.75 | 25 | 0.94 |
| tt_025C_0v75 | lpflow_isobufsrc_4/A/X | 9 by 8 | 2 | 0.63 | 7 | 0.58 |
| tt_025C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 13 by 12 | 3 | 0.56 | 14 | 1.00 |
| tt_025C_0v75_aged | lpflow_clkbufkapwr_2/A/X | 8 by 8 | 2 | 0.93 | 16 | 0.97 |
| tt_025C_0v75_aged | lpflow_clkinvkapwr_8/A/Y | 14 by 17 | 4 | 0.70 | 32 | 0.93 |
| tt_025C_0v75_aged | lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.64 | 10 | 0.66 |
| tt_025C_0v75_aged | lpflow_inputiso1p_1/SLEEP/X | 9 by 7 | 2 | 0.50 | 5 | 0.53 |
| tt_025C_0v75_aged | lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.97 | 18 | 0.97 |
| tt_025C_0v75_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.95 | 18 | 0.95 |
| tt_025C_0v75_aged | lpflow_isobufsrc_16/A/X | 8 by 7 | 2 | 0.87 | 22 | 0.89 |
| tt_025C_0v75_aged | lpflow_isobufsrc_16/SLEEP/X | 16 by 13 | 3 | 0.76 | 25 | 0.94 |
| tt_025C_0v75_aged | lpflow_isobufsrc_4/A/X | 9 by 8 | 2 | 0.63 | 7 | 0.58 |
| tt_025C_0v75_aged | lpflow_isobufsrc_4/SLEEP/X | 13 by 12 | 3 | 0.56 | 14 | 1.00 |
| tt_125C_0v75 | lpflow_clkbufkapwr_2/A/X | 8 by 9 | 2 | 0.74 | 9 | 0.75 |
| tt_125C_0v75 | lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.95 | 29 | 0.98 |
| tt_125C_0v75 | lpflow_inputiso1p_1/A/X | 7 by 8 | 2 | 0.75 | 11 | 0.82 |
| tt_125C_0v75 | lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.71 | 10 | 0.77 |
| tt_125C_0v75 | lpflow_inputisolatch_1/D/Q | 7 by 7 | 1 | 0.84 | 16 | 0.84 |
| tt_125C_0v75 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.83 | 9 | 0.82 |
| tt_125C_0v75 | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.97 | 11 | 0.86 |
| tt_125C_0v75 | lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.61 | 25 | 0.86 |
| tt_125C_0v75 | lpflow_isobufsrc_4/A/X | 8 by 8 | 2 | 0.78 | 7 | 0.77 |
| tt_125C_0v75 | lpflow_isobufsrc_4/SLEEP/X | 10 by 9 | 2 | 0.77 | 25 | 0.93 |
| tt_125C_0v75_aged | lpflow_clkbufkapwr_2/A/X | 8 by 9 | 2 | 0.74 | 9 | 0.75 |
| tt_125C_0v75_aged | lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.95 | 29 | 0.98 |
| tt_125C_0v75_aged | lpflow_inputiso1p_1/A/X | 7 by 8 | 2 | 0.75 | 11 | 0.82 |
| tt_125C_0v75_aged | lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.71 | 10 | 0.77 |
| tt_125C_0v75_aged | lpflow_inputisolatch_1/D/Q | 7 by 7 | 1 | 0.84 | 16 | 0.84 |
| tt_125C_0v75_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.83 | 10 | 0.82 |
| tt_125C_0v75_aged | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.98 | 11 | 0.85 |
| tt_125C_0v75_aged | lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.61 | 25 | 0.86 |
| tt_125C_0v75_aged | lpflow_isobufsrc_4/A/X | 8 by 8 | 2 | 0.78 | 7 | 0.77 |
| tt_125C_0v75_aged | lpflow_isobufsrc_4/SLEEP/X | 10 by 9 | 2 | 0.77 | 25 | 0.93 |
| tt_n40C_0v90 | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.70 | 23 | 0.70 |
| tt_n40C_0v90 | lpflow_clkinvkapwr_8/A/Y | 14 by 17 | 4 | 0.68 | 40 | 0.91 |
| tt_n40C_0v90 | lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.71 | 14 | 0.83 |
| tt_n40C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.79 | 13 | 0.91 |
| tt_n40C_0v90 | lpflow_inputisolatch_1/D/Q | 8 by 8 | 2 | 0.96 | 18 | 0.94 |
| tt_n40C_0v90 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 1.00 | 18 | 1.00 |
| tt_n40C_0v90 | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 1.00 | 14 | 0.76 |
| tt_n40C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 15 by 12 | 3 | 0.85 | 24 | 1.00 |
| tt_n40C_0v90 | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.59 | 13 | 0.57 |
| tt_n40C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 13 by 14 | 3 | 0.55 | 24 | 0.92 |
| tt_n40C_0v90_aged | lpflow_clkbufkapwr_2/A/X | 10 by 8 | 3 | 0.69 | 23 | 0.70 |
| tt_n40C_0v90_aged | lpflow_clkinvkapwr_8/A/Y | 14 by 17 | 4 | 0.69 | 39 | 0.90 |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1/A/X | 9 by 7 | 2 | 0.71 | 14 | 0.84 |
| tt_n40C_0v90_aged | lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.80 | 13 | 0.91 |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1/D/Q | 8 by 8 | 2 | 0.96 | 18 | 0.94 |
| tt_n40C_0v90_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 1.00 | 18 | 1.00 |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16/A/X | 9 by 7 | 3 | 0.76 | 19 | 0.76 |
| tt_n40C_0v90_aged | lpflow_isobufsrc_16/SLEEP/X | 15 by 12 | 3 | 0.85 | 24 | 1.00 |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4/A/X | 9 by 7 | 3 | 0.59 | 13 | 0.57 |
| tt_n40C_0v90_aged | lpflow_isobufsrc_4/SLEEP/X | 13 by 14 | 3 | 0.55 | 24 | 0.92 |
| tt_025C_0v90 | lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.89 | 12 | 0.90 |
| tt_025C_0v90 | lpflow_clkinvkapwr_8/A/Y | 14 by 16 | 4 | 0.61 | 28 | 0.94 |
| tt_025C_0v90 | lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.79 | 7 | 0.93 |
| tt_025C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.78 | 8 | 0.96 |
| tt_025C_0v90 | lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.79 | 12 | 0.93 |
| tt_025C_0v90 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.67 | 6 | 0.67 |
| tt_025C_0v90 | lpflow_isobufsrc_16/A/X | 9 by 7 | 2 | 0.88 | 18 | 0.78 |
| tt_025C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 17 by 14 | 4 | 0.86 | 17 | 0.87 |
| tt_025C_0v90 | lpflow_isobufsrc_4/A/X | 8 by 8 | 2 | 0.96 | 11 | 0.92 |
| tt_025C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.57 | 16 | 0.89 |
| tt_025C_0v90_aged | lpflow_clkbufkapwr_2/A/X | 9 by 8 | 2 | 0.89 | 12 | 0.90 |
| tt_025C_0v90_aged | lpflow_clkinvkapwr_8/A/Y | 14 by 16 | 4 | 0.61 | 28 | 0.94 |
| tt_025C_0v90_aged | lpflow_inputiso1p_1/A/X | 8 by 7 | 2 | 0.79 | 7 | 0.94 |
| tt_025C_0v90_aged | lpflow_inputiso1p_1/SLEEP/X | 7 by 7 | 1 | 0.78 | 7 | 0.96 |
| tt_025C_0v90_aged | lpflow_inputisolatch_1/D/Q | 7 by 8 | 2 | 0.79 | 12 | 0.93 |
| tt_025C_0v90_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 8 | 2 | 0.67 | 6 | 0.67 |
| tt_025C_0v90_aged | lpflow_isobufsrc_16/A/X | 9 by 7 | 2 | 0.88 | 18 | 0.79 |
| tt_025C_0v90_aged | lpflow_isobufsrc_16/SLEEP/X | 17 by 14 | 4 | 0.86 | 17 | 0.86 |
| tt_025C_0v90_aged | lpflow_isobufsrc_4/A/X | 8 by 8 | 2 | 0.96 | 11 | 0.92 |
| tt_025C_0v90_aged | lpflow_isobufsrc_4/SLEEP/X | 13 by 11 | 3 | 0.57 | 16 | 0.89 |
| tt_125C_0v90 | lpflow_clkbufkapwr_2/A/X | 7 by 8 | 2 | 0.98 | 13 | 0.98 |
| tt_125C_0v90 | lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.82 | 22 | 0.91 |
| tt_125C_0v90 | lpflow_inputiso1p_1/A/X | 7 by 8 | 2 | 0.76 | 11 | 0.82 |
| tt_125C_0v90 | lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.74 | 10 | 0.78 |
| tt_125C_0v90 | lpflow_inputisolatch_1/D/Q | 7 by 7 | 1 | 0.90 | 11 | 0.90 |
| tt_125C_0v90 | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.89 | 9 | 0.89 |
| tt_125C_0v90 | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.71 | 13 | 0.76 |
| tt_125C_0v90 | lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.66 | 23 | 0.90 |
| tt_125C_0v90 | lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.76 | 11 | 0.87 |
| tt_125C_0v90 | lpflow_isobufsrc_4/SLEEP/X | 9 by 9 | 2 | 0.91 | 26 | 0.98 |
| tt_125C_0v90_aged | lpflow_clkbufkapwr_2/A/X | 7 by 8 | 2 | 0.98 | 13 | 0.98 |
| tt_125C_0v90_aged | lpflow_clkinvkapwr_8/A/Y | 13 by 14 | 3 | 0.82 | 22 | 0.91 |
| tt_125C_0v90_aged | lpflow_inputiso1p_1/A/X | 7 by 8 | 2 | 0.76 | 11 | 0.82 |
| tt_125C_0v90_aged | lpflow_inputiso1p_1/SLEEP/X | 7 by 8 | 2 | 0.74 | 10 | 0.78 |
| tt_125C_0v90_aged | lpflow_inputisolatch_1/D/Q | 7 by 7 | 1 | 0.90 | 11 | 0.90 |
| tt_125C_0v90_aged | lpflow_inputisolatch_1/SLEEP_B/Q | 7 by 7 | 1 | 0.89 | 9 | 0.89 |
| tt_125C_0v90_aged | lpflow_isobufsrc_16/A/X | 7 by 7 | 1 | 0.71 | 13 | 0.76 |
| tt_125C_0v90_aged | lpflow_isobufsrc_16/SLEEP/X | 14 by 12 | 3 | 0.66 | 23 | 0.90 |
| tt_125C_0v90_aged | lpflow_isobufsrc_4/A/X | 7 by 7 | 1 | 0.77 | 11 | 0.87 |
| tt_125C_0v90_aged | lpflow_isobufsrc_4/SLEEP/X | 9 by 9 | 2 | 0.92 | 27 | 0.98 |

## 3 Arcs against signoff

signoff simulates every delay and slew table again at one grid point and one point between grid points, and each must lie within 5 % or 2 ps of its ngspice value. The table gives the worst item of each corner by its share of that bound. The kit ships no tables at these corners, so signoff's comparison with the kit's median does not apply to them.

| corner | items | worst item | table (ns) | ngspice (ns) | error | share of the bound |
|---|---|---|---|---|---|---|
| tt_n40C_0v60 | 80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_0v60/slew/SLEEP-X/fall/between | 1843.8 | 1882.6 | 2.06 % | 41 % |
| tt_n40C_0v60_aged | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/tt_n40C_0v60_aged/slew/A-X/fall/between | 4481.6 | 4580.5 | 2.16 % | 43 % |
| tt_025C_0v60 | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/tt_025C_0v60/slew/SLEEP-X/fall/between | 112.13 | 114.47 | 2.04 % | 41 % |
| tt_025C_0v60_aged | 80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_0v60_aged/slew/SLEEP_B-Q/fall/between | 78.558 | 79.794 | 1.55 % | 31 % |
| tt_125C_0v60 | 80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_125C_0v60/delay/SLEEP-X/fall/between | 84.339 | 85.945 | 1.87 % | 37 % |
| tt_125C_0v60_aged | 80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_125C_0v60_aged/delay/D-Q/rise/between | 88.211 | 89.662 | 1.62 % | 32 % |
| tt_n40C_0v75 | 80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_n40C_0v75/slew/D-Q/fall/between | 137.4 | 140.18 | 1.99 % | 40 % |
| tt_n40C_0v75_aged | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/tt_n40C_0v75_aged/slew/A-X/fall/between | 142.84 | 145.14 | 1.58 % | 32 % |
| tt_025C_0v75 | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_0v75/slew/SLEEP-X/fall/between | 2.6757 | 2.7237 | 1.76 % | 35 % |
| tt_025C_0v75_aged | 80 | sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_025C_0v75_aged/slew/SLEEP_B-Q/fall/between | 7.524 | 7.6321 | 1.42 % | 28 % |
| tt_125C_0v75 | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_125C_0v75/slew/SLEEP-X/fall/between | 2.0922 | 2.1277 | 1.67 % | 33 % |
| tt_125C_0v75_aged | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/tt_125C_0v75_aged/delay/A-X/fall/between | 14.664 | 14.951 | 1.92 % | 38 % |
| tt_n40C_0v90 | 80 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_0v90/slew/SLEEP-X/fall/between | 6.2719 | 6.3815 | 1.72 % | 34 % |
| tt_n40C_0v90_aged | 80 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8/tt_n40C_0v90_aged/slew/A-Y/fall/between | 2.0592 | 2.1124 | 2.52 % | 50 % |
| tt_025C_0v90 | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_0v90/slew/SLEEP-X/fall/between | 1.3018 | 1.2817 | 1.57 % | 31 % |
| tt_025C_0v90_aged | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_16/tt_025C_0v90_aged/slew/A-X/fall/between | 0.47613 | 0.46867 | 1.59 % | 32 % |
| tt_125C_0v90 | 80 | sky130_fd_sc_hd__lpflow_clkbufkapwr_2/tt_125C_0v90/delay/A-X/fall/between | 2.0702 | 2.1063 | 1.71 % | 34 % |
| tt_125C_0v90_aged | 80 | sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_125C_0v90_aged/slew/SLEEP-X/fall/between | 0.31133 | 0.31794 | 2.08 % | 42 % |
