hv sensing inverter on vdd, input 0 to vhigh, into an lv inverter
.include corner.inc

.param wsn=1u wsp=2u lsense=0.45u

* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
.subckt invlv in out vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

vdd vdd 0 {vdd}
vin in 0 dc 0 pulse(0 {vhigh} 1n 200p 200p 19.8n 40n)

* sensing inverter, hv devices on vdd
xsn sense in 0 0 sg13_hv_nmos w={wsn} l={lsense} ad={wsn*0.34u} as={wsn*0.34u} pd={2*(wsn+0.34u)} ps={2*(wsn+0.34u)}
xsp sense in vdd vdd sg13_hv_pmos w={wsp} l={lsense} ad={wsp*0.34u} as={wsp*0.34u} pd={2*(wsp+0.34u)} ps={2*(wsp+0.34u)}

* back into the vdd domain
xout sense out vdd 0 invlv
cout out 0 10f

.tran 1p 40n 0 20p

.meas tran tplh trig v(in) val={vhigh/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran tphl trig v(in) val={vhigh/2} fall=1 targ v(out) val={vdd/2} fall=1

.control
set num_threads=1
run

* the threshold sits below every corner's vdd, so a fixed sweep range serves all
dc vin 0 1.4 0.002
meas dc vm when v(sense)=v(in)
.endc
.end
