* oliphase phase output buffer
.subckt phase_buffer vdd vss in out

* input inverter
* The ring swings only from 0 to its top node (about 0.4 V), so the NMOS is slvt and twice the rvt PMOS
* to put the trip point near 0.2 V. The PMOS stays nearly off while the input is high.
Nn1 mid in vss vss nmos_slvt nfin=1 l=20n m=8    ; single-fin devices, because their offset moves the phase most
Np1 mid in vdd vdd pmos_rvt nfin=1 l=20n m=4

* output inverter, 25 ps edge into the lane load
Nn2 out mid vss vss nmos_lvt nfin=1 l=20n m=13
Np2 out mid vdd vdd pmos_lvt nfin=1 l=20n m=15

* wire load
Cw mid vss {cwire}
.ends phase_buffer
