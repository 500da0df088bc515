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
op
let supply = v(vdd)
set vh = "$&supply"

* settling with the filter bypassed (settle = 1 from 1 ns, time counted from 0)
alter @vsettle[pwl] = [ 0 0 1 0 ]
op
let vdc = v(vbp)
set vfinal = "$&vdc"
alter @vsettle[pwl] = [ 0 $vh 1e-9 $vh 1.02e-9 0 ]
destroy all
tran 0.2n 2u
let err = abs(v(vbp) - $vfinal)
meas tran settle_time when err=1m cross=last
meas tran err_end find err at=2u
if err_end < 1m
  let settle_ns = settle_time*1e9
  print settle_ns
else
  echo "error: vbp not within 1 mV of its operating point after 2 us with settle = 1"
end

* settling through the filter (settle = 0), run to the end, about six RC time constants
alter @vsettle[pwl] = [ 0 $vh 1 $vh ]
op
let vdc = v(vbp)
set vfinal = "$&vdc"
destroy all
tran 20n 300u 0 50n
let err = abs(v(vbp) - $vfinal)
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
* does not converge at the fast corner with a tight reltol.
option reltol=1e-5
option temp=-40
destroy all
op
let current_m40_ua = i(vring)*1e6
print current_m40_ua
set low = "$&current_m40_ua"

option temp=25
destroy all
op
let current_25_ua = i(vring)*1e6
print current_25_ua
set mid = "$&current_25_ua"

option temp=125
destroy all
op
let current_125_ua = i(vring)*1e6
print current_125_ua
set high = "$&current_125_ua"

let drift_pct = 100*max(abs($low - $mid), abs($high - $mid))/$mid
print drift_pct
.endc
.end
