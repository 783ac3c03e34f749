# lv devices above their rating

The kit's lv model cards rate every pair of terminals of an sg13_lv device
at 1.6 V; the SG13G2 process specification (sections 2.1 and 2.2) gives a
VGS of at most 1.65 V at 125 C. The project row `device_rating_lv` holds
the largest pair over the whole no_load record to 1.6 V.

Seen after the NOR predriver was mended (doc/notes/drv_series_node.md), in
the clean-clone sign-off run of 1313648 and in a dev run of the crossing
(`signoff sim signoff/raise.toml no_load --corner fast --at temp=-40`, the
circuits of 5fdd6a8):

| run | largest pair | where |
|---|---|---|
| tt | 1.601 V | \|Vds\| of a clkgen NAND3 input device as en falls |
| slow | 1.523 V | the same device |
| fast | 1.659 V | \|Vgs\| of the d1 sense inverter's PMOS, d1 at -0.34 V at 0.21 us |
| ff, 1.32 V, -40 C | 1.74 V | \|Vds\| of a NAND3 input device in clkgen, its series node below ground as en falls |

Two causes remain, both short undershoots below ground at the fast
transistors and the high supply:

- At start-up, while the pump still runs as a diode chain, the nodes on one
  plate follow the other plate down through the switch junctions. In the
  run of 1313648 at the fast corner, d2 fell at 213 ns and a1, a3, b2 and
  b4 fell with it by about 0.5 V in 1.5 ns, so their capacitors drew
  current out of d1, which only its NMOS held. When p1 rose at 214.5 ns
  the NMOS turned off fast and the PMOS on slowly, and d1 went to -0.34 V,
  so the plate driver's PMOS and the sense inverter's PMOS saw vdd plus the
  undershoot. After boot the switches are off in the dead time, and from
  1.8 us on neither plate went more than 17 mV below ground at any corner
  of that run.
- When run falls, the gate of the run device in clkgen's NAND stacks
  couples the floating series nodes below ground.

The row stays in signoff/pending with the figure of the latest run. One
attempt is recorded (the NOR predriver).
