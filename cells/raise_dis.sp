.subckt raise_dis vout dis a1 a2 a3 a4 vss
* five hv nmos in series from vout to vss, so that no pair of terminals
* sees more than 3.0 V. the four upper devices sit in isolated p-wells with
* the bulk on their own source, so |vgb| = |vgs|; a substrate bulk would put
* vout - 3.0 V or more between gate and bulk of the top device.
* while pumping each cascode source follows the peak of its gate node (a4 to
* a1 peak at 5, 4, 3 and 2 vdd), so each device holds about one vdd of vout
* and at most |vgd| = 2.4 V (the trough of its gate under the peak of the
* gate above). when the clocks stop the gates rest at 4, 3, 2 and 1 vdd and
* each source sits one vgs at the discharge current below its gate, which
* still shares vout over the stack (no_load at fast: 2.8 V at most).
* gates on every pump node: with three cascodes on a4, a2, a1 and no body
* effect, the source under a4 rose to 6.0 V over the 2.55 V trough of a2
* (3.24 V); on a3, a2, a1 the top device held 3.57 V at the start of the
* discharge (doc/notes/discharge_stack_stress.md).
xn5 vout a4 n4 n4 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn4 n4 a3 n3 n3 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn3 n3 a2 n2 n2 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn2 n2 a1 n1 n1 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
* isolation of each upper p-well (kit isolbox, 12 by 10 um around a 4-finger
* device): the n-ring and buried layer on the device's drain, so the p-well
* to n-well junction holds only its vds and the n-well to substrate junction
* at most vout, against the 12 V junction rating
xi5 n4 vout vss isolbox w=12u l=10u
xi4 n3 n4 vss isolbox w=12u l=10u
xi3 n2 n3 vss isolbox w=12u l=10u
xi2 n1 n2 vss isolbox w=12u l=10u
* bottom switch: 0.44 mA at slow with only vdd on its gate
* (ron_drivers: hv nmos 22 uA/um at vgs 1.08 V, vds 1 V); the cascodes
* above hold the peak to 0.96 mA at fast (no_load). its gate swings only to
* vdd, so a substrate bulk is within the rating
xn1 n1 dis vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
.ends raise_dis
