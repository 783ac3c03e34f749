lv inverter delay and output transition, Wn = 1 um, Wp = 2 um, L = 0.13 um, and 4x
.include corner.inc

.subckt inv in out vdd vss wn=1u wp=2u
* junctions: ad = as = w * 0.34 um, pd = ps = 2 * (w + 0.34 um)
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 200p 200p 99.8n 200n)

* every inverter has its own load
x10f in y10f vdd 0 inv
x50f in y50f vdd 0 inv
x200f in y200f vdd 0 inv
x1p in y1p vdd 0 inv
x5p in y5p vdd 0 inv
x5p4 in y5p4 vdd 0 inv wn=4u wp=8u
c10f y10f 0 10f
c50f y50f 0 50f
c200f y200f 0 200f
c1p y1p 0 1p
c5p y5p 0 5p
c5p4 y5p4 0 5p

* input rise gives the output fall
.meas tran tphl_10f trig v(in) val={vdd/2} rise=1 targ v(y10f) val={vdd/2} fall=1
.meas tran tplh_10f trig v(in) val={vdd/2} fall=1 targ v(y10f) val={vdd/2} rise=1
.meas tran tf_10f trig v(y10f) val={0.9*vdd} fall=1 targ v(y10f) val={0.1*vdd} fall=1
.meas tran tr_10f trig v(y10f) val={0.1*vdd} rise=1 targ v(y10f) val={0.9*vdd} rise=1

.meas tran tphl_50f trig v(in) val={vdd/2} rise=1 targ v(y50f) val={vdd/2} fall=1
.meas tran tplh_50f trig v(in) val={vdd/2} fall=1 targ v(y50f) val={vdd/2} rise=1
.meas tran tf_50f trig v(y50f) val={0.9*vdd} fall=1 targ v(y50f) val={0.1*vdd} fall=1
.meas tran tr_50f trig v(y50f) val={0.1*vdd} rise=1 targ v(y50f) val={0.9*vdd} rise=1

.meas tran tphl_200f trig v(in) val={vdd/2} rise=1 targ v(y200f) val={vdd/2} fall=1
.meas tran tplh_200f trig v(in) val={vdd/2} fall=1 targ v(y200f) val={vdd/2} rise=1
.meas tran tf_200f trig v(y200f) val={0.9*vdd} fall=1 targ v(y200f) val={0.1*vdd} fall=1
.meas tran tr_200f trig v(y200f) val={0.1*vdd} rise=1 targ v(y200f) val={0.9*vdd} rise=1

.meas tran tphl_1p trig v(in) val={vdd/2} rise=1 targ v(y1p) val={vdd/2} fall=1
.meas tran tplh_1p trig v(in) val={vdd/2} fall=1 targ v(y1p) val={vdd/2} rise=1
.meas tran tf_1p trig v(y1p) val={0.9*vdd} fall=1 targ v(y1p) val={0.1*vdd} fall=1
.meas tran tr_1p trig v(y1p) val={0.1*vdd} rise=1 targ v(y1p) val={0.9*vdd} rise=1

.meas tran tphl_5p trig v(in) val={vdd/2} rise=1 targ v(y5p) val={vdd/2} fall=1
.meas tran tplh_5p trig v(in) val={vdd/2} fall=1 targ v(y5p) val={vdd/2} rise=1
.meas tran tf_5p trig v(y5p) val={0.9*vdd} fall=1 targ v(y5p) val={0.1*vdd} fall=1
.meas tran tr_5p trig v(y5p) val={0.1*vdd} rise=1 targ v(y5p) val={0.9*vdd} rise=1

.meas tran tphl_5p4 trig v(in) val={vdd/2} rise=1 targ v(y5p4) val={vdd/2} fall=1
.meas tran tplh_5p4 trig v(in) val={vdd/2} fall=1 targ v(y5p4) val={vdd/2} rise=1
.meas tran tf_5p4 trig v(y5p4) val={0.9*vdd} fall=1 targ v(y5p4) val={0.1*vdd} fall=1
.meas tran tr_5p4 trig v(y5p4) val={0.1*vdd} rise=1 targ v(y5p4) val={0.9*vdd} rise=1

.control
set num_threads=1
* the step is capped at 20 ps, because a 1 ps cap takes 15 times longer and moves no delay by 1 ps
tran 1p 200n 0 20p
.endc
.end
