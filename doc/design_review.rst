RAISE design review
===================

The plan went through a design review before design work, against the
specification and the locked rows, and a second reading of the plan later
added three cases. Each row gives the failing case, its severity, the fix
that the circuit carries (or the reason for none) and the run that covers
it. Runs are named as ``bench`` at a corner of ``signoff/raise.toml``;
figures that a bench prints but no row judges are marked unjudged.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R0
     - critical
     - The turn-on PMOS of the reference circuit (gate from the opposite
       branch's node one swing lower) conducts in the off phase as well, so
       it shorts the switch gate to the lower node every half cycle. Lifting
       the off level to the other branch's next node puts 3 vdd on the gate
       oxide.
     - Turn-on by a kick capacitor on each switch gate, driven from the vg2
       rail; the off auxiliary from the next node is kept.
     - ``fast_load`` (project rows ``kick_step`` and ``reverse_kicked``) and
       ``no_load`` (``stress_v``) at every corner.
   * - R1
     - critical
     - Idle driver segments held at a level fight the active segment in hold
       mode, so the plates barely swing and the fight draws up to 2.7 mW.
     - Segments 1 to 3 of each phase share a NAND/NOR predriver gated by
       ``full`` and sit in high impedance in hold mode.
     - ``hold_load`` at every corner (unjudged ``plate_swing_pct``,
       ``idd_quiet_ua``).
   * - R2
     - critical
     - Cascode gates of the discharge stack on nodes that only peak at 2 vdd
       and 4 vdd drop by vdd when the clocks stop and overstress the top
       device.
     - Cascode gates on pump nodes whose rest levels still share vout over
       the stack when the clocks stop. R13 later made the stack five devices
       with gates on a4, a3, a2 and a1, the upper four in isolated p-wells.
     - ``no_load`` at every corner (``stress_v`` over pumping and discharge).
   * - R3
     - major
     - A cross-coupled vg2 rectifier conducts backwards in every dead time.
     - Rectifier gates on the kick lines, so each side conducts only in its
       own window; 5 pF reservoir.
     - ``fast_load`` (unjudged ``vg2_min_v`` and ``forward_v_ra``,
       ``forward_v_rb``).
   * - R4
     - major
     - At the slow corner the kick step is about 1 V because vg2 sags under
       load and the kick divider is weak.
     - Kick capacitors about four times the gate node; kick lines no larger
       than the capacitors need.
     - ``fast_load`` at slow and over five mismatch samples (``vout_v``,
       unjudged ``kick_step_v_*``, ``vg2_min_v``).
   * - R5
     - major
     - With matched delays the slower hv kick path releases a switch after
       its input node starts to fall at the slow corner.
     - Every step of the clock generator waits for the sensed plate drive or
       kick line.
     - ``fast_load`` at slow and over the mismatch samples (unjudged
       ``release_to_fall_ns_*``, which must be positive).
   * - R6
     - major
     - A discharge switch gated from vdd and sized at the fast corner carries
       only 0.08 to 0.14 mA at the slow corner.
     - Bottom device sized for more than 0.3 mA at the slow corner; stack
       stress checked at the fast corner.
     - ``no_load`` at every corner (``discharge_us``, unjudged
       ``peak_discharge_ma``, ``stress_v``).
   * - R7
     - major
     - A gated fast-clock domain never sees a request to return to fast mode.
     - Both synchronizers keep their clocks in every mode; only the start-up
       counter stops.
     - The logic bench (``benches/logic/tb_logic.sv``) runs hand-overs both
       ways around the model and checks each against two clk_hold and three
       clk_fast periods; ``hold_load`` returns to fast mode on transistors.
   * - R8
     - major
     - The whole-circuit transients are long enough to push the sign-off run
       past its time budget.
     - Runs are timed and windows kept short, never the design. The
       controller's 45 cells at transistor level tripled the cost of every
       Newton iteration; R12 moved them into an event-driven simulation.
     - CI prints the CPU time of each configuration (R28), ngspice's
       analysis time of every run and the wall time of the whole sign-off
       run.
   * - R9
     - major
     - A static model misses the settling of the output after load and mode
       steps.
     - The model carries an output capacitance, fitted with V_oc and R_o on
       clock-period averages (P1).
     - ``model`` at every corner: largest error 0.50, 0.59 and 0.44 % in
       fast mode and 0.39, 0.43 and 0.34 % in hold mode (tt, slow, fast) in
       the clean-clone sign-off run of 1313648.
   * - R10
     - minor
     - A stage-1 off auxiliary gated from the lv window alone turns on before
       the kick line has risen and lifts g1 above a1.
     - Its gate is the OR of the window and the not-yet-ready kick line.
       The first cut still showed 0.45 to 0.47 V of overshoot, from the
       plate's fast falling edge; with the slower plate edges of R15 it is
       0.27 V at tt and fast and 0.30 V at the slow corner.
     - ``fast_load`` (unjudged ``g1_overshoot_v_a``, ``g1_overshoot_v_b``).
   * - R11
     - minor
     - The kick power was budgeted at a third of its real value.
     - Budget corrected; kick capacitors sized to the gate node.
     - Not measured since the core is simulated from its layout, whose
       devices carry no names to probe; the kick power is inside
       ``fast_load`` ``power_uw``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - critical
     - Right after power-up vg2 is 0 V, so a closed window never shows its
       kick line high and the clock generator waits forever; the stage-1
       off auxiliaries stay off for the same reason. An operating point with
       en low hides this.
     - A timeout (four long-channel inverters after the window closes) stands
       in for the kick-line sense in each step and in the stage-1
       auxiliaries. A PMOS from vdd holds vg2 at vdd for the first 32
       counted clk_fast cycles (the controller's boot output), so the level
       shifters switch before the pump can lift vg2. R14 later limited the
       timeout to that boot window.
     - Every bench ramps the supply from 0 V with vg2 and the kick lines at
       0 V; ``fast_load`` at every corner gives ``startup_us``.
   * - S2
     - major
     - After mode rises the hold clock keeps the pump in hold for up to two
       hold periods; a 50 uA load applied at once pulls the rail below
       3.2 V.
     - The port table gives a minimum time from mode high to the full load.
     - Project row ``vout_hold_to_fast`` (``hold_load.vout_return_v``) at
       every corner.
   * - S3
     - major
     - A model fitted to two load levels and checked on the same steps shows
       almost no error whatever the transistors do in between.
     - The model's error is taken on a transistor record not used in the
       fit, with an intermediate load and a mode change each way.
     - ``model`` at every corner (``error_fast_pct``, ``error_hold_pct``).

Third review
------------

The first cut's sign-off run through ``.ci/run`` was read again with its
waveforms re-measured and its netlists checked. The rows below carry the
faults found there. Figures are from the clean-clone sign-off run named in
the README unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R12
     - major
     - The sign-off run took 63 min wall and 323 CPU-min on eight cores. The
       controller's 45 kit cells at transistor level cost 80% of every
       whole-circuit transient.
     - The synthesised controller runs event-driven in Icarus through
       d_cosim, between transistor-level kit input and output cells, so
       every pin still sees a real cell. Its own supply power is measured at
       transistor level in ``ctrl_power`` and is not part of the
       whole-circuit power figures.
     - CI prints the CPU time and the wall time of the whole sign-off run
       (R28): 1312 s wall and 147 CPU-min in the run of
       ea5781f, with hold_load free of its step limit, the kick faults on
       a short bench and both configurations side by side; 1672 s and
       190 CPU-min in the run of 17b1bd1, in which core_load, whose
       circuit had not changed, took half as long again, and 1771 s and
       202 CPU-min in the run of bf53cc9, the same decks. The wall time
       holds, the CPU time does not (the runs move by a third and more
       with the machine); the row stays open. ngspice lowers trtol to 1 in a deck
       with xspice devices, which doubles the cost of the whole-circuit
       runs, and restoring 7, or 2 or 3, left ngspice stuck.
       ``ctrl_power`` at tt (6.9 uW fast, 5.8 uW hold).
   * - R13
     - major
     - At the fast corner the bottom device of the discharge stack saw
       3.15 V across drain and source, above the 3.0 V of the kit's hv model
       cards. Its source followed the 3 vdd peak of a2 while pumping.
     - First attempt: four devices in series with gates on a4, a2 and a1
       and the controller's dis, so each cascode source follows a lower
       peak; the gate-to-bulk pair is measured on its own and stayed above
       3.0 V, because a substrate NMOS whose drain sits at vout has
       Vgb = Vd - Vgd of at least vout - 3.0 V. Second attempt: five devices
       with gates on a4, a3, a2, a1 and dis, the upper four each in an
       isolated p-well (kit isolbox) with the bulk on its source and the
       n-ring on its drain, so |Vgb| = |Vgs|. The wells are two plain
       diodes each with the kit's values, since the kit's isolbox stopped
       ngspice at start-up. In the sign-off run of 17b1bd1 the largest
       stress of the whole circuit, gate to bulk included, is 2.79 V at the
       fast corner, on a kick level shifter; the stack's own largest pair
       is 2.74 V (doc/notes/discharge_stack_stress.md).
     - Project rows ``device_rating`` (3.0 V), ``device_rating_gate_bulk``
       and ``junction_breakdown`` (12 V) on ``no_load`` at every corner.
   * - R14
     - major
     - At tt and slow the four-inverter timeout, not the sensed kick line,
       ended each step, so the sequence fell back to matched delays.
     - The timeout is gated by the controller's boot output and acts only
       during the boot window. Afterwards every step waits for its sensed
       line.
     - Project row ``sensed_steps`` (``fast_load.timeout_steps``, at most 0)
       and unjudged ``sense_margin_ns`` at every corner.
   * - R15
     - major
     - Junctions in the switch wells were forward biased every half cycle:
       gate node to well 0.45 to 0.58 V after a plate fall, source to well
       up to 0.65 V before the kick, kick lines 0.3 V above vg2.
     - The plate drivers now turn their output devices on slowly and off
       fast (no crowbar current), which stretches the plate edges from 0.2
       to 0.3 ns to 0.6 to 1.0 ns. The gate-to-well and kick-line overshoots
       fall by about 0.1 V (kick lines 0.29 to 0.36 V above vg2). Open: the
       source-to-well bias stays at 0.44 to 0.55 V (0.54 to 0.65 V before
       the peak nodes of R16), highest on stage 2. It
       is the voltage that drives each transfer (about 1.25 pC a cycle over
       2.5 pF), so an earlier kick and a slower rising plate edge, tried as
       two further attempts, moved it by 10 mV at the slow corner. The
       junction carries at most 92 nA (kit model at the fast corner) for
       about 2 ns a half cycle. No timestep stop occurred in the sign-off
       run.
     - Unjudged ``forward_v_*`` and ``forward_max_v`` per switch, rectifier
       and kick line on ``fast_load`` at every corner.
   * - R16
     - minor
     - vg2 sat at 1.49 vdd at the slow corner against the plan's 1.8 vdd,
       and the boot window was 32 cycles in the RTL and 16 in the notes.
     - vg2 was charged from a1 inside the same window in which a1 feeds
       a2, so it followed a1's drooping high level (1.60 V, 1.48 vdd, at the
       slow corner). A rectifier 2.5 times wider and a series device gated
       from the other branch were tried and not kept. Each rectifier now
       draws from a 5 pF peak node of its own on the stage-1 plate phase,
       charged from vdd, whose only load is vg2. vg2 rose to 1.84 V
       (1.71 vdd) at the slow corner in the sign-off runs of ea5781f and
       17b1bd1, still
       short of 1.8 vdd, and the kick moves every gate by at least 1.65 V
       there. The row stays open. The documents now give 32 cycles
       (1.6 us).
     - Unjudged ``vg2_min_v`` and project row ``kick_step`` on
       ``fast_load`` at every corner.
   * - R17
     - major
     - Two planted kick faults were missed because no row judged the kick.
     - Project rows on the smallest kick step over all ten switches (at
       least 1.0 V) and on the largest output-over-input voltage of any
       switch while its line is low (at most 0.1 V). Both faults are now
       planted in the schematic and the layout alike and aimed at
       ``kick_step``.
     - ``[[fault]]`` entries ``kick_line_swap`` and ``output_kick_swap``,
       both caught (kick steps of 0.13 and 0.19 V at tt). The third fault,
       the kick lines crossed at the top level, was refused by the
       fast_load measurement (R21) and stood as a listed miss. The short
       ``kick`` bench (2.6 us, figures from the end of boot) now holds
       ``kick_step_typical`` and ``reverse_kicked_typical`` at tt, and
       the crossed lines are aimed at the latter and caught (1.11 V in
       the sign-off run of a125012, where fast_load also caught them with
       Vout at 1.26 V).
   * - R18
     - major
     - The reverse charge read the PSP ``[ise]``, which stays in the model's
       internal frame, so reverse current was never seen.
     - Device currents cannot be probed in the drawn core, whose devices
       are renumbered. Reverse conduction is now judged from the voltage
       across each switch while its kick line is low, signed output minus
       input.
     - ``tests/test_meas_fast_load.py`` (a record whose voltage reverses
       inside a kick, and one where it reverses only outside).
   * - R19
     - minor
     - ``vout_return_v`` was taken at the last sample while Vout still fell
       0.2 V/us.
     - ``hold_load`` runs 4.5 us past the load's return, and the measurement
       fails when the minimum sits in the last 10% of the window while Vout
       still falls faster than 20 mV/us.
     - ``tests/test_meas_hold_load.py``; project row ``vout_hold_to_fast``.
   * - R20
     - minor
     - ``fast_load``'s window ended while Vout at the slow corner still rose
       45 mV/us.
     - The bench runs to 6 us, the measurement fails on a drift of more
       than 20 mV between the window's halves, and start-up is taken against
       the second half's mean.
     - Unjudged ``drift_mv``; ``tests/test_meas_fast_load.py``.
   * - R21
     - minor
     - The netlist reader passed over an undefined subcircuit, a never
       pumped output gave ``discharge_us`` = 0, and a release with no fall
       counted the whole half cycle.
     - Each now fails with its reason.
     - ``tests/test_meas_no_load.py`` and ``tests/test_meas_fast_load.py``.

Fourth review
-------------

The plan's sections on the model, the logic verification, the flow, the
datasheet and the CPU budget were read against the specification and the
landed design before they were built. Each row names the test or run that
covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - major
     - In hold mode the output time constant is about 4.4 us. A two-point
       fit on levels that have run 0.57 time constants gives R_o 60% low
       and misses the settled 5 uA level by 6.7% at the slow corner.
     - Each mode is fitted by least squares of C_o dV/dt = (V_oc - V)/R_o
       - I on clock-period averages of vout, with C_o a fitted parameter,
       so that no level has to settle.
     - ``tests/test_model_fit.py`` (a synthetic record with known V_oc,
       R_o and C_o that never settles); ``model`` at every corner prints
       the fitted parameters of each mode.
   * - P2
     - major
     - Settled levels in two records a corner take about 56 CPU-min a
       corner and push the sign-off run past its wall-time budget.
     - One transistor run a corner with one start-up, the fit part first
       and a check part that the fit never sees; the hold segments run
       with a coarser print step.
     - ``model`` at every corner, 730 to 793 CPU-s a corner in the
       clean-clone sign-off run of 1313648; CI prints the CPU time of each
       configuration.
   * - P3
     - major
     - The hand-over stops clk for 0.75 to 1.25 us, in which vout droops
       about 0.2 V at 5 uA. A model stepped once a clock period, or on a
       timer, never shows that droop, and with en low it never discharges.
     - The model pumps charge on each clk edge and integrates the load and
       the discharge on a fixed 2 ns step. The error is taken over every
       clock-period average of the check part from the end of the forced
       window on, hand-overs and load steps included; the error over
       settled parts is printed unjudged.
     - ``tests/test_model_rtl.py`` (no pumping with a stopped clock,
       discharge with dis high); ``model`` (``error_fast_pct``,
       ``error_hold_pct``, at most 0.59 %) at every corner; the logic
       bench's discharge check.
   * - P4
     - minor
     - Counting unknown outputs only from one hold period after en falls
       passes a hold domain with a synchronous reset and a counter without
       reset.
     - Every output sample is counted from 1 ps after en falls to the end
       of the run, through release and start-up, on the RTL and on the
       Yosys netlist with the kit's cell models.
     - ``logic`` (``reset_unknowns``).
   * - P5
     - minor
     - Nothing bounds the load when mode falls: a 50 uA load held 0.5 us
       past mode takes vout to about 3.1 V at the slow corner.
     - The port table gives both load rules at a mode change: at most 5 uA
       from the moment mode falls, and mode high 1.5 us before the load
       rises above 5 uA. The burst records keep both.
     - ``logic`` (vout at or above 3.2 V through the burst record);
       ``make bursts`` (2 ms at the tt and slow parameters, lowest Vout
       4.77 and 4.06 V on 8625474).

Fifth review
------------

The design with its core drawn and its controller event-driven was run
through its sign-off in a clean clone, its waveforms were measured again
over the whole record and its netlists read.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R22
     - major
     - ``signoff/raise_core.toml`` listed the clock generator, drivers,
       kick block and well junctions with no layout, which held the core's
       row to the schematic, and the pending row blamed the tool.
     - The drawn core is the only listed cell, and ``core_load`` reaches
       the schematic blocks around it by ``.include``. The pending row is
       gone.
     - ``core_load`` at every corner, judged on the extracted core: 4.77,
       4.07 and 5.45 V in the clean-clone sign-off run of 1313648, which
       ended SIGNOFF PASS.
   * - R23
     - major
     - The rating figures started at 4.5 us and covered hv devices only.
       Over the whole no_load record at the fast corner xn1 of the
       discharge stack held 2.92 V while n1 floated above its cascode
       gate, and the series node of the drivers' NOR predriver swung to
       -2.63 V, 3.95 V across an lv PMOS.
     - The ratings are taken over the whole record from the end of the
       supply ramp, lv devices against the 1.6 V of the kit's lv model
       cards. PMOS holders clamp n1 to n4 of the stack
       (doc/notes/discharge_stack_stress.md), and the NOR's series node is
       driven in both modes (doc/notes/drv_series_node.md). Open: plate
       and series-node undershoots still put up to 1.66 V on lv devices at
       the fast corner (doc/notes/lv_rating.md). ff, 1.32 V, -40 C is a
       crossing.
     - Project rows ``device_rating``, ``device_rating_gate_bulk`` (2.61,
       2.38 and 2.79 V) and ``device_rating_lv`` (1.60, 1.52 and 1.66 V,
       missed at tt and fast, listed in signoff/pending) on ``no_load`` in
       the run of 1313648; ``make crossings`` (doc/notes/crossings.md).
   * - R24
     - major
     - Junctions were forward biased outside the judged windows: a4 sat
       0.9 V above vout through the discharge, a vertical PNP into the
       substrate, and at start-up the ideal load sink pulled vout below
       ground.
     - The bench loads fold to zero at ground. Forward-bias figures over
       the start-up and the discharge are printed. Open: the pump nodes
       have no channel path while en is low, and the start-up runs as a
       diode chain by design (doc/notes/forward_bias_startup_discharge.md).
     - Unjudged ``forward_startup_v`` and ``forward_discharge_v`` on
       ``no_load`` at every corner; listed in signoff/pending.
   * - R25
     - minor
     - Power and efficiency left out the controller's own gates, and
       ``ctrl_power`` ran at tt only.
     - ``ctrl_power`` runs at every corner, and the datasheet adds its
       fast-mode power to the power and efficiency of every corner.
     - Project row ``ctrl_power_fast`` at every corner (6.8, 5.5 and
       10.7 uW); the datasheet's power table, in which the efficiency with
       the controller is 52.6, 52.7 and 51.1 % in the run of 1313648.
   * - R26
     - minor
     - no_load held mode at vdd while the supply was still 0 V, the load
       sinks were ideal, and ``core_load`` left the discharge stack's gate
       load off a1 to a4.
     - mode ramps with the supply, every bench load folds to zero at
       ground, and ``core_load`` instantiates the discharge stack with its
       gate routes.
     - ``no_load``, ``fast_load``, ``hold_load``, ``kick`` and
       ``core_load`` decks.
   * - R27
     - minor
     - No figure compared a MIM capacitor's voltage with a rating.
     - no_load prints the largest voltage across any cap_cmim over the
       whole record, against the MIM breakdown of at least 15 V in the
       SG13G2 process specification (section 2.12), which gives no lower
       working voltage.
     - Project row ``mim_rating`` on ``no_load`` at every corner (4.62,
       4.14 and 5.10 V in the run of 1313648, a pump capacitor at the
       fast corner). No capacitor, kick capacitors included, reached the
       5.3 to 6.4 V that the finding gives.
   * - R28
     - minor
     - The CPU figure summed ngspice's analysis times with sixteen runs on
       eight cores, which overstated the cost by up to half.
     - CI runs the two configurations on seven cores and one and takes the
       CPU time as the user and system time of every process that signoff
       waited for.
     - ``.ci/run`` (``signoff cpu time``): 2280 s wall and 198 CPU-min in
       the run of 1313648; the ``signoff_time`` row in signoff/pending.

Sixth review
------------

The landed design of 6d54776 was run through its sign-off in a clean clone,
its no_load waveforms were read again over the whole record, and its
netlists and model were read. Its plan for switched wells, discharge paths
and substrate current was then read by hand calculation before it was
built. R29 to R31 and R33 come from the first reading, W1 to W6 from the
second. R32 and R34 to R40 (ratings in hold mode, the model's supply
current, the hold window, the datasheet and the pending list) and W4 and
W5 (the drawn driver and stack) are not taken up here. The covering runs
are the clean-clone sign-off run of 3caad68 unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R29
     - major
     - Start-up ran as a diode chain through the switches' source-to-well
       junctions, 1.22 to 1.30 V forward, each the emitter of a vertical
       PNP into the substrate.
     - Every pump PMOS sits in an n-well switched to the higher of its two
       nodes by two small hv PMOS: the ten switches with their off
       auxiliaries, the peak switches, the vg2 rectifiers, the vg2
       precharge device and the stack's holders. Each column of switch
       wells is ringed by a p+ substrate tie, and every p+ region that can
       rise above its well has a pnpMPA stand-in.
     - Project rows ``substrate_current`` on ``fast_load`` (0.82, 0.16 and 4.65 uA)
       and ``substrate_current_no_load`` on ``no_load`` (0.87, 0.17 and 4.63 uA) at tt,
       slow and fast, against 10 uA. Unjudged ``forward_startup_v``:
       0.88, 0.93 and 0.81 V, a stack holder at start-up
       (doc/notes/forward_bias_startup_discharge.md); item
       ``forward_bias`` in signoff/pending.
   * - R30
     - major
     - With en low, a4 and b4 followed vout down through the output
       switches' source junctions (0.84 to 0.94 V forward), and a3
       followed a4 the same way.
     - raise_dis has a 2 kOhm rppd tap under vout, clamped by two
       diode-connected hv PMOS, and per branch an hv PMOS from a4 (b4) to
       vout and one from a3 (b3) to a4 (b4), gates on the tap
       (doc/notes/discharge_paths.md).
     - Row ``discharge`` on ``no_load``: 0.55, 0.77 and 0.50 us at tt, slow and fast. Unjudged
       ``forward_discharge_v``: 0.60, 0.65 and 0.44 V, vdd above a floating stage-1 or
       peak-switch well at the end of the record.
   * - R31
     - minor
     - Each transfer started with the switch source 0.44 to 0.56 V above
       its well.
     - Removed by the switched wells. The largest forward bias while
       pumping is now a holder of the discharge stack, whose two nodes sit
       within a threshold so that neither well switch conducts
       (doc/notes/source_well_bias.md).
     - Unjudged ``forward_max_v`` on ``fast_load``: 0.60 to 0.62 V; item
       ``source_well_bias`` in signoff/pending.
   * - R33
     - minor
     - raise_dis claimed that each holder's well rests above both
       terminals, while each holder source rose 0.71 to 1.29 V above it
       at start-up.
     - The holders' wells are switched like every other pump PMOS, and
       the comment says what a run showed.
     - ``forward_startup_v`` on ``no_load`` (above); the holders'
       stand-ins count in both substrate rows.
   * - W1
     - major
     - With the wells switched, a3 had no way down with en low and would
       rest at 3 vdd while a4 and vout reached 0 V, 3.8 V across sa4, sb4
       and xfa4.
     - A path from a3 (b3) to a4 (b4) per branch, gated from the same
       tap; none at stages 1 and 2. The upper cascode gates fall with
       vout, so the stack's overdrive at low vout is printed, and the
       ratings cover the whole discharge record.
     - Rows ``device_rating`` (2.65, 2.40 and 2.94 V) and ``device_rating_gate_bulk``
       (2.65, 2.40 and 2.93 V) on ``no_load`` over the whole record; unjudged
       ``stack_overdrive_v`` 0.34, 0.28 and 0.37 V and ``path_reverse_fc`` 0.0012 fC a
       cycle at fast; the slow, cold, low-supply crossing with cap wcs
       in doc/notes/crossings.md.
   * - W2
     - major
     - The stand-in's emitter shares each forced forward current with the
       MOS model's own p+ junction, so its collector would read about half
       the substrate current.
     - The estimate scales the stand-ins' collector current by one plus
       the largest ratio of MOS junction to stand-in current at the
       largest forward bias, takes the collector junction's displacement
       charge out, and says so in the note that each bench prints
       (doc/notes/substrate_current.md).
     - ``tests/test_meas_substrate.py`` (the ratio against ngspice at
       three temperatures); the factor printed by ``fast_load`` and
       ``no_load``: 2.9, 3.0 and 7.2 at tt, slow and fast.
   * - W3
     - major
     - The fault stage reran the whole model bench at tt after hold_load,
       and the run's CPU time, about 110 min on two cores, was nowhere
       printed.
     - The pump capacitor fault runs on the short ``ro_fit`` bench, and
       ``.ci/run`` prints each run's CPU and wall time and a two-core
       estimate (``scripts/ci_times.py``, ``tests/test_ci_times.py``).
     - Project row ``model_ro_fast`` on ``ro_fit``: 19.3 kOhm, and
       24.2 kOhm with the planted fault. Open: the estimate is
       152.0 min, and 136.3 min in the run of f963e70, against 100
       (doc/notes/signoff_time.md, item
       ``signoff_time`` in signoff/pending).
   * - W6
     - medium
     - With the wells switched, each switch starts as a PMOS diode that
       drops a full threshold, about 0.9 V at slow against 1.08 V of
       supply, until the kicks engage.
     - Start-up rests on the boot kicks from vg2's precharged level. At
       slow the whole circuit then stopped after boot, because the peak
       nodes were never refilled to vdd and vg2 sank with the kick lines;
       a cross-coupled hv NMOS refill of the peak nodes in raise_kick
       mends it (doc/notes/vg2_collapse_after_boot.md).
     - Row ``startup_fast_50u`` on ``fast_load``: 2.55, 3.30 and 1.97 us; unjudged over
       the boot window at slow: vg2 from 0.62 to 1.20 V and a
       median kick step of 0.94 V; ``core_load`` at slow on the
       extracted core: 3.97 V, 3.23 us from run to 90 %.

Later findings
--------------

Faults found in the landed design after the sixth review.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - major
     - The first plate edges from a discharged rail, and after en returns,
       put up to 3.65 V across a stage-3 switch.
     - A start-up diode beside each switch
       (doc/notes/first_plate_edges.md).
     - Rows ``device_rating_start`` and ``device_rating_return`` on
       ``no_load``.
   * - F2
     - minor
     - The datasheet allowed en to rise during the supply ramp, and its
       power rows left out the controller unsaid.
     - en must stay low until vdd is in range, and the rows say so.
     - ``tests/test_datasheet.py``
