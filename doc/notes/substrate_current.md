# Substrate current estimate

Every pnpMPA stand-in has its collector on `sub`, and the benches tie `sub`
to ground through `vsub`. The current i(vsub) is therefore the collector
current of all stand-ins plus the displacement current of their collector
junctions, which are the well-to-substrate junctions (970 aF per um2 of
`ac`). fast_load and no_load turn it into an estimate of the substrate
current in four steps.

1. Every pnpMPA instance is read from the run's deck (`run.sp`) with its
   base net and its `a`, `p` and `ac`, and the temperature is read from the
   `.temp` line. The measurement fails if the deck holds no stand-in, if a
   collector is on a net other than the top level's `sub`, if a stand-in
   carries `m=`, or if a base net has no vector.
2. The charge held by the collector junctions is computed from each base
   voltage with the pnpMPA card (ccb0, vjc 0.58 V, mjc 0.3, fc 0.5, scaled
   with temperature as ngspice does) and taken out of the integral of
   i(vsub).
3. The remainder is averaged over one clk_fast period (50 ns) ending at
   every sample. The largest mean in a window is that window's peak, and the
   integral over the window is its charge.
4. Both are multiplied by 1 + r, so that the figure also counts the forward
   current of the MOS model's own p+ junction, which conducts in parallel
   with each stand-in's emitter.

| figure | fast_load | no_load |
|---|---|---|
| largest 50 ns mean in each window (uA) | `substrate_startup_mean_ua`, `substrate_pumping_mean_ua` | the same and `substrate_discharge_mean_ua` |
| charge in each window (pC) | `substrate_startup_pc`, `substrate_pumping_pc` | the same and `substrate_discharge_pc` |
| largest of the windows (uA), for the 10 uA row | `substrate_mean_peak_ua` | `substrate_mean_peak_ua` |
| r used | `substrate_ratio` | `substrate_ratio` |

The windows are start-up (enable to `t_meas`), pumping (`t_meas` to the
end, or to `t_off` in no_load) and discharge (`t_off` to the end).

## The junction ratio r

r is the ideal current of the hv PMOS p+ junction over the stand-in's
collector current at the same forward bias, for a region of the stand-in's
emitter area `a` and perimeter `p`. The largest r of all stand-ins is used.
Only the ideal (diffusion) terms are counted, because the SRH and
trap-assisted current recombines in the junction and does not reach the
substrate.

| model card | values used |
|---|---|
| sg13g2_hv_pmos_psp in sg13g2_moshv_parm.lib (juncap2) | idsatrbot 3.0606e-8 A/m2, phigbot 1.0641 V, idsatrsti 3.6127e-15 A/m, phigsti 1.3946 V, trj 21 C |
| pnpMPA_mod in sg13g2_hbt_mod.lib | is 1.66e-19 A per um2 of emitter at tnom 27 C, xti 2.54, eg 1.17, nf 1.015 |

Because nf is above 1, r rises with the forward bias, so it is taken at
the largest forward bias of any PMOS p+ region from enable to the end of the
record, which gives the largest r of the record. For a switch source
(3.4 um2, 21.4 um) it is:

| corner | 0 V | 0.5 V | 0.7 V | 1.0 V |
|---|---|---|---|---|
| tt, 27 C | 0.92 | 1.22 | 1.37 | 1.62 |
| slow, -40 C | 1.00 | 1.45 | 1.68 | 2.09 |
| fast, 85 C | 2.90 | 3.68 | 4.05 | 4.68 |

The edge term has the larger band gap, so it takes over at 85 C. The
estimate errs on the high side in three ways:

- The whole perimeter `p` is counted as STI edge, although the card gives
  the gate edge no ideal current (idsatrgat 0). About half of a switch
  source's 21.4 um is gate edge.
- 1 + r counts the MOS junction's injected current in full. At the pnpMPA's
  forward gain of 1.1 only 0.52 of it would be collected, so the exact
  factor is 1 + 0.52 r.
- Above about 0.8 V forward both junctions are limited by series resistance
  and the pnpMPA also by its knee current (ikf 0.3 mA), which the ideal
  terms leave out.

The corner factors sgp_mpa_is and sgp_mpa_cjc are taken as 1 (hbt_typ).
The stand-ins stand for hv PMOS regions only. An lv p+ region with a
stand-in would need the sg13_lv_pmos card's values.

## Checks against ngspice

The values were checked in DC and transient runs of the kit's models
(mos_tt, hbt_typ) in ngspice 45. `tests/test_meas_substrate.py` holds these
figures.

| quantity | ngspice | estimate |
|---|---|---|
| pnpMPA collector current, 10 um2 emitter, 0.5 V, at -40, 27 and 85 C | 8.767e-14, 3.090e-10 and 3.364e-8 A | within 1 % |
| charge into a 20 um2 collector as the base rises from 0 to 3 V, at -40, 27 and 85 C | 39.45, 41.42 and 42.39 fC | within 0.06 % |
| edge current of 30 um of source edge, 0.7 V at 27 C and 0.5 V at 85 C | 199.1 and 52.44 nA | 1.2 % high, 0.1 % low |
| bottom junction current of a 10 um2 source over the stand-in's, 0.7 V, 85 C | 0.487 | 0.469 |

In these runs an hv PMOS of w = 10 um with ps = 40 um carries the edge
current of 30 um, which fits PSP taking the gate edge (w) out of ps. At 0.7 V and
85 C the edge current runs a third below the ideal term, because the source's
series resistance limits it.

## i(vsub) on a real record

Dev runs at tt with ten hand-placed stand-ins on the first build's wells
(the sources of the stage-2 to output switches and of the two rectifiers),
in a scratch copy of 4cdd947 with this branch's benches, measured by the
post scripts of this branch. signoff accepted pnpMPA in the schematic of
raise_core_wells, and neither run stopped.

| figure | fast_load start-up | fast_load pumping | no_load start-up | no_load pumping | no_load discharge |
|---|---|---|---|---|---|
| i(vsub), largest sample | 1560 uA | 75.9 uA | 1500 uA | 72.7 uA | 149 uA |
| i(vsub), largest 50 ns mean | 214 uA | 0.033 uA | 204 uA | 0.021 uA | 144 uA |
| collector current, largest 50 ns mean | 214 uA | 0.0004 uA | 204 uA | 0.0003 uA | 146 uA |
| estimate (r = 1.93 to 1.94 at 1.30 V) | 628 uA | 0.0013 uA | 598 uA | 0.0008 uA | 429 uA |

While pumping, i(vsub) swings by about 70 uA either way at every plate
edge. This is the displacement current of the collector junctions, so a
peak of i(vsub) itself would report it. The 50 ns mean still carries 20 to
30 nA as the wells settle, and taking out the junction charge removes it.
In start-up and discharge the first build's forward-biased junctions
dominate (the diode-chain start-up and the discharge through the output
switches' junctions), far above the 10 uA limit. That is the case the
switched wells and the discharge channels are meant to remove. The same
stand-ins slowed the start-up at 50 uA from 1.87 to 2.12 us, because the
current their collectors take to the substrate is lost to the pump.

The same stand-ins at the other corners give a larger r. At -40 C the
stand-in's nf weighs more at the same bias, and at 85 C the edge term grows
faster than the stand-in's current.

| run | start-up | pumping | discharge | r |
|---|---|---|---|---|
| fast_load, slow | 264 uA, 157 pC | 0.0019 uA | | 2.32 at 1.14 V |
| no_load, fast | 2170 uA, 856 pC | 0.0095 uA | 1673 uA, 249 pC | 5.62 at 1.36 V |

fast_load now saves every node, since the forward-bias figure reads the
bulk net of every device. Its raw file has 1417 vectors and 675 MB at tt,
the size of no_load's, and its analysis took 383 s at tt.

## Stand-in sizes given as expressions

The first whole-circuit runs with the discharge paths' last sizes (dev runs
of no_load at tt, slow and fast on db5203f) stopped in the post script:
the holders' and paths' stand-ins in raise_dis take their areas from
subcircuit parameters (`a={side+0.17p}`), and the netlist reader passed
that text on as it stood. The reader now works out `.param` lines,
subcircuit defaults and instance parameters, and a value it cannot work
out stays text, so the estimate still refuses it.
