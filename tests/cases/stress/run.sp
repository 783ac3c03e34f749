* two pump stages under one top instance, for the stress figures
.lib models/nokit.lib mos_tt
.include cells.spice
.param vdd=1.2
.temp 27
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 0 1n 1n 2u 4u)
xdut vdd en vout pump
xclamp vout en vdd 0 sg13_hv_nmos w = 1u l = 0.45u
rdis vout 0 1meg
xqs sub nw vdd pnpMPA a=3.4p p=21.4u ac=50p pc=30u
.control
* the lines in here are commands, never instances
set num_threads=1
.endc
.end
xlate vout en 0 0 sg13_hv_pmos w=1u l=0.45u
