# Crossings outside the sign-off corners

The sign-off corners pair slow transistors with cold, low supply and the
smallest capacitors, and fast transistors with hot, high supply and the
largest capacitors. `make crossings` runs the pairings that they leave
out. The figures below are from `signoff sim` runs of 2026-12-24 on
commit 0bae9d7 (the design of 65bb781; only documents changed), one run
each, no mismatch samples. They are dev runs, not part of CI.

Slow and cold is the slow sign-off corner itself (ss, 1.08 V, -40 C), which
every CI run covers.

## Fast and hot at low supply (ff, 85 C, 1.08 V, cap wcs)

The whole circuit with the core extracted, the other blocks as schematics
and the controller event-driven, as in the sign-off configuration.
`signoff sim signoff/raise.toml fast_load --corner fast --at vdd=1.08`:

| figure | value | limit |
|---|---|---|
| Vout, fast mode, 50 uA | 4.18 V | at least 3.2 V |
| efficiency | 54.7 % | at least 25 % |
| ripple | 29 mV | at most 120 mV |
| start-up to 90 % | 2.12 us | at most 5 us |
| supply power | 384 uW | at most 900 uW |
| smallest kick step | 1.55 V | at least 1.0 V |
| largest reverse voltage while kicked | -0.003 V | at most 0.1 V |
| steps ended by the timeout after boot | 0 | 0 |
| vg2 minimum | 1.65 V | not judged |
| largest forward bias of a switch junction | 0.53 V (sb2) | not judged |
| stage-1 gate above its well | 0.24 V | not judged |

`signoff sim signoff/raise.toml no_load --corner fast --at vdd=1.08`: Vout
5.11 V, ratio 4.73 (at least 4.5), discharge to 0.2 V in 0.46 us (at most
2 us), largest |Vgs|, |Vgd|, |Vds| 2.29 V (at most 3.0 V), |Vgb| 5.13 V
(at most 3.0 V, the open gate-to-bulk row), junction to substrate 5.13 V
(at most 12 V).

## Passives against transistors (`crossings/raise_core.toml`)

The drawn core's bench core_load, the core extracted and the other blocks
as schematics:

- fast_low_cap_bcs (ff, 1.08 V, 85 C, res wcs, cap bcs): Vout 3.99 V (at
  least 3.2 V), ripple 32 mV, start-up 2.06 us (the same to three digits
  when measured again against the settled second half), efficiency 53.7 %, vg2
  minimum 1.59 V. Met.
- slow_cap_wcs (ss, 1.08 V, -40 C, res bcs, cap wcs): ngspice stopped with
  "timestep too small" at 4.016 us, naming the a1 well diode. Not measured
  with the sign-off's simulator options.

The stop repeats exactly. A copy of its deck that saved every node shows,
in the last 3 ns before the stop, the clkgen nodes k2h, d2h and d2q
alternating by 0.05 to 0.6 V from one 0.2 ns step to the next while d2
falls: the point-to-point ringing of trapezoidal integration, not a
movement of the circuit. The well a1 itself sat at 1.05 V, reverse
biased.

With `xmu=0.49` added to the [spice] options (a copy of the configuration
in a scratch worktree of 0bae9d7), which damps that ringing, the run went
through: Vout 4.16 V, ripple 37 mV, efficiency 55.7 %, vg2 minimum
1.65 V (its start-up, 2.49 us, was taken against the window's mean, before
core_load took it against the settled second half as fast_load does). The same setting in `signoff/raise_core.toml` stopped
core_load at the slow sign-off corner at 2.21 us (naming node clk), a run
that passes with plain trapezoidal integration, so the sign-off keeps its
options and this crossing stays open in `signoff/pending`.
