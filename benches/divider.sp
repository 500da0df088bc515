divider testbench: count at 5 and 7.5 GHz, clk to fb delay
* The kit's OSDI transistors add no gmin, so a node between two off transistors leaves the
* operating point singular at -40 C. A 1 Gohm shunt on every node settles it.
.option rshunt=1e9

.param fclk=5e9
.param tclk={1/fclk}
.param trelease={5.25*tclk}

* sources
Vdd vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} {tclk/2-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vrst rst_source 0 PULSE(0 {vdd} {trelease-7.5p} 15p 15p 1 2)
Vset set 0 0
Vclear clear 0 {vdd}

* one divider with its own drivers, as the tap buffer pair and the logic output cells feed it
.subckt divider_case vdd clk_source rst_source b0 b1 b2 b3 b4 clk fb
Xclk1 vdd 0 clk_source clk_mid logic_driver
Xclk2 vdd 0 clk_mid clk logic_driver
Xrst vdd 0 rst_source rst logic_driver
Xn0 vdd 0 b0 n0 logic_driver
Xn1 vdd 0 b1 n1 logic_driver
Xn2 vdd 0 b2 n2 logic_driver
Xn3 vdd 0 b3 n3 logic_driver
Xn4 vdd 0 b4 n4 logic_driver
Xdivider vdd 0 clk n0 n1 n2 n3 n4 rst fb divider
Xtdc_input vdd 0 fb fb_load logic_driver
.ends divider_case

* N = 8, 12, 15 (every cell swallows) and 16 (cell 3 running), bits n0 first
Xn8  vdd clk_source rst_source clear clear clear set   clear clk8  fb8  divider_case
Xn12 vdd clk_source rst_source clear clear set   set   clear clk12 fb12 divider_case
Xn15 vdd clk_source rst_source set   set   set   set   clear clk15 fb15 divider_case
Xn16 vdd clk_source rst_source clear clear clear clear set   clk16 fb16 divider_case

.control
let periods = 4
let total = 0

* 5 GHz
let tclk = 200p
tran 0.5p 15.8n 0 1p
let half = 0.5*v(vdd)[0]
let last = length(time) - 1
let before = last - 1
let later = time[1,$&last]
foreach n 8 12 15 16
  let above = v(fb$n) gt half
  let rising = above[1,$&last] - above[0,$&before]
  let edges = later*(rising gt 0.5)
  let good = 0
  let previous = 0
  let count = 0
  while count le periods
    let edge = vecmin(edges + (edges le 0))
    if edge lt 1
      if count gt 0
        if abs((edge - previous)/tclk - $n) lt 0.25
          let good = good + 1
        end
      end
      let edges = edges*(edges gt edge)
    end
    let previous = edge
    let count = count + 1
  end
  let errors = periods - good
  echo "count_errors_5ghz_n$n = $&errors"
  let total = total + errors
end

* delay from the clk rising edge that launches fb, on the third divided edge
foreach n 8 12 15 16
  meas tran fb_edge when v(fb$n)=$&half rise=3
  let launch_search = fb_edge - tclk
  meas tran clk_edge when v(clk$n)=$&half rise=1 td=$&launch_search
  let delay_n$n = (fb_edge - clk_edge)*1e12
end
let fb_delay = delay_n16
echo "fb_delay_ps = $&fb_delay"
compose delays values $&delay_n8 $&delay_n12 $&delay_n15 $&delay_n16
let spread = vecmax(delays) - vecmin(delays)
echo "fb_delay_spread_ps = $&spread"

* first divided edge after release, counted in clk rising edges
meas tran rst_fall when v(xn16.rst)=$&half fall=1
meas tran release_edge when v(clk16)=$&half rise=1 td=$&rst_fall
meas tran first_fb when v(fb16)=$&half rise=1
let first_edge = floor((first_fb - release_edge)/tclk) + 1
echo "first_edge_clk = $&first_edge"
set errors_5ghz = "$&total"

* 7.5 GHz
alterparam fclk=7.5e9
reset
let periods = 4
let total = $errors_5ghz
let tclk = 133.333333p
tran 0.5p 10.6n 0 1p
let half = 0.5*v(vdd)[0]
let last = length(time) - 1
let before = last - 1
let later = time[1,$&last]
foreach n 8 12 15 16
  let above = v(fb$n) gt half
  let rising = above[1,$&last] - above[0,$&before]
  let edges = later*(rising gt 0.5)
  let good = 0
  let previous = 0
  let count = 0
  while count le periods
    let edge = vecmin(edges + (edges le 0))
    if edge lt 1
      if count gt 0
        if abs((edge - previous)/tclk - $n) lt 0.25
          let good = good + 1
        end
      end
      let edges = edges*(edges gt edge)
    end
    let previous = edge
    let count = count + 1
  end
  let errors = periods - good
  echo "count_errors_7g5_n$n = $&errors"
  let total = total + errors
end

echo "count_errors = $&total"
quit
.endc
.end
