ro_fit: fast mode at two loads, for the output resistance fit
.include $ROOT/cells/raise_top.sp

.param t_en=0.1u t_fit=2.2u t_step=3.2u t_stop=4.2u
.csparam vdd_p={vdd}
.csparam t_en={t_en}
.csparam t_fit={t_fit}
.csparam t_step={t_step}
.csparam t_stop={t_stop}

* supply ramps up first, so vg2 and the kick lines start from 0 V
vsup vdd 0 pwl(0 0 {t_en} {vdd})

* clocks and controls through 50 ohm, 200 ps edges, from the settled supply
vcf cf 0 pulse(0 {vdd} {t_en+10n} 0.2n 0.2n 24.8n 50n)
rcf cf clk_fast 50
vch ch 0 pulse(0 {vdd} {t_en+10n} 0.2n 0.2n 249.8n 500n)
rch ch clk_hold 50
ven en0 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
ren en0 en 50
vmo mo 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
rmo mo mode 50

* substrate pin: the collectors of the vertical pnp stand-ins
xdut vdd 0 en mode clk_fast clk_hold vout sub raise
vsub sub 0 0

* 50 uA, then 20 uA for the second load of the fit. the sink folds to zero
* as vout nears ground, so it never pulls the rail below 0 V
cload vout 0 20p
vset iset 0 pwl(0 0 {t_en} 0 {t_en+10n} 50u {t_step} 50u {t_step+10n} 20u)
vsense vout sink 0
bload sink 0 i = v(iset) * tanh(max(v(sink), 0) / 50m)

* 0.25 ns maximum step, as in fast_load
.tran 1n {t_stop} 0 0.25n

.control
save v(vdd) i(vsup) v(vout) i(vsense) v(xdut.clk) v(xdut.full)
run
rusage time
let idd = -i(vsup)
let iload = i(vsense)
let clk = v(xdut.clk)
let full = v(xdut.full)
set filetype=binary
write ro_fit.raw v(vdd) idd v(vout) iload clk full
echo "vdd $&vdd_p" > ro_fit.par
echo "t_fit $&t_fit" >> ro_fit.par
echo "t_stop $&t_stop" >> ro_fit.par
.endc
.end
