# Timestep too small after clock edges

Seen in most whole-circuit runs at one corner or another, all with the core
as a schematic, before it was drawn: ngspice stopped
with "timestep too small" 2 to 3 ns after a clk_fast edge, naming node
clk_fast. The failing points repeated exactly from their decks.

Cause: about 2 ns after a clock edge a plate falls in a fraction of a
nanosecond, and the switch gates on that node lag behind their off
auxiliaries. Each gate then rises up to 0.47 V above its n-well (the
g1_overshoot figures of fast_load), so the gate-to-well junction turns on
every cycle at ten switches. Large steps into that exponential turn-on do
not converge.

Tried without effect: a 100 fF load on each input pin, a 1 GOhm shunt on
every node, maxord=2, itl4=40, gmin=1e-11, plain capacitors in place of the
kick MIMs, an ideal clock source, abstol 1e-13 (four of nine runs stopped),
and a 0.25 ns maximum step with gear (two of nine runs stopped). reltol 2e-3
made it more frequent.

Fix: trapezoidal integration with a 0.25 ns maximum step and a 1 GOhm shunt
on every node (a few nanoamperes on the rail). Four decks that had stopped
under gear (fast_load at tt, at the fast corner and in one mismatch sample,
hold_load at the fast corner) ran past their failing points with it. In the
next full sign-off run hold_load still stopped at the fast corner (4.91 us),
so that bench had a 0.2 ns limit; it then ran through at all three corners.
Since the plate edges were slowed it runs through at all three without any
limit, and the limit is gone (doc/notes/signoff_time.md). The
overshoot itself then missed the 0.3 V that the design review set for the
stage-1 gates (R10). Since the slower plate edges of
doc/notes/plate_edge_rate.md it is 0.27, 0.30 (0.297) and 0.27 V at tt,
slow and fast in the clean-clone sign-off run of 1cae1dc, core extracted.
