# Timestep too small in the well junctions

Seen in dev runs of fast_load at tt once the drawn core's n-well junctions
were added (cells/raise_core_wells.sp): ngspice stopped with "timestep too
small" at 2.5 us and 3.5 us, naming the corner and then the bottom diode of
the a1 well. The layout's own core_load bench had stopped the same way at the
slow corner with a 0.25 ns step limit.

Cause: the first junction model copied the kit's n-well diode as four
diodes, with a high-injection knee of 1 nA per um2, a 5e5 ohm series
resistance per um2 and breakdown terms. At start-up the pump nodes swing
below ground and the wells conduct, and the knee and series resistance made
the Newton iterations fail.

Fix: one plain junction diode per well with the kit's bottom and edge
saturation currents and capacitances, and the corner capacitance folded into
the edge. At 6.6 V reverse it gives 13.5 fF on an 8.76 by 9.89 um well, the
same as the kit's model. fast_load then ran through at tt, slow and fast
with the event-driven controller. Dev runs with a behavioural stand-in for
the controller still stopped near the a1 well, so the stand-in is not used.

A later attempt to halve the run time with `set xtrtol=7` (ngspice otherwise
drops trtol to 1 in a deck with xspice devices) brought the stop back:
fast_load at the slow corner stopped at 0.99 us, naming the a1 well diode.
Later dev runs with `set xtrtol=3` stopped fast_load at the slow corner
as well (1.46 us, naming the b1 well diode), and with `set xtrtol=2` at the
fast corner (doc/notes/signoff_time.md).
The benches keep ngspice's trtol of 1, and the behavioural stand-in runs
that stopped had trtol 7 as well, since they held no xspice device.

The device that ngspice names need not be the cause. The crossing stop in
doc/notes/crossings.md also named the a1 well diode, but the saved nodes
showed the well reverse biased and trapezoidal ringing in clkgen nodes. The
stops above were not examined that way.

## The kit's diode through .include

Tried on 2026-12-25 in a scratch clone of 3709616: the drawn core listed
alone in signoff/raise_core.toml, its neighbours and the well junctions
reached by `.include` in core_load, and the well junction written as the
kit's ddnwpsub. signoff accepted the kit subcircuit there (it refuses it in
the schematic of a listed cell), but ngspice stopped at 0.21 us at tt
("timestep too small", naming dis). The plain diode stays, and the
`tool:` row in signoff/pending says what was tried.
