* DAC mismatch bench: carry steps over 16 fixed seeds of 15 mV threshold offset

* ASAP7 has no mismatch models, so every transistor of the DAC gets its own delvtrand from a seeded
* Gaussian of 15 mV. A cell instance with multiplier m stands for m unit devices, each with its own
* offset, so it gets 15 mV / sqrt(m). The base (nfin=10 m=256) is 2560 units and gets
* 15 mV / sqrt(2560). The bias stays nominal because it scales every cell alike, and settle = 1
* bypasses its filter resistor, whose leakage drop would do the same. The output is held at the
* ring top voltage at 5 GHz, typical corner.

.param vring=0.41

vsup vdd 0 {vdd}
vring ring 0 {vring}
vsettle settlein 0 0
Xsettle vdd 0 settlein settle logic_driver
Xbias vdd 0 settle vbp bias
Xdac vdd 0 vbp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ring dac

* code inputs through the logic's output cells (inverting)
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}
vc6 c6 0 {vdd}
vc7 c7 0 {vdd}
vc8 c8 0 {vdd}
vc9 c9 0 {vdd}
Xd0 vdd 0 c0 d0 logic_driver
Xd1 vdd 0 c1 d1 logic_driver
Xd2 vdd 0 c2 d2 logic_driver
Xd3 vdd 0 c3 d3 logic_driver
Xd4 vdd 0 c4 d4 logic_driver
Xd5 vdd 0 c5 d5 logic_driver
Xd6 vdd 0 c6 d6 logic_driver
Xd7 vdd 0 c7 d7 logic_driver
Xd8 vdd 0 c8 d8 logic_driver
Xd9 vdd 0 c9 d9 logic_driver

.control
* one LSB is 0.03% of the output, far below the default reltol, so the solver is tightened
option reltol=1e-6
set codes = ( 0 1 2 4 8 16 32 64 128 256 512 255 511 767 768 1023 )

op
let supply = v(vdd)
set vh = "$&supply"

* result table, row 0 nominal, row s is seed s, -1 marks a point that did not solve
setplot const
let cur = vector(17*1024)*0 - 1
let failed = 0
let retried = 0
let last = 0
let now = 0
let tries = 0
let row = 0
let k = 0
while const.row < 17
  if const.row > 0
    set seed = "$&const.row"
    setseed $seed
    let dv = sgauss(0)*0.015/sqrt(2560)
    set dvs = "$&dv"
    alter n.xdac.nbase delvtrand = $dvs
    foreach bit 0 1 2 3 4 5 6 7 8 9
      let dv = sgauss(0)*0.015/sqrt(2^$bit)
      set dvs = "$&dv"
      alter n.xdac.ncell$bit delvtrand = $dvs
      foreach dev ninvn ninvp npass ndump
        let dv = sgauss(0)*0.015
        set dvs = "$&dv"
        alter n.xdac.$dev$bit delvtrand = $dvs
      end
    end
  end
  foreach code $codes
    let const.k = 0
    while const.k < 10
      let bit = floor($code/2^const.k) - 2*floor($code/2^(const.k+1))
      let level = (1 - bit)*$vh
      set lv = "$&level"
      set kk = "$&const.k"
      alter vc$kk dc = $lv
      let const.k = const.k + 1
    end
    * Now and then an operating point fails, or stops at a point that is not a solution, so
    * each point is solved again from where the last try ended until two tries agree within 10 nA.
    let const.last = -1
    let const.tries = 0
    while const.tries < 4
      destroy all
      op
      let const.now = -1
      let const.now = i(vring)
      if const.now > 0
        if abs(const.now - const.last) < 10n
          let const.cur[const.row*1024 + $code] = const.now
          let const.tries = 4
        end
      end
      let const.last = const.now
      let const.tries = const.tries + 1
      if const.tries = 3
        let const.retried = const.retried + 1
      end
    end
  end
  let const.row = const.row + 1
end

setplot const
foreach code $codes
  let r = 0
  while r < 17
    if cur[r*1024 + $code] < 0
      let failed = failed + 1
    end
    let r = r + 1
  end
end

print retried
if failed > 0
  echo "error: $&failed operating points did not solve"
  print failed
else
  let lsb = (cur[1023] - cur[0])/1023
  let step = vector(16)
  let step255 = vector(16)
  let step767 = vector(16)
  let unit = vector(160)
  let s = 1
  while s < 17
    let step[s-1] = (cur[s*1024+512] - cur[s*1024+511])/lsb
    let step255[s-1] = (cur[s*1024+256] - cur[s*1024+255])/lsb
    let step767[s-1] = (cur[s*1024+768] - cur[s*1024+767])/lsb
    let k = 0
    while k < 10
      let w = 2^k
      let nominal = cur[w] - cur[0]
      let unit[(s-1)*10 + k] = ((cur[s*1024+w] - cur[s*1024]) / nominal - 1)*sqrt(w)
      let k = k + 1
    end
    let s = s + 1
  end
  let unit_mean = mean(unit)
  let unit_sigma = sqrt(mean((unit - unit_mean)^2)*160/159)
  let step_mean = mean(step)
  let step_sigma = sqrt(mean((step - step_mean)^2)*16/15)

  let base_ua = cur[0]*1e6
  let lsb_na = lsb*1e9
  let full_scale_ratio = (cur[1023] - cur[0])/cur[0]
  let nominal_carry_step_lsb = (cur[512] - cur[511])/lsb
  let carry_step_max_lsb = vecmax(step)
  let carry_step_min_lsb = vecmin(step)
  let carry_step_sigma_lsb = step_sigma
  let carry255_step_max_lsb = vecmax(step255)
  let carry255_step_min_lsb = vecmin(step255)
  let carry767_step_max_lsb = vecmax(step767)
  let carry767_step_min_lsb = vecmin(step767)
  let unit_sigma_pct = unit_sigma*100
  print base_ua lsb_na full_scale_ratio nominal_carry_step_lsb
  print carry_step_max_lsb carry_step_min_lsb carry_step_sigma_lsb
  print carry255_step_max_lsb carry255_step_min_lsb carry767_step_max_lsb carry767_step_min_lsb
  print unit_sigma_pct
end
.endc
.end
