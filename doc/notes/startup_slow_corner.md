# No start-up at the slow corner under load

Seen, while the core was still only a schematic, in a dev run at ss,
1.08 V, -40 C with the 50 uA load applied at enable: after 3 us vout sat at 0.5 V and vg2 at 0.88 V.

Cause: at start-up vg2 is below the 1.01 V that the kick level shifters need
at the slow corner, so the kick lines stay at 0 V and every switch conducts
only through its source-to-well diode. With a diode drop near 0.8 V when
cold, each stage gains about 0.3 V, which the load takes. The clock
generator's timeout kept the phases running, but nothing lifted vg2.

First fix: a 1/1 um hv PMOS from vdd to vg2 with its gate on a2, meant to
hold vg2 near vdd until a2 had risen. It passed a dev run that started from
an operating point, but failed the sign-off bench at slow (vout 0.46 V after
5 us): with the supply ramped from 0 V, a2 sat near 0.5 V, which left the
PMOS below its 0.77 V threshold.

Fix: the controller has a boot output, high for the first 32 counted
clk_fast cycles (1.6 us). While it is high an hv NMOS pulls the gate of a
10/0.45 um PMOS (xpre in raise_kick) to ground and vg2 is held at vdd;
afterwards an hv PMOS ties that gate to vg2 and the device is off both ways,
with no static current. The PMOS is 10 um wide because, until the shifters
run, both rectifiers are on and tie vg2 to a1 and b1. The clock generator's
timeout acts only while boot is high.
