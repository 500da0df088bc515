* feedback divider: program register and TSPC divide-by-2/3 chain counting N = 8 to 16 clk cycles
.subckt divider vdd vss clk n0 n1 n2 n3 n4 rst fb
* Cells 0 to 2 divide by 2, or by 3 once per output period when their p bit is set.
* Cell 3 is a plain divide-by-2 that p3 = 1 holds off, so N = 8 + 4 p2 + 2 p1 + p0
* for p3 = 1 and 16 + 4 p2 + 2 p1 + p0 for p3 = 0. n4 is not needed because n3 is
* its complement over N = 8 to 16.
* The chain reads p, the program register's copy of n, which loads on the rise of m2,
* three clk cycles before each divided edge and four after the chain's last read.
* Node names: x and y are the first and second TSPC stages, a to e sit inside stacks.
* Every transistor is at its minimum unless its comment says otherwise.

* reset buffers
Nrbp  rstb rst  vdd  vdd  pmos_rvt nfin=2 l=20n    ; rstb and rsti each gate about 15 fins
Nrbn  rstb rst  vss  vss  nmos_rvt nfin=2 l=20n
Nrip  rsti rstb vdd  vdd  pmos_rvt nfin=2 l=20n
Nrin  rsti rstb vss  vss  nmos_rvt nfin=2 l=20n

* clock input, the load that taps 1 to 7 copy
Nclp  ckb  clk  vdd  vdd  pmos_rvt nfin=2 l=20n
Ncln  ckb  clk  vss  vss  nmos_rvt nfin=1 l=20n

* clock gate, ck = clk while enb is low
* enb changes only while clk is low, and rst raises it at once
Nckpe cka  enb  vdd  vdd  pmos_rvt nfin=4 l=20n    ; two in series, as strong as one of 2 fins
Nckpc ck   ckb  cka  vdd  pmos_rvt nfin=4 l=20n
Nckn  ck   ckb  vss  vss  nmos_rvt nfin=2 l=20n    ; drives cell 0's clock gates
Nckne ck   enb  vss  vss  nmos_rvt nfin=1 l=20n

* clock phases of the enable latches, kept off ckb
Ncdp  clkd ckb  vdd  vdd  pmos_rvt nfin=1 l=20n
Ncdn  clkd ckb  vss  vss  nmos_rvt nfin=1 l=20n
Ncbp  clkdb clkd vdd vdd  pmos_rvt nfin=1 l=20n
Ncbn  clkdb clkd vss vss  nmos_rvt nfin=1 l=20n

* enable latch 1, transparent while clk is low, g1 = ~rst
* rst holds each latch's node, so a clock stopped during reset leaves nothing floating
Ng1n  g1   clkdb rstb vss nmos_rvt nfin=1 l=20n
Ng1p  g1   clkd rstb vdd  pmos_rvt nfin=1 l=20n
Ng1r  g1   rsti vss  vss  nmos_rvt nfin=1 l=20n
Nh1pg h1   g1   vdd  vdd  pmos_rvt nfin=1 l=20n
Nh1pr h1   rstb vdd  vdd  pmos_rvt nfin=1 l=20n
Nh1ng h1   g1   h1a  vss  nmos_rvt nfin=1 l=20n
Nh1nr h1a  rstb vss  vss  nmos_rvt nfin=1 l=20n

* enable latch 2, transparent while clk is high, g2 = ~g1
Ng2n  g2   clkd h1   vss  nmos_rvt nfin=1 l=20n
Ng2p  g2   clkdb h1  vdd  pmos_rvt nfin=1 l=20n
Ng2r  g2   rstb vdd  vdd  pmos_rvt nfin=1 l=20n
Nh2pg h2a  g2   vdd  vdd  pmos_rvt nfin=1 l=20n
Nh2pr h2   rsti h2a  vdd  pmos_rvt nfin=1 l=20n
Nh2ng h2   g2   vss  vss  nmos_rvt nfin=1 l=20n
Nh2nr h2   rsti vss  vss  nmos_rvt nfin=1 l=20n

* enable latch 3, transparent while clk is low, enb = ~h2
* The gate thus passes the second rising clk edge after release, whether clk was high or low.
Ng3n  g3   clkdb h2  vss  nmos_rvt nfin=1 l=20n
Ng3p  g3   clkd h2   vdd  pmos_rvt nfin=1 l=20n
Ng3r  g3   rsti vss  vss  nmos_rvt nfin=1 l=20n
Nenpg enb  g3   vdd  vdd  pmos_rvt nfin=1 l=20n
Nenpr enb  rstb vdd  vdd  pmos_rvt nfin=1 l=20n
Nenng enb  g3   ena  vss  nmos_rvt nfin=1 l=20n
Nennr ena  rstb vss  vss  nmos_rvt nfin=1 l=20n

* program register clocks, ld = m2 taken from mb2 so that m2 drives no more gates
* The slaves are also open while rst is high, so the register follows n during reset.
Nldp  ld   mb2  vdd  vdd  pmos_rvt nfin=2 l=20n    ; ld and ldb each gate 8 fins of the register
Nldn  ld   mb2  vss  vss  nmos_rvt nfin=2 l=20n
Nlbp  ldb  ld   vdd  vdd  pmos_rvt nfin=2 l=20n
Nlbn  ldb  ld   vss  vss  nmos_rvt nfin=2 l=20n
Nscpl sca  ld   vdd  vdd  pmos_rvt nfin=2 l=20n    ; sc and scb each gate 8 fins of the register
Nscpr sc   rsti sca  vdd  pmos_rvt nfin=2 l=20n
Nscnl sc   ld   vss  vss  nmos_rvt nfin=1 l=20n
Nscnr sc   rsti vss  vss  nmos_rvt nfin=1 l=20n
Nsbp  scb  sc   vdd  vdd  pmos_rvt nfin=2 l=20n
Nsbn  scb  sc   vss  vss  nmos_rvt nfin=2 l=20n

* program register bit 0, master r0a open while ld is low, slave r0c open while sc is low
Nr0mn r0a  ldb  n0   vss  nmos_rvt nfin=1 l=20n
Nr0mp r0a  ld   n0   vdd  pmos_rvt nfin=1 l=20n
Nr0bp r0b  r0a  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr0bn r0b  r0a  vss  vss  nmos_rvt nfin=1 l=20n
Nr0fp r0d  r0b  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr0fc r0a  ldb  r0d  vdd  pmos_rvt nfin=1 l=20n
Nr0gc r0a  ld   r0e  vss  nmos_rvt nfin=1 l=20n
Nr0gn r0e  r0b  vss  vss  nmos_rvt nfin=1 l=20n
Nr0sn r0c  scb  r0b  vss  nmos_rvt nfin=1 l=20n
Nr0sp r0c  sc   r0b  vdd  pmos_rvt nfin=1 l=20n
Nr0pp p0   r0c  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr0pn p0   r0c  vss  vss  nmos_rvt nfin=1 l=20n
Nr0hp r0f  p0   vdd  vdd  pmos_rvt nfin=1 l=20n
Nr0hc r0c  scb  r0f  vdd  pmos_rvt nfin=1 l=20n
Nr0kc r0c  sc   r0g  vss  nmos_rvt nfin=1 l=20n
Nr0kn r0g  p0   vss  vss  nmos_rvt nfin=1 l=20n
Npbp  pb0  p0   vdd  vdd  pmos_rvt nfin=1 l=20n
Npbn  pb0  p0   vss  vss  nmos_rvt nfin=1 l=20n

* program register bit 1
Nr1mn r1a  ldb  n1   vss  nmos_rvt nfin=1 l=20n
Nr1mp r1a  ld   n1   vdd  pmos_rvt nfin=1 l=20n
Nr1bp r1b  r1a  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr1bn r1b  r1a  vss  vss  nmos_rvt nfin=1 l=20n
Nr1fp r1d  r1b  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr1fc r1a  ldb  r1d  vdd  pmos_rvt nfin=1 l=20n
Nr1gc r1a  ld   r1e  vss  nmos_rvt nfin=1 l=20n
Nr1gn r1e  r1b  vss  vss  nmos_rvt nfin=1 l=20n
Nr1sn r1c  scb  r1b  vss  nmos_rvt nfin=1 l=20n
Nr1sp r1c  sc   r1b  vdd  pmos_rvt nfin=1 l=20n
Nr1pp p1   r1c  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr1pn p1   r1c  vss  vss  nmos_rvt nfin=1 l=20n
Nr1hp r1f  p1   vdd  vdd  pmos_rvt nfin=1 l=20n
Nr1hc r1c  scb  r1f  vdd  pmos_rvt nfin=1 l=20n
Nr1kc r1c  sc   r1g  vss  nmos_rvt nfin=1 l=20n
Nr1kn r1g  p1   vss  vss  nmos_rvt nfin=1 l=20n

* program register bit 2
Nr2mn r2a  ldb  n2   vss  nmos_rvt nfin=1 l=20n
Nr2mp r2a  ld   n2   vdd  pmos_rvt nfin=1 l=20n
Nr2bp r2b  r2a  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr2bn r2b  r2a  vss  vss  nmos_rvt nfin=1 l=20n
Nr2fp r2d  r2b  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr2fc r2a  ldb  r2d  vdd  pmos_rvt nfin=1 l=20n
Nr2gc r2a  ld   r2e  vss  nmos_rvt nfin=1 l=20n
Nr2gn r2e  r2b  vss  vss  nmos_rvt nfin=1 l=20n
Nr2sn r2c  scb  r2b  vss  nmos_rvt nfin=1 l=20n
Nr2sp r2c  sc   r2b  vdd  pmos_rvt nfin=1 l=20n
Nr2pp p2   r2c  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr2pn p2   r2c  vss  vss  nmos_rvt nfin=1 l=20n
Nr2hp r2f  p2   vdd  vdd  pmos_rvt nfin=1 l=20n
Nr2hc r2c  scb  r2f  vdd  pmos_rvt nfin=1 l=20n
Nr2kc r2c  sc   r2g  vss  nmos_rvt nfin=1 l=20n
Nr2kn r2g  p2   vss  vss  nmos_rvt nfin=1 l=20n

* program register bit 3
Nr3mn r3a  ldb  n3   vss  nmos_rvt nfin=1 l=20n
Nr3mp r3a  ld   n3   vdd  pmos_rvt nfin=1 l=20n
Nr3bp r3b  r3a  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr3bn r3b  r3a  vss  vss  nmos_rvt nfin=1 l=20n
Nr3fp r3d  r3b  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr3fc r3a  ldb  r3d  vdd  pmos_rvt nfin=1 l=20n
Nr3gc r3a  ld   r3e  vss  nmos_rvt nfin=1 l=20n
Nr3gn r3e  r3b  vss  vss  nmos_rvt nfin=1 l=20n
Nr3sn r3c  scb  r3b  vss  nmos_rvt nfin=1 l=20n
Nr3sp r3c  sc   r3b  vdd  pmos_rvt nfin=1 l=20n
Nr3pp p3   r3c  vdd  vdd  pmos_rvt nfin=1 l=20n
Nr3pn p3   r3c  vss  vss  nmos_rvt nfin=1 l=20n
Nr3hp r3f  p3   vdd  vdd  pmos_rvt nfin=1 l=20n
Nr3hc r3c  scb  r3f  vdd  pmos_rvt nfin=1 l=20n
Nr3kc r3c  sc   r3g  vss  nmos_rvt nfin=1 l=20n
Nr3kn r3g  p3   vss  vss  nmos_rvt nfin=1 l=20n

* cell 0, state o0 = ~(o0 | m0 p0)
* p0 sits next to x and m0 next to vss: the other order leaves a charged
* node that m0 dumps onto x while ck is high, and the flop then loses its 0
No0pa o0a  o0   vdd  vdd  pmos_rvt nfin=1 l=20n
No0pm o0b  m0   o0a  vdd  pmos_rvt nfin=1 l=20n
No0pn o0b  p0   o0a  vdd  pmos_rvt nfin=1 l=20n
No0pc o0x  ck   o0b  vdd  pmos_rvt nfin=1 l=20n
No0no o0x  o0   vss  vss  nmos_rvt nfin=1 l=20n
No0nn o0x  p0   o0c  vss  nmos_rvt nfin=1 l=20n
No0nm o0c  m0   vss  vss  nmos_rvt nfin=1 l=20n
No0yp o0y  ck   vdd  vdd  pmos_rvt nfin=1 l=20n
No0yx o0y  o0x  o0d  vss  nmos_rvt nfin=1 l=20n
No0yc o0d  ck   vss  vss  nmos_rvt nfin=1 l=20n
No0qp o0   o0y  vdd  vdd  pmos_rvt nfin=2 l=20n    ; o0 drives ob0 and its own first stage
No0qc o0   ck   o0e  vss  nmos_rvt nfin=1 l=20n
No0qy o0e  o0y  vss  vss  nmos_rvt nfin=1 l=20n
Nob0p ob0  o0   vdd  vdd  pmos_rvt nfin=2 l=20n    ; ob0 drives the clock of cell 1
Nob0n ob0  o0   vss  vss  nmos_rvt nfin=2 l=20n

* cell 0 preset: ck is low during rst, so o0 is driven to p0 here
No0sr o0   rstb o0s  vdd  pmos_rvt nfin=1 l=20n
No0sp o0s  pb0  vdd  vdd  pmos_rvt nfin=1 l=20n
No0rq o0   rsti o0r  vss  nmos_rvt nfin=1 l=20n
No0rn o0r  pb0  vss  vss  nmos_rvt nfin=1 l=20n

* cell 0, end of cycle m0 = o0 m1, which is also the divided clock
Nm0pa m0a  ob0  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm0pb m0b  mb1  m0a  vdd  pmos_rvt nfin=1 l=20n
Nm0pc m0x  ck   m0b  vdd  pmos_rvt nfin=1 l=20n
Nm0na m0x  ob0  vss  vss  nmos_rvt nfin=1 l=20n
Nm0nb m0x  mb1  vss  vss  nmos_rvt nfin=1 l=20n
Nm0yp m0y  ck   vdd  vdd  pmos_rvt nfin=1 l=20n
Nm0yx m0y  m0x  m0d  vss  nmos_rvt nfin=1 l=20n
Nm0yc m0d  ck   vss  vss  nmos_rvt nfin=1 l=20n
Nm0qp m0   m0y  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm0qc m0   ck   m0e  vss  nmos_rvt nfin=1 l=20n
Nm0qy m0e  m0y  vss  vss  nmos_rvt nfin=1 l=20n
Nm0r  m0   rsti vss  vss  nmos_rvt nfin=1 l=20n

* output buffer
Nfap  fbn  m0   vdd  vdd  pmos_rvt nfin=1 l=20n
Nfan  fbn  m0   vss  vss  nmos_rvt nfin=1 l=20n
Nfbp  fb   fbn  vdd  vdd  pmos_rvt nfin=2 l=20n    ; drives the TDC input
Nfbn  fb   fbn  vss  vss  nmos_rvt nfin=2 l=20n

* clocks of cells 1 to 3, ck1 = o0 | rst and so on
* They stay high through rst, so the presets below set the cells' y nodes and need no
* clock of their own, and a release makes no rising edge.
Nk1po ck1  ob0  vdd  vdd  pmos_rvt nfin=2 l=20n    ; ck1 and ck2 each drive a cell's eight clock gates
Nk1pr ck1  rstb vdd  vdd  pmos_rvt nfin=1 l=20n
Nk1no ck1  ob0  k1a  vss  nmos_rvt nfin=2 l=20n
Nk1nr k1a  rstb vss  vss  nmos_rvt nfin=2 l=20n
Nk2po ck2  ob1  vdd  vdd  pmos_rvt nfin=2 l=20n
Nk2pr ck2  rstb vdd  vdd  pmos_rvt nfin=1 l=20n
Nk2no ck2  ob1  k2a  vss  nmos_rvt nfin=2 l=20n
Nk2nr k2a  rstb vss  vss  nmos_rvt nfin=2 l=20n
Nk3po ck3  ob2  vdd  vdd  pmos_rvt nfin=1 l=20n
Nk3pr ck3  rstb vdd  vdd  pmos_rvt nfin=1 l=20n
Nk3no ck3  ob2  k3a  vss  nmos_rvt nfin=1 l=20n
Nk3nr k3a  rstb vss  vss  nmos_rvt nfin=1 l=20n

* cell 1, state o1 = ~(o1 | m1 p1), clocked by ck1
No1pa o1a  o1   vdd  vdd  pmos_rvt nfin=1 l=20n
No1pm o1b  m1   o1a  vdd  pmos_rvt nfin=1 l=20n
No1pn o1b  p1   o1a  vdd  pmos_rvt nfin=1 l=20n
No1pc o1x  ck1  o1b  vdd  pmos_rvt nfin=1 l=20n
No1no o1x  o1   vss  vss  nmos_rvt nfin=1 l=20n
No1nn o1x  p1   o1c  vss  nmos_rvt nfin=1 l=20n
No1nm o1c  m1   vss  vss  nmos_rvt nfin=1 l=20n
No1yp o1y  ck1  vdd  vdd  pmos_rvt nfin=1 l=20n
No1yx o1y  o1x  o1d  vss  nmos_rvt nfin=1 l=20n
No1yc o1d  ck1  vss  vss  nmos_rvt nfin=1 l=20n
No1qp o1   o1y  vdd  vdd  pmos_rvt nfin=1 l=20n
No1qc o1   ck1  o1e  vss  nmos_rvt nfin=1 l=20n
No1qy o1e  o1y  vss  vss  nmos_rvt nfin=1 l=20n
Nob1p ob1  o1   vdd  vdd  pmos_rvt nfin=2 l=20n    ; ob1 drives the clock of cell 2
Nob1n ob1  o1   vss  vss  nmos_rvt nfin=2 l=20n

* cell 1 preset: x low, y = ~p1, so o1 = p1
No1rx o1x  rsti vss  vss  nmos_rvt nfin=1 l=20n
No1rn o1y  rsti o1r  vss  nmos_rvt nfin=1 l=20n
No1rp o1r  p1   vss  vss  nmos_rvt nfin=1 l=20n
No1sr o1y  rstb o1s  vdd  pmos_rvt nfin=1 l=20n
No1sp o1s  p1   vdd  vdd  pmos_rvt nfin=1 l=20n

* cell 1, end of cycle m1 = o1 m2
Nm1pa m1a  ob1  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm1pb m1b  mb2  m1a  vdd  pmos_rvt nfin=1 l=20n
Nm1pc m1x  ck1  m1b  vdd  pmos_rvt nfin=1 l=20n
Nm1na m1x  ob1  vss  vss  nmos_rvt nfin=1 l=20n
Nm1nb m1x  mb2  vss  vss  nmos_rvt nfin=1 l=20n
Nm1yp m1y  ck1  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm1yx m1y  m1x  m1d  vss  nmos_rvt nfin=1 l=20n
Nm1yc m1d  ck1  vss  vss  nmos_rvt nfin=1 l=20n
Nm1qp m1   m1y  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm1qc m1   ck1  m1e  vss  nmos_rvt nfin=1 l=20n
Nm1qy m1e  m1y  vss  vss  nmos_rvt nfin=1 l=20n
Nmb1p mb1  m1   vdd  vdd  pmos_rvt nfin=1 l=20n
Nmb1n mb1  m1   vss  vss  nmos_rvt nfin=1 l=20n

* cell 1 preset: x low, y high, so m1 = 0
Nm1rx m1x  rsti vss  vss  nmos_rvt nfin=1 l=20n
Nm1ry m1y  rstb vdd  vdd  pmos_rvt nfin=1 l=20n

* cell 2, state o2 = ~(o2 | m2 p2), clocked by ck2
No2pa o2a  o2   vdd  vdd  pmos_rvt nfin=1 l=20n
No2pm o2b  m2   o2a  vdd  pmos_rvt nfin=1 l=20n
No2pn o2b  p2   o2a  vdd  pmos_rvt nfin=1 l=20n
No2pc o2x  ck2  o2b  vdd  pmos_rvt nfin=1 l=20n
No2no o2x  o2   vss  vss  nmos_rvt nfin=1 l=20n
No2nn o2x  p2   o2c  vss  nmos_rvt nfin=1 l=20n
No2nm o2c  m2   vss  vss  nmos_rvt nfin=1 l=20n
No2yp o2y  ck2  vdd  vdd  pmos_rvt nfin=1 l=20n
No2yx o2y  o2x  o2d  vss  nmos_rvt nfin=1 l=20n
No2yc o2d  ck2  vss  vss  nmos_rvt nfin=1 l=20n
No2qp o2   o2y  vdd  vdd  pmos_rvt nfin=1 l=20n
No2qc o2   ck2  o2e  vss  nmos_rvt nfin=1 l=20n
No2qy o2e  o2y  vss  vss  nmos_rvt nfin=1 l=20n
Nob2p ob2  o2   vdd  vdd  pmos_rvt nfin=1 l=20n
Nob2n ob2  o2   vss  vss  nmos_rvt nfin=1 l=20n

* cell 2 preset: x low, y = ~p2, so o2 = p2
No2rx o2x  rsti vss  vss  nmos_rvt nfin=1 l=20n
No2rn o2y  rsti o2r  vss  nmos_rvt nfin=1 l=20n
No2rp o2r  p2   vss  vss  nmos_rvt nfin=1 l=20n
No2sr o2y  rstb o2s  vdd  pmos_rvt nfin=1 l=20n
No2sp o2s  p2   vdd  vdd  pmos_rvt nfin=1 l=20n

* cell 2, end of cycle m2 = o2 ~q3
Nm2pa m2a  ob2  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm2pb m2b  q3   m2a  vdd  pmos_rvt nfin=1 l=20n
Nm2pc m2x  ck2  m2b  vdd  pmos_rvt nfin=1 l=20n
Nm2na m2x  ob2  vss  vss  nmos_rvt nfin=1 l=20n
Nm2nb m2x  q3   vss  vss  nmos_rvt nfin=1 l=20n
Nm2yp m2y  ck2  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm2yx m2y  m2x  m2d  vss  nmos_rvt nfin=1 l=20n
Nm2yc m2d  ck2  vss  vss  nmos_rvt nfin=1 l=20n
Nm2qp m2   m2y  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm2qc m2   ck2  m2e  vss  nmos_rvt nfin=1 l=20n
Nm2qy m2e  m2y  vss  vss  nmos_rvt nfin=1 l=20n
Nmb2p mb2  m2   vdd  vdd  pmos_rvt nfin=1 l=20n
Nmb2n mb2  m2   vss  vss  nmos_rvt nfin=1 l=20n

* cell 2 preset: x low, y high, so m2 = 0
Nm2rx m2x  rsti vss  vss  nmos_rvt nfin=1 l=20n
Nm2ry m2y  rstb vdd  vdd  pmos_rvt nfin=1 l=20n

* cell 3, q3 = ~(q3 | p3), clocked by ck3
Nq3pa q3a  q3   vdd  vdd  pmos_rvt nfin=1 l=20n
Nq3pb q3b  p3   q3a  vdd  pmos_rvt nfin=1 l=20n
Nq3pc q3x  ck3  q3b  vdd  pmos_rvt nfin=1 l=20n
Nq3na q3x  q3   vss  vss  nmos_rvt nfin=1 l=20n
Nq3nb q3x  p3   vss  vss  nmos_rvt nfin=1 l=20n
Nq3yp q3y  ck3  vdd  vdd  pmos_rvt nfin=1 l=20n
Nq3yx q3y  q3x  q3d  vss  nmos_rvt nfin=1 l=20n
Nq3yc q3d  ck3  vss  vss  nmos_rvt nfin=1 l=20n
Nq3qp q3   q3y  vdd  vdd  pmos_rvt nfin=1 l=20n
Nq3qc q3   ck3  q3e  vss  nmos_rvt nfin=1 l=20n
Nq3qy q3e  q3y  vss  vss  nmos_rvt nfin=1 l=20n

* cell 3 preset: x low, y = ~p3, so q3 = p3
Nq3rx q3x  rsti vss  vss  nmos_rvt nfin=1 l=20n
Nq3rn q3y  rsti q3r  vss  nmos_rvt nfin=1 l=20n
Nq3rp q3r  p3   vss  vss  nmos_rvt nfin=1 l=20n
Nq3sr q3y  rstb q3s  vdd  pmos_rvt nfin=1 l=20n
Nq3sp q3s  p3   vdd  vdd  pmos_rvt nfin=1 l=20n

* wire load
Cwrstb rstb vss {cwire}
Cwrsti rsti vss {cwire}
Cwckb  ckb  vss {cwire}
Cwcka  cka  vss {cwire}
Cwck   ck   vss {cwire}
Cwclkd clkd vss {cwire}
Cwclkdb clkdb vss {cwire}
Cwg1   g1   vss {cwire}
Cwh1   h1   vss {cwire}
Cwh1a  h1a  vss {cwire}
Cwg2   g2   vss {cwire}
Cwh2   h2   vss {cwire}
Cwh2a  h2a  vss {cwire}
Cwg3   g3   vss {cwire}
Cwenb  enb  vss {cwire}
Cwena  ena  vss {cwire}
Cwld   ld   vss {cwire}
Cwldb  ldb  vss {cwire}
Cwsc   sc   vss {cwire}
Cwsca  sca  vss {cwire}
Cwscb  scb  vss {cwire}
Cwr0a  r0a  vss {cwire}
Cwr0b  r0b  vss {cwire}
Cwr0c  r0c  vss {cwire}
Cwr0d  r0d  vss {cwire}
Cwr0e  r0e  vss {cwire}
Cwr0f  r0f  vss {cwire}
Cwr0g  r0g  vss {cwire}
Cwp0   p0   vss {cwire}
Cwpb0  pb0  vss {cwire}
Cwr1a  r1a  vss {cwire}
Cwr1b  r1b  vss {cwire}
Cwr1c  r1c  vss {cwire}
Cwr1d  r1d  vss {cwire}
Cwr1e  r1e  vss {cwire}
Cwr1f  r1f  vss {cwire}
Cwr1g  r1g  vss {cwire}
Cwp1   p1   vss {cwire}
Cwr2a  r2a  vss {cwire}
Cwr2b  r2b  vss {cwire}
Cwr2c  r2c  vss {cwire}
Cwr2d  r2d  vss {cwire}
Cwr2e  r2e  vss {cwire}
Cwr2f  r2f  vss {cwire}
Cwr2g  r2g  vss {cwire}
Cwp2   p2   vss {cwire}
Cwr3a  r3a  vss {cwire}
Cwr3b  r3b  vss {cwire}
Cwr3c  r3c  vss {cwire}
Cwr3d  r3d  vss {cwire}
Cwr3e  r3e  vss {cwire}
Cwr3f  r3f  vss {cwire}
Cwr3g  r3g  vss {cwire}
Cwp3   p3   vss {cwire}
Cwfbn  fbn  vss {cwire}
Cwo0a  o0a  vss {cwire}
Cwo0b  o0b  vss {cwire}
Cwo0c  o0c  vss {cwire}
Cwo0d  o0d  vss {cwire}
Cwo0e  o0e  vss {cwire}
Cwo0x  o0x  vss {cwire}
Cwo0y  o0y  vss {cwire}
Cwo0   o0   vss {cwire}
Cwo0r  o0r  vss {cwire}
Cwo0s  o0s  vss {cwire}
Cwob0  ob0  vss {cwire}
Cwm0a  m0a  vss {cwire}
Cwm0b  m0b  vss {cwire}
Cwm0d  m0d  vss {cwire}
Cwm0e  m0e  vss {cwire}
Cwm0x  m0x  vss {cwire}
Cwm0y  m0y  vss {cwire}
Cwm0   m0   vss {cwire}
Cwck1  ck1  vss {cwire}
Cwk1a  k1a  vss {cwire}
Cwck2  ck2  vss {cwire}
Cwk2a  k2a  vss {cwire}
Cwck3  ck3  vss {cwire}
Cwk3a  k3a  vss {cwire}
Cwo1a  o1a  vss {cwire}
Cwo1b  o1b  vss {cwire}
Cwo1c  o1c  vss {cwire}
Cwo1d  o1d  vss {cwire}
Cwo1e  o1e  vss {cwire}
Cwo1x  o1x  vss {cwire}
Cwo1y  o1y  vss {cwire}
Cwo1   o1   vss {cwire}
Cwo1r  o1r  vss {cwire}
Cwo1s  o1s  vss {cwire}
Cwob1  ob1  vss {cwire}
Cwm1a  m1a  vss {cwire}
Cwm1b  m1b  vss {cwire}
Cwm1d  m1d  vss {cwire}
Cwm1e  m1e  vss {cwire}
Cwm1x  m1x  vss {cwire}
Cwm1y  m1y  vss {cwire}
Cwm1   m1   vss {cwire}
Cwmb1  mb1  vss {cwire}
Cwo2a  o2a  vss {cwire}
Cwo2b  o2b  vss {cwire}
Cwo2c  o2c  vss {cwire}
Cwo2d  o2d  vss {cwire}
Cwo2e  o2e  vss {cwire}
Cwo2x  o2x  vss {cwire}
Cwo2y  o2y  vss {cwire}
Cwo2   o2   vss {cwire}
Cwo2r  o2r  vss {cwire}
Cwo2s  o2s  vss {cwire}
Cwob2  ob2  vss {cwire}
Cwm2a  m2a  vss {cwire}
Cwm2b  m2b  vss {cwire}
Cwm2d  m2d  vss {cwire}
Cwm2e  m2e  vss {cwire}
Cwm2x  m2x  vss {cwire}
Cwm2y  m2y  vss {cwire}
Cwm2   m2   vss {cwire}
Cwmb2  mb2  vss {cwire}
Cwq3a  q3a  vss {cwire}
Cwq3b  q3b  vss {cwire}
Cwq3d  q3d  vss {cwire}
Cwq3e  q3e  vss {cwire}
Cwq3x  q3x  vss {cwire}
Cwq3y  q3y  vss {cwire}
Cwq3   q3   vss {cwire}
Cwq3r  q3r  vss {cwire}
Cwq3s  q3s  vss {cwire}
.ends divider
