.subckt raise_core d1 d2 k1 k2 off_a1 off_b1 vg2 vout a1 a2 a3 a4 b1 b2 b3 b4 peak_a peak_b
+ nw_sa1 nw_sa2 nw_sa3 nw_sa4 nw_sao nw_sb1 nw_sb2 nw_sb3 nw_sb4 nw_sbo nw_spa nw_spb nw_ra nw_rb vdd vss

* pumping capacitors, top plate on the node
* 57.7u square: 5.0 pF at cap_typ, 4.5 pF at bcs (output resistance 4/(2 f C))
xca1 a1 d1 cap_cmim w=57.7u l=57.7u
xca2 a2 d2 cap_cmim w=57.7u l=57.7u
xca3 a3 d1 cap_cmim w=57.7u l=57.7u
xca4 a4 d2 cap_cmim w=57.7u l=57.7u
xcb1 b1 d2 cap_cmim w=57.7u l=57.7u
xcb2 b2 d1 cap_cmim w=57.7u l=57.7u
xcb3 b3 d2 cap_cmim w=57.7u l=57.7u
xcb4 b4 d1 cap_cmim w=57.7u l=57.7u

* branch a, main switches: source on the input node, n-well of its own
* 10u/0.45u ng=2: 1.1 kohm at |vgs| 1.6 V (ron_hv_pmos_tt, 11.3 kohm um; slow 11.7),
* so the transfer rc of 2.8 ns fits the 19 ns window several times
xsa1 a1 g_sa1 vdd nw_sa1 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xsa2 a2 g_sa2 a1 nw_sa2 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xsa3 a3 g_sa3 a2 nw_sa3 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xsa4 a4 g_sa4 a3 nw_sa4 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xsao vout g_sao a4 nw_sao sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* branch b
xsb1 b1 g_sb1 vdd nw_sb1 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xsb2 b2 g_sb2 b1 nw_sb2 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xsb3 b3 g_sb3 b2 nw_sb3 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xsb4 b4 g_sb4 b3 nw_sb4 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xsbo vout g_sbo b4 nw_sbo sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* off auxiliaries: tie the gate to the next node whenever it is the higher one
* 6u/0.45u: the gate node must follow its output node down in the dead time,
* where the drive is only one stage step minus the load drop
xfa1 g_sa1 off_a1 a1 nw_sa1 sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfa2 g_sa2 a1 a2 nw_sa2 sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfa3 g_sa3 a2 a3 nw_sa3 sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfa4 g_sa4 a3 a4 nw_sa4 sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfao g_sao a4 vout nw_sao sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfb1 g_sb1 off_b1 b1 nw_sb1 sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfb2 g_sb2 b1 b2 nw_sb2 sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfb3 g_sb3 b2 b3 nw_sb3 sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfb4 g_sb4 b3 b4 nw_sb4 sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u
xfbo g_sbo b4 vout nw_sbo sg13_hv_pmos w=6u l=0.45u ng=2 ad=1.1p as=2.0p pd=6.8u ps=13.4u

* start-up diodes, gate and drain on the output node: each refills its
* output whenever it falls a threshold below its input, as on the first
* plate edges from a discharged rail, and is idle once pumping. with en low
* a2 and b2 follow a3 and b3 down through them
* 10u/0.45u ng=2 as the switch, to refill a 5 pF node within the dead time
xda1 a1 a1 vdd nw_sa1 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xda2 a2 a2 a1 nw_sa2 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xda3 a3 a3 a2 nw_sa3 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xda4 a4 a4 a3 nw_sa4 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdao vout vout a4 nw_sao sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdb1 b1 b1 vdd nw_sb1 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdb2 b2 b2 b1 nw_sb2 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdb3 b3 b3 b2 nw_sb3 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdb4 b4 b4 b3 nw_sb4 sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdbo vout vout b4 nw_sbo sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* well switches: each switch well follows the higher of its two nodes,
* one device from each node with its gate on the other node
* 2u/0.45u ng=2: about 6 kohm at |vgs| 1.6 V against some 30 fF of well
* junction and p+ area, so the well follows a 1 ns plate edge within 0.2 ns
xwia1 nw_sa1 a1 vdd nw_sa1 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwoa1 nw_sa1 vdd a1 nw_sa1 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwia2 nw_sa2 a2 a1 nw_sa2 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwoa2 nw_sa2 a1 a2 nw_sa2 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwia3 nw_sa3 a3 a2 nw_sa3 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwoa3 nw_sa3 a2 a3 nw_sa3 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwia4 nw_sa4 a4 a3 nw_sa4 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwoa4 nw_sa4 a3 a4 nw_sa4 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwiao nw_sao vout a4 nw_sao sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwoao nw_sao a4 vout nw_sao sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwib1 nw_sb1 b1 vdd nw_sb1 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwob1 nw_sb1 vdd b1 nw_sb1 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwib2 nw_sb2 b2 b1 nw_sb2 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwob2 nw_sb2 b1 b2 nw_sb2 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwib3 nw_sb3 b3 b2 nw_sb3 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwob3 nw_sb3 b2 b3 nw_sb3 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwib4 nw_sb4 b4 b3 nw_sb4 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwob4 nw_sb4 b3 b4 nw_sb4 sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwibo nw_sbo vout b4 nw_sbo sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwobo nw_sbo b4 vout nw_sbo sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* kick capacitors: 4x the gate node (26 fF gate, 12 fF junction and wire)
* switches that conduct while d2 is high sit on k2
xka1 g_sa1 k2 cap_cmim w=10u l=10u
xka2 g_sa2 k1 cap_cmim w=10u l=10u
xka3 g_sa3 k2 cap_cmim w=10u l=10u
xka4 g_sa4 k1 cap_cmim w=10u l=10u
xkao g_sao k2 cap_cmim w=10u l=10u
xkb1 g_sb1 k1 cap_cmim w=10u l=10u
xkb2 g_sb2 k2 cap_cmim w=10u l=10u
xkb3 g_sb3 k1 cap_cmim w=10u l=10u
xkb4 g_sb4 k2 cap_cmim w=10u l=10u
xkbo g_sbo k1 cap_cmim w=10u l=10u

* vg2 rectifier, each side on only inside its own kick window
* it draws from a peak node of its own, not from a1, because a1 droops by
* 0.3 V while it feeds a2 in the same window and vg2 would follow it down
xra vg2 k1 peak_a nw_ra sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrb vg2 k2 peak_b nw_rb sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcr vg2 vss cap_cmim w=57.7u l=57.7u

* rectifier wells, switched between peak_a (peak_b) and vg2
* 2u/0.45u ng=2 as in the switch wells: the well is half the size, and
* peak_a moves with the same plate edge
xwira nw_ra vg2 peak_a nw_ra sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwora nw_ra peak_a vg2 nw_ra sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwirb nw_rb vg2 peak_b nw_rb sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xworb nw_rb peak_b vg2 nw_rb sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* peak nodes, doublers on the stage-1 plate phases with vg2 as their only load
* the charge switch shares the stage-1 gate node, so it needs no kick of its own
xspa peak_a g_sa1 vdd nw_spa sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xspb peak_b g_sb1 vdd nw_spb sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* peak switch wells, switched between vdd and peak_a (peak_b)
* 2u/0.45u ng=2: the well must be at vdd before the first plate edge and
* follow peak_a up by vdd in each edge
xwipa nw_spa peak_a vdd nw_spa sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwopa nw_spa vdd peak_a nw_spa sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwipb nw_spb peak_b vdd nw_spb sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xwopb nw_spb vdd peak_b nw_spb sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

xcpa peak_a d1 cap_cmim w=57.7u l=57.7u
xcpb peak_b d2 cap_cmim w=57.7u l=57.7u

.ends raise_core
