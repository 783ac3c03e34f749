# Start-up at the slow corner with switched wells

Seen in a dev run of core_load at the slow corner on 75b20a0, the first
build with every pump well switched to the higher of its nodes: the post
script refused the run because vout still rose by 28.1 mV between the
halves of the 5 to 6 us window. Vout was 4.00 V at 6 us and crossed 90 % of
it 3.53 us after run, so start-up itself stays within 5 us.

| time | vout | vg2 | kick line swing |
|---|---|---|---|
| end of boot, 1.76 us | 0.78 V | 1.08 to 1.14 V | 1.27 V |
| 2.5 us | 1.91 V | 1.84 to 1.94 V | 2.14 V |
| 5 to 6 us | 3.94 V lowest | 1.81 V lowest | 2.13 V |

The same run at tt reached 2.84 V by the end of boot and gave 4.72 V, with
start-up 2.63 us after run.

The whole circuit behaves the same way. In a dev run of fast_load at the
slow corner on feeeeb9, vout crossed 90 % of its 4.01 V 3.57 us after en
but still rose by 27.6 mV across the 5 to 6 us window, so the post script
measured none of the slow-corner rows. The kick step was 0.98 V at its
smallest through boot and 1.56 V in the window, where vg2 fell to 1.81 V.

## Cause

With the wells switched, a switch conducts only through its channel. At
start-up the nodes of a branch sit at about the same level, so the off
auxiliary ties each gate to its output node while that node is high and
leaves it there when the node falls. The kick then moves the gate from that
level, and the gate drive during a transfer is about the kick step plus
the small difference between the two nodes. Through the boot window vg2 is
held at vdd by the precharge device in raise_kick, so the kick lines swing
only about 1.1 V and the gates move by about 1.0 V. At ss and -40 C that is
close to the hv PMOS threshold. A probe of that run (its deck cut at 2.2 us,
with the gates, wells and nodes saved) shows a stage-2 transfer at 1.22 us
with the gate at -0.07 V and a1 at 1.15 V, in which a2 rises by only 0.2 V
in the 15 ns window. The stage-1 switch and the peak switch refill a1
and peak_a from vdd just as slowly (a1 from 0 to 0.26 V). Once boot ends
the rectifier lifts vg2 to 1.84 V within about 0.5 us and the pump takes
off, but from 0.8 V, and the output then settles with a time constant of
about 0.75 us.

In the same probe a node rose above its well by up to 0.67 V in the stage
wells and 0.74 V in the rectifier wells, at the first plate edges (0.16 us)
while the wells were still near ground. From 0.2 us to the end of boot
the largest was 0.26 V, and 0.38 V (peak switch well) in the 0.4 us after it.

## Tried

Dev runs of core_load at the slow corner, core as schematic, in scratch
copies of 44cacfb (the first two) and feeeeb9:

| change | vout at end of boot | drift in 5 to 6 us |
|---|---|---|
| kick capacitors 14 um | 0.99 V | 20.4 mV |
| kick capacitors 20 um | 0.94 V | 21.1 mV |
| kick capacitors 14 um, main switches 14 um | 1.18 V | 20.4 mV |

Larger kick capacitors raise the divider from about 0.9 toward 1, which
gains little, and at 20 um the heavier lines pull vg2 down (1.76 V lowest
against 1.82 V). Wider main switches pump more during boot, but their gate
load slows the rise of vg2 after it, so the output settles no earlier.
None was kept.

## After boot

In the whole circuit at slow the boot kicks were not enough: vg2 fell once
boot released it and the pump stopped (doc/notes/vg2_collapse_after_boot.md).
A cross-coupled hv NMOS refill of the peak nodes in raise_kick mended that,
and with it vg2 rises to about 1.86 V within 0.4 us of the end of boot.
In a dev run of core_load at the slow corner on db5203f, with that refill,
vout was 3.97 V, crossed 90 % 3.23 us after run and drifted by 18 mV in the
5 to 6 us window, which the post script accepts.
