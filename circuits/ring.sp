* oliphase ring oscillator core
.subckt ring vdd vss iring rst p0 p1 p2 p3 p4 p5 p6 p7

* main inverters, p(k) driven from p(k+3)
* Every transistor of the ring is drawn as m devices of a few fins. Their threshold offsets
* average over the m devices, where more fins on one device would not help, and the main
* inverters set the phase spacing more than any other device.
Nn0 p0 p3 vss vss nmos_lvt nfin=3 l=40n m=40       ; 40 nm for lower flicker, 120 fins hold iring near 0.41 V at 5 GHz
Np0 p0 p3 iring iring pmos_lvt nfin=3 l=40n m=50   ; 150 fins balance the edges, and 50 devices tame the largest offset term
Nn1 p1 p4 vss vss nmos_lvt nfin=3 l=40n m=40
Np1 p1 p4 iring iring pmos_lvt nfin=3 l=40n m=50
Nn2 p2 p5 vss vss nmos_lvt nfin=3 l=40n m=40
Np2 p2 p5 iring iring pmos_lvt nfin=3 l=40n m=50
Nn3 p3 p6 vss vss nmos_lvt nfin=3 l=40n m=40
Np3 p3 p6 iring iring pmos_lvt nfin=3 l=40n m=50
Nn4 p4 p7 vss vss nmos_lvt nfin=3 l=40n m=40
Np4 p4 p7 iring iring pmos_lvt nfin=3 l=40n m=50
Nn5 p5 p0 vss vss nmos_lvt nfin=3 l=40n m=40
Np5 p5 p0 iring iring pmos_lvt nfin=3 l=40n m=50
Nn6 p6 p1 vss vss nmos_lvt nfin=3 l=40n m=40
Np6 p6 p1 iring iring pmos_lvt nfin=3 l=40n m=50
Nn7 p7 p2 vss vss nmos_lvt nfin=3 l=40n m=40
Np7 p7 p2 iring iring pmos_lvt nfin=3 l=40n m=50

* keepers across each stage
Nkn0 p0 p4 vss vss nmos_lvt nfin=4 l=40n m=10      ; a third of the main inverter, stronger ones only slow the ring
Nkp0 p0 p4 iring iring pmos_lvt nfin=5 l=40n m=10
Nkn1 p1 p5 vss vss nmos_lvt nfin=4 l=40n m=10
Nkp1 p1 p5 iring iring pmos_lvt nfin=5 l=40n m=10
Nkn2 p2 p6 vss vss nmos_lvt nfin=4 l=40n m=10
Nkp2 p2 p6 iring iring pmos_lvt nfin=5 l=40n m=10
Nkn3 p3 p7 vss vss nmos_lvt nfin=4 l=40n m=10
Nkp3 p3 p7 iring iring pmos_lvt nfin=5 l=40n m=10
Nkn4 p4 p0 vss vss nmos_lvt nfin=4 l=40n m=10
Nkp4 p4 p0 iring iring pmos_lvt nfin=5 l=40n m=10
Nkn5 p5 p1 vss vss nmos_lvt nfin=4 l=40n m=10
Nkp5 p5 p1 iring iring pmos_lvt nfin=5 l=40n m=10
Nkn6 p6 p2 vss vss nmos_lvt nfin=4 l=40n m=10
Nkp6 p6 p2 iring iring pmos_lvt nfin=5 l=40n m=10
Nkn7 p7 p3 vss vss nmos_lvt nfin=4 l=40n m=10
Nkp7 p7 p3 iring iring pmos_lvt nfin=5 l=40n m=10

* reset inverter
Nin rstb rst vss vss nmos_rvt nfin=2 l=20n       ; the only device on vdd
Nip rstb rst vdd vdd pmos_rvt nfin=2 l=20n

* reset switches
* While rst is high p0 is held low and p4 high. That state disagrees with both drivers of p0 and p4, so the
* ring must run on release. Holding p0 alone would leave the latched state (even nodes low) in place.
* p4's pull-up fights the 120-fin main NMOS at the same gate voltage, hence 64 slvt fins.
* The other six nodes carry the same pair of switches, held off, so all eight nodes see one load.
Nrn0 p0 rst vss vss nmos_slvt nfin=4 l=20n m=8
Nrn1 p1 vss vss vss nmos_slvt nfin=4 l=20n m=8
Nrn2 p2 vss vss vss nmos_slvt nfin=4 l=20n m=8
Nrn3 p3 vss vss vss nmos_slvt nfin=4 l=20n m=8
Nrn4 p4 vss vss vss nmos_slvt nfin=4 l=20n m=8
Nrn5 p5 vss vss vss nmos_slvt nfin=4 l=20n m=8
Nrn6 p6 vss vss vss nmos_slvt nfin=4 l=20n m=8
Nrn7 p7 vss vss vss nmos_slvt nfin=4 l=20n m=8
Nrp0 p0 iring iring iring pmos_slvt nfin=4 l=20n m=16
Nrp1 p1 iring iring iring pmos_slvt nfin=4 l=20n m=16
Nrp2 p2 iring iring iring pmos_slvt nfin=4 l=20n m=16
Nrp3 p3 iring iring iring pmos_slvt nfin=4 l=20n m=16
Nrp4 p4 rstb iring iring pmos_slvt nfin=4 l=20n m=16
Nrp5 p5 iring iring iring pmos_slvt nfin=4 l=20n m=16
Nrp6 p6 iring iring iring pmos_slvt nfin=4 l=20n m=16
Nrp7 p7 iring iring iring pmos_slvt nfin=4 l=20n m=16

* fixed node load
Cn0 p0 vss {6f*cap_scale}    ; with the device loads, sets band 0 near 6.7 GHz at full scale (tt)
Cn1 p1 vss {6f*cap_scale}
Cn2 p2 vss {6f*cap_scale}
Cn3 p3 vss {6f*cap_scale}
Cn4 p4 vss {6f*cap_scale}
Cn5 p5 vss {6f*cap_scale}
Cn6 p6 vss {6f*cap_scale}
Cn7 p7 vss {6f*cap_scale}

* wire load
Cwr rstb vss {cwire}
.ends ring
