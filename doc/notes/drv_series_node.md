# Floating series node in the drivers' NOR predriver

Seen over the whole no_load record at the fast corner, once the rating
scan covered the lv devices: the series node between the two PMOS of the
NOR predriver in `raise_drv` fell to -2.63 V, which put 3.95 V across an lv
PMOS rated at 1.6 V.

Cause: with p at the supply end, the node was driven only while p was low.
While the parked segments held fullb high it floated, and the edges of p
coupled it down through the gate of the series device.

Attempts, each in `signoff sim signoff/raise.toml no_load --corner fast
--samples 0` on the uncommitted tree of 2026-12-25:

- fullb at the supply end, p next to ng: the node then floated whenever p
  was high and went to -0.42 V (1.74 V on the fullb device).
- a pull-down on the node gated by fullb, both PMOS long-channel: parked,
  the node sits at vss, but in fast mode the long fullb device could not
  hold it against the large gate of the p device, and it rose to 1.79 V.
- kept: the pull-down, and a short-channel fullb device, so the node is
  driven to vdd or vss in both modes. The long p device alone sets the slow
  turn-on of the output NMOS. The NOR no longer appears among the lv
  devices above 1.6 V.
