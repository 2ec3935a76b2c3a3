# ---------------------------------------------------------------------------
# flow/sar_control.sdc   Timing constraints of sar_control
# ---------------------------------------------------------------------------
current_design sar_control

# ------------------------------------------------------------ bit clock
set clk_period 8.333
create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------ drive and load
# Every port is driven by, or drives, a kit buffer in the top level (trk a buf_8).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------ decisions
# up and dn are read on the falling edge, and a decision within the
# specification's 4.0 ns must be read. That time runs from the bench clock to
# the latch flags. The two clock buffers ahead of the logic and the detector's
# gates after the flags are of similar delay (not measured), so it is applied
# at the logic's own pins.
set decision_late 4.0

# The held decision clears this long after the logic clock's falling edge,
# which bounds the read's hold. The figures are read_hold of enable_order on
# the schematic with the flop's 0.09 ns hold added back (sign-off at fast, run
# eo_slow at slow, -20 C). The flow repairs against the earlier, fast figure
# at both of its corners, and the judging step sets TIMING_CORNER.
set decision_clear_fast 0.76
set decision_clear_slow 1.66
set decision_clear $decision_clear_fast
if {[info exists ::env(TIMING_CORNER)] && $::env(TIMING_CORNER) eq "slow"} {
  set decision_clear $decision_clear_slow
}

set_input_delay -clock clk -max $decision_late [get_ports {up dn}]
set_input_delay -clock clk -clock_fall -min $decision_clear -add_delay [get_ports {up dn}]

# ------------------------------------------------------------ reset
# rst_n only clears the two-stage release synchronizer.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------ analog controls
# The step selects, cmp_en and trk leave falling-edge registers and must settle
# while clk is low. They are held to the half cycle before the next rising
# edge, less a budget for the buffers and enable gates of the top level.
set control_budget 1.0
set control_ports [get_ports {select[*] cmp_en trk}]
set_output_delay -clock clk -max $control_budget $control_ports
set_output_delay -clock clk -min 0.0 -add_delay $control_ports

# ------------------------------------------------------------ code outputs
# code, steps and valid are taken by the chip's own logic on the next rising edge.
set result_budget [expr {0.3 * $clk_period}]
set result_ports [get_ports {code[*] steps[*] valid}]
set_output_delay -clock clk -max $result_budget $result_ports
set_output_delay -clock clk -min 0.0 -add_delay $result_ports
