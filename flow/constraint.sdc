# Calibration controller constraints

set period 25.0

# Clock
# The clock is DONE delayed past the SAR logic's output register.
create_clock -name clock -period $period [get_ports clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Conversion inputs
# DOUT, FLAG and FLAG_EARLY change at DONE, 1 ns before the clock that
# reads them, and then hold for the rest of the conversion period.
set conversion_inputs [get_ports {dout[*] flag flag_early}]
set_input_delay -max [expr {$period - 1.0}] -clock clock $conversion_inputs
set_input_delay -min [expr {$period - 1.0}] -clock clock $conversion_inputs

# Control inputs
# PD and CAL_EN are budgeted to arrive 5 ns before a clock edge, and may
# change right after one.
set control_inputs [get_ports {pd cal_en}]
set_input_delay -max [expr {$period - 5.0}] -clock clock $control_inputs
set_input_delay -min 0.0 -clock clock $control_inputs

# Static inputs
# LOAD and LOAD_CODE are configuration, set before the converter runs and
# held for at least one conversion, so their paths are not timed. RST_N also
# holds the SAR logic in tracking, which keeps DONE and the clock high until
# after RST_N rises, so no clock edge comes near its release.
set static_inputs [get_ports {load load_code[*] rst_n}]
set_input_delay 0.0 -clock clock $static_inputs
set_false_path -from $static_inputs

# Outputs
# The delay code and the dither bit must settle within 3 ns of the clock.
# In the CI run of commit e9662da on transistors, DONE rose up to 20.2 ns
# after the sampling edge at ss, and the clock follows 1 ns later, which
# leaves 3.8 ns before the next sampling edge.
set_output_delay -max [expr {$period - 3.0}] -clock clock [all_outputs]
set_output_delay -min 0.0 -clock clock [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
