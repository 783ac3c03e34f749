* output pair: 283 ohm pull-up, 198 ohm pull-down a segment at slow
* (ron_drivers: lv pmos 2830, lv nmos 793 ohm um), well below the
* 1.1 kohm transfer switch in series even with one segment
.subckt drv_segment pg ng out vdd vss
xp out pg vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.7p as=2.5p pd=11u ps=16u
xn out ng vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.8u ps=9.4u
.ends drv_segment

* one phase: segment 0 always switches, segments 1 to 3 share a nand/nor
* predriver that parks them in high impedance while full is low.
* every predriver turns its output device off fast and on slowly, so the
* plate edge takes 0.6 to 1.0 ns with no crowbar current. a faster plate
* edge outruns the off auxiliaries and forward-biases the switch wells.
.subckt drv_phase p full fullb d vdd vss
* segment 0
xp0a pg0 p vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn0a pg0 p vss vss sg13_lv_nmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xp0b ng0 p vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn0b ng0 p vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs0 pg0 ng0 d vdd vss drv_segment

* nand: pmos gates low only when p and full
xpa pg p vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb pg full vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xna pg p mid vss sg13_lv_nmos w=1u l=1.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb mid full vss vss sg13_lv_nmos w=1u l=1.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nor: nmos gates high only when not p and full. the series node is driven
* in both modes, to vdd through xpc and to vss through xne while parked,
* because left floating it was coupled down to -2.63 V (p at the supply
* end) and -0.42 V (fullb at the supply end) at the fast corner. xpd alone
* sets the slow turn-on; a long xpc let p's edges through the large gate of
* xpd lift the node to 1.79 V
xpc series fullb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpd ng p series vdd sg13_lv_pmos w=1.5u l=1.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xne series fullb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnc ng p vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnd ng fullb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xs1 pg ng d vdd vss drv_segment
xs2 pg ng d vdd vss drv_segment
xs3 pg ng d vdd vss drv_segment

* predriver lines past three segments
xwpg pg vss cparasitic c=10f
xwng ng vss cparasitic c=10f
.ends drv_phase

.subckt raise_drv p1 p2 full d1 d2 vdd vss
xpf fullb full vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnf fullb full vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
x1 p1 full fullb d1 vdd vss drv_phase
x2 p2 full fullb d2 vdd vss drv_phase
.ends raise_drv
