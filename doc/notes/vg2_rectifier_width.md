# vg2 below the planned 1.8 vdd

Seen in the first cut's sign-off run (core as schematic) and again in dev
runs: vg2 fell to 1.50 vdd at the slow corner and 1.55 vdd at tt under the
50 uA load. The clean-clone sign-off run of 1cae1dc, with the core
extracted, gives 1.60 V (1.48 vdd) at the slow corner and 1.84 V (1.53 vdd)
at tt.

Tried: the two rectifier PMOS 2.5 times wider (10 um, two fingers). vg2 at tt
rose by less than 10 mV in a dev run (core as schematic or extracted, not
recorded), so the change was not kept.

Cause: the rectifier of branch a conducts only inside the k1 window, the same
window in which a1 feeds a2 through its stage-2 switch. vg2 therefore follows
a1's drooping high level (2.09 V falling to about 1.7 V at the slow corner),
not its peak, and the rectifier's own drop is not what limits it.

Outcome: the plan's 1.8 vdd is not reachable with this rectifier. The kick
still moves every gate by 1.50 V at the slow corner (run of 1cae1dc), about twice the hv PMOS
threshold, and the project row kick_step (at least 1.0 V) guards it.

## Where vg2 loses its level

A dev run of 3e3e300 (fast_load, slow corner, core as schematic) gives
vg2_min 1.625 V, against 1.596 V for the same run with the core extracted.
vg2 sits on a plateau of 1.76 V, the level a1 has drooped to at the end of
the k1 window, and dips twice each half cycle. The release of a kick line
costs 0.05 V, much less than the 0.8 pF line suggests, because the kick
capacitors see their gate nodes in series and the gates are released rather
than clamped. A further 0.08 V goes when the plates of the window just
closed fall, since the gate nodes that follow their output nodes down pull
charge through the other kick line's buffer. That charge comes back at the
next plate rise (the lines then stand about 0.3 V above vg2), so the
minimum is a trough and not a loss.

## Attempt 2, a blocking device in series

Each rectifier got a second hv PMOS in series on the pump side, 10u/0.45u
in two fingers with its well on vg2 and its gate on the other branch's
first node (b1 for branch a, a1 for branch b). The aim was to stop the flow
back into a1 once a1 droops below vg2.

Dev run fast_load, slow corner, core as schematic, against the run above:

| figure | 3e3e300 | attempt 2 |
|---|---|---|
| vg2_min_v | 1.625 | 1.530 |
| vout_v | 3.995 | 3.972 |
| efficiency_pct | 57.2 | 57.1 |
| kick_step_min_v | 1.523 | 1.449 |
| reverse_kicked_max_v | -0.004 | -0.008 |
| forward_max_v | 0.641 | 0.638 |

Not kept. A PMOS has no direction, and with its gate on b1 it conducts
either way whenever the higher of a1 and vg2 is a threshold above b1 (about
0.8 V at the slow corner). Inside the k1 window b1 climbs from 0.8 V to
1.07 V while a1 falls from 1.98 V to 1.75 V, so the device is weakest just
when a1 is highest, with 1.1 to 1.2 V of gate drive, and is off after about
8 ns. vg2 stopped at 1.66 V, below a1's end level, and lost more to the
weak conduction than it gained from the blocked reverse flow.

## Attempt 3, a peak node for each rectifier

The rectifier of branch a now draws from peak_a, a node of its own. peak_a
is a 5 pF cap_cmim on d1, the size of a1's, charged from vdd in the k2
window through a 4u/0.45u hv PMOS in its own well. That switch's gate is
the stage-1 gate node g_sa1, so it turns on with sa1 and needs no kick
capacitor of its own. In the k1 window d1 lifts peak_a to about 2 vdd and
the rectifier passes it to vg2. vg2 is its only load, so in the schematic
run below at the slow corner it droops from 2.13 V to 2.04 V across the
window, where a1 falls from 2.10 V to 1.83 V. Branch b is the mirror image,
with peak_b on d2 and g_sb1.

The layout carries the change. The peak capacitors sit below the pump
columns on the extended plate buses, and peak_a runs up on Metal4 beside
the pump column to its switch, which is drawn left of the rectifier. The
core grew from 231.8 by 254.4 um to 231.8 by 314.2 um, and from 30,964 to
37,622 um2 of MIM. DRC and LVS of raise_core pass, and layout/rules.py
finds no violation. The runs below left the peak switch wells without a
junction in raise_core_wells, about 15 fF on each 5 pF peak node. peak_a and
peak_b have since become ports of raise_core, so that raise_core_wells gives
them their junctions like every other well. fast_load
now saves peak_a and peak_b, and forward_v_ra and forward_v_rb take them as
the rectifier sources.

Dev runs of fast_load on the same machine. The columns without a commit are
this attempt.

| figure | slow, schematic, 3e3e300 | slow, schematic | slow, extracted, 3e3e300 | slow, extracted | tt, schematic | fast, schematic |
|---|---|---|---|---|---|---|
| vg2_min_v | 1.625 | 1.882 | 1.596 | 1.845 | 2.105 | 2.320 |
| vout_v | 3.995 | 4.097 | 3.953 | 4.072 | 4.806 | 5.486 |
| efficiency_pct | 57.2 | 57.5 | 53.7 | 53.7 | 57.6 | 56.4 |
| kick_step_min_v | 1.523 | 1.670 | 1.503 | 1.651 | 1.845 | 2.018 |
| reverse_kicked_max_v | -0.004 | 0.003 | -0.006 | -0.001 | 0.007 | 0.010 |
| forward_max_v | 0.641 | 0.557 | 0.653 | 0.554 | 0.491 | 0.436 |

Dev runs of fast_load with the core extracted, against the sign-off run of
9c47336:

| figure | tt, 9c47336 | tt | fast, 9c47336 | fast |
|---|---|---|---|---|
| vg2_min_v | 1.84 | 2.074 | 2.07 | 2.292 |
| vout_v | 4.68 | 4.784 | 5.35 | 5.464 |
| efficiency_pct | 54.1 | 53.7 | 53.0 | 52.5 |
| kick_step_min_v | 1.70 | 1.836 | 1.90 | 2.020 |

The drawn core alone (core_load, slow corner) gives vout 4.079 V and
vg2_min 1.845 V. In hold mode (hold_load, slow corner, core extracted) vout
is 4.038 V, ripple 48.9 mV, power 40.6 uW and vout_return_v 4.085 V,
against 3.93 V, 52 mV, 39.4 uW and 3.97 V in the sign-off run of 9c47336.

Dev runs of no_load at the fast corner on the same machine:

| figure | schematic, 3e3e300 | schematic | extracted |
|---|---|---|---|
| stress_v | 2.789 | 2.819 | 2.788 |
| stress_gb_v | 6.32 | 6.42 | 6.39 |
| vout_ratio | 4.766 | 4.844 | 4.824 |
| vg2 maximum (V) | 2.47 | 2.51 | 2.48 |

Kept. vg2_min at the slow corner rose by 0.25 V to 1.845 V with the core
extracted (1.71 vdd), still about 0.1 V short of the plan's 1.8 vdd. The
kick steps grew with it, and so did vout, while efficiency stayed within
0.5 points. Without load a1 hardly droops, so the old rectifier already
took vg2 to 2.47 V there, and the peak node adds only 0.04 V in the
schematic runs. The largest channel stress is still the kick shifter PMOS
with vg2 across it, at 2.79 V to 2.82 V against 3.0 V. The gate-to-bulk
figure of the discharge stack, already open, rises by about 0.1 V with
vout.

What remains is the 0.14 V trough below the plateau. A dev run with the
reservoir doubled to 10 pF on the old rectifier (fast_load, slow corner,
core as schematic, neither kept nor drawn) raised vg2_min by 0.056 V, so a
larger reservoir would close about half of the rest.
