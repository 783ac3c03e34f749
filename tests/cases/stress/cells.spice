* pump cells
.include stages/stage.spice

.subckt pump vdd en out
xs1 vdd mid en stage
xs2 mid out en stage ; second stage
xc mid vdd cap_cmim w=10u l=10u
.ends pump
