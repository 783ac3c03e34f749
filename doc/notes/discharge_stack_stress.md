# Discharge stack above the hv rating

Seen in the first cut's sign-off run at the fast corner (no_load): the bottom
device of the three-device stack saw 3.15 V from drain to source and 3.09 V
from gate to drain while the pump ran with no load. The kit's hv model cards
rate every terminal pair at 3.0 V.

Cause: a cascode source follows the peak of its gate node. The middle gate
sat on a2, which peaks at 3 vdd (3.96 V at 1.32 V), so the node under it
rose to about 3.15 V and stayed there, because nothing discharges it while
the bottom device is off.

Fix: four devices in series, with gates on a4, a2 and a1 above the bottom
switch. While pumping the nodes sit at about 5.4, 3.0 and 1.7 V at the fast
corner, and once the clocks stop the gates rest at 4, 2 and 1 vdd, which
still shares vout over the stack during the discharge. In a dev run at the
fast corner (no_load, signoff sim; whether the core was its schematic or its
extracted layout was not recorded) the largest channel stress in the whole
circuit fell to 2.77 V, on a kick level shifter. The clean-clone sign-off
run of 1cae1dc, with the core extracted, gives 2.76 V there, a discharge of
0.30 us at the fast corner and 0.65 us at the slow corner.

First attempt left open: the gate-to-bulk voltage of the upper stack
devices. Their bulk was the substrate, so with the drain at vout and |Vgd|
within 3.0 V the gate had to sit at least vout - 3.0 V above the bulk
(6.27 V at the fast corner in the sign-off run of 1cae1dc, 6.39 V in the
run of ea5781f).

## Second attempt: isolated p-wells

Cause: Vgb = Vd - Vgd. A bulk on the substrate cannot follow the drain, so
no gate choice keeps both pairs within 3.0 V.

Fix: each upper device in its own p-well (the kit's isolbox: n-ring and
buried layer around the well) with the bulk tied to its source, so that
|Vgb| = |Vgs|. The n-ring of each well sits on that device's drain, so the
p-well to n-ring junction holds only its Vds and the ring to the substrate
at most vout, against the 12 V junction rating.

With the bulk on the source the body effect is gone, and each source rises
to one Vgs below its gate's peak. Trials in `signoff sim signoff/raise.toml
no_load --samples 0` on the uncommitted tree, 2026-12-25, the core
extracted and the stack a schematic:

- four devices, gates on a4, a2, a1: at the fast corner the source under
  a4 rose to 6.0 V over the 2.55 V trough of a2, |Vgd| of the middle
  device 3.24 V; not kept.
- four devices, gates on a3, a2, a1: at the fast corner the top device held
  3.57 V from drain to source at the start of the discharge; not kept.
- five devices, gates on a4, a3, a2, a1 and dis (kept; these runs had the
  kit's isolbox for the wells, see below): the largest stress
  in the whole circuit is a kick level shifter's |Vgs| (2.79, 2.60 and
  2.37 V at fast, tt and slow), gate-to-bulk the same; within the stack,
  over the same window (pumping from t_meas, then discharging), the largest
  pair is 2.61, 2.33 and 2.07 V, |Vds| of the second device from the top
  at the start of the discharge. Discharge 0.30, 0.35 and
  0.57 us (at most 2 us), peak discharge current 0.96 mA at fast, Vout
  ratio 4.82, 4.81 and 4.78. At the fast transistors with a 1.08 V supply
  the stress is 2.30 V and the discharge 0.42 us.

The fifth device costs 20 um of gate width and four isolated wells of
12 by 10 um beside the discharge stack.

## The isolated wells stopped ngspice

Seen in the clean-clone run of .ci/run on 3314066: fast_load and hold_load
at the fast corner, one mismatch sample of fast_load at tt and two kick
fault runs at tt stopped 110 to 115 ns after enable with "timestep too
small", naming the top p-well node. no_load ran through at every corner.

Cause: at start-up the pump nodes swing below ground (a4 to -0.58 V at the
fast corner) and pull the stack's inner nodes, and with them the n-rings,
0.12 V below the substrate. The kit's isolbox model puts a high-injection
knee of about 1 nA per um2, a series resistance and sharp breakdown terms
on those junctions, the same terms that stopped the core wells' first model
(doc/notes/well_junction_model.md). With the isolbox taken out the same deck
ran through.

Fix: the wells as two plain diodes each (p-well to ring, ring to
substrate) with the kit's saturation currents and capacitances, in
cells/raise_dis.sp. A dev run of fast_load at the fast corner, and of the
kick bench at tt, ran through with them.

The clean-clone run of .ci/run on 17b1bd1 (core extracted, stack a
schematic) ran every bench through. no_load
at tt, slow and fast: discharge 0.35, 0.57 and 0.30 us, largest channel
stress and largest |Vgb| of the whole circuit 2.60, 2.36 and 2.79 V (a kick
level shifter), junction to substrate 5.78, 5.19 and 6.37 V. Read from that
run's waveforms with the same window, the stack's own largest pair is 2.36,
2.06 and 2.74 V, |Vds| of the bottom switch at tt and fast and of the
second device from the top at slow.

## Third attempt: the inner nodes held

Seen when the rating scan was taken over the whole no_load record from the
end of the supply ramp, not from 4.5 us: at the fast corner xn1 held
2.92 V from drain to source and from gate to drain at 2.49 us, while the
pump was still rising. n1 sat above its cascode gate a1, so xn2 was off,
and with xn1 off nothing discharged it while the junction capacitance to
the nodes above lifted it.

Fix: an hv PMOS holder from each inner node n1 to n4 to the gate of its own
cascode, gate on that same pump node, so it conducts only once the node is
a threshold above the gate. Its n-well sits on the next pump node up (a2,
a3, a4), which rests and swings above both terminals; the top holder's
well is on vout. In `signoff sim signoff/raise.toml no_load --corner fast
--samples 0` on 5fdd6a8's tree, the stack no longer appears among the
largest pairs: the largest hv stress of the whole record is 2.79 V, |Vgs|
of a kick level shifter, and the discharge takes 0.30 us with a 0.95 mA
peak.
