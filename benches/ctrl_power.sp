ctrl_power: controller alone at transistor level, fast then hold mode

.param t_en=0.2u t_fast=7.2u t_mode=8.2u t_hold=9.7u t_stop=10.7u
.param period_fast=50n period_hold=500n
.csparam vdd_p={vdd}
.csparam t_fast={t_fast}
.csparam t_mode={t_mode}
.csparam t_hold={t_hold}
.csparam t_stop={t_stop}
.csparam period_fast={period_fast}
.csparam period_hold={period_hold}

* supply first, en once it has settled
vsup vdd 0 pwl(0 0 0.1u {vdd})

* clocks and controls through 50 ohm, 200 ps edges, from the settled supply
vcf cf 0 pulse(0 {vdd} 110n 0.2n 0.2n {period_fast/2-0.2n} {period_fast})
rcf cf clk_fast 50
vch ch 0 pulse(0 {vdd} 110n 0.2n 0.2n {period_hold/2-0.2n} {period_hold})
rch ch clk_hold 50
ven en0 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd})
ren en0 en 50
vmo mo 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vdd} {t_mode} {vdd} {t_mode+0.2n} 0)
rmo mo mode 50

xdut en mode clk_fast clk_hold clk run full dis boot vdd 0 raise_ctrl_cells

* pin routes, as in raise_top.sp
xwen en 0 cparasitic c=20f
xwmode mode 0 cparasitic c=20f
xwcf clk_fast 0 cparasitic c=20f
xwch clk_hold 0 cparasitic c=20f

* receiver gates from the block netlists, at 2.1 fF per um of lv gate width
* and 1.9 fF per um of hv gate at 0.45 um (switching charge of an inverter
* pair at tt, Miller included), plus 10 fF of wire each
* clk: clkgen inverter and three nand inputs, 9 um lv
cclk clk 0 30f
* run: six clkgen nand inputs, 16 um lv
crun run 0 45f
* full: drv inverter and two nand/nor pairs, 9.5 um lv
cfull full 0 30f
* boot: two clkgen nand inputs and the kick pre-charge pair, 4 um lv and 1.5 um hv
cboot boot 0 20f
* dis: the bottom discharge switch, 20 um hv
cdis dis 0 50f

.tran 1n {t_stop}

.control
save v(vdd) i(vsup) v(clk) v(full)
run
rusage time

let idd = -i(vsup)
set filetype=binary
write ctrl_power.raw v(vdd) idd v(clk) v(full)
echo "vdd $&vdd_p" > ctrl_power.par
echo "t_fast $&t_fast" >> ctrl_power.par
echo "t_mode $&t_mode" >> ctrl_power.par
echo "t_hold $&t_hold" >> ctrl_power.par
echo "t_stop $&t_stop" >> ctrl_power.par
echo "period_fast $&period_fast" >> ctrl_power.par
echo "period_hold $&period_hold" >> ctrl_power.par
.endc
.end
