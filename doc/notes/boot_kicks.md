# Kicks during boot

With the wells switched, each switch starts as a PMOS diode and the pump
leans on the kicks that clkgen's timeout drives during the controller's boot
window. fast_load prints what those kicks give. The boot window runs from
enable to the first fall of the controller's `boot` output, 32 counted
clk_fast cycles after run rises.

| figure | meaning |
|---|---|
| `boot_us` | enable to the end of boot |
| `vg2_boot_min_v` | lowest vg2 from the first kick to the end of boot |
| `vg2_boot_end_v` | vg2 at the end of boot |
| `kick_step_boot_min_v` | smallest kick step of any switch in the boot window |
| `kick_step_boot_median_v` | the median kick step of each switch in the boot window, smallest switch |

The first kick of k1 comes about 70 ns after enable, while vg2 is still
rising to its precharged level, so it is short and small and sets
`kick_step_boot_min_v` at the slow corner. The median shows what the later
boot kicks give.

Dev runs of the first build (wells on the output nodes) with this branch's
benches and post script. The tt run is this branch's tree at e264f34, and
the slow run a scratch copy of 4cdd947 with ten hand-placed pnpMPA
stand-ins (substrate_current.md).

| run | `boot_us` | `vg2_boot_min_v` | `vg2_boot_end_v` | `kick_step_boot_min_v` | `kick_step_boot_median_v` | `startup_us` |
|---|---|---|---|---|---|---|
| tt, no stand-ins | 1.660 | 0.989 | 1.343 | 0.771 | 1.090 | 1.87 |
| slow, stand-ins | 1.660 | 0.850 | 1.230 | 0.091 | 0.932 | 2.45 |

At slow the 0.091 V step is the k1 kick at 0.168 us, which lasts 5 ns.
From the second kick on, no switch steps by less than 0.82 V.
