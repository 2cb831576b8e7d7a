# Whalock logic on sky130hd, for the stock flow under $(FLOW_HOME)
WHALOCK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = whalock_logic
export DESIGN_NICKNAME = whalock_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(WHALOCK_ROOT)/rtl/whalock_logic.sv $(WHALOCK_ROOT)/rtl/whalock_regs.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(WHALOCK_ROOT)/flow/whalock_logic.sdc

# The SDC is in ns, and ORFS would hand its 20 to ABC as 20 ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair and report at both library corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# Two sites of padding in global placement and one in detailed placement halve the met1 shorts
# that the router starts from (486 to 222), and so its time.
export CORE_UTILIZATION                   = 30
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The power grid puts a met4 strap on the core's right edge, and its via pads reach about 1 um
# past it. With the 1 um default margin the met3 pins on that edge landed on them (two spacing
# violations that the router never cleared), and 3 um keeps them clear.
export CORE_MARGIN                        = 3

# Pin access takes about 80 s here. The global routing step stores it in the database and keeps
# it current through its incremental repairs, so the detailed router reuses it. In a trial, access
# left stale on purpose (cells swapped outside incremental routing) stopped the router (DRT-0218).
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1
