# Switch gates left high after the dead time

Seen in the first whole-circuit run at tt, 50 uA (dev run, 3 us, core as a schematic). The gate of
the a2 switch was still 0.8 V above a2 when its kick line fell, so the kick
left only about 1.3 V of gate drive instead of about 2 V.

Cause: under load the rest levels of neighbouring nodes differ by one stage
step less the load drop, about 0.75 V at tt and less at the slow corner. In
the dead time the off auxiliary has only that as gate drive, near its
threshold, and the plate-to-plate dead time was about 0.4 ns. The 2 um
auxiliary could not follow the output node down in that time.

Fix: the off auxiliaries are 6 um wide, and the clock generator waits two
long-channel inverter delays (about 1 ns at tt) after a plate is sensed low
before it raises the other plate.
