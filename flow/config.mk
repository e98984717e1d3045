# sieslice_logic on ASAP7, stock ORFS flow

export PLATFORM    = asap7
export DESIGN_NAME = sieslice_logic
export DESIGN_NICKNAME = sieslice_logic

SIESLICE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(SIESLICE_ROOT)/,$(shell cat $(SIESLICE_ROOT)/rtl/sources.f))
export SDC_FILE      = $(SIESLICE_ROOT)/flow/constraint.sdc

# ABC maps for the retimer clock's period: ORFS cannot read it from an SDC
# that names its periods by variable
export ABC_CLOCK_PERIOD_IN_PS = 500

# synthesis at the slow corner; timing repair at both
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan: at 50 % and a placement density of 0.60 the detailed router
# started from 4440 violations and took over 40 minutes on 4 threads.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# Routing stops at M5: with M7 on top the detailed router put 71 um of its
# 78.7 mm on M6 and M7. A site either side of each cell keeps neighbouring
# cells' pins apart; with both, pin access fell from 8.0 to 0.8 CPU-minutes.
export MAX_ROUTING_LAYER = M5
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair margins, ps
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20
