* oliphase phase output buffer
.subckt phase_buffer vdd vss in out

* input inverter
* The ring swings only from 0 to its top node (about 0.4 V), so the NMOS is slvt and twice the rvt PMOS
* to put the trip point near 0.2 V. The PMOS stays nearly off while the input is high.
Nn1 mid in vss vss nmos_slvt nfin=8 l=20n
Np1 mid in vdd vdd pmos_rvt nfin=4 l=20n

* output inverter, 25 ps edge into the lane load
Nn2 out mid vss vss nmos_lvt nfin=13 l=20n
Np2 out mid vdd vdd pmos_lvt nfin=15 l=20n

* wire load
Cw mid vss {cwire}
.ends phase_buffer
