* logic output cell: one inverter between the loop logic and an analog block
.subckt logic_driver vdd vss in out
Nn out in vss vss nmos_rvt nfin=3 l=20n    ; an INVx1 of the kit's 7.5-track library, the logic's output cell
Np out in vdd vdd pmos_rvt nfin=3 l=20n
Cw out vss {cwire}
.ends logic_driver
