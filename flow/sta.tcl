# Routed oliphase_logic at one corner, with the flow's parasitics and our own SDC

proc figure {name value} {
  puts [format "oliphase_sta %s %.6g" $name $value]
}

# Design
# FLOW_STAGE=global_route times 5_1_grt.odb on the global router's parasitics instead, as an
# estimate for a run that has not finished detailed routing.
set global_route [expr {[info exists ::env(FLOW_STAGE)] && $::env(FLOW_STAGE) eq "global_route"}]
read_db $::env(FLOW_RESULTS)/[expr {$global_route ? "5_1_grt.odb" : "6_final.odb"}]
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
if {$global_route} {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -global_routing
} else {
  read_spef $::env(FLOW_RESULTS)/6_final.spef
}
set_propagated_clock [all_clocks]

# The SDC sets these too. We set them again, so that a slip there cannot ease sign-off.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Constraint check
# check_setup prints one line for each untimed endpoint, clock problem or loop.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set issues [string trim [sta::redirect_string_end]]
puts $issues
figure check_setup_lines [llength [lsearch -all -inline -not [split $issues "\n"] {}]]

# Slack in ns, with recovery counted as setup and removal as hold
figure setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
figure hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min

# Cells and area, without fill, decap and tap cells
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[lsearch -exact {CORE_SPACER CORE_WELLTAP ENDCAP} [$master getType]] >= 0} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set microns [[ord::get_db_tech] getDbUnitsPerMicron]
figure cell_count $cells
figure cell_area_um2 [expr {$area / double($microns * $microns)}]
set die [$block getDieArea]
figure die_area_um2 [expr {double([$die dx]) * [$die dy] / ($microns * $microns)}]

# Power
# Vectorless: every net but the clocks toggles once in ten cycles of its clock. The clocks run at
# their SDC periods, which puts div_clk's few flops at 1.05 GHz.
if {$::env(STA_POWER)} {
  set_power_activity -global -activity 0.1 -duty 0.5
  set power [sta::design_power [sta::cmd_scene]]
  report_power
  figure power_mw [expr {[lindex $power 3] * 1e3}]
}
