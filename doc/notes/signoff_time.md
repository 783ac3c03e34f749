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
  steps 6 points per ns against its 0.2 ns step limit.

Cause: the truncation-error tolerance forced by the xspice controller, the
step limit that hold_load needs in its fast phase, and the fault runs that
wait for the spec stage.

Not fixed with margin: one of three runs meets the aim. What was tried:
`set xtrtol=7` halved the run time but stopped fast_load at the slow corner
(doc/notes/well_junction_model.md). The one stop examined node by node, the
crossing in doc/notes/crossings.md, came from point-to-point ringing of
trapezoidal integration in clkgen nodes, and `xmu=0.49`, which damps it,
stopped core_load at the slow corner instead.
Ways still open: a step limit that applies to the fast phase of hold_load
alone, a shorter bench for the kick faults with the kick rows on it, and a
damping setting that holds at every corner with trtol 7. The row stands in
signoff/pending as signoff_time.
