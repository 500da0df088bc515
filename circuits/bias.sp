* bias: PTAT plus CTAT beta-multiplier reference with a filtered gate bias for the DAC
.subckt bias vdd vss settle vbp

* PTAT core, weak inversion, n VT ln(24) across Rptat
Np1 p p vdd vdd pmos_lvt nfin=8 l=100n
Np2 g p vdd vdd pmos_lvt nfin=8 l=100n
Nn1 g n vss vss nmos_slvt nfin=32 l=50n
Nn2 p n tail vss nmos_slvt nfin=32 l=50n m=24
Rptat tail vss {5.04k*res_scale}

* CTAT leg
* Nf closes a loop that holds n at the VGS of Nn1, so Rctat draws VGS / Rctat. The slvt core and the
* wide Nf keep n and g low, so Nf and Np2 stay out of triode at 0.665 V and -40 C.
Nf vref g n vss nmos_slvt nfin=256 l=20n    ; twice the CTAT current at the same VGS as the core
Rctat n vss {1.68k*res_scale}

* PTAT copy, summed with the CTAT current into the replica
Nc vref n vss vss nmos_slvt nfin=32 l=50n m=2    ; twice Nn1

* replica of 512 DAC units with their degeneration
* The replica's conductance and the filter cap set how fast vbp settles with settle high, so it runs
* at twice the current of 256 units (about 150 uA at tt) and gives the same vbp.
Rrep vdd srep {800*res_scale}
Nrep vref vref srep vdd pmos_slvt nfin=1 l=30n m=512

* start-up
Nsu1 kick vss vdd vdd pmos_rvt nfin=1 l=2u     ; weak pull-up, well under 1 uA
Nsu2 kick n vss vss nmos_slvt nfin=4 l=20n
Nsu3 p kick vss vss nmos_lvt nfin=1 l=20n      ; lvt so it leaks little once kick is low

* vbp low-pass, about 8 kHz, bypassed while settle = 1
* The cap goes to vdd so the DAC gates follow the supply. At 125 C the off switch is still about
* 80 times Rf.
Rf vref vbp {2meg*res_scale}
Cf vbp vdd {10p*cap_scale}
Nsn vref settle vbp vss nmos_slvt nfin=32 l=20n    ; with Nsp about 260 ohm at ss
Nsp vref settleb vbp vdd pmos_slvt nfin=32 l=20n
Nin settleb settle vss vss nmos_rvt nfin=1 l=20n
Nip settleb settle vdd vdd pmos_rvt nfin=1 l=20n

Cwp p vss {cwire}
Cwg g vss {cwire}
Cwn n vss {cwire}
Cwt tail vss {cwire}
Cwr vref vss {cwire}
Cws srep vss {cwire}
Cwk kick vss {cwire}
Cwb settleb vss {cwire}
.ends bias
