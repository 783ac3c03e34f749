* a block that instantiates a subcircuit defined nowhere
.subckt cell in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=0.45u
xbuf in out vdd vss level_shifter
.ends cell
x1 a b vdd 0 cell
.end
