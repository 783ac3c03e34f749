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
capacitors see their gate nodes in series and the gates are released
rather than clamped. A further 0.08 V goes when the plates of the window
just closed fall, since the gate nodes that follow their output nodes down
pull charge through the other kick line's buffer. That charge comes back at
the next plate rise
(the lines then stand about 0.3 V above vg2), so the minimum is a trough
and not a loss.

## Attempt 2, a blocking device in series

Each rectifier got a second hv PMOS in series on the pump side, 10u/0.45u
in two fingers with its well on vg2 and its gate on the other branch's
first node (b1 for branch a, a1 for branch b). The aim was to stop the
flow back into a1 once a1 droops below vg2.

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
either way whenever the higher of a1 and vg2 is a threshold above b1
(about 0.8 V at the slow corner). Inside the k1 window b1 climbs from
0.8 V to 1.07 V while a1 falls from 1.98 V to 1.75 V, so the device is
weakest just when a1 is highest, with 1.1 to 1.2 V of gate drive, and is
off after about 8 ns. vg2 stopped at 1.66 V, below a1's end level, and
lost more to the weak conduction than it gained from the blocked reverse
flow.
