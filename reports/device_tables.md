# Device tables and their playback

This report was written by `ucpathage tables --set main --coarse-step 0.1` at commit 73b58d41a972.

## 1 Grid

Every table of the run shares the grid below, in volts of the device's own polarity.

| axis | from (V) | to (V) | steps (mV) | nodes |
|---|---|---|---|---|
| Vds | 0.000 | 3.000 | 5, 25, 100 | 65 |
| Vgs | -3.000 | 3.000 | 25, 100 | 121 |
| Vbs | -2.400 | 0.700 | 6.25, 12.5, 25, 100 | 107 |

## 2 Sessions and playback

One ngspice session of one thread sweeps each geometry at each temperature. The playback then runs ngspice operating points at 35 bias points off the grid of every table and compares the drain and bulk currents with the table within 1 % or 1 pA and the four terminal charges within 1 % or 0.01 fC, whichever is larger. The table gives each session's time and its worst point by its share of that bound.

| geometry | temperature (C) | session (s) | worst quantity | point | ngspice | table | share of bound | result |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 W = 0.42 um, L = 0.15 um | -40 | 37.1 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -29.9213 pA | -29.6691 pA | 25.2 % | pass |
| nfet_01v8 W = 0.42 um, L = 0.15 um | 25 | 37.6 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -340.231 pA | -339.219 pA | 29.7 % | pass |
| nfet_01v8 W = 0.42 um, L = 0.15 um | 125 | 37.2 | bulk current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | -306.154 pA | -305.72 pA | 14.2 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | -40 | 40.2 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -200.992 pA | -199.403 pA | 79.0 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | 25 | 37.1 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -1.67292 nA | -1.66937 nA | 21.2 % | pass |
| nfet_01v8 W = 0.65 um, L = 0.15 um | 125 | 38.6 | bulk current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | -512.095 pA | -511.239 pA | 16.7 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | -40 | 43.4 | drain current | Vds below zero, drain and source exchanged (Vgs 0.613, Vds -0.413, Vbs -0.587) | -600.834 nA | -597.571 nA | 54.3 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | 25 | 42.1 | drain current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | 5.54227 uA | 5.55465 uA | 22.3 % | pass |
| pfet_01v8_hvt W = 0.42 um, L = 0.15 um | 125 | 40.5 | drain current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | 10.9047 uA | 10.9121 uA | 6.8 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | -40 | 43.4 | drain current | Vds below zero, drain and source exchanged (Vgs 0.613, Vds -0.413, Vbs -0.587) | -811.34 nA | -807.287 nA | 50.0 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | 25 | 41.8 | drain current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | 8.49618 uA | 8.51211 uA | 18.8 % | pass |
| pfet_01v8_hvt W = 0.55 um, L = 0.15 um | 125 | 40.4 | drain current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | 16.3305 uA | 16.339 uA | 5.2 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | -40 | 41.2 | drain current | Vds below zero, drain and source exchanged (Vgs 0.613, Vds -0.413, Vbs -0.587) | -846.035 nA | -841.208 nA | 57.1 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | 25 | 40.4 | drain current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | 10.2492 uA | 10.268 uA | 18.3 % | pass |
| pfet_01v8_hvt W = 0.64 um, L = 0.15 um | 125 | 40.0 | drain current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | 19.4971 uA | 19.5072 uA | 5.2 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | -40 | 42.2 | drain current | Vds below 25 mV, reverse body bias (Vgs 1.213, Vds 0.021, Vbs -0.587) | 963.409 nA | 969.242 nA | 60.5 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | 25 | 43.1 | drain current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | 15.0371 uA | 15.0659 uA | 19.2 % | pass |
| pfet_01v8_hvt W = 1 um, L = 0.15 um | 125 | 40.2 | drain current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | 29.7713 uA | 29.7883 uA | 5.7 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | -40 | 32.1 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -57.6433 pA | -57.0966 pA | 54.7 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | 25 | 34.3 | bulk current | last Vds interval at Vbs = -1.37 V (Vgs 0.612, Vds 2.99, Vbs -1.37) | -624.022 pA | -622.206 pA | 29.1 % | pass |
| special_nfet_01v8 W = 0.36 um, L = 0.15 um | 125 | 33.3 | bulk current | above 1 V on all three axes (Vgs 1.213, Vds 1.437, Vbs -1.063) | -375.964 pA | -375.317 pA | 17.2 % | pass |

## 3 Time

A session took 39.3 s on average and 43.4 s at most. The 21 sessions took 826 thread-seconds together, and the command took 164 s of wall time with 6 jobs. Every table was swept in this run.
