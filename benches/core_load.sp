core_load: drawn core with schematic clock generator, drivers and kick block at 50 uA in fast mode

.param t_sup=0.1u t_run=0.162u t_boot=1.6u t_meas=5u t_stop=6u i_load=50u
.csparam vdd_p={vdd}
.csparam t_run={t_run}
.csparam t_meas={t_meas}
.csparam t_stop={t_stop}
.csparam i_load={i_load}

* supply ramps up before the clock starts
vsup vdd 0 pwl(0 0 {t_sup} {vdd})

* controller outputs through 50 ohm, 200 ps edges: run after the second clock
* edge, fast mode throughout, boot for the first 32 cycles of run, dis
* with the supply until enable
vclk clk0 0 pulse(0 {vdd} {t_sup+10n} 0.2n 0.2n 24.8n 50n)
rclk clk0 clk 50
vrun run0 0 pwl(0 0 {t_run} 0 {t_run+0.2n} {vdd})
rrun run0 run 50
vfull full0 0 pwl(0 0 {t_run} 0 {t_run+0.2n} {vdd})
rfull full0 full 50
vboot boot0 0 pwl(0 0 {t_run} 0 {t_run+0.2n} {vdd} {t_run+t_boot} {vdd} {t_run+t_boot+0.2n} 0)
rboot boot0 boot 50
vdis dis0 0 pwl(0 0 {t_sup} {vdd} {t_sup+0.2n} 0)
rdis dis0 dis 50

* schematic blocks around the drawn core
.include $ROOT/cells/raise_clkgen.sp
.include $ROOT/cells/raise_drv.sp
.include $ROOT/cells/raise_kick.sp
.include $ROOT/cells/raise_core_wells.sp
.include $ROOT/cells/raise_dis.sp

* blocks as connected in raise_top.sp
xclkgen clk run boot d1 d2 k1h k2h p1 p2 w1 w2 off_a1 off_b1 vdd 0 raise_clkgen
xdrv p1 p2 full d1 d2 vdd 0 raise_drv
xkick w1 w2 boot vg2 k1 k2 k1h k2h peak_a peak_b vdd 0 sub raise_kick
xcore d1 d2 k1 k2 off_a1 off_b1 vg2 vout a1 a2 a3 a4 b1 b2 b3 b4 peak_a peak_b
+ nw_sa1 nw_sa2 nw_sa3 nw_sa4 nw_sao nw_sb1 nw_sb2 nw_sb3 nw_sb4 nw_sbo nw_spa nw_spb nw_ra nw_rb vdd 0 raise_core
xwells a1 a2 a3 a4 b1 b2 b3 b4 peak_a peak_b vout vg2 vdd
+ nw_sa1 nw_sa2 nw_sa3 nw_sa4 nw_sao nw_sb1 nw_sb2 nw_sb3 nw_sb4 nw_sbo nw_spa nw_spb nw_ra nw_rb 0 sub raise_core_wells
xdis vout dis a1 a2 a3 a4 b3 b4 0 sub raise_dis

* substrate pin: the collectors of the vertical pnp stand-ins
vsub sub 0 0

* estimated wire loads of raise_top.sp on the stack's gate routes
xwa1 a1 0 cparasitic c=20f
xwa2 a2 0 cparasitic c=20f
xwa3 a3 0 cparasitic c=20f
xwa4 a4 0 cparasitic c=20f

* rail load
cload vout 0 20p
* the sink folds to zero as vout nears ground, as the antenna switch gate's
* leakage does, so the bench load never pulls the rail below 0 V
vset iset 0 pwl(0 0 {t_run} 0 {t_run+10n} {i_load})
bload vout 0 i = v(iset) * tanh(max(v(vout), 0) / 50m)

* 0.2 ns maximum step: with 0.25 ns ngspice stopped at the slow corner
* (timestep too small)
.tran 1n {t_stop} 0 0.2n

.control
save v(vdd) i(vsup) v(vout) v(vg2) v(k1) v(k2) v(a4) v(b4)
run
rusage time

let idd = -i(vsup)
set filetype=binary
write core_load.raw v(vdd) idd v(vout) v(vg2) v(k1) v(k2) v(a4) v(b4)
echo "vdd $&vdd_p" > core_load.par
echo "i_load $&i_load" >> core_load.par
echo "t_run $&t_run" >> core_load.par
echo "t_meas $&t_meas" >> core_load.par
echo "t_stop $&t_stop" >> core_load.par
.endc
.end
