sg13_hv_nmos gm/ID sweep, W = 10 um, L = 0.45 um and 1 um, Vds = 1.2 V
.include corner.inc

* gate sweep
vg g 0 0

* drain at 1.2 V for the table, 1.1 V and 1.3 V for gds
vds045a d045a 0 1.1
vds045b d045b 0 1.2
vds045c d045c 0 1.3
vds100a d100a 0 1.1
vds100b d100b 0 1.2
vds100c d100c 0 1.3

* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
xm045a d045a g 0 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm045b d045b g 0 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm045c d045c g 0 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm100a d100a g 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm100b d100b g 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm100c d100c g 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.dc vg 0 2.6 0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let id_045_lo = -i(vds045a)
let id_045 = -i(vds045b)
let id_045_hi = -i(vds045c)
let id_100_lo = -i(vds100a)
let id_100 = -i(vds100b)
let id_100_hi = -i(vds100c)
wrdata gmid_hv_nmos.dat id_045_lo id_045 id_045_hi id_100_lo id_100 id_100_hi
.endc
.end
