driver and discharge switch drive, W = 10 um at the minimum L of each device
.include corner.inc

* gate drive, the lv pmos gate sits vdd below its grounded source
vgdd gdd 0 {vdd}
vg2dd g2dd 0 {2*vdd}
vgneg 0 gneg {vdd}

* triode at |Vds| = 0.1 V
vdlvn dlvn 0 0.1
vsdlvp 0 dlvp 0.1
vdhvn1 dhvn1 0 0.1
vdhvn2 dhvn2 0 0.1

* saturation, bottom device of a discharge stack
vdhvns dhvns 0 1.0

* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
xlvn dlvn gdd 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xlvp dlvp gneg 0 0 sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xhvn1 dhvn1 gdd 0 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xhvn2 dhvn2 g2dd 0 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xhvns dhvns gdd 0 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.control
set num_threads=1
op
let id_lv_nmos = -i(vdlvn)
let id_lv_pmos = -i(vsdlvp)
let id_hv_nmos_vdd = -i(vdhvn1)
let id_hv_nmos_2vdd = -i(vdhvn2)
let id_hv_nmos_sat = -i(vdhvns)
print id_lv_nmos id_lv_pmos id_hv_nmos_vdd id_hv_nmos_2vdd id_hv_nmos_sat
.endc
.end
