# Logic flow on ASAP7

FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG)))
REPO_ROOT := $(abspath $(FLOW_ROOT)/..)

export PLATFORM = asap7
export ASAP7_USE_VT = LVT
export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic

# sources, read with slang as in the logic bench's synthesis check
export SYNTH_HDL_FRONTEND = slang
export VERILOG_INCLUDE_DIRS = $(REPO_ROOT)/rtl
export VERILOG_FILES = $(addprefix $(REPO_ROOT)/rtl/, \
	pll_sync.sv pll_seq.sv pll_freqcnt.sv pll_bandcal.sv pll_lockdet.sv \
	pll_refwatch.sv pll_dutytrim.sv pll_regs.sv pll_logic.sv)
export SDC_FILE = $(FLOW_ROOT)/constraints.sdc

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# A sparse core. 45 % and 55 % also routed clean, and 55 % took more router CPU.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# Repair after the tree with the SDC sourced again, so the port delays count from the
# registers' mean clock arrival. The flow has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/post_cts.tcl
export PLL_LOGIC_SDC = $(SDC_FILE)

# Hold is repaired 20 ps past zero, because the flow times both corners in one session
# and each corner alone moves a few ps.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

export NUM_CORES = 2

# Map for the fastest clock (fdiv), not the first one in the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 2200
