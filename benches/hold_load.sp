hold_load: fast at 50 uA, hold at 5 uA, then back to fast and 50 uA
.include $ROOT/cells/raise_top.sp

* mode is low from the start: the controller holds fast mode for its 128
* start-up cycles, then hands over to the hold clock
.param t_en=0.1u t_hold=6.6u t_meas=11u t_stop_hold=13u t_mode=13u t_return=14.5u t_stop=19u
.csparam vdd_p={vdd}
.csparam t_meas={t_meas}
.csparam t_stop_hold={t_stop_hold}
.csparam t_return={t_return}
.csparam t_stop={t_stop}
.csparam f_hold=2e6

* supply ramps up first, so vg2 and the kick lines start from 0 V
vsup vdd 0 pwl(0 0 {t_en} {vdd})

* clocks and controls through 50 ohm, 200 ps edges, from the settled supply
vcf cf 0 pulse(0 {vdd} {t_en+10n} 0.2n 0.2n 24.8n 50n)
rcf cf clk_fast 50
vch ch 0 pulse(0 {vdd} {t_en+10n} 0.2n 0.2n 249.8n 500n)
rch ch clk_hold 50
ven en0 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
ren en0 en 50
vmo mo 0 pwl(0 0 {t_mode} 0 {t_mode+0.2n} {vdd})
rmo mo mode 50

* substrate pin: the collectors of the vertical pnp stand-ins
xdut vdd 0 en mode clk_fast clk_hold vout sub raise
vsub sub 0 0

* 50 uA until the hold clock has taken over, 5 uA in hold, 50 uA again
* once mode has been high for 1.5 us
cload vout 0 20p
* the sink folds to zero as vout nears ground, as the antenna switch gate's
* leakage does, so the bench load never pulls the rail below 0 V
vset iset 0 pwl(0 0 {t_en} 0 {t_en+10n} 50u {t_hold} 50u {t_hold+10n} 5u {t_return} 5u {t_return+10n} 50u)
bload vout 0 i = v(iset) * tanh(max(v(vout), 0) / 50m)

* no maximum step, so ngspice holds the step to the 1 ns print step. the
* 0.2 ns limit that the faster plate edges needed is not kept, since every
* corner runs through without it and it cost a sixth of the run time
.tran 1n {t_stop}

.control
save v(vdd) i(vsup) v(vout) v(en) v(mode) v(xdut.d1) v(xdut.d2)
run
rusage time
let idd = -i(vsup)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
set filetype=binary
write hold_load.raw v(vdd) idd v(vout) v(en) v(mode) d1 d2
echo "vdd $&vdd_p" > hold_load.par
echo "t_meas $&t_meas" >> hold_load.par
echo "t_stop_hold $&t_stop_hold" >> hold_load.par
echo "t_return $&t_return" >> hold_load.par
echo "t_stop $&t_stop" >> hold_load.par
echo "f_hold $&f_hold" >> hold_load.par
.endc
.end
