event-driven controller: enable, start and clock
.include header.sp

.param vdd=1.2
vsup vdd 0 {vdd}
vcf clk_fast 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
vch clk_hold 0 pulse(0 {vdd} 10n 0.2n 0.2n 249.8n 500n)
ven en 0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
vmo mode 0 {vdd}

xdut en mode clk_fast clk_hold clk run full dis boot vdd 0 raise_ctrl
cclk clk 0 20f
crun run 0 20f
cfull full 0 20f
cdis dis 0 60f
cboot boot 0 10f

.tran 0.1n 400n 0 0.1n

.control
run
set filetype=ascii
write cosim.raw v(en) v(clk_fast) v(clk) v(run) v(dis) v(full) v(boot)
.endc
.end
