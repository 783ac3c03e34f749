# Timestep too small after clock edges

Seen in five whole-circuit runs with reltol relaxed to 2e-3: no_load and
hold_load at tt, fast_load at tt and at the fast corner, and the planted
fault at tt. Each time ngspice stopped with "timestep too small", a few
nanoseconds after a clk_fast edge, naming node clk_fast. The fast-corner
and tt cases repeated exactly from their decks.

Tried without effect: a 100 fF load on each input pin (the tt deck then
failed at 1.06 us), a 1 GOhm shunt on every node, maxord=2, itl4=40, and
plain capacitors in place of the kick MIMs.

Fix: the kit's default reltol of 1e-3 with gear integration. Both repeating
decks then ran past their failing points, at about 30% more CPU time. The
1 GOhm shunt (rshunt) is kept; it loads the rail by a few nanoamperes.
