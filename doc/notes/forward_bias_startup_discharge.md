# Forward-biased junctions at start-up and in the discharge

no_load prints the largest forward bias of any MOS junction (source or
drain to its well or p-well, n-well or n+ diffusion to the substrate) over
the start-up, from the end of the supply ramp to the measurement window,
and over the discharge. Neither figure is judged. In `signoff sim
signoff/raise.toml no_load --samples 0` on 5fdd6a8's tree (2026-12-25):

| run | start-up | discharge |
|---|---|---|
| fast corner | 1.30 V, b3 into the well of the stage-4 switch (b4), 0.24 us | 0.84 V, b4 into the output switch's well (vout), 5.14 us |
| ff, 1.32 V, -40 C | 1.57 V, b2 into the well of the stage-3 switch (b3), 0.21 us | 1.05 V, b4 into the output switch's well, 5.11 us |

Start-up: with vg2 and the kick lines at 0 V the switches conduct through
their source-to-well junctions, so the pump starts as a diode chain, as
the plan intends. Each such junction is the emitter of a vertical PNP into
the substrate for the first few hundred nanoseconds.

Discharge: once en falls the clocks stop with every switch off, and the
nodes a4 and b4 have no channel to vout. As the stack pulls vout down they
follow it only through the output switches' source junctions, a vertical
PNP into the substrate for the whole discharge.

Not fixed yet. A channel path for the pump nodes while en is low needs a
device whose gate sits a threshold below a4 while staying within 3.0 V of
it, from a node that exists only during the discharge; the node under the
stack's top cascode is one candidate, but it conducts backwards at the
trough of a4 while pumping. The item stays in signoff/pending. The bench
loads now fold to zero at ground, so no bench pulls vout below 0 V.

## Switched wells and discharge paths

With the wells switched, the start-up no longer runs through the switch
junctions, and raise_dis now takes a4, b4, a3 and b3 down through channels
(doc/notes/discharge_paths.md). In no_load of the clean-clone sign-off run
of 6f17951:

| figure | tt | slow | fast |
|---|---|---|---|
| largest forward bias at start-up | 0.88 V | 0.93 V | 0.81 V |
| largest forward bias in the discharge | 0.60 V | 0.65 V | 0.44 V |
| estimated substrate current, largest 50 ns mean | 0.87 uA | 0.17 uA | 4.63 uA |
| estimated substrate charge, start-up | 0.078 pC | 0.070 pC | 0.80 pC |
| estimated substrate charge, discharge | 0.020 pC | -0.048 pC | 0.26 pC |

The start-up figure is now a holder of the discharge stack (its source on
a1 or a3 above its switched well, 0.1 to 0.3 us after enable, while both of
its nodes climb). The discharge figure is vdd above the well of a stage-1
or peak switch at the end of the record, where the pump node has come down
to about vdd and neither well switch conducts, so the well drifts on its
leakage alone. The slow corner's negative discharge charge is the residue
of taking the collector junction's displacement charge out of i(vsub), and
marks a charge below what the method resolves. The item stays in
signoff/pending as forward_bias while those two figures stand.
