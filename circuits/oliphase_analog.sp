* oliphase analog top: bias, DAC, ring with banks and buffers, divider and TDC
.subckt oliphase_analog vdd vss ref settle ring_rst div_rst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 b0 b1 b2 b3 n0 n1 n2 n3 n4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 lead sat fb

* current-starved ring
Xbias vdd vss settle vbp bias
Xdac vdd vss vbp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 iring dac
Xring vdd vss iring ring_rst r0 r1 r2 r3 r4 r5 r6 r7 ring

* band bank on every node
Xbank0 r0 vss b0 b1 b2 b3 bank
Xbank1 r1 vss b0 b1 b2 b3 bank
Xbank2 r2 vss b0 b1 b2 b3 bank
Xbank3 r3 vss b0 b1 b2 b3 bank
Xbank4 r4 vss b0 b1 b2 b3 bank
Xbank5 r5 vss b0 b1 b2 b3 bank
Xbank6 r6 vss b0 b1 b2 b3 bank
Xbank7 r7 vss b0 b1 b2 b3 bank

* phase outputs to the lanes
Xphase0 vdd vss r0 ph0 phase_buffer
Xphase1 vdd vss r1 ph1 phase_buffer
Xphase2 vdd vss r2 ph2 phase_buffer
Xphase3 vdd vss r3 ph3 phase_buffer
Xphase4 vdd vss r4 ph4 phase_buffer
Xphase5 vdd vss r5 ph5 phase_buffer
Xphase6 vdd vss r6 ph6 phase_buffer
Xphase7 vdd vss r7 ph7 phase_buffer

* taps: tap 0 clocks the divider, the other seven drive a copy of its clock input
Xtap0 vdd vss r0 tap0 tap_buffer
Xtap1 vdd vss r1 tap1 tap_buffer
Xtap2 vdd vss r2 tap2 tap_buffer
Xtap3 vdd vss r3 tap3 tap_buffer
Xtap4 vdd vss r4 tap4 tap_buffer
Xtap5 vdd vss r5 tap5 tap_buffer
Xtap6 vdd vss r6 tap6 tap_buffer
Xtap7 vdd vss r7 tap7 tap_buffer
Ndummy1p dummy1 tap1 vdd vdd pmos_rvt nfin=2 l=20n    ; the divider clock input as an inverter of its fins, output unloaded
Ndummy1n dummy1 tap1 vss vss nmos_rvt nfin=1 l=20n
Cwdummy1 dummy1 vss {cwire}
Ndummy2p dummy2 tap2 vdd vdd pmos_rvt nfin=2 l=20n
Ndummy2n dummy2 tap2 vss vss nmos_rvt nfin=1 l=20n
Cwdummy2 dummy2 vss {cwire}
Ndummy3p dummy3 tap3 vdd vdd pmos_rvt nfin=2 l=20n
Ndummy3n dummy3 tap3 vss vss nmos_rvt nfin=1 l=20n
Cwdummy3 dummy3 vss {cwire}
Ndummy4p dummy4 tap4 vdd vdd pmos_rvt nfin=2 l=20n
Ndummy4n dummy4 tap4 vss vss nmos_rvt nfin=1 l=20n
Cwdummy4 dummy4 vss {cwire}
Ndummy5p dummy5 tap5 vdd vdd pmos_rvt nfin=2 l=20n
Ndummy5n dummy5 tap5 vss vss nmos_rvt nfin=1 l=20n
Cwdummy5 dummy5 vss {cwire}
Ndummy6p dummy6 tap6 vdd vdd pmos_rvt nfin=2 l=20n
Ndummy6n dummy6 tap6 vss vss nmos_rvt nfin=1 l=20n
Cwdummy6 dummy6 vss {cwire}
Ndummy7p dummy7 tap7 vdd vdd pmos_rvt nfin=2 l=20n
Ndummy7n dummy7 tap7 vss vss nmos_rvt nfin=1 l=20n
Cwdummy7 dummy7 vss {cwire}

* feedback and phase detection
Xdiv vdd vss tap0 n0 n1 n2 n3 n4 div_rst fb divider
Xtdc vdd vss ref fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 lead sat tdc

* wire load of the nets between blocks
Cwvbp vbp vss {cwire}
Cwiring iring vss {cwire}
Cwr0 r0 vss {cwire}
Cwr1 r1 vss {cwire}
Cwr2 r2 vss {cwire}
Cwr3 r3 vss {cwire}
Cwr4 r4 vss {cwire}
Cwr5 r5 vss {cwire}
Cwr6 r6 vss {cwire}
Cwr7 r7 vss {cwire}
Cwtap0 tap0 vss {cwire}
Cwtap1 tap1 vss {cwire}
Cwtap2 tap2 vss {cwire}
Cwtap3 tap3 vss {cwire}
Cwtap4 tap4 vss {cwire}
Cwtap5 tap5 vss {cwire}
Cwtap6 tap6 vss {cwire}
Cwtap7 tap7 vss {cwire}
Cwph0 ph0 vss {cwire}
Cwph1 ph1 vss {cwire}
Cwph2 ph2 vss {cwire}
Cwph3 ph3 vss {cwire}
Cwph4 ph4 vss {cwire}
Cwph5 ph5 vss {cwire}
Cwph6 ph6 vss {cwire}
Cwph7 ph7 vss {cwire}
Cwfb fb vss {cwire}
Cwref ref vss {cwire}
.ends oliphase_analog
