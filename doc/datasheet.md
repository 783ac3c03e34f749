# RAISE datasheet

RAISE is a boosted gate-bias rail for the antenna switch of an IHP SG13G2
radio transceiver. A four-stage, two-branch charge pump lifts a 1.08 to
1.32 V supply to at least 3.2 V at 50 uA. Every pump transistor is an
sg13_hv PMOS in its own n-well, and every pumping capacitor is a cap_cmim.
The gate of each charge-transfer switch is kicked down from a rail near
2 vdd (vg2) while the switch must conduct. A mode pin selects fast mode
(20 MHz clock, four driver segments) for transmit and start-up, or hold mode
(2 MHz, one segment) while the antenna switch only leaks. Enable low stops
the pump and discharges the rail through a stack of five sg13_hv NMOS. A
synthesised controller synchronizes the inputs, times the start-up and
switches between the two clocks without glitches.

The sections between the markers `generated:` and `end generated:` are
written by `doc/datasheet.py` (`make datasheet RUN="..."`) from the
values.csv and run folders of one sign-off run. The rest of this file is
hand-written.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | all blocks |
| vss | ground | 0 V | substrate and returns |
| en | input | vdd logic | 1 runs the pump, 0 stops it and discharges vout (asynchronous) |
| mode | input | vdd logic | 1 fast, 0 hold; fast is forced for the first 128 clk_fast cycles after the pump starts |
| clk_fast | input | vdd logic | 20 MHz |
| clk_hold | input | vdd logic | 2 MHz |
| vout | output | up to 5 vdd | the rail, 20 pF external load |

### Load at a mode change

The clock switch needs up to two clk_hold periods and three clk_fast
periods to hand over, and the pump does not run during the hand-over
(0.75 to 1.25 us). Two rules on the load follow:

- The load must be at most 5 uA from the moment mode falls.
- Mode must be high for at least 1.5 us before the load rises above 5 uA.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| load current, fast mode | 0 to 50 uA |
| load current, hold mode | 0 to 5 uA |
| external load capacitance | 20 pF |
| clocks | 20 MHz (clk_fast) and 2 MHz (clk_hold), both running while en is high |

Every figure below is taken at one of the sign-off corners.

<!-- generated: corners (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: corners -->

## Specification

Each row of the specification and of the project's own sign-off
configuration is listed with its limit, its figure at each corner and the
netlist that the figure was taken on. The sources are:

| source | netlist |
|---|---|
| extracted layout | the drawn pump core from its extracted layout (capacitance only), driven by the clock generator, drivers and kick block as schematics |
| schematic with the extracted core | every analog block as transistors, the core from its extracted layout and the controller's synthesised netlist event-driven between kit cells |
| schematic | the controller's 45 cells at transistor level with their real loads |
| model against the schematic | the real-number model replaying a transistor record that its fit never saw |
| RTL and cell netlist in Icarus | the controller's RTL and synthesised netlist, event-driven |
| routed controller, stock flow | the controller through the kit's stock OpenROAD flow |

Power rows hold at tt only, as the specification gives them. A row listed
in `signoff/pending` is open, and its reason stands there.

<!-- generated: spec (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: spec -->

## Power and efficiency

The whole-circuit benches run the controller event-driven, so their power
figures leave out the controller's own gates. `ctrl_power` measures those
with the controller at transistor level, and the table adds them.

<!-- generated: power (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: power -->

## Model

The real-number model `model/raise_model.sv` gives Vout against load
current, clock and mode with the equation C_o dV/dt = (V_oc - V) / R_o - I,
a supply current k I + I_q and a discharge through R_d. Its parameters are
fitted at each corner to one transistor run of the model bench.

<!-- generated: model (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: model -->

### Long bursts

The model carries a record of 2 ms of 50 uA transmit bursts between 5 uA
hold intervals, with mode raised 1.5 us before each burst and lowered as
or after its load falls. It runs with the tt and slow parameters.

<!-- generated: bursts (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: bursts -->

## Plots

<!-- generated: plots (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: plots -->

## Layout

The pump core is one flat cell, 231.8 by 314.2 um, drawn by
`layout/raise_core.py`. The plot is made from its GDS by `layout/plot.py`.

![raise_core](raise_core_layout.png)
