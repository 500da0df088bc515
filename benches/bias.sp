* Bias bench: DAC base current over temperature and settling of vbp

* The DAC at code 0 is the bias load as in the product, and its output is held at the ring's
* typical top voltage. The filter cap sits between vbp and vdd, so a discharged cap starts vbp
* at vdd with every DAC cell off.

.param vring=0.41

vsup vdd 0 {vdd}
vring ring 0 {vring}

* settle and code inputs through the logic's output cells (inverting)
* settle rises at 1 ns, after the first transient point has been found with the filter in place
vsettle settlein 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Xsettle vdd 0 settlein settle logic_driver
vcode codein 0 {vdd}
Xd0 vdd 0 codein d0 logic_driver
Xd1 vdd 0 codein d1 logic_driver
Xd2 vdd 0 codein d2 logic_driver
Xd3 vdd 0 codein d3 logic_driver
Xd4 vdd 0 codein d4 logic_driver
Xd5 vdd 0 codein d5 logic_driver
Xd6 vdd 0 codein d6 logic_driver
Xd7 vdd 0 codein d7 logic_driver
Xd8 vdd 0 codein d8 logic_driver
Xd9 vdd 0 codein d9 logic_driver

Xbias vdd 0 settle vbp bias
Xdac vdd 0 vbp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ring dac

.ic v(vbp)={vdd}

.control
* values carried between analyses, -1 until their analysis succeeds
setplot const
let vsup = -1
let vfinal = -1
let low = -1
let mid = -1
let high = -1
let ilow = -1
let iheld = -1

op
let const.vsup = v(vdd)
set vh = "$&const.vsup"

* step of the DAC current when settle falls, at the corner's own temperature
* The DAC's gate leakage flows through Rf once settle is low, so the current then sits below its
* held value. Both points are solved tightly, because the step is a fraction of a percent.
option reltol=1e-6
op
let const.ilow = i(vring)
alter @vsettle[pwl] = [ 0 0 1 0 ]
op
let const.iheld = i(vring)
alter @vsettle[pwl] = [ 0 $vh 1e-9 $vh 1.02e-9 0 ]
option reltol=1e-3
setplot const
if iheld > 0
  let settle_step_pct = 100*(ilow/iheld - 1)
  print settle_step_pct
else
  echo "error: no held DAC current"
end

* settling with the filter bypassed (settle = 1 from 1 ns, time counted from 0)
alter @vsettle[pwl] = [ 0 0 1 0 ]
destroy all
op
let const.vfinal = v(vbp)
alter @vsettle[pwl] = [ 0 $vh 1e-9 $vh 1.02e-9 0 ]
destroy all
tran 0.2n 2u
let err = abs(v(vbp) - const.vfinal)
meas tran settle_time when err=1m cross=last
meas tran err_end find err at=2u
if err_end < 1m
  let settle_ns = settle_time*1e9
  print settle_ns
else
  echo "error: vbp not within 1 mV of its operating point after 2 us with settle = 1"
end

* settling through the filter (settle = 0), run to the end, about six RC time constants
let const.vfinal = -1
alter @vsettle[pwl] = [ 0 $vh 1 $vh ]
destroy all
op
let const.vfinal = v(vbp)
destroy all
tran 20n 300u 0 50n
let err = abs(v(vbp) - const.vfinal)
meas tran open_time when err=1m cross=last
meas tran err_end find err at=300u
if err_end < 1m
  let settle_open_us = open_time*1e6
  print settle_open_us
else
  echo "error: vbp not within 1 mV of its operating point after 300 us with settle = 0"
end

* code 0 current at three temperatures, filter in place
* The solver is tightened here only, because the first transient point with vbp forced to vdd
* does not converge at the fast corner with a tight reltol. Each current is checked against the
* drain current of the DAC base (ids is per unit of m), because a converged point was once seen
* with a wrong branch current in the ring source.
option reltol=1e-5

option temp=-40
destroy all
op
let current_m40_ua = i(vring)*1e6
let base_ua = -192e6*@n.xdac.nbase[ids]
if abs(current_m40_ua - base_ua) < 1e-3*base_ua
  print current_m40_ua
  let const.low = current_m40_ua
else
  echo "error: no valid ring current at -40 C"
end

option temp=25
destroy all
op
let current_25_ua = i(vring)*1e6
let base_ua = -192e6*@n.xdac.nbase[ids]
if abs(current_25_ua - base_ua) < 1e-3*base_ua
  print current_25_ua
  let const.mid = current_25_ua
else
  echo "error: no valid ring current at 25 C"
end

option temp=125
destroy all
op
let current_125_ua = i(vring)*1e6
let base_ua = -192e6*@n.xdac.nbase[ids]
if abs(current_125_ua - base_ua) < 1e-3*base_ua
  print current_125_ua
  let const.high = current_125_ua
else
  echo "error: no valid ring current at 125 C"
end

setplot const
if low > 0
  if mid > 0
    if high > 0
      let drift_pct = 100*max(abs(low - mid), abs(high - mid))/mid
      print drift_pct
    end
  end
end
rusage time
.endc
.end
