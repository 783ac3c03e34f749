no_load: pump with no load, power down, and enable again
.include $ROOT/cells/raise_top.sp

.param t_ramp=1u t_en=1.5u t_meas=6u t_off=6.5u t_return=9.5u t_stop=10.1u t_clock=50n
.csparam vdd_p={vdd}
.csparam t_ramp={t_ramp}
.csparam t_en={t_en}
.csparam t_meas={t_meas}
.csparam t_off={t_off}
.csparam t_return={t_return}
.csparam t_stop={t_stop}
.csparam t_clock={t_clock}

* a 1 us supply ramp with en low, so a1 and b1 are at vdd when en rises
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})

* clocks and controls through 50 ohm, 200 ps edges, from the settled supply.
* en returns 3 us after the power-down, once vout is discharged
vcf cf 0 pulse(0 {vdd} {t_ramp+10n} 0.2n 0.2n {t_clock/2-0.2n} {t_clock})
rcf cf clk_fast 50
vch ch 0 pulse(0 {vdd} {t_ramp+10n} 0.2n 0.2n 249.8n 500n)
rch ch clk_hold 50
ven en0 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd} {t_off} {vdd} {t_off+0.2n} 0 {t_return} 0 {t_return+0.2n} {vdd})
ren en0 en 50
vmo mo 0 pwl(0 0 {t_ramp} {vdd})
rmo mo mode 50

* substrate pin: the collectors of the vertical pnp stand-ins
xdut vdd 0 en mode clk_fast clk_hold vout sub raise
vsub sub 0 0
cload vout 0 20p

* 0.25 ns maximum step: a longer step into a junction turn-on after a plate
* edge can leave ngspice stuck (timestep too small)
.tran 1n {t_stop} 0 0.25n

.control
save all @n.xdut.xdis.xn1.nsg13_hv_nmos[ids]
save @n.xdut.xdis.xpa4.xm.nsg13_hv_pmos[ids] @n.xdut.xdis.xpa3.xm.nsg13_hv_pmos[ids]
save @n.xdut.xdis.xpb4.xm.nsg13_hv_pmos[ids] @n.xdut.xdis.xpb3.xm.nsg13_hv_pmos[ids]
save @n.xdut.xdis.xn5.nsg13_hv_nmos[vgt] @n.xdut.xdis.xn4.nsg13_hv_nmos[vgt]
save @n.xdut.xdis.xn3.nsg13_hv_nmos[vgt] @n.xdut.xdis.xn2.nsg13_hv_nmos[vgt]
run
rusage time
let idd = -i(vsup)
let isub = i(vsub)
let idis = @n.xdut.xdis.xn1.nsg13_hv_nmos[ids]

* channel current of the discharge paths, and the stack's overdrive
let ipath_xpa4 = @n.xdut.xdis.xpa4.xm.nsg13_hv_pmos[ids]
let ipath_xpa3 = @n.xdut.xdis.xpa3.xm.nsg13_hv_pmos[ids]
let ipath_xpb4 = @n.xdut.xdis.xpb4.xm.nsg13_hv_pmos[ids]
let ipath_xpb3 = @n.xdut.xdis.xpb3.xm.nsg13_hv_pmos[ids]
let vgt_xn5 = @n.xdut.xdis.xn5.nsg13_hv_nmos[vgt]
let vgt_xn4 = @n.xdut.xdis.xn4.nsg13_hv_nmos[vgt]
let vgt_xn3 = @n.xdut.xdis.xn3.nsg13_hv_nmos[vgt]
let vgt_xn2 = @n.xdut.xdis.xn2.nsg13_hv_nmos[vgt]
set filetype=binary
write no_load.raw
echo "vdd $&vdd_p" > no_load.par
echo "t_ramp $&t_ramp" >> no_load.par
echo "t_en $&t_en" >> no_load.par
echo "t_meas $&t_meas" >> no_load.par
echo "t_off $&t_off" >> no_load.par
echo "t_return $&t_return" >> no_load.par
echo "t_stop $&t_stop" >> no_load.par
echo "t_clock $&t_clock" >> no_load.par
.endc
.end
