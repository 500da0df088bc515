* dac: 10-bit binary PMOS current DAC with a fixed base, steered into the ring top
.subckt dac vdd vss vbp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 iring

* Every cell is built of one unit: pmos_slvt, one fin, L = 30 nm, over 409.6 kohm, as the replica
* in the bias. The 0.12 V across the resistor cuts the current error of a 15 mV offset from about
* 35% to about 9% and still keeps the cells in saturation with iring at 0.45 V and vdd at 0.665 V.
* The short unit keeps the gate leakage into vbp small, because that leakage flows through the
* bias filter's 2 Mohm and shifts vbp once settle falls.

* base, 2112 units
* The bits add 48% of the base at code 1023, so band 0 still overlaps band 1 by a quarter of a
* step at ss, where the top band step grows to 19%.
Rbase vdd sbase {193.94*res_scale}
Nbase iring vbp sbase vdd pmos_slvt nfin=11 l=30n m=192    ; 2112 units as nfin=11 m=192, since a multiplier in the thousands stalls transient steps
Cwsb sbase vss {cwire}

* Bit k is 2^k units steered by the pass switch into iring or by the dump switch into vss. The
* pass switches carry 4 units a fin, so every bit from 2 up drops the same few mV. The dump (sram,
* 8 units a fin) holds x near the ring top at 5 GHz, because the carry glitch grows with the step
* of x when a bit turns on. The local inverters have a fanout of 8 from bit 5 up.

* bit 0
Ninvn0 e0 d0 vss vss nmos_lvt nfin=1 l=20n
Ninvp0 e0 d0 vdd vdd pmos_lvt nfin=1 l=20n
R0 vdd s0 {409600*res_scale}
Ncell0 x0 vbp s0 vdd pmos_slvt nfin=1 l=30n m=1    ; 1 unit, m=2^0
Npass0 iring e0 x0 vdd pmos_slvt nfin=1 l=20n
Ndump0 vss d0 x0 vdd pmos_sram nfin=1 l=20n
Cwe0 e0 vss {cwire}
Cws0 s0 vss {cwire}
Cwx0 x0 vss {cwire}

* bit 1
Ninvn1 e1 d1 vss vss nmos_lvt nfin=1 l=20n
Ninvp1 e1 d1 vdd vdd pmos_lvt nfin=1 l=20n
R1 vdd s1 {204800*res_scale}
Ncell1 x1 vbp s1 vdd pmos_slvt nfin=1 l=30n m=2    ; 2 units, m=2^1
Npass1 iring e1 x1 vdd pmos_slvt nfin=1 l=20n
Ndump1 vss d1 x1 vdd pmos_sram nfin=1 l=20n
Cwe1 e1 vss {cwire}
Cws1 s1 vss {cwire}
Cwx1 x1 vss {cwire}

* bit 2
Ninvn2 e2 d2 vss vss nmos_lvt nfin=1 l=20n
Ninvp2 e2 d2 vdd vdd pmos_lvt nfin=1 l=20n
R2 vdd s2 {102400*res_scale}
Ncell2 x2 vbp s2 vdd pmos_slvt nfin=1 l=30n m=4    ; 4 units, m=2^2
Npass2 iring e2 x2 vdd pmos_slvt nfin=1 l=20n
Ndump2 vss d2 x2 vdd pmos_sram nfin=1 l=20n
Cwe2 e2 vss {cwire}
Cws2 s2 vss {cwire}
Cwx2 x2 vss {cwire}

* bit 3
Ninvn3 e3 d3 vss vss nmos_lvt nfin=1 l=20n
Ninvp3 e3 d3 vdd vdd pmos_lvt nfin=1 l=20n
R3 vdd s3 {51200*res_scale}
Ncell3 x3 vbp s3 vdd pmos_slvt nfin=1 l=30n m=8    ; 8 units, m=2^3
Npass3 iring e3 x3 vdd pmos_slvt nfin=2 l=20n
Ndump3 vss d3 x3 vdd pmos_sram nfin=1 l=20n
Cwe3 e3 vss {cwire}
Cws3 s3 vss {cwire}
Cwx3 x3 vss {cwire}

* bit 4
Ninvn4 e4 d4 vss vss nmos_lvt nfin=1 l=20n
Ninvp4 e4 d4 vdd vdd pmos_lvt nfin=1 l=20n
R4 vdd s4 {25600*res_scale}
Ncell4 x4 vbp s4 vdd pmos_slvt nfin=1 l=30n m=16    ; 16 units, m=2^4
Npass4 iring e4 x4 vdd pmos_slvt nfin=4 l=20n
Ndump4 vss d4 x4 vdd pmos_sram nfin=2 l=20n
Cwe4 e4 vss {cwire}
Cws4 s4 vss {cwire}
Cwx4 x4 vss {cwire}

* bit 5
Ninvn5 e5 d5 vss vss nmos_lvt nfin=1 l=20n
Ninvp5 e5 d5 vdd vdd pmos_lvt nfin=1 l=20n
R5 vdd s5 {12800*res_scale}
Ncell5 x5 vbp s5 vdd pmos_slvt nfin=1 l=30n m=32    ; 32 units, m=2^5
Npass5 iring e5 x5 vdd pmos_slvt nfin=8 l=20n
Ndump5 vss d5 x5 vdd pmos_sram nfin=4 l=20n
Cwe5 e5 vss {cwire}
Cws5 s5 vss {cwire}
Cwx5 x5 vss {cwire}

* bit 6
Ninvn6 e6 d6 vss vss nmos_lvt nfin=2 l=20n
Ninvp6 e6 d6 vdd vdd pmos_lvt nfin=2 l=20n
R6 vdd s6 {6400*res_scale}
Ncell6 x6 vbp s6 vdd pmos_slvt nfin=1 l=30n m=64    ; 64 units, m=2^6
Npass6 iring e6 x6 vdd pmos_slvt nfin=16 l=20n
Ndump6 vss d6 x6 vdd pmos_sram nfin=8 l=20n
Cwe6 e6 vss {cwire}
Cws6 s6 vss {cwire}
Cwx6 x6 vss {cwire}

* bit 7
Ninvn7 e7 d7 vss vss nmos_lvt nfin=4 l=20n
Ninvp7 e7 d7 vdd vdd pmos_lvt nfin=4 l=20n
R7 vdd s7 {3200*res_scale}
Ncell7 x7 vbp s7 vdd pmos_slvt nfin=1 l=30n m=128    ; 128 units, m=2^7
Npass7 iring e7 x7 vdd pmos_slvt nfin=32 l=20n
Ndump7 vss d7 x7 vdd pmos_sram nfin=16 l=20n
Cwe7 e7 vss {cwire}
Cws7 s7 vss {cwire}
Cwx7 x7 vss {cwire}

* bit 8
Ninvn8 e8 d8 vss vss nmos_lvt nfin=8 l=20n
Ninvp8 e8 d8 vdd vdd pmos_lvt nfin=8 l=20n
R8 vdd s8 {1600*res_scale}
Ncell8 x8 vbp s8 vdd pmos_slvt nfin=1 l=30n m=256    ; 256 units, m=2^8
Npass8 iring e8 x8 vdd pmos_slvt nfin=64 l=20n
Ndump8 vss d8 x8 vdd pmos_sram nfin=32 l=20n
Cwe8 e8 vss {cwire}
Cws8 s8 vss {cwire}
Cwx8 x8 vss {cwire}

* bit 9
Ninvn9 e9 d9 vss vss nmos_lvt nfin=16 l=20n
Ninvp9 e9 d9 vdd vdd pmos_lvt nfin=16 l=20n
R9 vdd s9 {800*res_scale}
Ncell9 x9 vbp s9 vdd pmos_slvt nfin=1 l=30n m=512    ; 512 units, m=2^9
Npass9 iring e9 x9 vdd pmos_slvt nfin=128 l=20n
Ndump9 vss d9 x9 vdd pmos_sram nfin=64 l=20n
Cwe9 e9 vss {cwire}
Cws9 s9 vss {cwire}
Cwx9 x9 vss {cwire}

.ends dac
