sg13_hv_pmos gm/ID sweep, W = 10 um, L = 0.45 um and 1 um, |Vds| = 1.2 V
.include corner.inc

* source and body at ground, gate and drain below it
vg 0 g 0

* drain 1.2 V below the source for the table, 1.1 V and 1.3 V for gds
vsd045a 0 d045a 1.1
vsd045b 0 d045b 1.2
vsd045c 0 d045c 1.3
vsd100a 0 d100a 1.1
vsd100b 0 d100b 1.2
vsd100c 0 d100c 1.3

* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
xm045a d045a g 0 0 sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm045b d045b g 0 0 sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm045c d045c g 0 0 sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm100a d100a g 0 0 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm100b d100b g 0 0 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm100c d100c g 0 0 sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.dc vg 0 2.6 0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let id_045_lo = -i(vsd045a)
let id_045 = -i(vsd045b)
let id_045_hi = -i(vsd045c)
let id_100_lo = -i(vsd100a)
let id_100 = -i(vsd100b)
let id_100_hi = -i(vsd100c)
wrdata gmid_hv_pmos.dat id_045_lo id_045 id_045_hi id_100_lo id_100 id_100_hi
.endc
.end
