# Device tables and their playback

This report was written by `ucpathage tables --set main` at commit d6ae8972af6b.

## 1 Grid

Every table of the run shares the grid below, in volts of the device's own polarity.

| axis | from (V) | to (V) | steps (mV) | nodes |
|---|---|---|---|---|
| Vds | 0.000 | 3.000 | 5, 25, 50 | 85 |
| Vgs | -3.000 | 3.000 | 25, 50 | 161 |
| Vbs | -2.400 | 0.700 | 6.25, 12.5, 25, 50 | 121 |

## 2 Sessions and playback

One ngspice session of one thread sweeps each geometry at each temperature. The playback then runs ngspice operating points at 35 bias points off the grid of every table and compares the drain and bulk currents with the table within 1 % or 1 pA and the four terminal charges within 1 % or 0.01 fC, whichever is larger. The table gives each session's time and its worst point by its share of that bound.

| geometry | temperature (C) | session (s) | worst quantity | point | ngspice | table | share of bound | result |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 W = 0.42 um, L = 0.15 um | -40 | 85.3 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -29.9213 pA | -29.6602 pA | 26.1 % | pass |
| nfet_01v8 W = 0.42 um, L = 0.15 um | 25 | 84.4 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -340.231 pA | -339.127 pA | 32.4 % | pass |
| nfet_01v8 W = 0.42 um, L = 0.15 um | 125 | 86.8 | bulk current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | -306.154 pA | -305.5 pA | 21.4 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | -40 | 87.5 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -200.992 pA | -199.331 pA | 82.6 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | 25 | 81.7 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -1.67292 nA | -1.66891 nA | 23.9 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | 125 | 82.5 | bulk current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | -512.095 pA | -510.99 pA | 21.6 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | -40 | 88.5 | drain current | last Vbs interval, forward body bias (Vgs 0.907, Vds 0.487, Vbs 0.697) | 419.167 nA | 419.941 nA | 18.5 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | 25 | 86.3 | bulk current | forward body bias of a kicked node (Vgs 1.413, Vds 0.587, Vbs 0.583) | 385.283 nA | 384.925 nA | 9.3 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | 125 | 83.6 | bulk current | forward body bias of a kicked node (Vgs 1.413, Vds 0.587, Vbs 0.583) | 4.50457 nA | 4.50281 nA | 3.9 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | -40 | 85.1 | drain current | last Vbs interval, forward body bias (Vgs 0.907, Vds 0.487, Vbs 0.697) | 531.438 nA | 532.605 nA | 22.0 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | 25 | 85.2 | bulk current | forward body bias of a kicked node (Vgs 1.413, Vds 0.587, Vbs 0.583) | 412.944 nA | 412.55 nA | 9.5 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | 125 | 83.3 | bulk current | forward body bias of a kicked node (Vgs 1.413, Vds 0.587, Vbs 0.583) | 4.73718 nA | 4.73532 nA | 3.9 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | -40 | 78.5 | drain current | last Vbs interval, forward body bias (Vgs 0.907, Vds 0.487, Vbs 0.697) | 568.639 nA | 570.085 nA | 25.4 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | 25 | 81.7 | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 70.4906 nA | 70.559 nA | 9.7 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | 125 | 75.0 | bulk current | forward body bias of a kicked node (Vgs 1.413, Vds 0.587, Vbs 0.583) | 4.79881 nA | 4.79692 nA | 3.9 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | -40 | 80.3 | drain current | last Vbs interval, forward body bias (Vgs 0.907, Vds 0.487, Vbs 0.697) | 727.119 nA | 729.79 nA | 36.7 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | 25 | 77.5 | drain current | linear region (Vgs 0.737, Vds 0.063, Vbs -0.013) | 66.2131 nA | 66.2996 nA | 13.1 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | 125 | 78.6 | bulk current | forward body bias of a kicked node (Vgs 1.413, Vds 0.587, Vbs 0.583) | 4.97166 nA | 4.96971 nA | 3.9 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | -40 | 67.9 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -57.6433 pA | -57.0805 pA | 56.3 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | 25 | 70.7 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -624.022 pA | -622.059 pA | 31.5 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | 125 | 70.4 | bulk current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | -375.964 pA | -375.161 pA | 21.4 % | pass |

## 3 Time

A session took 81.0 s on average and 88.5 s at most. The 21 sessions took 1701 thread-seconds together, and the command took 406 s of wall time with 6 jobs. Every table was swept in this run.
