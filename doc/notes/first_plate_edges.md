# Switch overstress on the first plate edges

Seen once no_load ramped the supply over 1 us with en low, raised en 0.5 us
after the ramp and raised it again 3 us after the power-down (dev runs of
no_load on the tree of d25f3ac, extracted core). The largest hv pair
exceeded the kit's 3.0 V rating on the first plate edges of each start,
always across a stage-3 switch and its off auxiliary:

| corner | first start | en back after a power-down |
|---|---|---|
| tt | 3.02 V | 3.17 V |
| slow | 2.41 V | 2.77 V |
| fast | 3.18 V | 3.65 V |
| ff, 1.32 V, -40 C | 3.37 V | 3.55 V |

The benches before it ramped vdd in 0.1 us and raised en at the end of the
ramp, when a1 and b1 had only reached about 0.44 V, and no bench enabled the
pump a second time.

## Cause

From a discharged rail every node above stage 1 sits near 0 V. On the first
d2 pulse at fast, b3 rose to 1.2 V and gave half of it to b4, and a4 gave
nearly all of its charge to the 20 pF on vout. When d2 fell, b3 dropped to
-0.65 V and a4 to -0.94 V by capacitive division alone. Nothing refilled them
in the dead time, because a switch conducts only while it is kicked and its
gate floats near the old level of its output node in between. The next d1
edge then lifted b2, which b1 (precharged to vdd by the slow ramp) had filled
to 1.5 V, to 2.65 V, with b3 still at -0.53 V.

After a power-down a2 and b2 kept 2.38 and 2.41 V, because the discharge
paths reach only a3, a4, b3 and b4. The first edges after en returned
started from that level and gave the larger figures.

## Fix

Each of the ten switches has a start-up diode beside it in its well: an hv
PMOS of the switch's size, source on the input node, gate and drain on the
output node. It conducts only while the output sits a threshold below the
input, which no longer happens once the pump runs, and it can never conduct
backwards. At start-up it refills each falling node from the node below it
within the dead time, and with en low a2 and b2 follow a3 and b3 down
through it to about 1 V (0.99 V at fast when en returns).

Schematic runs of a 2.3 us first-start bench (pair voltages across each
switch) picked the size:

| diodes | fast | ff, 1.32 V, -40 C |
|---|---|---|
| none | 3.10 V | 3.27 V |
| 4u/0.45u | 2.61 V | 2.73 V |
| 10u/0.45u | 2.36 V | 2.32 V |

The 10 um diode keeps the stage pairs well below the kick level shifters,
which stay the largest hv pair. With the core drawn and extracted, no_load
gave (dev runs on the tree of the fix, over d25f3ac):

| corner | first start and pumping | en back | discharge |
|---|---|---|---|
| tt | 2.64 V | 2.20 V | 0.58 us |
| slow | 2.41 V | 2.22 V | 0.79 us |
| fast | 2.82 V | 2.44 V | 0.58 us |
| ff, 1.32 V, -40 C | 2.87 V | 2.48 V | 0.40 us |

The largest pair of the whole record is now a kick level shifter at every
corner. The discharge at fast takes 0.58 us instead of 0.50 us, because the
stack now also removes the charge of a2 and b2. fast_load at tt gave
4.70 V, 50.8 % and 465 uW (dev run on the same tree) against 4.72 V,
51.5 % and 460 uW in the clean-clone sign-off run of 3caad68. Each
switch well grew by about 3 um, so the core is 6 um wider.

## Not kept

A path from a2 (b2) to a3 (b3) gated from the discharge tap, as the a3 path
is, would bring a2 down before en returns, but the first start, which
begins with a2 near 0.45 V, would still put 3.18 V across the stage-3
switch at fast.
