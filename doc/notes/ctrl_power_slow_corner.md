# ctrl_power stopped at the slow corner

Seen when ctrl_power first ran at every corner (`signoff sim
signoff/raise.toml ctrl_power --corner fast,slow`, 2026-12-25): at the slow
corner ngspice stopped with "timestep too small" at 6.61 us, naming node
clk_fast. The fast corner ran through.

Cause, as far as it was followed: the clock pins saw only the 50 Ohm
source and the gate of one kit cell, a node with a time constant of a few
picoseconds, which trapezoidal integration is prone to ring on. The
whole-circuit benches have the 20 fF pin routes of `raise_top`; this bench
had none.

Fix: the same 20 fF pin routes on en, mode, clk_fast and clk_hold. The
slow corner then ran through (5.48 uW fast, 4.55 uW hold).
