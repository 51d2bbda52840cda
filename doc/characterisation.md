# Characterisation of the combinational cells

## 1 Decks

One deck covers one row of one arc's table, that is one input slew and a list of loads. It is written from `src/ucpathage/decks/arc.sp` and loads the models of the kit's tt section as one `.include` a file. The cell is the kit's subcircuit as it stands in `build/netlists/{corner}/{cell}.spice`, which is also the netlist that `signoff` simulates. Every supply pin of the cell (VPWR, KAPWR, VPB) has its own source at the corner's supply, and VGND and VNB sit at 0 V. The side inputs sit at the levels that `src/ucpathage/cells.toml` gives for the arc.

The input is a straight ramp whose 20 to 80 % time is the index slew, so its full swing takes the slew divided by 0.6. It rises, holds, falls and holds again, so that one transient gives both output edges. Each load is a transient of its own in the deck's control block, with `alterparam` and `reset` between them. The largest time step is the window of that transient divided by 2,000.

## 2 Hold and settling

The hold after each input edge is the ramp plus three times the edge time of the output, where the edge time is the delay plus twice the slew. Before the rows run, two probe decks of each arc and side state, at the smallest and the largest slew, simulate the smallest and the largest load. Their hold starts at 1 ns and doubles until the output has settled, at most 24 times. The edge time of any other point is interpolated between these four.

The output must start within 10 % of the supply from the rail that the arc's sense gives, or the deck fails as not sensitised. It must also lie within 1 % of the supply from its rail at the end of each hold. A load that has not settled is run again with its hold doubled, at most four times, and then the row fails.

## 3 Measurement

Delays and slews are read from the waveforms that `wrdata` writes, by `src/ucpathage/measure.py`. A crossing is interpolated linearly between time points, as `.meas` does. The thresholds are the kit header's (50 % for delay, 20 and 80 % for slew, `slew_derate_from_library` 1.0). Where an arc has several side states, each point keeps the slowest state for each output edge, with the slew of that state.

## 4 Index refinement

Each arc starts from the kit's own index grid for that cell and pin. A pass simulates every grid point, the midpoint of every load interval at each grid slew, and the midpoint of every slew interval at each grid load. A midpoint is added to its index when its simulated value of any of the four tables misses the linear interpolation of its two neighbours by more than 2.5 % and by more than 1 ps. That is half of the arcs bound of 5 % or 2 ps. Passes repeat until no point is added, at most four times, and an arc that adds nothing is not simulated again. The CI report lists the final grids.

## 5 Capacitance

The rise and fall capacitance of an input is the charge drawn from its source over the whole settled edge, divided by the supply. The charge is integrated from the source current of the middle index slew and the smallest load. Over a settled edge this charge depends only on the start and end states, so it does not depend on the slew or the load. The `capacitance` attribute is the mean of the two. Where a pin drives several arcs, the largest value is written. A test compares one pin with a quasi-static second simulation, an `ac` analysis at each of a sweep of input levels whose capacitance is integrated over the swing.

## 6 Liberty

The writer takes units, thresholds, the slew derate, the driver waveform and the naming of delay templates from the kit's tt_025C_1v80 header through liberty-parser, and no table. Area comes from the SIZE of each cell in the kit's LEF. Each corner writes its operating conditions and voltage_map entries for VPWR, KAPWR, VPB, VGND and VNB. An input's `max_transition` is the last slew of its arcs' index and an output's `max_capacitance` the last load.
