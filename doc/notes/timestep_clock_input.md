# Timestep too small on clk_fast

Seen three times in whole-circuit runs: no_load at tt with loose tolerances
(reltol 2e-3, abstol 1e-9, vntol 1e-5) at 2.84 us, hold_load at tt at
2.49 us, and fast_load at the fast corner at 0.71 us. Each time ngspice
stopped with "timestep too small" on node clk_fast, a few nanoseconds after
a clock edge.

Cause: the clock pins had only the gate capacitance of the first cells, about
20 fF, behind the 50 Ohm source, a time constant near 1 ps. The fast-corner
case repeated exactly from its deck.

Fix: each input pin carries the estimated load of its route from the
transceiver's digital part (100 fF, about 0.5 mm), and every node has a
1 GOhm shunt (rshunt), which loads the rail by a few nanoamperes. With these
the fast-corner deck runs past the failing point at reltol 2e-3. Tightening
reltol to 1e-3 alone also cleared it, at 40% more CPU time.
