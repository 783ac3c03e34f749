* junctions of an isolated p-well: p-well to n-ring and buried layer, and
* ring to substrate, as plain diodes with the saturation currents and
* capacitances of the kit's isolbox (its dpwdnw and ddnwpsub parts), without
* their high-injection knee, series resistance and breakdown terms. with the
* kit's isolbox ngspice stopped ("timestep too small" at the top p-well)
* 115 ns into fast_load at the fast corner, when the rings swing 0.12 V below
* the substrate at start-up (doc/notes/discharge_stack_stress.md), as the
* kit's n-well diode did in the core wells (doc/notes/well_junction_model.md).
* area and perimeter as the kit takes them: the p-well 2.1 um inside the ring
.subckt isolated_well pwell nring sub w=12u l=10u
.param aw={(w-2.1u)*(l-2.1u)*1e12} pw={(2*(w+l)-8.4u)*1e6} ab={w*l*1e12} pb={2*(w+l)*1e6}
* dinner plus dinneredge (area and perimeter) and dincaparea of dpwdnw
.model pwell_ring d level=1 tnom=27 is=1.5e-19 jsw=1.113e-19 n=1.02 xti=1.9
+ cj0=967.2e-18 mj=0.3436 vj=0.7312 cjsw=436e-18 mjsw=0.3234 php=0.7036
* douter, douteredge0, doutcaparea and doutcapcorner (14.4 um of corner
* folded into the edge) of ddnwpsub: the same junction as well_junction in
* cells/raise_core_wells.sp, written again because signoff takes each cell's
* schematic on its own and refuses a subcircuit from another cell
.model ring_sub d level=1 tnom=27 is=4.052e-18 jsw=17.26e-18 n=1.01 xti=2.112
+ cj0=70.13e-18 mj=0.3874 vj=0.3357 cjsw={471.3e-18 + 14.4 * 389.8e-18 / pb} mjsw=0.2843 php=0.6372
dpw pwell nring pwell_ring area={aw} pj={pw}
dring sub nring ring_sub area={ab} pj={pb}
.ends isolated_well

* n-well to substrate, the ring_sub junction again for a plain n-well
.subckt nwell_junction nwell sub w=6u l=6u
.param ab={w*l*1e12} pb={2*(w+l)*1e6}
.model nwell_sub d level=1 tnom=27 is=4.052e-18 jsw=17.26e-18 n=1.01 xti=2.112
+ cj0=70.13e-18 mj=0.3874 vj=0.3357 cjsw={471.3e-18 + 14.4 * 389.8e-18 / pb} mjsw=0.2843 php=0.6372
dwell sub nwell nwell_sub area={ab} pj={pb}
.ends nwell_junction

* hv pmos in an n-well of its own, switched to the higher of d and s. the
* well sizes below are estimates, since the stack is not drawn yet
.subckt switched_pmos d g s vss sub w=2u l=0.45u well_w=6u well_l=6u
.param side={w*0.34u} edge={2*(w+0.34u)}
xm d g s well sg13_hv_pmos w={w} l={l} ad={side} as={side} pd={edge} ps={edge}

* well switches, smallest width: they only carry the well's junction charge
xwd well s d well sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xws well d s well sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjw well vss nwell_junction w={well_w} l={well_l}

* vertical pnp of each p+ node: the emitter area is every p+ region on that
* node in this well (xm plus one well switch, w * 0.34 um + 0.17 um2), which
* the mos junctions carry as well, so a post script can scale the collector
* current by that area. each node takes half the well as its collector
xqd sub well d pnpMPA a={side+0.17p} p={edge+1.68u} ac={well_w*well_l/2} pc={well_w+well_l}
xqs sub well s pnpMPA a={side+0.17p} p={edge+1.68u} ac={well_w*well_l/2} pc={well_w+well_l}
.ends switched_pmos

.subckt raise_dis vout dis a1 a2 a3 a4 b3 b4 vss sub
* five hv nmos in series from the tap under vout to vss, so that no pair of
* terminals sees more than 3.0 V. the four upper devices sit in isolated
* p-wells with the bulk on their own source, so |vgb| = |vgs|; a substrate
* bulk would put vout - 3.0 V or more between gate and bulk of the top device.
* while pumping each cascode source follows the peak of its gate node (a4 to
* a1 peak at 5, 4, 3 and 2 vdd), so each device holds about one vdd of vout
* and each cascode at most |vgd| = 2.4 V (the trough of its gate under the
* peak of the gate above). gates on every pump node: with three cascodes on
* a4, a2, a1 the source under a4 rose to 6.0 V over the 2.55 V trough of a2,
* and on a3, a2, a1 the top device held 3.57 V at the start of the discharge
* (doc/notes/discharge_stack_stress.md)
xn5 tap a4 n4 n4 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn4 n4 a3 n3 n3 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn3 n3 a2 n2 n2 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u
xn2 n2 a1 n1 n1 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=3.8p pd=22u ps=22u

* isolation of each upper p-well (12 by 10 um around a 4-finger device):
* the n-ring and buried layer on the device's drain, so the p-well to n-ring
* junction holds only its vds and the ring to substrate junction at most
* vout, against the 12 V junction rating
xi5 n4 tap vss isolated_well w=12u l=10u
xi4 n3 n4 vss isolated_well w=12u l=10u
xi3 n2 n3 vss isolated_well w=12u l=10u
xi2 n1 n2 vss isolated_well w=12u l=10u

* holders: with the stack off nothing else holds an inner node, and n1 once
* floated up to 2.92 V with the nodes above (no_load at fast). each conducts
* only while its node sits a threshold above its cascode gate, and 0.6 um
* is enough for the charge coupled into an inner node. with the well
* on the next pump node up, each source rose 1.25 to 1.29 V above it at
* start-up (no_load, sign-off run of 6d54776), so the wells are switched.
* switched, a holder source still rises up to 0.87 V above its well while
* both nodes climb at start-up (no_load at slow, dev run of 877f18f)
xh1 n1 a1 a1 vss sub switched_pmos w=0.6u well_w=5u well_l=5u
xh2 n2 a2 a2 vss sub switched_pmos w=0.6u well_w=5u well_l=5u
xh3 n3 a3 a3 vss sub switched_pmos w=0.6u well_w=5u well_l=5u
xh4 n4 a4 a4 vss sub switched_pmos w=0.6u well_w=5u well_l=5u

* bottom switch, 12 um: at 20 um it drew 1.28 mA at ff, 1.32 V, -40 C, the
* tap dropped 1.96 V and the a3 path held 3.09 V from gate to bulk (no_load,
* dev run of 80809a4). its gate swings only to vdd, so a substrate bulk is
* within the rating
xn1 n1 dis vss vss sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.3p as=3.2p pd=13.5u ps=20.1u

* tap under vout: the resistor sets the drop at low current and the clamp
* at high current. the drop is kept small because a path's well lags about a
* threshold above its lower node as the nodes fall, and the gate sits the
* drop below vout. 2 kohm (rppd, 260 ohm/sq, 2 um wide for the 0.8 mA it
* can carry): with 7 kohm and 40 um clamps the a3 path held 3.10 V from gate
* to bulk at fast (doc/notes/discharge_paths.md)
xr vout tap vss rppd w=2u l=14u

* 80 um each, so that the two diodes hold the drop to 1.6 V at fast
xcl1 clamp clamp vout vout sg13_hv_pmos w=80u l=0.45u ng=16 ad=15.2p as=16.7p pd=86u ps=97u
xcl2 tap tap clamp clamp sg13_hv_pmos w=80u l=0.45u ng=16 ad=15.2p as=16.7p pd=86u ps=97u
xjc1 vout vss nwell_junction w=16u l=8u
xjc2 clamp vss nwell_junction w=16u l=8u

* while pumping the clamp node leaks down to about 0.55 V under the tap,
* which forward-biases the drain of xcl2 into its well (15.2 um2 of p+, the
* whole well as collector). the other clamp regions never rise above their
* wells
xqc sub clamp tap pnpMPA a=15.2p p=86u ac=128p pc=48u

* discharge paths, on only while the stack draws current through xr.
* 4 um, since a4 and a3 both drain through it: a4 stays within 0.57 V of
* vout at fast and 0.67 V at slow while vout is above 1.5 V. 2 um for a3
* alone, which stays within 0.39 V of a4 (no_load, dev runs of 877f18f).
* a wider a3 path lifts a3 further above n3 as the discharge starts
xpa4 vout tap a4 vss sub switched_pmos w=4u well_w=7u well_l=6u
xpa3 a4 tap a3 vss sub switched_pmos w=2u well_w=6u well_l=5u
xpb4 vout tap b4 vss sub switched_pmos w=4u well_w=7u well_l=6u
xpb3 b4 tap b3 vss sub switched_pmos w=2u well_w=6u well_l=5u
.ends raise_dis
