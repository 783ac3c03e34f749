# Sign-off run near its time aim

Seen in the clean-clone CI run of 1cae1dc: the sign-off took 2222 s wall on
eight cores and 200 CPU-min of ngspice, against the design review's aim of
30 min and 150 CPU-min (R12). An earlier run of the same design (65bb781)
took 1980 s and 175 CPU-min. The run of 9c47336, the same circuit with only
measurement code and comments changed, took 1440 s and 127 CPU-min, inside
the aim: every ngspice run in it was about 35 % faster than in the run of
1cae1dc, while the decks were the same, so the spread comes from the
machine, not from the decks.

Where the time goes, from the logs and raw files of the run of 1cae1dc
(in the run of 9c47336 the spec stage took 992 s and the fault stage 310 s):

- The spec stage took 1466 s. Its longest runs are the three hold_load runs
  (1236 to 1321 s each, 19 us, 168201 time points at tt); 15 runs share the
  eight cores.
- The fault stage took 589 s after it: three fast_load runs at tt (545 to
  584 s), on three of the eight cores.
- signoff/raise_core.toml follows with 162 s of core_load runs.
- Every whole-circuit run steps about 10 points per ns (fast_load at tt:
  58525 points in 6 us). ngspice sets trtol to 1 in a deck with xspice
  devices, where 7 is its default, and the event-driven controller is such a
  device. The hold phase of hold_load, with the clock at 2 MHz, still
  stepped 6 points per ns against the 0.2 ns step limit it had then.

Cause: the truncation-error tolerance forced by the xspice controller, the
step limit that hold_load had, and the fault runs that wait for the spec
stage.

## hold_load without its step limit

The 0.2 ns limit dates from before the plate edges were slowed
(doc/notes/plate_edge_rate.md). Without it ngspice caps the step at the 1 ns
print step, and hold_load now runs through at all three corners. In the
0.2 ns run at tt about 30600 of the 40400 points of the hold phase, and a
third of the points of the fast phases, sat on the limit. Most of the run time
goes to the first 10 ns after each clock edge, where the step is far below
either limit, so the run time falls less than the point count.

Dev runs of hold_load on the same machine, before (3e3e300, 0.2 ns limit)
and after (no limit), each pair started together so that both saw the same
load. The machine ran other work as well, so the times compare only within a
pair.

| corner | time before | time after | points before | points after |
|---|---|---|---|---|
| tt | 846 s | 699 s | 168201 | 108753 |
| slow | 737 s | 618 s | 161819 | 108530 |
| fast | 813 s | 672 s | 171812 | 110468 |

The figures move by less than 1 mV and 0.3 %, the largest change being
idd_quiet_ua.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| vout_v (V) | 4.6287 | 4.6289 | 3.9339 | 3.9342 | 5.2924 | 5.2925 |
| ripple_mv | 46.61 | 46.58 | 52.09 | 52.02 | 47.87 | 47.89 |
| power_uw | 45.95 | 45.94 | 39.40 | 39.39 | 54.31 | 54.29 |
| plate_swing_pct | 103.81 | 103.81 | 103.36 | 103.37 | 104.14 | 104.14 |
| idd_quiet_ua | 1.723 | 1.719 | 1.556 | 1.554 | 2.406 | 2.400 |
| vout_return_v (V) | 4.6877 | 4.6879 | 3.9742 | 3.9748 | 5.3608 | 5.3609 |

A 0.5 ns limit, run at tt in the same batch as the tt pair, took 739 s with
the same figures to 0.1 mV, so no limit is kept. A breakpoint schedule that
keeps the step fine only near the edges was not tried, since the bench needs
no limit at all. A limit above the 1 ns print step was not tried either.

## trtol with xtrtol

`set xtrtol=7` halved the run time but stopped fast_load at the slow corner
(doc/notes/well_junction_model.md). Dev runs with lower values added to
`[spice]` in signoff/raise.toml:

- fast_load with `set xtrtol=2` at the slow corner ran through in 293 s,
  against 354 s for a run of the current setting started with it. Its
  figures moved by 2.4 % at most (drift_mv 7.24 to 7.41 mV, ripple_mv 41.58
  to 42.03 mV, vout_v 3.9527 to 3.9516 V).
- fast_load with `set xtrtol=3` at the slow corner stopped at 1.46 us
  (timestep too small, naming the b1 well diode).
- A sign-off run of signoff/raise.toml on three cores with `set xtrtol=2`
  and the hold_load change stopped fast_load at the fast corner at 1.16 us
  (timestep too small, naming a node of the controller's clk output cell).
  fast_load at tt and hold_load at tt ran through before the run was ended
  there.

With stops at 2 and at 3, at different corners, no xtrtol is taken and the
benches keep ngspice's trtol of 1. Values below 2 were not tried.

## Kick faults on a short bench, configurations side by side

The three planted kick faults each ran fast_load at tt (6 us, 420 s in the
run of a125012). They now run the bench kick (2.6 us, figures from the end
of boot), 166 to 175 s each. The short bench saves less than its length
suggests, because the start-up costs far more steps per ns than the settled
cycles. `.ci/run` also starts signoff/raise_core.toml beside
signoff/raise.toml, so the core_load runs, which cost about a third more at
trtol 1 (doc/notes/crossings.md), fill cores that the spec stage of the whole
circuit leaves idle while its last runs end.

Clean-clone runs of `.ci/run` on this machine:

| commit | configurations | wall | ngspice CPU |
|---|---|---|---|
| a125012 | one after the other, crossed-lines fault on fast_load | 1986 s | 159 CPU-min |
| ea5781f | side by side, every kick fault on the kick bench | 1312 s | 147 CPU-min |
| 17b1bd1 | side by side, five-device discharge stack | 1672 s | 190 CPU-min |
| bf53cc9 | the same circuit as 17b1bd1, documents only changed | 1771 s | 202 CPU-min |
| be97298 | the same circuit, comments in the stack's cell changed | 1692 s | 198 CPU-min |

In the run of ea5781f the spec stage of the whole circuit took 1133 s, its
fault stage 178 s, and the first wave of runs shared eight cores among
eleven, so those runs print more time than the later ones (fast_load at tt
484 s against 305 to 322 s for the last three mismatch samples).

In the run of 17b1bd1 every run printed more time than in the run of
ea5781f: core_load, whose circuit did not change between the two commits,
577 to 591 s against 381 to 408 s; hold_load 1015 to 1055 s against 807 to
836 s; no_load, whose discharge stack gained a fifth device and four
isolated wells, 368 to 440 s against 297 to 333 s. The unchanged bench rose
by half, the changed ones by a quarter to a third, so the machine, not the
stack, carries most of the rise. The spec stage took 1451 s and the fault
stage 220 s.

The run of bf53cc9, the same decks again, printed more still (hold_load
1097 to 1173 s, no_load 461 to 463 s), while core_load printed 555 to
571 s; the same decks move by 6 % from one run to the next.

The KLU solver (`.options klu`), tried on the first 1.5 us of fast_load at
the fast corner beside a run without it, both started together: 129 s
against 128 s. Not kept.

## Process CPU time and the model bench

The figures above sum ngspice's "Total analysis time", which with sixteen
runs on eight cores counted waiting as well (design review R28). `.ci/run`
now starts signoff/raise.toml on seven cores and signoff/raise_core.toml on
one, so no more runs than cores are started, and takes the CPU time as the
user and system time of every process that signoff waited for.

The run of 1313648 added the model bench at three corners (730 to 793 CPU-s
each), its fault rerun at tt, ctrl_power at three corners, the logic bench
and the flow. It took 2280 s wall and 198 CPU-min (raise 180.5, raise_core
17.2). The spec stage of raise took 1594 s and its fault stage 685 s. The
model bench started after fast_load, hold_load and no_load and ended the
spec stage alone on three cores; its fault rerun at tt ended the fault
stage alone. Listing the model bench and hold_load first in
signoff/raise.toml did not change that order in the next run (58957d3),
which again started fast_load and hold_load before the model bench, so the
listing was put back. That run gave the same figures in 2218 s wall and
186 CPU-min (raise 170.9, raise_core 15.1); its spec stage took 1484 s and
its fault stage 734 s. A third run, of d78cf1b, gave the same figures in
2470 s and 211 CPU-min (spec stage 1655 s, fault stage 815 s). A 10 ns print step in the model bench's hold segments, against 1 ns
throughout, saved 2 % of its run time in a dev run at tt with the same
figures to three digits.

## Switched wells and the two-core estimate

The model fault moved from a rerun of the whole model bench to the short
`ro_fit` bench at tt (369 CPU-s in the next run). `.ci/run` now prints each
run's wall time, ngspice's analysis time and a CPU time shared out from the
configuration's process time, and an estimate for a two-core machine that
replays the runs stage by stage on two workers (`scripts/ci_times.py`).

The first clean-clone run with every well switched, of 6f17951, ended
green but took 3199 s wall and 331 CPU-min, a two-core estimate of
171.1 min. Every whole-circuit run took 1.6 to 1.9 times as long as before
(fast_load 720 s of analysis against 380 to 412 s, hold_load 1257 to
1314 s, no_load 610 to 614 s, the model bench 1082 to 1148 CPU-s a corner).

Dev runs of fast_load at tt cut to 3 us, seven started together in copies
of 6f17951, one setting changed in each:

| setting | analysis time |
|---|---|
| as signed off (trtol forced to 1) | 272 s |
| the same, run alone | 294 s |
| pnpMPA stand-ins taken out | 267 s |
| reltol 2e-3 | 241 s |
| method gear | 407 s |
| method gear, xtrtol 7 | 233 s |
| xtrtol 3 | 200 s |
| xtrtol 7 | 165 s |

Running seven together costs nothing against running alone, and the
stand-ins cost 2 %. Only the truncation-error setting pays. xtrtol 7 had
stopped the full fast_load of db5203f at tt (5.0 us) and slow (3.5 us) with
"timestep too small" at a well junction diode, so the trapezoidal rule was damped
with ngspice's xmu. On the full 7 us fast_load of 6f17951, xmu 0.4 ran at tt and slow
in 373 and 382 s against 721 and 719 s, and xmu 0.3 stopped at tt (4.2 us,
the junction of xpre's well in raise_kick). fast_load now measures from
5.5 to 6.5 us, where vout drifted by 9.3 mV at slow in the run of 6f17951
against the 20 mV that the post script allows (18.1 mV from 5 to 6 us).

xtrtol 7 with xmu 0.4 did not hold in the clean-clone run of 7ce83d2,
stopped once the failures were clear: ngspice gave up with "timestep too
small" in fast_load at fast and in one mismatch sample, in hold_load at all
three corners and in ro_fit (at the junctions of xpre's well and of the
b1 switch well), and in ctrl_power at tt and slow, which has no xspice
device and so ran with xmu alone (at clk_fast and a controller output
net). Both settings were taken out again, so the whole-circuit benches run
with trtol 1.

## Start-up diodes and the longer no_load

The clean-clone run of c144198, which adds the start-up diodes to the core
and lengthens no_load from 7.5 to 10.1 us (1 us supply ramp, en back 3 us
after the power-down), took 3767 s wall on eight cores and 407.0 CPU-min
(raise 371.1, raise_core 35.9), a two-core estimate of 211.3 min. Every
run with the core printed more time than in the run of 3caad68: hold_load
1697 to 1760 s, fast_load 833 to 1051 s, no_load 745 to 769 s, core_load
635 to 820 s, the kick run 346 s, ro_fit 530 s and the model bench 1296 to
1331 CPU-s a corner. ctrl_power, which holds no core, printed 233 to 254 s
against 188 to 271 s.

Dev runs at tt on this machine, each pair started together, split the rise:

| bench | before | after | what changed |
|---|---|---|---|
| kick | 282 s | 285 s | diodes (d25f3ac against c144198) |
| hold_load | 1432 s | 1550 s | diodes (d25f3ac against c144198) |
| no_load | 649 s | 812 s | diodes and the 10.1 us record (8c39e6c against c144198) |

The diodes cost 1 % of the kick run and 8 % of hold_load, and the diodes
with the longer record a quarter of no_load. The circuit before the diodes
ran slower on this machine, with two runs on it, than in the sign-off run of 3caad68 with eight: kick 282 s against
236 s and hold_load 1432 s against 1054 to 1083 s. The rest of the rise
therefore comes from the machine, as between the earlier runs above. A
second clean-clone run, of 6c5906b (comments and documents changed), gave
the same figures in 3520 s wall and 374.3 CPU-min, an estimate of
199.3 min.

## Still open

The 30 min, 150 CPU-min and 100 min aims are not met, and the row stands
in signoff/pending as signoff_time. hold_load, the model bench and the
eight fast_load runs carry most of the time. A looser truncation error
needs the well nodes to converge at large steps first, since every stop so
far was at a well junction or, with xmu alone, at a clock input.
