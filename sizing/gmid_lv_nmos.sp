sg13_lv_nmos gm/ID sweep, W = 10 um, L = 0.13 um, Vds = vdd
.include corner.inc

vg g 0 0

* drain at vdd for the table, 50 mV either side for gds
vdslo dlo 0 {vdd-0.05}
vds d 0 {vdd}
vdshi dhi 0 {vdd+0.05}

* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
xmlo dlo g 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm d g 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmhi dhi g 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.dc vg 0 {vdd} 0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let id_013_lo = -i(vdslo)
let id_013 = -i(vds)
let id_013_hi = -i(vdshi)
wrdata gmid_lv_nmos.dat id_013_lo id_013 id_013_hi
.endc
.end
