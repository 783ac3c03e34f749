# No start-up at the slow corner under load

Seen in a dev run at ss, 1.08 V, -40 C with the 50 uA load applied at
enable: after 3 us vout sat at 0.5 V and vg2 at 0.88 V.

Cause: at start-up vg2 is below the 1.01 V that the kick level shifters need
at the slow corner, so the kick lines stay at 0 V and every switch conducts
only through its source-to-well diode. With a diode drop near 0.8 V when
cold, each stage gains about 0.3 V, which the load takes. The clock
generator's timeout kept the phases running, but nothing lifted vg2.

Fix: a 1/1 um hv PMOS from vdd to vg2 with its gate on a2 holds vg2 near
vdd until a2 has risen, so the shifters switch from the first cycles and the
kicks lift vg2 further. Once a2 rests near 2 vdd the device is off in both
directions.
