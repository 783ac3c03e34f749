# vg2 below the planned 1.8 vdd

Seen in the first cut's sign-off run (core as schematic) and again in dev
runs: vg2 fell to 1.50 vdd at the slow corner and 1.55 vdd at tt under the
50 uA load. The clean-clone sign-off run of 1cae1dc, with the core
extracted, gives 1.60 V (1.48 vdd) at the slow corner and 1.84 V (1.53 vdd)
at tt.

Tried: the two rectifier PMOS 2.5 times wider (10 um, two fingers). vg2 at tt
rose by less than 10 mV in a dev run (core as schematic or extracted, not
recorded), so the change was not kept.

Cause: the rectifier of branch a conducts only inside the k1 window, the same
window in which a1 feeds a2 through its stage-2 switch. vg2 therefore follows
a1's drooping high level (2.09 V falling to about 1.7 V at the slow corner),
not its peak, and the rectifier's own drop is not what limits it.

Outcome: the plan's 1.8 vdd is not reachable with this rectifier. The kick
still moves every gate by 1.50 V at the slow corner (run of 1cae1dc), about twice the hv PMOS
threshold, and the project row kick_step (at least 1.0 V) guards it.
