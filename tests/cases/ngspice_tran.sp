* reader check: a real ngspice binary rawfile with known voltages and currents
* regenerate with: ngspice -b ngspice_tran.sp  (writes ngspice_tran.bin;
* the project's .gitignore drops *.raw, so the copy kept here is .bin)
.subckt cell a b
R1 a mid 1k
R2 mid tie 1k
Vtie_in tie b 0
.ends cell
Vsup vdd 0 pwl(0 0 1n 1.8 2n 1.8)
Vtie_dnw dnw 0 0
R3 vdd dnw 2k
xdut vdd 0 cell
.control
tran 0.1n 2n
write ngspice_tran.bin
.endc
.end
