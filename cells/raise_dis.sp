.subckt raise_dis vout dis a2 a4 vss
* cascodes hold at the rest levels of a4 and a2 while the clocks are stopped
xn3 vout a4 n2 vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn2 n2 a2 n1 vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
* bottom switch: 0.44 mA at slow with only vdd on its gate
* (ron_drivers: hv nmos 22 uA/um at vgs 1.08 V, vds 1 V), 1.5 mA at fast
xn1 n1 dis vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
.ends raise_dis
