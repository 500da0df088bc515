* feedback divider: chain of TSPC divide-by-2/3 cells counting N = 8 to 16 clk cycles
.subckt divider vdd vss clk n0 n1 n2 n3 n4 rst fb
* Cells 0 to 2 divide by 2, or by 3 once per output period when their n bit is set.
* Cell 3 is a plain divide-by-2 that n3 = 1 holds off, so N = 8 + 4 n2 + 2 n1 + n0
* for n3 = 1 and 16 + 4 n2 + 2 n1 + n0 for n3 = 0. n4 is not needed because n3 is
* its complement over N = 8 to 16.
* Node names: x and y are the first and second TSPC stages, a to e sit inside stacks.
* Every transistor is at its minimum unless its comment says otherwise.

* clock gate
* en follows ~rst only while clk is low, so releasing rst never makes a clock edge of its own
Nenp  ena  rst  vdd  vdd  pmos_rvt nfin=1 l=20n
Nenc  en   clk  ena  vdd  pmos_rvt nfin=1 l=20n
Nenn  en   rst  vss  vss  nmos_rvt nfin=1 l=20n
Ngpc  ckb  clk  vdd  vdd  pmos_rvt nfin=1 l=20n
Ngpe  ckb  en   vdd  vdd  pmos_rvt nfin=1 l=20n
Ngnc  ckb  clk  gna  vss  nmos_rvt nfin=1 l=20n
Ngne  gna  en   vss  vss  nmos_rvt nfin=1 l=20n
Nckp  ck   ckb  vdd  vdd  pmos_rvt nfin=2 l=20n    ; drives the eight clock gates of cell 0
Nckn  ck   ckb  vss  vss  nmos_rvt nfin=2 l=20n

* cell 0, state o0 = ~(o0 | m0 n0)
* n0 sits next to x and m0 next to vss: the other order leaves a charged
* node that m0 dumps onto x while ck is high, and the flop then loses its 0
No0pa o0a  o0   vdd  vdd  pmos_rvt nfin=1 l=20n
No0pm o0b  m0   o0a  vdd  pmos_rvt nfin=1 l=20n
No0pn o0b  n0   o0a  vdd  pmos_rvt nfin=1 l=20n
No0pc o0x  ck   o0b  vdd  pmos_rvt nfin=1 l=20n
No0no o0x  o0   vss  vss  nmos_rvt nfin=1 l=20n
No0nn o0x  n0   o0c  vss  nmos_rvt nfin=1 l=20n
No0nm o0c  m0   vss  vss  nmos_rvt nfin=1 l=20n
No0yp o0y  ck   vdd  vdd  pmos_rvt nfin=1 l=20n
No0yx o0y  o0x  o0d  vss  nmos_rvt nfin=1 l=20n
No0yc o0d  ck   vss  vss  nmos_rvt nfin=1 l=20n
No0qp o0   o0y  vdd  vdd  pmos_rvt nfin=2 l=20n    ; o0 clocks cell 1
No0qc o0   ck   o0e  vss  nmos_rvt nfin=1 l=20n
No0qy o0e  o0y  vss  vss  nmos_rvt nfin=1 l=20n
No0r  o0   rst  vss  vss  nmos_rvt nfin=1 l=20n
Nob0p ob0  o0   vdd  vdd  pmos_rvt nfin=1 l=20n
Nob0n ob0  o0   vss  vss  nmos_rvt nfin=1 l=20n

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
Nm0r  m0   rst  vss  vss  nmos_rvt nfin=1 l=20n

* output buffer
Nfap  fbn  m0   vdd  vdd  pmos_rvt nfin=1 l=20n
Nfan  fbn  m0   vss  vss  nmos_rvt nfin=1 l=20n
Nfbp  fb   fbn  vdd  vdd  pmos_rvt nfin=2 l=20n    ; drives the TDC input
Nfbn  fb   fbn  vss  vss  nmos_rvt nfin=2 l=20n

* cell 1, state o1 = ~(o1 | m1 n1), clocked by o0
No1pa o1a  o1   vdd  vdd  pmos_rvt nfin=1 l=20n
No1pm o1b  m1   o1a  vdd  pmos_rvt nfin=1 l=20n
No1pn o1b  n1   o1a  vdd  pmos_rvt nfin=1 l=20n
No1pc o1x  o0   o1b  vdd  pmos_rvt nfin=1 l=20n
No1no o1x  o1   vss  vss  nmos_rvt nfin=1 l=20n
No1nn o1x  n1   o1c  vss  nmos_rvt nfin=1 l=20n
No1nm o1c  m1   vss  vss  nmos_rvt nfin=1 l=20n
No1yp o1y  o0   vdd  vdd  pmos_rvt nfin=1 l=20n
No1yx o1y  o1x  o1d  vss  nmos_rvt nfin=1 l=20n
No1yc o1d  o0   vss  vss  nmos_rvt nfin=1 l=20n
No1qp o1   o1y  vdd  vdd  pmos_rvt nfin=1 l=20n
No1qc o1   o0   o1e  vss  nmos_rvt nfin=1 l=20n
No1qy o1e  o1y  vss  vss  nmos_rvt nfin=1 l=20n
No1r  o1   rst  vss  vss  nmos_rvt nfin=1 l=20n
Nob1p ob1  o1   vdd  vdd  pmos_rvt nfin=1 l=20n
Nob1n ob1  o1   vss  vss  nmos_rvt nfin=1 l=20n

* cell 1, end of cycle m1 = o1 m2
Nm1pa m1a  ob1  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm1pb m1b  mb2  m1a  vdd  pmos_rvt nfin=1 l=20n
Nm1pc m1x  o0   m1b  vdd  pmos_rvt nfin=1 l=20n
Nm1na m1x  ob1  vss  vss  nmos_rvt nfin=1 l=20n
Nm1nb m1x  mb2  vss  vss  nmos_rvt nfin=1 l=20n
Nm1yp m1y  o0   vdd  vdd  pmos_rvt nfin=1 l=20n
Nm1yx m1y  m1x  m1d  vss  nmos_rvt nfin=1 l=20n
Nm1yc m1d  o0   vss  vss  nmos_rvt nfin=1 l=20n
Nm1qp m1   m1y  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm1qc m1   o0   m1e  vss  nmos_rvt nfin=1 l=20n
Nm1qy m1e  m1y  vss  vss  nmos_rvt nfin=1 l=20n
Nm1r  m1   rst  vss  vss  nmos_rvt nfin=1 l=20n
Nmb1p mb1  m1   vdd  vdd  pmos_rvt nfin=1 l=20n
Nmb1n mb1  m1   vss  vss  nmos_rvt nfin=1 l=20n

* cell 2, state o2 = ~(o2 | m2 n2), clocked by o1
No2pa o2a  o2   vdd  vdd  pmos_rvt nfin=1 l=20n
No2pm o2b  m2   o2a  vdd  pmos_rvt nfin=1 l=20n
No2pn o2b  n2   o2a  vdd  pmos_rvt nfin=1 l=20n
No2pc o2x  o1   o2b  vdd  pmos_rvt nfin=1 l=20n
No2no o2x  o2   vss  vss  nmos_rvt nfin=1 l=20n
No2nn o2x  n2   o2c  vss  nmos_rvt nfin=1 l=20n
No2nm o2c  m2   vss  vss  nmos_rvt nfin=1 l=20n
No2yp o2y  o1   vdd  vdd  pmos_rvt nfin=1 l=20n
No2yx o2y  o2x  o2d  vss  nmos_rvt nfin=1 l=20n
No2yc o2d  o1   vss  vss  nmos_rvt nfin=1 l=20n
No2qp o2   o2y  vdd  vdd  pmos_rvt nfin=1 l=20n
No2qc o2   o1   o2e  vss  nmos_rvt nfin=1 l=20n
No2qy o2e  o2y  vss  vss  nmos_rvt nfin=1 l=20n
No2r  o2   rst  vss  vss  nmos_rvt nfin=1 l=20n
Nob2p ob2  o2   vdd  vdd  pmos_rvt nfin=1 l=20n
Nob2n ob2  o2   vss  vss  nmos_rvt nfin=1 l=20n

* cell 2, end of cycle m2 = o2 ~q3
Nm2pa m2a  ob2  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm2pb m2b  q3   m2a  vdd  pmos_rvt nfin=1 l=20n
Nm2pc m2x  o1   m2b  vdd  pmos_rvt nfin=1 l=20n
Nm2na m2x  ob2  vss  vss  nmos_rvt nfin=1 l=20n
Nm2nb m2x  q3   vss  vss  nmos_rvt nfin=1 l=20n
Nm2yp m2y  o1   vdd  vdd  pmos_rvt nfin=1 l=20n
Nm2yx m2y  m2x  m2d  vss  nmos_rvt nfin=1 l=20n
Nm2yc m2d  o1   vss  vss  nmos_rvt nfin=1 l=20n
Nm2qp m2   m2y  vdd  vdd  pmos_rvt nfin=1 l=20n
Nm2qc m2   o1   m2e  vss  nmos_rvt nfin=1 l=20n
Nm2qy m2e  m2y  vss  vss  nmos_rvt nfin=1 l=20n
Nm2r  m2   rst  vss  vss  nmos_rvt nfin=1 l=20n
Nmb2p mb2  m2   vdd  vdd  pmos_rvt nfin=1 l=20n
Nmb2n mb2  m2   vss  vss  nmos_rvt nfin=1 l=20n

* cell 3, q3 = ~(q3 | n3), clocked by o2
* Reset sets q3, so the first divided edge comes eight clk cycles after release for every N
Nq3pa q3a  q3   vdd  vdd  pmos_rvt nfin=1 l=20n
Nq3pb q3b  n3   q3a  vdd  pmos_rvt nfin=1 l=20n
Nq3pc q3x  o2   q3b  vdd  pmos_rvt nfin=1 l=20n
Nq3na q3x  q3   vss  vss  nmos_rvt nfin=1 l=20n
Nq3nb q3x  n3   vss  vss  nmos_rvt nfin=1 l=20n
Nq3yp q3y  o2   vdd  vdd  pmos_rvt nfin=1 l=20n
Nq3yx q3y  q3x  q3d  vss  nmos_rvt nfin=1 l=20n
Nq3yc q3d  o2   vss  vss  nmos_rvt nfin=1 l=20n
Nq3qp q3   q3y  vdd  vdd  pmos_rvt nfin=1 l=20n
Nq3qc q3   o2   q3e  vss  nmos_rvt nfin=1 l=20n
Nq3qy q3e  q3y  vss  vss  nmos_rvt nfin=1 l=20n
Nq3r  q3   en   vdd  vdd  pmos_rvt nfin=1 l=20n

* wire load
Cwena ena vss {cwire}
Cwen  en  vss {cwire}
Cwckb ckb vss {cwire}
Cwgna gna vss {cwire}
Cwck  ck  vss {cwire}
Cwfbn fbn vss {cwire}
Cwo0a o0a vss {cwire}
Cwo0b o0b vss {cwire}
Cwo0c o0c vss {cwire}
Cwo0d o0d vss {cwire}
Cwo0e o0e vss {cwire}
Cwo0x o0x vss {cwire}
Cwo0y o0y vss {cwire}
Cwo0  o0  vss {cwire}
Cwob0 ob0 vss {cwire}
Cwm0a m0a vss {cwire}
Cwm0b m0b vss {cwire}
Cwm0d m0d vss {cwire}
Cwm0e m0e vss {cwire}
Cwm0x m0x vss {cwire}
Cwm0y m0y vss {cwire}
Cwm0  m0  vss {cwire}
Cwo1a o1a vss {cwire}
Cwo1b o1b vss {cwire}
Cwo1c o1c vss {cwire}
Cwo1d o1d vss {cwire}
Cwo1e o1e vss {cwire}
Cwo1x o1x vss {cwire}
Cwo1y o1y vss {cwire}
Cwo1  o1  vss {cwire}
Cwob1 ob1 vss {cwire}
Cwm1a m1a vss {cwire}
Cwm1b m1b vss {cwire}
Cwm1d m1d vss {cwire}
Cwm1e m1e vss {cwire}
Cwm1x m1x vss {cwire}
Cwm1y m1y vss {cwire}
Cwm1  m1  vss {cwire}
Cwmb1 mb1 vss {cwire}
Cwo2a o2a vss {cwire}
Cwo2b o2b vss {cwire}
Cwo2c o2c vss {cwire}
Cwo2d o2d vss {cwire}
Cwo2e o2e vss {cwire}
Cwo2x o2x vss {cwire}
Cwo2y o2y vss {cwire}
Cwo2  o2  vss {cwire}
Cwob2 ob2 vss {cwire}
Cwm2a m2a vss {cwire}
Cwm2b m2b vss {cwire}
Cwm2d m2d vss {cwire}
Cwm2e m2e vss {cwire}
Cwm2x m2x vss {cwire}
Cwm2y m2y vss {cwire}
Cwm2  m2  vss {cwire}
Cwmb2 mb2 vss {cwire}
Cwq3a q3a vss {cwire}
Cwq3b q3b vss {cwire}
Cwq3d q3d vss {cwire}
Cwq3e q3e vss {cwire}
Cwq3x q3x vss {cwire}
Cwq3y q3y vss {cwire}
Cwq3  q3  vss {cwire}
.ends divider
