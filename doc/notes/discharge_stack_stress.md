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

Not fixed: the gate-to-bulk voltage of the upper stack devices. Their bulk
is the substrate, so with the drain at vout and |Vgd| within 3.0 V the gate
must sit at least vout - 3.0 V above the bulk (6.27 V at the fast corner in
the sign-off run of 1cae1dc). It stays an open row.
