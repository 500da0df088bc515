# oliphase_logic on ASAP7 (ps and fF)

# Clocks
create_clock -name ref_clk -period 3200 [get_ports ref_clk]

# div_clk is the ring divided by at least 8 (the clock check and the smallest N).
# The fastest ring of the ring bench is 8.03 GHz (ff, -40 C, band 0 at code 1023), so 950 ps
# covers every divided clock the logic can see, with 5% to spare.
create_clock -name div_clk -period 950 [get_ports div_clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Inputs come from the TDC's flops or the host, outputs go to one INVx1 driver cell or the host,
# each about 20 um of wire away.
set data_inputs [get_ports {tdc_q[*] tdc_lead tdc_sat reg_addr[*] reg_wdata[*] reg_write rst_n}]
# The cells are looked up by pattern, because their names end in the threshold flavour.
set data_driver [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set clock_driver [get_name [lindex [get_lib_cells */BUFx4_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $data_driver -pin Y $data_inputs
set_driving_cell -lib_cell $clock_driver -pin Y [get_ports {ref_clk div_clk}]
set_load 5 [all_outputs]

# TDC word
# The word is valid 1.0 ns after the rising edge and holds until 0.6 ns after the falling edge
# that captures it, which is 1.0 ns before the next rising edge.
set tdc_inputs [get_ports {tdc_q[*] tdc_lead tdc_sat}]
set_input_delay -clock ref_clk -max 1000 $tdc_inputs
set_input_delay -clock ref_clk -min -1000 $tdc_inputs

# Register bus
# The host launches on ref_clk and keeps half the cycle for itself and the wires. We take no
# credit for its clock-to-output time on hold.
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set host_outputs [get_ports {reg_rdata[*] locked cal_fail}]
set_input_delay -clock ref_clk -max 1600 $host_inputs
set_input_delay -clock ref_clk -min 0 $host_inputs
set_output_delay -clock ref_clk -max 1600 $host_outputs
set_output_delay -clock ref_clk -min 0 $host_outputs

# Analog controls
# The DAC, bank, bias, ring and divider take their controls without a clock, so they have no
# hold requirement. We want each new value there within a quarter period of the edge. The divider
# loads div_n into its own program register once a divided period, whenever it changes.
set analog_outputs [get_ports {dac_code[*] band[*] div_n[*] settle ring_rst div_rst}]
set_output_delay -clock ref_clk -max 2400 $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# Crossings
# The frequency counter's Gray count enters ref_clk through two flops. Its bits must land within
# one divided period of each other, so that a sample is never two counts apart.
set_max_delay 950 -ignore_clock_latency -from [get_clocks div_clk] \
  -to [all_registers -clock ref_clk -data_pins]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# reset_n clears the div_clk flops asynchronously. It is released while div_rst holds the
# divider, whose first edge comes N + 1 ring cycles later, so one divided period bounds its
# recovery.
set_max_delay 950 -ignore_clock_latency -from [get_clocks ref_clk] \
  -to [all_registers -clock div_clk -async_pins]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# Reset input
# rst_n is asynchronous and released through two flops, so it keeps only a bound of one period.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay 3200 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
