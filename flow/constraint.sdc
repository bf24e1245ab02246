create_clock -name clk -period 62.5 [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# cmpclk is clk through the AND gate with cmp_enable. -combinational keeps its latency search on the
# gate and the buffers, out of the register that drives the enable.
create_generated_clock -name cmpclk -source [get_ports clk] -combinational [get_ports cmpclk]

# gating check at the cmpclk gate, found back from the port through the output buffers
set gate [get_cells -of_objects [get_pins -of_objects [get_nets cmpclk] -filter "direction == output"]]
while {[get_property $gate is_buffer]} {
  set gate_input [get_pins -of_objects $gate -filter "direction == input"]
  set gate [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects $gate_input] -filter "direction == output"]]
}
set gate_clock {}
set gate_enable {}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if {[llength [get_property $pin clocks]]} {
    lappend gate_clock $pin
  } else {
    lappend gate_enable $pin
  }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
  error "cmpclk is driven by [get_full_name $gate], which is not a gate of clk and one enable"
}

# OpenSTA infers no gating check on a gate that clocks no register, so the check is set as a data
# check. A data check is zero-cycle by default, hence the multicycle paths that move setup to the
# next rising edge and hold to the falling edge that launches cmp_enable. OpenSTA warns (STA-1551)
# that the enable is not an endpoint while it reads them, and applies them all the same.
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0.0
set_multicycle_path -setup 1 -to $gate_enable
set_multicycle_path -hold -1 -to $gate_enable

# comparator decision, at most 10 ns after cmpclk rises and sampled on the falling edge of clk
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
set_input_delay -clock cmpclk -max 10.0 [get_ports cmp]
set_input_delay -clock cmpclk -min 0.5 [get_ports cmp]

# static pins and the asynchronous reset
set static [get_ports {rst_n gain[*] test tcode[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $static
set_max_delay 10.0 -ignore_clock_latency -from $static
set_false_path -hold -from $static

# every output settles within 5 ns of the clock edge that moves it
set outputs [get_ports {gpr gps g1p g1n top2 join base1i base1ii base2 mid six phir phis dacrst mca mcb mcstep b[*] d[*] drdy dec}]
set_output_delay -clock clk -max 26.25 $outputs
set_output_delay -clock clk -clock_fall -max 26.25 -add_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs
set_load 0.01 [all_outputs]
set_load 0.02 [get_ports {d[*] drdy dec}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
