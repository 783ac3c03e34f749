.subckt clkgen_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends clkgen_inv

.subckt clkgen_buf a y vdd vss
xp1 m a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1 m a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 60 fF of predriver gates and wire
xp2 y m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.8u ps=9.4u
xn2 y m vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends clkgen_buf

* long-channel inverter, about 1 ns a stage at tt
.subckt clkgen_slow a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xn y a vss vss sg13_lv_nmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
.ends clkgen_slow

.subckt clkgen_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xna y a m vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xna y a m1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnb m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnc m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends clkgen_nand3

.subckt clkgen_nand4 a b c d y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpd y d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xna y a m1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnb m1 b m2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnc m2 c m3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnd m3 d vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends clkgen_nand4

.subckt clkgen_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends clkgen_nor2

* ready: the kick line sensed high, or, during boot only, the window closed
* for longer than the slow chain. the timeout lets the pump start while vg2 is
* still too low for the kick lines to rise; after boot every step waits for
* its sensed line.
.subckt clkgen_ready kh wb boot r to vdd vss
xd1 wb t1 vdd vss clkgen_slow
xd2 t1 t2 vdd vss clkgen_slow
xd3 t2 t3 vdd vss clkgen_slow
xd4 t3 t vdd vss clkgen_slow
xg boot t tob vdd vss clkgen_nand2
xgi tob to vdd vss clkgen_inv
xo kh to rb vdd vss clkgen_nor2
xi rb r vdd vss clkgen_inv
.ends clkgen_ready

.subckt raise_clkgen clk run boot d1 d2 k1h k2h p1 p2 w1 w2 off_a1 off_b1 vdd vss
* sensed levels
xic clk clkb vdd vss clkgen_inv
xs1l d1 d1l vdd vss clkgen_inv
xs1h d1l d1h vdd vss clkgen_inv
xs2l d2 d2l vdd vss clkgen_inv
xs2h d2l d2h vdd vss clkgen_inv

* dead time: hold the other plate until the gates have followed their nodes down
xt1a d1l t1a vdd vss clkgen_slow
xt1b t1a d1q vdd vss clkgen_slow
xt2a d2l t2a vdd vss clkgen_slow
xt2b t2a d2q vdd vss clkgen_slow
xr1 k1h w1b boot r1 to1 vdd vss clkgen_ready
xr2 k2h w2b boot r2 to2 vdd vss clkgen_ready

* phase 1 latch: set on clk once plate 2 is down and k2 is up,
* reset on clkb once k1 is up
xs1 run clk d2q r2 s1b vdd vss clkgen_nand4
xe1 clkb r1 e1b vdd vss clkgen_nand2
xq1 s1b q1b q1 vdd vss clkgen_nand2
xq1b e1b run q1 q1b vdd vss clkgen_nand3
xb1 q1 p1 vdd vss clkgen_buf

* phase 2 latch
xs2 run clkb d1q r1 s2b vdd vss clkgen_nand4
xe2 clk r2 e2b vdd vss clkgen_nand2
xq2 s2b q2b q2 vdd vss clkgen_nand2
xq2b e2b run q2 q2b vdd vss clkgen_nand3
xb2 q2 p2 vdd vss clkgen_buf

* windows open once their plate is sensed high, close on the clock edge
xw1 run clk d1h w1b vdd vss clkgen_nand3
xw1i w1b w1 vdd vss clkgen_inv
xw2 run clkb d2h w2b vdd vss clkgen_nand3
xw2i w2b w2 vdd vss clkgen_inv

* stage-1 off auxiliaries stay off through the window and until its line is back up
xo1 w2b r2 off_a1 vdd vss clkgen_nand2
xo2 w1b r1 off_b1 vdd vss clkgen_nand2
.ends raise_clkgen
