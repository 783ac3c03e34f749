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
     - ``fast_load`` (unjudged ``kick_step_v_*``, ``reverse_pct_*``) and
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
     - Cascode gates on a2 and a4, whose rest levels are 2 vdd and 4 vdd.
     - ``no_load`` at every corner (``stress_v`` over pumping and discharge).
   * - R3
     - major
     - A cross-coupled vg2 rectifier conducts backwards in every dead time.
     - Rectifier gates on the kick lines, so each side conducts only in its
       own window; 5 pF reservoir.
     - ``fast_load`` (unjudged ``vg2_min_v``, ``reverse_pct_ra``,
       ``reverse_pct_rb``).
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
     - The controller mode test (``tests/rtl/tb_mode.sv``) runs hold, fast,
       hold, fast and checks the resume time; ``hold_load`` returns to fast
       mode on transistors.
   * - R8
     - major
     - The whole-circuit transients are long enough to push the sign-off run
       past its time budget.
     - Runs are timed and windows kept short, never the design. Open: the
       controller's 45 cells (about 650 transistors) triple the cost of every
       Newton iteration, and fast_load at tt takes 820 to 1060 s on one thread
       against the 300 s aim; the whole sign-off run takes about an hour on
       eight cores.
     - CI prints the CPU time of every ngspice run and the wall time of the
       whole sign-off run.
   * - R9
     - major
     - A static model misses the settling of the output after load and mode
       steps.
     - The model carries an output capacitance.
     - Pending: the model is not built yet.
   * - R10
     - minor
     - A stage-1 off auxiliary gated from the lv window alone turns on before
       the kick line has risen and lifts g1 above a1.
     - Its gate is the OR of the window and the not-yet-ready kick line.
       Open: the sign-off benches still show 0.45 to 0.47 V of overshoot at
       the slow and fast corners. It comes from the plate's fast falling
       edge, which no auxiliary of this size can follow, and the same
       junction turns on at every switch.
     - ``fast_load`` (unjudged ``g1_overshoot_v_a``, ``g1_overshoot_v_b``).
   * - R11
     - minor
     - The kick power was budgeted at a third of its real value.
     - Budget corrected; kick capacitors sized to the gate node.
     - ``fast_load`` and ``hold_load`` (unjudged ``vg2_current_ua``,
       ``kick_power_uw``, ``kick_share_pct``).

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
       auxiliaries. A small PMOS from vdd holds vg2 at vdd for the first 16
       counted clk_fast cycles (the controller's boot output), so the level
       shifters switch before the pump can lift vg2.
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
     - The model's error is to be taken on a transistor record not used in
       the fit, with an intermediate load and a mode change each way.
     - Pending: the model is not built yet.
