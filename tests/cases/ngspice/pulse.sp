pulse source into a two-level resistor network
.subckt leaf p q
r1 p n 1k
r2 n q 1k
.ends
.subckt pair a b
xcore a b leaf
.ends
vdd vdd 0 pulse(0 1 1n 1n 1n 5n 10n)
xdut vdd 0 pair
.tran 0.5n 20n
.control
set num_threads=1
run
let idd = -i(vdd)
set filetype=binary
write pulse.raw time v(vdd) idd xdut.xcore.n
echo "t_meas 0" > pulse.par
echo "t_stop 2e-08" >> pulse.par
.endc
.end
