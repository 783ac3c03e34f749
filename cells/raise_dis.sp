.subckt raise_dis vout dis a1 a2 a4 vss
* four in series, so that no pair of terminals sees more than 3.0 V. while
* pumping each cascode source follows the peak of its gate node (a4, a2, a1
* peak at 5, 3 and 2 vdd); once the clocks stop the gates sit at their rest
* levels (4, 2 and 1 vdd), which still shares vout over the stack.
xn4 vout a4 n3 vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn3 n3 a2 n2 vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn2 n2 a1 n1 vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
* bottom switch: 0.44 mA at slow with only vdd on its gate
* (ron_drivers: hv nmos 22 uA/um at vgs 1.08 V, vds 1 V), 1.5 mA at fast
xn1 n1 dis vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
.ends raise_dis
