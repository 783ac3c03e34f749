sg13_lv_pmos gm/ID sweep, W = 10 um, L = 0.13 um, |Vds| = vdd
.include corner.inc

* source and body at ground, gate and drain below it
vg 0 g 0

* drain vdd below the source for the table, 50 mV either side for gds
vsdlo 0 dlo {vdd-0.05}
vsd 0 d {vdd}
vsdhi 0 dhi {vdd+0.05}

* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
xmlo dlo g 0 0 sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm d g 0 0 sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmhi dhi g 0 0 sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.dc vg 0 {vdd} 0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let id_013_lo = -i(vsdlo)
let id_013 = -i(vsd)
let id_013_hi = -i(vsdhi)
wrdata gmid_lv_pmos.dat id_013_lo id_013 id_013_hi
.endc
.end
