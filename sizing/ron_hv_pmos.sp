sg13_hv_pmos switch on-resistance, W = 10 um, L = 0.45 um and 0.5 um, |Vds| = 0.1 V
.include corner.inc

* source at ground, gate and drain below it
vg 0 g 0
vsd045 0 d045 0.1
vsd045w 0 d045w 0.1
vsd050 0 d050 0.1
vsd050w 0 d050w 0.1

* n-well of the w devices sits 0.3 V above the source, as on a switch tied to its higher node
vwell well 0 0.3

* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
xm045 d045 g 0 0 sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm045w d045w g 0 well sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm050 d050 g 0 0 sg13_hv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xm050w d050w g 0 well sg13_hv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.dc vg 1.0 2.6 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let id_045 = -i(vsd045)
let id_045_well = -i(vsd045w)
let id_050 = -i(vsd050)
let id_050_well = -i(vsd050w)
wrdata ron_hv_pmos.dat id_045 id_045_well id_050 id_050_well
.endc
.end
