# RAISE

RAISE is a boosted gate-bias rail for the antenna switch of an IHP SG13G2
radio transceiver. A four-stage, two-branch charge pump lifts a 1.08 to
1.32 V supply to at least 3.2 V at 50 uA over -40 to 85 C. Every pump
transistor is an sg13_hv PMOS in its own n-well and every pumping capacitor
is a cap_cmim. The gate of each charge-transfer switch is kicked down from a
rail near 2 vdd (vg2) while the switch must conduct, and tied to its output
node by an auxiliary PMOS otherwise. A mode pin selects fast mode (20 MHz,
four driver segments) for transmit and start-up, or hold mode (2 MHz, one
segment) while the switch only leaks. Enable low stops the pump and
discharges the rail through a stack of three sg13_hv NMOS.

## Block diagram

```
 clk_fast ─┐   ┌──────┐ clk, run  ┌────────┐ p1 p2  ┌─────┐ d1 d2  ┌────────┐
 clk_hold ─┼──>│ ctrl │─────────> │ clkgen │──────> │ drv │──────> │        │
 mode ─────┤   │      │ full ─────────────────────> │     │        │        │
 en ───────┘   │      │           │        │ w1 w2  ┌──────┐ k1 k2 │  core  │──┬──> vout
               │      │           │        │──────> │ kick │─────> │        │  │
               │      │           │        │ <───── │      │ <──── │  (vg2) │  │
               │      │           └────────┘ k1h k2h└──────┘  vg2  └────────┘  │
               │      │ dis       ┌────────┐        a2, a4 from the core       │
               └──────┘─────────> │  dis   │ <─────────────────────────────────┘
                                  └────────┘
```

| block | file | content |
|---|---|---|
| ctrl | `rtl/raise_ctrl.sv` | start-up synchronizer and counter, boot window for vg2, glitch-free clock switch; synthesised to kit cells |
| clkgen | `cells/raise_clkgen.sp` | non-overlapping plate phases and nested kick windows, each step gated by a sensed level |
| drv | `cells/raise_drv.sp` | four lv segments a phase, three parked in high impedance in hold mode |
| kick | `cells/raise_kick.sp` | hv level shifters and line buffers on vg2, line sense back to vdd |
| core | `cells/raise_core.sp` | eight 5 pF stages, ten switches with off auxiliaries and kick capacitors, vg2 rectifier |
| dis | `cells/raise_dis.sp` | three stacked hv NMOS, cascode gates on a2 and a4 |
| raise | `cells/raise_top.sp` | the top level that benches include |

## Results

Figures from the whole-circuit benches on the schematic (estimated wire
loads, no extraction yet), from `signoff run signoff/raise.toml` through
`.ci/run` in a clean clone of commit 6fc04fe, whose verdict was SIGNOFF OPEN;
`build/signoff/raise/spec/table.md` holds the full table. The slow corner is
ss, 1.08 V, -40 C with cap bcs; the fast corner is ff, 1.32 V, 85 C with cap
wcs.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| Vout, fast mode, 50 uA | at least 3.2 V | 4.69 V | 3.96 V | 5.37 V |
| efficiency, fast mode, 50 uA | at least 25 % | 52.4 % | 52.4 % | 49.9 % |
| efficiency over 5 mismatch samples (tt) | at least 25 % | 52.4 to 52.6 % | | |
| ripple, fast mode, 50 uA | at most 120 mV | 34 mV | 47 mV | 32 mV |
| start-up to 90 %, fast mode, 50 uA | at most 5 us | 2.19 us | 2.65 us | 2.00 us |
| supply power, fast mode, 50 uA | at most 900 uW (tt) | 450 uW | 380 uW | 540 uW |
| Vout, hold mode, 5 uA | at least 3.2 V | 4.68 V | 3.98 V | 5.34 V |
| ripple, hold mode, 5 uA | at most 120 mV | 47 mV | 52 mV | 46 mV |
| supply power, hold mode, 5 uA | at most 100 uW, stretch 60 uW (tt) | 50.6 uW | 42.7 uW | 62.2 uW |
| Vout, 50 uA 1.5 us after mode rises | at least 3.2 V | 4.84 V | 4.16 V | 5.49 V |
| no-load Vout over vdd | at least 4.5 | 4.74 | 4.72 | 4.75 |
| discharge to 0.2 V | at most 2 us | 0.19 us | 0.29 us | 0.17 us |
| largest device voltage | at most 3.3 V | 2.85 V | 2.46 V | 3.15 V |

The hold-mode ripple is taken while Vout is still settling toward its hold
level, so it includes that drift. The model, the logic bench and the
controller's flow are not built yet; their rows stand in `signoff/pending`.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | all blocks |
| vss | ground | 0 V | substrate and returns |
| en | input | vdd logic | 1 runs the pump; 0 stops it and discharges vout (asynchronous) |
| mode | input | vdd logic | 1 fast, 0 hold; fast is forced for the first 128 clk_fast cycles after enable |
| clk_fast | input | vdd logic | 20 MHz |
| clk_hold | input | vdd logic | 2 MHz |
| vout | output | up to 5 vdd | the rail, 20 pF external load |

Mode must be high for at least 1.5 us before the load rises above the
hold-mode 5 uA. The clock switch needs up to two clk_hold periods and three
clk_fast periods to hand over, and hold mode supplies only the hold load
until then.

## Use

signoff is a tool the project needs: it runs the benches at every corner
and holds each figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built
yet, are listed in `signoff/pending` with their reasons.

From a fresh clone, with the kit in `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make fast_load` | builds the controller netlist and runs the whole circuit in fast mode at 50 uA at tt, printing its figures (`CORNER=slow` or `fast` for the others) |
| `make test` | the measurement tests and the controller's Icarus tests (`python3 -m pytest -q tests`) |
| `make signoff` | the whole sign-off run |
| `make sizing` | rebuilds the sizing tables in `sizing/tables` from the decks in `sizing/` |

`make test` installs pytest if it is missing; `.ci/run` installs everything
it uses.
