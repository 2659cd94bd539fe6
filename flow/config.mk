export DESIGN_NAME     = maycurv_trimdec
export PLATFORM        = sky130hd
export MAYCURV_ROOT   := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(MAYCURV_ROOT)/rtl/maycurv_trimdec.sv
export SDC_FILE           = $(MAYCURV_ROOT)/flow/maycurv_trimdec.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The slow view is the usual setup corner, the fast one the usual hold corner. Both bracket
# the 0 to 100 C range of the specification.
SC_HD_LIB             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# A 60 um core holds two met4 and two met5 straps of the platform grid, and its edge leaves
# room for the 38 pins.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# PORT BUFFERS
# Left to itself the flow buffers the ports with clkdlybuf4s15_1, a hold delay cell, which
# drives the switch gates with slow edges.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
# The decoder has no register, so the clock tree stage builds nothing and the stock repair
# after it sees the same constraints as before it.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
