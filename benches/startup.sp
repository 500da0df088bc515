* oliphase ring start-up: supply ramp from zero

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

* control inputs: the two that switch through the logic's output inverters, the held band 8 and
* code 512 through 1 kohm to the rails, which spares 28 transistors that never switch
Xdrst vdd vss rst_in rst logic_driver
Xdsettle vdd vss settle_in settle logic_driver
Rb0 b0 vss {1k*res_scale}
Rb1 b1 vss {1k*res_scale}
Rb2 b2 vss {1k*res_scale}
Rb3 b3 vdd {1k*res_scale}
Rd0 d0 vss {1k*res_scale}
Rd1 d1 vss {1k*res_scale}
Rd2 d2 vss {1k*res_scale}
Rd3 d3 vss {1k*res_scale}
Rd4 d4 vss {1k*res_scale}
Rd5 d5 vss {1k*res_scale}
Rd6 d6 vss {1k*res_scale}
Rd7 d7 vss {1k*res_scale}
Rd8 d8 vss {1k*res_scale}
Rd9 d9 vdd {1k*res_scale}
Cwb0 b0 vss {cwire}
Cwb1 b1 vss {cwire}
Cwb2 b2 vss {cwire}
Cwb3 b3 vss {cwire}
Cwd0 d0 vss {cwire}
Cwd1 d1 vss {cwire}
Cwd2 d2 vss {cwire}
Cwd3 d3 vss {cwire}
Cwd4 d4 vss {cwire}
Cwd5 d5 vss {cwire}
Cwd6 d6 vss {cwire}
Cwd7 d7 vss {cwire}
Cwd8 d8 vss {cwire}
Cwd9 d9 vss {cwire}
.ends oscillator

* case a: supply ramped from zero in 2 ns, settle held, rst released at 4 ns
Vsupplya vdda 0 pwl(0 0 2n {vdd})
Vrsta rsta 0 pwl(0 0 4n 0 4.015n {vdd})
Xa vdda 0 rsta 0 ao0 ao1 ao2 ao3 ao4 ao5 ao6 ao7 oscillator

.option method=trap
.save v(ao0) v(vdda)

.control
* The ring starts a few ns after the supply, once the bias has pulled vbp some way down, and then
* follows vbp as it settles. At 60 ns it ran within 6% of its 100 ns speed at ss, and running is
* what counts here, so the frequency is taken from 60 ns on. 12 ps steps keep 20 a cycle at ff,
* and 25 ps steps stopped the run in the bias.
tran 1p 66n 0 12p
let half = v(vdda)[length(v(vdda)) - 1] / 2
let started = -1
let first = -1
let ninth = -1
meas tran started when v(ao0)=$&half rise=1 td=4n
meas tran first when v(ao0)=$&half rise=1 td=60n
meas tran ninth when v(ao0)=$&half rise=9 td=60n
if (first > 60e-9) & (ninth > first)
  let zero_supply_ghz = 8 / (ninth - first) / 1e9
  let zero_supply_start_ns = started * 1e9
  echo "zero_supply_ghz = $&zero_supply_ghz"
  echo "zero_supply_start_ns = $&zero_supply_start_ns"
else
  echo "zero_supply_ghz = failed"
end
rusage time
.endc
.end
