fast_load: enable in fast mode at 50 uA
.include $ROOT/cells/raise_top.sp

.param t_en=0.1u t_meas=5.5u t_stop=6.5u i_load=50u
.csparam vdd_p={vdd}
.csparam t_en={t_en}
.csparam t_meas={t_meas}
.csparam t_stop={t_stop}
.csparam i_load={i_load}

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

* rail load
cload vout 0 20p
* the sink folds to zero as vout nears ground, as the antenna switch gate's
* leakage does, so the bench load never pulls the rail below 0 V
vset iset 0 pwl(0 0 {t_en} 0 {t_en+10n} {i_load})
bload vout 0 i = v(iset) * tanh(max(v(vout), 0) / 50m)

* 0.25 ns maximum step: a longer step into a junction turn-on after a plate
* edge can leave ngspice stuck (timestep too small)
.tran 1n {t_stop} 0 0.25n

.control
* every node, because the forward-bias figure reads the bulk net of every
* device and the switched wells are nets of their own
save all
run
rusage time

* named vectors for the post script
let idd = -i(vsup)
let isub = i(vsub)
let boot = v(xdut.boot)
let vg2 = v(xdut.vg2)
let k1 = v(xdut.k1)
let k2 = v(xdut.k2)
let a1 = v(xdut.a1)
let a2 = v(xdut.a2)
let a3 = v(xdut.a3)
let a4 = v(xdut.a4)
let b1 = v(xdut.b1)
let b2 = v(xdut.b2)
let b3 = v(xdut.b3)
let b4 = v(xdut.b4)
let g_sa1 = v(xdut.xcore.g_sa1)
let g_sa2 = v(xdut.xcore.g_sa2)
let g_sa3 = v(xdut.xcore.g_sa3)
let g_sa4 = v(xdut.xcore.g_sa4)
let g_sao = v(xdut.xcore.g_sao)
let g_sb1 = v(xdut.xcore.g_sb1)
let g_sb2 = v(xdut.xcore.g_sb2)
let g_sb3 = v(xdut.xcore.g_sb3)
let g_sb4 = v(xdut.xcore.g_sb4)
let g_sbo = v(xdut.xcore.g_sbo)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let w1 = v(xdut.w1)
let w2 = v(xdut.w2)
let k1h = v(xdut.k1h)
let k2h = v(xdut.k2h)
let to1 = v(xdut.xclkgen.to1)
let to2 = v(xdut.xclkgen.to2)

set filetype=binary
write fast_load.raw
echo "vdd $&vdd_p" > fast_load.par
echo "i_load $&i_load" >> fast_load.par
echo "t_en $&t_en" >> fast_load.par
echo "t_meas $&t_meas" >> fast_load.par
echo "t_stop $&t_stop" >> fast_load.par
.endc
.end
