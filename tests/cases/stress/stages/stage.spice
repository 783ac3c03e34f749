.subckt stage in out clk params: w=2u
xp in clk out out sg13_hv_pmos w={w * 1}
+ l=0.45u m=1
*xp2 in clk out out sg13_hv_pmos w=1u l=0.45u
xn out gate gnd 0 sg13_hv_nmos w=1u l=0.45u $ pull-down
rg gate clk 10k
xlv out in 0 0 sg13_lv_nmos w=1u l=0.13u
.ends stage
