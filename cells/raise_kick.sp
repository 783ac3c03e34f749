.subckt kick_line w k kh vg2 vdd vss
* lv complement for the shifter
xpi wb w vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xni wb w vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* cross-coupled shifter, x = not w on vg2
* pull-downs 4x the loads so they win at 1.08 V gate drive; switches down to
* vg2 = 1.01 V at slow (level_shifter_vmin), 2.4 ns at 2.64 V (level_shifter)
xn1 x w vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn2 y wb vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1 x y vg2 vg2 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp2 y x vg2 vg2 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* line buffer, 0.8 pF of kick capacitors and wire in about 1 ns
xpb1 u x vg2 vg2 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnb1 u x vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb2 k u vg2 vg2 sg13_hv_pmos w=12u l=0.45u ng=4 ad=2.3p as=3.4p pd=15u ps=22u
xnb2 k u vss vss sg13_hv_nmos w=5u l=0.45u ng=2 ad=0.95p as=1.7p pd=6u ps=11u

* line sense: hv inverter on vdd, weak pull-down so the line is well up
* before it reads high
xps ks k vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xns ks k vss vss sg13_hv_nmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xph kh ks vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnh kh ks vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* estimated line wire, routed past five kick capacitors
xwk k vss cparasitic c=50f
.ends kick_line

* n-well to substrate, with the kit's ddnwpsub bottom, edge and corner
* values as in cells/raise_core_wells.sp
.subckt nwell_junction nwell sub w=6u l=6u
.param ab={w*l*1e12} pb={2*(w+l)*1e6}
.model nwell_sub d level=1 tnom=27 is=4.052e-18 jsw=17.26e-18 n=1.01 xti=2.112
+ cj0=70.13e-18 mj=0.3874 vj=0.3357 cjsw={471.3e-18 + 14.4 * 389.8e-18 / pb} mjsw=0.2843 php=0.6372
dwell sub nwell nwell_sub area={ab} pj={pb}
.ends nwell_junction

.subckt raise_kick w1 w2 boot vg2 k1 k2 k1h k2h peak_a peak_b vdd vss sub
x1 w1 k1 k1h vg2 vdd vss kick_line
x2 w2 k2 k2h vg2 vdd vss kick_line

* start-up: while boot is high vg2 is held at vdd, so the shifters switch
* before the pump can lift vg2. afterwards the gate sits on vg2 and the
* switch is off both ways. 10 um, because until the shifters run both
* rectifiers are on and tie vg2 to the peak nodes.
xpre vg2 pre vdd well_pre sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xpd pre boot vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpu pre boot vg2 vg2 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* peak refill, cross-coupled: each peak node is back at vdd every cycle
* without a kick, so vg2 cannot sink with the kick lines after boot at slow
* 8u/0.45u ng=2: 1.4 kohm at slow with the gate at 2.1 V, 7 ns on the 5 pF
* peak node. both gates sit at vdd in the dead times, so both are off there
xna peak_a peak_b vdd vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.5p as=2.7p pd=9u ps=17.4u
xnb peak_b peak_a vdd vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.5p as=2.7p pd=9u ps=17.4u

* well of xpre on the higher of vdd and vg2, because vg2 starts below vdd.
* smallest switches, and the well of a 10 um core switch (8.76 by 9.89 um)
xwv well_pre vdd vg2 well_pre sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwd well_pre vg2 vdd well_pre sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjpre well_pre vss nwell_junction w=8.76u l=9.89u

* vertical pnp of each p+ node in that well, emitter area 2.07 um2 on vg2
* and 3.57 um2 on vdd (xpre plus one well switch), collector split by that
* area
xqv sub well_pre vg2 pnpMPA a=2.07p p=12.48u ac=31.8p pc=13.7u
xqd sub well_pre vdd pnpMPA a=3.57p p=23.08u ac=54.8p pc=23.6u
.ends raise_kick
