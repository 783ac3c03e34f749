# Switch source above its well at the start of each transfer

Seen in every fast_load run since the first cut: when a plate steps up, the
input node of each switch it feeds rises above that switch's n-well, which
sits on the output node. The sign-off run of 9c47336 (core extracted) gives
forward_max_v of 0.59, 0.65 and 0.54 V at tt, slow and fast. In dev runs at
tt and slow the largest is on sb2, with sa2 within 12 mV and stages 3 and 4
about 0.1 V lower.

Cause: this voltage drives the charge transfer itself. Each branch passes
about 1.25 pC a cycle through every stage at 50 uA (25 uA over 50 ns), and a
transfer that ends inside its window has to start from Q / C_eff, where
C_eff is 2.5 pF for two 5 pF pump capacitors in series, so about 0.5 V. In a
dev run of fast_load at tt (9c47336, core extracted) a1 ends its plate edge
0.57 V above a2 and the difference decays with a time constant of about
2.2 ns, to below 10 mV before the window closes. Turning the switch on
earlier cannot remove it, because the output node follows the input only
through the 1.1 kohm switch into its 5 pF, far slower than a plate edge of
0.7 ns. The first stage of a branch (from vdd) and the output switch (into
the 20 pF load) see less.

Attempts, each a dev run of fast_load with the core extracted, against the
same runs of 9c47336 (forward_max_v 0.588 V at tt, 0.653 V at slow,
efficiency 54.1 and 53.7 %):

1. Slower plate edges (plate_edge_rate.md). The gate-to-well and kick-line
   overshoots fell by about 0.1 V, the source-to-well bias did not move.
2. The window opened when its plate is sensed at about 0.3 vdd (a skewed
   inverter in place of the first sense inverter) and the kick buffer made
   twice as strong (xpb1 4 um, xnb2 10 um). The switch reached 0.7 V of
   gate drive 0.84 ns after the crossing of input and output instead of
   1.2 ns. forward_max_v 0.584 V at tt and 0.655 V at slow, efficiency
   53.6 and 53.3 %. Not kept.
3. As 2, with the rising plate edge about half as fast (the slow-side
   predriver pull-downs 2 um and 3 um long). forward_max_v 0.530 V at tt and
   0.645 V at slow, efficiency 53.3 and 53.1 %. Not kept, because it costs
   efficiency for 10 mV at the slow corner.

What the junction carries: the kit's hv PMOS model with a switch's source
diffusion (3.4 pm2) forward biased by each corner's figure, in a dc
operating point with the drain on the well, draws 75 pA into its well at
slow (0.65 V, -40 C), 3.2 nA at tt (0.59 V) and 92 nA at fast (0.54 V,
85 C). The bias lasts about the first 2 ns of a 25 ns half cycle, so the
substrate sees well below 0.1 % of the load current. The ngspice stop that
was traced node by node (crossings.md) came from trapezoidal ringing in
clkgen, not from this junction.

Since the vg2 rectifiers draw from peak nodes of their own
(vg2_rectifier_width.md, attempt 3), a1 and b1 no longer pass vg2's charge
through stage 2, and the figure fell to 0.49, 0.55 and 0.44 V at tt, slow
and fast (sign-off run of ea5781f), still highest on sb2. That fall with
the transferred charge is what Q / C_eff predicts.

Outcome: meeting the review's aim of no forward-biased switch junction
would take about twice the pump capacitance (V0 halves) or wells switched to
the higher of input and output. The row source_well_bias stays open with
0.55 V at the slow corner as its best figure.

## Switched wells

With every switch well on the higher of its two nodes, a switch source no
longer rises above its well during a transfer. In the clean-clone sign-off
run of 6f17951, fast_load's forward_max_v is no longer on a switch: it is a
holder of the discharge stack, whose source (a1 at tt and fast, a4 at slow)
stays 0.62, 0.57 and 0.60 V above its well through each high phase at tt,
slow and fast. The holder's two nodes (the pump node and the stack node
under it) sit within a threshold of each other while the stack is off, so
neither of its well switches conducts and the well lags the pump node by
that much. The estimated substrate current while pumping is at most
0.019 uA (fast), against the 10 uA of the substrate_current row. The row
source_well_bias stays open for the holders.
