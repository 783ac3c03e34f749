# vg2 collapse after boot at the slow corner

Seen in a dev run of no_load at the slow corner on e8688e7, the first build
with switched wells in every block. The pump stopped at 2.12 V. Once boot
ended at 1.76 us, vg2 fell from 1.1 V to 0.6 V, the kick level shifters
stopped switching (they need about 1.01 V at slow), and clkgen waited on a
sensed kick line that never rose. After boot there is no timeout, so the
pump stayed stopped.

A probe of the same deck cut at 3.5 us, with the peak nodes, the stage-1
gate and the kick lines saved, gave:

| time | vout | vg2 | peak_a low / high | g_sa1 low |
|---|---|---|---|---|
| 0.9 us, boot | 1.30 V | 1.06 to 1.12 V | 0.17 / 1.35 V | -0.11 V |
| 1.9 us, boot ended | 2.10 V | 1.02 to 1.11 V | 0.10 / 1.22 V | 0.06 V |
| 2.5 us | 2.15 V | 0.84 to 0.87 V | 0.08 / 0.15 V | 0.16 V |

## Cause

The peak switches refill peak_a and peak_b from vdd through their channels
only, with the stage-1 gate node as their gate. Through boot that gate is
kicked from vdd, about 1.2 V below the source at ss and -40 C, which is
barely above the hv PMOS threshold, and the rectifier empties the peak node
into the precharged vg2 every cycle. So the low level of peak_a stayed near
0.15 V instead of vdd and its high level near 1.3 V. When boot released vg2,
the rectifier had nothing above vg2 to give, the kick lines pulled vg2 down,
the kicks shrank and the peak refill weakened further. Before the wells were
switched the peak switch's drain-to-well junction refilled the node.

## Fix

A cross-coupled pair of hv NMOS in raise_kick refills each peak node from
vdd with its gate on the other peak node. The refill no longer needs a kick
or vg2, so the loop is broken. Both gates are at vdd in the dead times,
where both plates are low, so the pair never conducts backwards. In the same
probe with the pair added, vg2 rose to 1.86 V within 0.4 us of the end of
boot and vout reached 4.76 V at 3.3 us.

## Tried

A timeout that also ends steps after boot (the boot input of the ready
gates tied high) let the same deck start as well (vg2 1.82 V and vout
4.46 V at 3.3 us). It was not kept, because after boot a step must end on
its sensed line, so that no plate rises while a kick line is still down.
