* kit devices, a kit standard cell and an xspice gate need no definition here
.subckt cell in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=0.45u
xn out in vss vss sg13_hv_nmos w=1u l=0.45u
xc out vss cap_cmim w=10u l=10u
xr in mid rsil w=0.5u l=2u
xw mid vss cparasitic c=5f
xinv mid slow vdd vss sg13g2_inv_1
.ends cell
x1 a b vdd 0 cell
ainv [b] [c] gate
.model gate d_inverter
.end
