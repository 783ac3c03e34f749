# Crossings outside the sign-off corners

The sign-off corners pair slow transistors with cold, low supply and the
smallest capacitors, and fast transistors with hot, high supply and the
largest capacitors. `make crossings` runs the pairings that they leave
out. The figures below are from `signoff sim` runs of 2026-12-25 on the
circuits of 5fdd6a8 (bench loads that fold to zero at ground, the NOR
predriver's series node driven, the discharge stack's inner nodes held,
core_load with the stack on a1 to a4), one run each, no mismatch samples.
They are dev runs, not part of CI.

Slow and cold is the slow sign-off corner itself (ss, 1.08 V, -40 C), which
every CI run covers.

## Fast and hot at low supply (ff, 85 C, 1.08 V, cap wcs)

The whole circuit with the core extracted, the other blocks as schematics
and the controller event-driven, as in the sign-off configuration.
`signoff sim signoff/raise.toml fast_load --corner fast --at vdd=1.08`:

| figure | value | limit |
|---|---|---|
| Vout, fast mode, 50 uA | 4.27 V | at least 3.2 V |
| efficiency | 54.1 % | at least 25 % |
| ripple | 29 mV | at most 120 mV |
| start-up to 90 % | 1.90 us | at most 5 us |
| supply power | 396 uW | at most 900 uW |
| smallest kick step | 1.66 V | at least 1.0 V |
| largest reverse voltage while kicked | -0.001 V | at most 0.1 V |
| steps ended by the timeout after boot | 0 | 0 |
| vg2 minimum | 1.86 V | not judged |
| largest forward bias of a switch junction | 0.45 V | not judged |
| stage-1 gate above its well | 0.26 V | not judged |

`signoff sim signoff/raise.toml no_load --corner fast --at vdd=1.08`, the
ratings over the whole record from the end of the supply ramp:

| figure | value | limit |
|---|---|---|
| Vout over vdd | 4.81 (5.19 V) | at least 4.5 |
| discharge to 0.2 V | 0.42 us | at most 2 us |
| largest hv pair, gate to bulk included | 2.31 V | at most 3.0 V |
| largest lv pair | 1.39 V | at most 1.6 V |
| largest MIM voltage | 4.17 V | at most 15 V |
| junction to substrate | 5.21 V | at most 12 V |
| forward bias, start-up and discharge | 1.12 and 0.79 V | not judged |

## Fast at high supply and cold (ff, 1.32 V, -40 C, cap wcs)

`signoff sim signoff/raise.toml no_load --corner fast --at temp=-40`, a
dev run on the circuits of c144198 (start-up diodes, and the bench with a
1 us supply ramp and en back 3 us after the power-down):

| figure | value | limit |
|---|---|---|
| Vout over vdd | 4.74 (6.26 V) | at least 4.5 |
| discharge to 0.2 V | 0.40 us | at most 2 us |
| largest hv pair, gate to bulk included | 2.87 V (a kick level shifter) | at most 3.0 V |
| the same after en returns | 2.48 V (gate to bulk 2.51 V) | at most 3.0 V |
| largest lv pair | 1.74 V (a clkgen NAND3 as en falls) | at most 1.6 V, missed (doc/notes/lv_rating.md) |
| largest MIM voltage | 5.24 V | at most 15 V |
| junction to substrate | 6.63 V | at most 12 V |
| forward bias, first start, discharge and return | 0.92, 0.73 and 0.92 V | not judged |

## Passives against transistors (`crossings/raise_core.toml`)

The drawn core's bench core_load, the core extracted and the other blocks
as schematics:

| corner | Vout | ripple | start-up | efficiency | vg2 minimum |
|---|---|---|---|---|---|
| fast_low_cap_bcs (ff, 1.08 V, 85 C, res wcs, cap bcs) | 4.07 V | 33 mV | 1.83 us | 53.0 % | 1.84 V |
| slow_cap_wcs (ss, 1.08 V, -40 C, res bcs, cap wcs) | 4.25 V | 33 mV | 2.29 us | 55.0 % | 1.85 V |

Both meet the core's row (Vout at least 3.2 V).

## The slow_cap_wcs stop

core_load at slow_cap_wcs used to stop with "timestep too small", naming the
a1 well diode (at 4.016 us on 0bae9d7, at 1.537 us on ef9b3f1). A copy of
the deck that saved every node showed, in the last steps before the stop,
lv logic nodes of clkgen (the timeout of ready 1, e2b, the stage-1 window)
and of the kick block's first shifter alternating by 0.4 to 0.9 V from one
0.2 ns step to the next: the point-to-point ringing of trapezoidal
integration, not a movement of the circuit. The well a1 itself was
reverse biased.

core_load held no xspice device, so it ran at ngspice's default trtol of 7,
where the whole-circuit benches run at 1. Tried on ef9b3f1: trtol 1 ran both
slow_cap_wcs and the slow sign-off corner through; gear integration stopped
slow_cap_wcs at 0.31 us naming node clk. An estimated 5 to 10 fF of wire on
the clkgen sense nodes ran the stop through on d207568 but not on ef9b3f1,
and was taken out. On 0bae9d7 `xmu=0.49` ran slow_cap_wcs through but stopped
core_load at the slow sign-off corner. `signoff/raise_core.toml` and `crossings/raise_core.toml`
now set trtol=1, which costs about a third more run time a core_load run.

## Switched wells: slow against the largest capacitors, and fast and cold

Dev runs of 3caad68 (switched wells, discharge paths, the peak nodes'
NMOS refill), one run each, no mismatch samples, on 2026-12-25. The corner
ss, 1.08 V, -40 C with cap wcs and res bcs (`slow_cap_wcs` of
crossings/raise_core.toml) was added to a scratch copy of the whole-circuit
configuration; ff, 1.32 V, -40 C is `no_load --corner fast --at temp=-40`.

| figure | ss, 1.08 V, -40 C, cap wcs | ff, 1.32 V, -40 C | limit |
|---|---|---|---|
| Vout, fast mode, 50 uA | 4.18 V | | at least 3.2 V |
| start-up to 90 %, fast mode, 50 uA | 3.25 us | | at most 5 us |
| smallest kick step | 1.76 V | | at least 1.0 V |
| vg2 over the boot window, unjudged | 0.52 to 1.21 V | | |
| median boot kick step, unjudged | 0.96 V | | |
| no-load Vout over vdd | 4.73 | 4.76 | at least 4.5 |
| discharge to 0.2 V | 0.81 us | 0.36 us | at most 2 us |
| largest hv pair, whole record | 2.41 V | 2.87 V | at most 3.0 V |
| largest hv \|Vgb\|, whole record | 2.41 V | 2.87 V | at most 3.0 V |
| largest lv pair, whole record | 1.52 V | 1.74 V, missed | at most 1.6 V |
| stack overdrive at low vout, unjudged | 0.28 V | 0.39 V | |
| estimated substrate current, no load | 0.16 uA | 0.70 uA | at most 10 uA |
| largest forward bias at start-up, unjudged | 0.93 V | 0.98 V | |

The lv figure at ff, 1.32 V, -40 C is the NAND3 series node of clkgen as
en falls, as before (doc/notes/lv_rating.md).
