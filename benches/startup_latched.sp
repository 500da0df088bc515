* oliphase ring start-up: release from the latched state

* bias, DAC and ring with their product loads
.subckt oscillator vdd vss rst_in settle_in o0 o1 o2 o3 o4 o5 o6 o7
Xbias vdd vss settle vbp bias
Xdac vdd vss vbp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 iring dac
Xring vdd vss iring rst p0 p1 p2 p3 p4 p5 p6 p7 ring

* wire load of the nets between blocks
Cwvbp vbp vss {cwire}
Cwiring iring vss {cwire}
Cwp0 p0 vss {cwire}
Cwp1 p1 vss {cwire}
Cwp2 p2 vss {cwire}
Cwp3 p3 vss {cwire}
Cwp4 p4 vss {cwire}
Cwp5 p5 vss {cwire}
Cwp6 p6 vss {cwire}
Cwp7 p7 vss {cwire}

Xbank0 p0 vss b0 b1 b2 b3 bank
Xbank1 p1 vss b0 b1 b2 b3 bank
Xbank2 p2 vss b0 b1 b2 b3 bank
Xbank3 p3 vss b0 b1 b2 b3 bank
Xbank4 p4 vss b0 b1 b2 b3 bank
Xbank5 p5 vss b0 b1 b2 b3 bank
Xbank6 p6 vss b0 b1 b2 b3 bank
Xbank7 p7 vss b0 b1 b2 b3 bank

Xphase0 vdd vss p0 o0 phase_buffer
Xphase1 vdd vss p1 o1 phase_buffer
Xphase2 vdd vss p2 o2 phase_buffer
Xphase3 vdd vss p3 o3 phase_buffer
Xphase4 vdd vss p4 o4 phase_buffer
Xphase5 vdd vss p5 o5 phase_buffer
Xphase6 vdd vss p6 o6 phase_buffer
Xphase7 vdd vss p7 o7 phase_buffer
Clane0 o0 vss {clane+cwire}
Clane1 o1 vss {clane+cwire}
Clane2 o2 vss {clane+cwire}
Clane3 o3 vss {clane+cwire}
Clane4 o4 vss {clane+cwire}
Clane5 o5 vss {clane+cwire}
Clane6 o6 vss {clane+cwire}
Clane7 o7 vss {clane+cwire}

* tap 0 would clock the divider; all eight taps carry its clock input load
Xtap0 vdd vss p0 t0 tap_buffer
Xtap1 vdd vss p1 t1 tap_buffer
Xtap2 vdd vss p2 t2 tap_buffer
Xtap3 vdd vss p3 t3 tap_buffer
Xtap4 vdd vss p4 t4 tap_buffer
Xtap5 vdd vss p5 t5 tap_buffer
Xtap6 vdd vss p6 t6 tap_buffer
Xtap7 vdd vss p7 t7 tap_buffer
Ctap0 t0 vss {1f+cwire}
Ctap1 t1 vss {1f+cwire}
Ctap2 t2 vss {1f+cwire}
Ctap3 t3 vss {1f+cwire}
Ctap4 t4 vss {1f+cwire}
Ctap5 t5 vss {1f+cwire}
Ctap6 t6 vss {1f+cwire}
Ctap7 t7 vss {1f+cwire}

* control inputs through the logic's output inverters
* start-up step settings: band 8 and code 512
Xdrst vdd vss rst_in rst logic_driver
Xdsettle vdd vss settle_in settle logic_driver
Xdb0 vdd vss vdd b0 logic_driver
Xdb1 vdd vss vdd b1 logic_driver
Xdb2 vdd vss vdd b2 logic_driver
Xdb3 vdd vss vss b3 logic_driver
Xdd0 vdd vss vdd d0 logic_driver
Xdd1 vdd vss vdd d1 logic_driver
Xdd2 vdd vss vdd d2 logic_driver
Xdd3 vdd vss vdd d3 logic_driver
Xdd4 vdd vss vdd d4 logic_driver
Xdd5 vdd vss vdd d5 logic_driver
Xdd6 vdd vss vdd d6 logic_driver
Xdd7 vdd vss vdd d7 logic_driver
Xdd8 vdd vss vdd d8 logic_driver
Xdd9 vdd vss vss d9 logic_driver
.ends oscillator

* case b: full supply, ring set into its latched state, rst pulsed from 2 ns to 3 ns
Vsupplyb vddb 0 {vdd}
Vrstb rstb 0 pwl(0 {vdd} 2n {vdd} 2.015n 0 3n 0 3.015n {vdd})
Xb vddb 0 rstb vddb bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 oscillator
.ic v(xb.p0)=0 v(xb.p2)=0 v(xb.p4)=0 v(xb.p6)=0 v(xb.p1)=0.35 v(xb.p3)=0.35 v(xb.p5)=0.35 v(xb.p7)=0.35

.option method=trap
.save v(bo0) v(xb.p0) v(vddb)

.control
* The bias is settled from the operating point on, so the ring is measured soon after release.
tran 1p 16n 0 4p
let half = v(vddb)[0] / 2
let first = -1
let ninth = -1
let swing = -1
meas tran first when v(bo0)=$&half rise=1 td=10n
meas tran ninth when v(bo0)=$&half rise=9 td=10n
meas tran swing pp v(xb.p0) from=1n to=2n
if (first > 10e-9) & (ninth > first)
  let latched_ghz = 8 / (ninth - first) / 1e9
  echo "latched_ghz = $&latched_ghz"
else
  echo "latched_ghz = failed"
end
* p0 held before release shows the state the ring was set in
if swing >= 0
  let latched_swing_mv = swing * 1e3
  echo "latched_swing_mv = $&latched_swing_mv"
else
  echo "latched_swing_mv = failed"
end
rusage time
.endc
.end
