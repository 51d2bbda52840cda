# Device tables and their playback

This report was written by `ucpathage tables --set main` at commit 240f88beca4f.

## 1 Grid

Every table of the run shares the grid below, in volts of the device's own polarity.

| axis | from (V) | to (V) | steps (mV) | nodes |
|---|---|---|---|---|
| Vds | 0.000 | 1.980 | 5, 25, 49 | 65 |
| Vgs | -1.980 | 1.980 | 25, 49 | 121 |
| Vbs | -1.980 | 0.200 | 25, 49 | 69 |

## 2 Sessions and playback

One ngspice session of one thread sweeps each geometry at each temperature. The playback then runs ngspice operating points at 32 bias points off the grid of every table and compares the drain and bulk currents with the table within 1 % or 1 pA and the four terminal charges within 1 % or 0.01 fC, whichever is larger. The table gives each session's time and its worst point by its share of that bound.

| geometry | temperature (C) | session (s) | worst quantity | point | ngspice | table | share of bound | result |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 W = 0.42 um, L = 0.15 um | -40 | 19.4 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 175.931 nA | 176.142 nA | 12.0 % | pass |
| nfet_01v8 W = 0.42 um, L = 0.15 um | 25 | 21.5 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 568.993 nA | 569.286 nA | 5.1 % | pass |
| nfet_01v8 W = 0.42 um, L = 0.15 um | 125 | 20.3 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 1.43042 uA | 1.43009 uA | 2.3 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | -40 | 22.6 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 364.176 nA | 364.631 nA | 12.5 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | 25 | 22.7 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 999.847 nA | 1000.19 nA | 3.4 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | 125 | 21.6 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 2.1455 uA | 2.14504 uA | 2.2 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | -40 | 26.6 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 2.44526 nA | 2.44811 nA | 11.6 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | 25 | 23.5 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 44.7352 nA | 44.7765 nA | 9.2 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | 125 | 25.7 (cached) | bulk charge | first Vds interval, strong inversion (Vgs 1.787, Vds 0.0021, Vbs -0.013) | -309.621 aC | -309.523 aC | 1.0 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | -40 | 24.3 (cached) | bulk current | last interval of all three axes (Vgs 1.97, Vds 1.97, Vbs 0.19) | -39.214 pA | -39.0978 pA | 11.6 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | 25 | 25.6 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 69.0797 nA | 69.1345 nA | 7.9 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | 125 | 25.6 (cached) | bulk charge | first Vds interval, strong inversion (Vgs 1.787, Vds 0.0021, Vbs -0.013) | -405.379 aC | -405.25 aC | 1.3 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | -40 | 27.4 (cached) | bulk current | last interval of all three axes (Vgs 1.97, Vds 1.97, Vbs 0.19) | -55.4004 pA | -55.2815 pA | 11.9 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | 25 | 29.1 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 70.4906 nA | 70.559 nA | 9.7 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | 125 | 29.8 (cached) | bulk charge | first Vds interval, strong inversion (Vgs 1.787, Vds 0.0021, Vbs -0.013) | -471.727 aC | -471.577 aC | 1.5 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | -40 | 29.1 (cached) | bulk current | last interval of all three axes (Vgs 1.97, Vds 1.97, Vbs 0.19) | -129.423 pA | -129.29 pA | 10.3 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | 25 | 27.7 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 66.2131 nA | 66.2996 nA | 13.1 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | 125 | 27.2 (cached) | bulk charge | first Vds interval, strong inversion (Vgs 1.787, Vds 0.0021, Vbs -0.013) | -737.205 aC | -736.97 aC | 2.3 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | -40 | 24.6 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 300.233 nA | 300.631 nA | 13.3 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | 25 | 25.1 (cached) | bulk current | last Vbs interval, forward body bias (Vgs 0.907, Vds 0.487, Vbs 0.19) | 2.9233 pA | 2.90404 pA | 1.9 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | 125 | 23.7 (cached) | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 1.992 uA | 1.99169 uA | 1.5 % | pass |

## 3 Time

A session took 24.9 s on average and 29.8 s at most. The 21 sessions took 523 thread-seconds together, and the command took 3 s of wall time with 7 jobs. 21 of the tables came from the cache, and their time is that of the session that built them.
