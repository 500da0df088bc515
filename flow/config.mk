# oliphase_logic on ASAP7
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM         = asap7
export DESIGN_NAME      = oliphase_logic
export DESIGN_NICKNAME  = oliphase_logic

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/oliphase_logic.sdc

# Synthesis without the generic ABC pass keeps the adders off slow ripple chains.
export SYNTH_ARGS = -noabc

# The filter's reciprocal table is a 256 x 21 ROM that Yosys lists as a memory. It becomes logic.
export SYNTH_MEMORY_MAX_BITS = 8192

# Cells
# The TDC sample path has half a period after the falling edge. It fails by about 0.9 ns on RVT
# and 0.3 ns on LVT at the slow corner before any wire, so the block is built on SLVT.
export ASAP7_USE_VT = SLVT

# Corners
# Synthesis maps to the slow library, and every later step repairs at both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
# A site of padding beside every cell cut the pin access of global routing from 559 s on two
# threads to 56 s on one, so the die is drawn larger for it.
export CORE_UTILIZATION                   = 45
export PLACE_DENSITY                      = 0.70
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair
# Floorplan repair runs before any buffering of the high-fanout nets and only burns CPU, so we leave
# the first repair to placement. Setup repair works on the worst 5% of the failing endpoints.
export HOLD_SLACK_MARGIN  = 20
export SKIP_LAST_GASP     = 1
export REMOVE_ABC_BUFFERS = 1
export TNS_END_PERCENT    = 5

# Run time
# Placement is neither timing- nor routability-driven, because the block is small and sparse. Our
# own timing script replaces the flow's metrics reports, and the final report skips the IR drop.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPORT_METRICS    = 1
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =
export NUM_CORES             ?= 2
