.subckt raise vdd vss en mode clk_fast clk_hold vout sub
xctrl en mode clk_fast clk_hold clk run full dis boot vdd vss raise_ctrl
xclkgen clk run boot d1 d2 k1h k2h p1 p2 w1 w2 off_a1 off_b1 vdd vss raise_clkgen
xdrv p1 p2 full d1 d2 vdd vss raise_drv
xkick w1 w2 boot vg2 k1 k2 k1h k2h peak_a peak_b vdd vss sub raise_kick
xcore d1 d2 k1 k2 off_a1 off_b1 vg2 vout a1 a2 a3 a4 b1 b2 b3 b4 peak_a peak_b
+ nw_sa1 nw_sa2 nw_sa3 nw_sa4 nw_sao nw_sb1 nw_sb2 nw_sb3 nw_sb4 nw_sbo nw_spa nw_spb nw_ra nw_rb vdd vss raise_core
xdis vout dis a1 a2 a3 a4 b3 b4 vss sub raise_dis
xwells a1 a2 a3 a4 b1 b2 b3 b4 peak_a peak_b vout vg2 vdd
+ nw_sa1 nw_sa2 nw_sa3 nw_sa4 nw_sao nw_sb1 nw_sb2 nw_sb3 nw_sb4 nw_sbo nw_spa nw_spb nw_ra nw_rb vss sub raise_core_wells

* estimated wire loads: pin routes and nets between blocks
xwen en vss cparasitic c=20f
xwmode mode vss cparasitic c=20f
xwcf clk_fast vss cparasitic c=20f
xwch clk_hold vss cparasitic c=20f
xwclk clk vss cparasitic c=10f
xwp1 p1 vss cparasitic c=20f
xwp2 p2 vss cparasitic c=20f
xwa1 a1 vss cparasitic c=20f
xwa2 a2 vss cparasitic c=20f
xwa3 a3 vss cparasitic c=20f
xwa4 a4 vss cparasitic c=20f
.ends raise
