* oliphase tap buffer to the divider clock
.subckt tap_buffer vdd vss in out

* input inverter, skewed for the ring's low swing like the phase buffer
Nn1 mid in vss vss nmos_slvt nfin=2 l=20n
Np1 mid in vdd vdd pmos_rvt nfin=1 l=20n

* output inverter
Nn2 out mid vss vss nmos_lvt nfin=2 l=20n
Np2 out mid vdd vdd pmos_lvt nfin=2 l=20n

* wire load
Cw mid vss {cwire}
.ends tap_buffer
