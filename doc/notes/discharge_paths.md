# Discharge paths for the upper pump nodes

## Design

Once the pump wells are switched, a4, b4, a3 and b3 lose their junction path
to vout, so the discharge stack brings them down through channels of their
own. The stack's top device (xn5) no longer sits on vout but on a tap under
a 3 kOhm rppd resistor (xr), and two diode-connected hv PMOS of 80 um (xcl1,
xcl2) clamp the drop across it. Each branch has two hv PMOS with their gates
on the tap:

| device | from | to | width |
|---|---|---|---|
| xpa4, xpb4 | a4, b4 | vout | 4 um |
| xpa3, xpb3 | a3, b3 | a4, b4 | 2 um |

While the pump runs, the stack draws no current, so the tap sits at vout and
every path is off. The worst pair of the a3 device is then its gate at vout
against the a3 trough, 2 vdd. When en falls, the stack current pulls the tap
down and the paths turn on. As the current falls towards the end of the
discharge, the tap rises back to vout and each upper node is left about one
PMOS threshold above the tap. Stages 1 and 2 have no path of their own.
a2 and b2 follow a3 and b3 down through the core's start-up diodes and are
left about a threshold above them (doc/notes/first_plate_edges.md).

Every path device, every holder of the stack and the vg2 precharge device of
the kick block (xpre) sits in an n-well switched to the higher of its two
nodes by two 0.5 um hv PMOS, as in the core. The clamp devices keep their
wells on their sources, because no clamp region except the tap side of xcl2
can rise above its well.

## Substrate stand-ins

signoff accepts the kit's pnpMPA subcircuit in the schematic of a listed
cell, and ngspice ran every no_load corner with it, so the kit model is used
rather than a plain model. Each p+ node in a switched well gets one stand-in
(emitter on the node, base on the well, collector on `sub`). Its emitter
area is the p+ area of that node in that well, the MOS drain or source plus
one well switch, and the MOS junctions carry the same area. Each node takes
half of its well as collector area (by p+ area in xpre's well). The n-well
of every new well has its own junction to vss.

The stand-ins' collector capacitance (the kit's 0.97 fF per um2 of collector
area) comes on top of the n-well junction, so each switched well carries
roughly twice its junction capacitance. Its displacement current appears in
i(vsub). In the tt and fast runs below, i(vsub) swung between -23 and +24 uA
(tt) and -30 and +29 uA (fast) in the pumping window, with a mean of 2.6 and
2.7 nA there, and reached -79 and -112 uA as the wells fell in the
discharge. A substrate figure taken from i(vsub) has to separate this
displacement current from the forward part.

## Results

Dev runs of `signoff sim signoff/raise.toml no_load --samples 0` on 877f18f,
one at each corner. The core is
the drawn core without switched wells, so a4 and b4 also follow vout
through the output switches' junctions. The crossing was run from a scratch
configuration that adds the corner `slow_cap_wcs` of crossings/raise_core.toml
(ss, 1.08 V, -40 C, cap wcs, res bcs) to the whole circuit.

| figure | tt | slow | fast | ss, 1.08 V, -40 C, cap wcs | limit |
|---|---|---|---|---|---|
| discharge to 0.2 V (us) | 0.570 | 0.724 | 0.585 | 0.749 | 2 |
| largest hv pair, whole record (V) | 2.61 | 2.38 | 2.80 | 2.38 | 3.0 |
| largest gate to bulk, whole record (V) | 2.61 | 2.38 | 2.80 | 2.38 | 3.0 |
| largest pair of a raise_dis device or xpre (V) | 2.49 | 2.15 | 2.64 | 2.13 | 3.0 |
| stack overdrive as vout reaches 0.2 V (V) | 0.287 | 0.259 | 0.275 | 0.281 | |
| reverse charge of a path per clock cycle (fC) | 6.3e-6 | 1.7e-9 | 1.33e-3 | 1.4e-9 | |
| largest tap drop (V) | 1.39 | 0.77 | 1.59 | 0.64 | |

The largest pair of the whole circuit is still a kick level shifter. Within
raise_dis it is the gate to bulk of an a3 or b3 path early in the discharge,
when its well lags a threshold above a4 or b4 while the tap sits the drop
below vout. The overdrive is the model's Vgs - Vth of the weakest cascode
(xn5 at every corner), taken when vout falls through 0.2 V. The reverse
charge is the channel current of a path while its outlet sits above its
inlet, integrated over the pumping window.

The discharge takes longer than before the paths (0.35, 0.57 and 0.30 us at
tt, slow and fast in the sign-off run of 17b1bd1), because the stack now
removes the charge of a4, b4, a3 and b3 along with the load, and because the
upper cascode gates follow vout down.

At the end of the record a4 and b4 sit 0.50 to 0.78 V above vout and a3 and
b3 a further 0.06 V up, about one threshold above the tap.

## Forward bias of the switched wells

A switched well follows its higher node only once the other node is a
threshold below, so when both nodes rise together at start-up the p+ region
is forward biased until the well catches up. Over the whole no_load record a
region of a holder or path rose up to 0.82, 0.87 and 0.73 V above its well
at tt, slow and fast and 0.86 V at the crossing (start-up, within the first
0.22 us), and up to 0.49 V (tt) and 0.58 V (fast) in the pumping window. The
vg2 side of xpre rose 0.43 to 0.58 V above its well during start-up. The
stand-ins carry the resulting collector current.

## First sizing: gate to bulk over the rating

Seen in dev runs of no_load on the uncommitted tree over 4cdd947 (tt and
fast), with a 7 kOhm resistor and 40 um clamp devices: the gate to bulk of
xpb3 reached 2.94 V at tt and 3.10 V at fast 0.08 to 0.12 us after en fell,
the holder xh3 and its well switch held 2.97 V from drain to source at fast,
and the discharge took 0.92 and 0.94 us.

Cause: as a3 and a4 fall together, the well of the a3 path sits about a
threshold above the lower of the two, while the gate sits the full tap drop
below vout (2.0 V at tt, 2.2 V at fast). The a3 path also lifts a3 towards
a4 as the discharge begins, while the stack pulls n3 down. In a bench of the
stack alone at fast (scratch deck, the stack's nodes started at their rest
levels) a3 rose from 3.85 V to 4.65 V.

Fix: 3 kOhm and 80 um clamp devices, which hold the drop to 1.6 V at fast.
In the same bench a3 then rose to 4.44 V, and in no_load the largest
raise_dis pair fell to 2.64 V at fast and the discharge to 0.58 us. At the
slow corners the stack draws only about 0.3 mA, so the drop is set by the
resistor alone and the paths conduct with less drive. A gate on the clamp's
midpoint for the a3 path was tried in a bench of the stack alone and held n3
further below a3, so the paths keep their gates on the tap.
