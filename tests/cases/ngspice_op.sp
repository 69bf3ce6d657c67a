* reader check: a real ngspice operating point with known voltages
* regenerate with: ngspice -b ngspice_op.sp  (writes ngspice_op.bin)
.subckt cell a b
R1 a mid 1k
R2 mid b 3k
.ends cell
Vsup vdd 0 dc 1.8 pwl(0 0 1n 1.8)
xdut vdd 0 cell
.control
op
write ngspice_op.bin
.endc
.end
