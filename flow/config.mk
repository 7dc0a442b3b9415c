# Calibration controller on sky130hd

export DESIGN_NAME = ostra_cal
export DESIGN_NICKNAME = ostra_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(OSTRA_ROOT)/rtl/ostra_cal.sv
export SDC_FILE = $(OSTRA_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Corners
# The slow corner is the kit's slowest Liberty at or below the macro's 1.7 V
# supply, and the fast one its fastest at or above 1.9 V.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree
# The stock repair after clock tree synthesis is skipped and redone in
# post_cts.tcl, which reads the SDC again with the tree built, so that the
# repair sees propagated clocks against the port budgets as written. The
# flow unsets SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OSTRA_ROOT)/flow/post_cts.tcl
export OSTRA_SDC_FILE = $(OSTRA_ROOT)/flow/constraint.sdc
