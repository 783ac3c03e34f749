hv level shifter from vdd to vhigh with a two-inverter hv buffer into 0.8 pF
.include corner.inc

* latch and buffer sizes
.param wlatp=0.5u llatp=0.45u wlatn=2u llatn=0.45u
.param wbuf1n=1u wbuf1p=2u wbuf2n=4u wbuf2p=8u lbuf=0.45u

* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
.subckt invlv in out vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

.subckt invhv in out vdd vss wn=1u wp=2u l=0.45u
xn out in vss vss sg13_hv_nmos w={wn} l={l} ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp out in vdd vdd sg13_hv_pmos w={wp} l={l} ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

vdd vdd 0 {vdd}
vhigh vhigh 0 {vhigh}
vin in 0 pulse(0 {vdd} 1n 200p 200p 49.8n 100n)

* antiphase drive from vdd logic
xdrvb in inb vdd 0 invlv
xdrv inb ina vdd 0 invlv

* cross-coupled latch, out1 follows the input
xpa out1b out1 vhigh vhigh sg13_hv_pmos w={wlatp} l={llatp} ad={wlatp*0.34u} as={wlatp*0.34u} pd={2*(wlatp+0.34u)} ps={2*(wlatp+0.34u)}
xpb out1 out1b vhigh vhigh sg13_hv_pmos w={wlatp} l={llatp} ad={wlatp*0.34u} as={wlatp*0.34u} pd={2*(wlatp+0.34u)} ps={2*(wlatp+0.34u)}
xna out1b ina 0 0 sg13_hv_nmos w={wlatn} l={llatn} ad={wlatn*0.34u} as={wlatn*0.34u} pd={2*(wlatn+0.34u)} ps={2*(wlatn+0.34u)}
xnb out1 inb 0 0 sg13_hv_nmos w={wlatn} l={llatn} ad={wlatn*0.34u} as={wlatn*0.34u} pd={2*(wlatn+0.34u)} ps={2*(wlatn+0.34u)}

* buffer on vhigh
xbuf1 out1 out2b vhigh 0 invhv wn={wbuf1n} wp={wbuf1p} l={lbuf}
xbuf2 out2b out vhigh 0 invhv wn={wbuf2n} wp={wbuf2p} l={lbuf}
cload out 0 0.8p

.meas tran tplh trig v(in) val={vdd/2} rise=1 targ v(out) val={vhigh/2} rise=1
.meas tran tphl trig v(in) val={vdd/2} fall=1 targ v(out) val={vhigh/2} fall=1
.meas tran tr trig v(out) val={0.1*vhigh} rise=1 targ v(out) val={0.9*vhigh} rise=1
.meas tran tf trig v(out) val={0.9*vhigh} fall=1 targ v(out) val={0.1*vhigh} fall=1

.control
set num_threads=1
tran 1p 100n 0 20p
.endc
.end
