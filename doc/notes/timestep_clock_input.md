# Timestep too small after clock edges

Seen in five whole-circuit runs with reltol relaxed to 2e-3: no_load and
hold_load at tt, fast_load at tt and at the fast corner, and the planted
fault at tt. Each time ngspice stopped with "timestep too small", a few
nanoseconds after a clk_fast edge, naming node clk_fast. The fast-corner
and tt cases repeated exactly from their decks.

Tried on the repeating tt deck, without effect: a 100 fF load on each
input pin, a 1 GOhm shunt on every node (also without it), maxord=2,
itl4=40, gmin=1e-11, and plain capacitors in place of the kick MIMs. The
kit's default reltol of 1e-3 cleared the tt and fast-corner fast_load decks,
but no_load at the fast corner then stopped the same way at 3.21 us.

Cleared the tt deck: a 0.25 ns maximum step, and abstol tightened from
1e-12 to 1e-13 A. The latter costs no CPU time there.

Fix: gear integration with reltol 1e-3 and abstol 1e-13, and a 1 GOhm shunt
on every node (rshunt, a few nanoamperes of load on the rail).
