current_design adc_logic

# CLOCK
# CLK is PHI1 buffered, high for 95 ns of the 200 ns period.
create_clock -name clk -period 200 -waveform {0 95} [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DECISIONS
# Counted from CLK's falling edge, with the edge times of the logic timing file
# that the logic benches use too. A group's earliest change gives its minimum
# delay and its latest settle its maximum. The even decisions arrive in the
# next period, about 101 ns after CLK falls.
set timing_path $::env(LOGIC_ROOT)/rtl/adc_logic_timing.txt
set timing_file [open $timing_path]
set timing [dict create]
foreach line [split [read $timing_file] "\n"] {
  if {[regexp {^\s*(#|$)} $line]} {
    continue
  }
  if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
    error "$timing_path: '$line' is not 'name value'"
  }
  dict set timing [lindex $line 0] [lindex $line 1]
}
close $timing_file
foreach name {clk_fall odd_change odd_settle even_change even_settle} {
  if {![dict exists $timing $name]} {
    error "$timing_path: no $name"
  }
}
proc after_fall {timing name} {
  return [expr {[dict get $timing $name] - [dict get $timing clk_fall]}]
}

set odd_decisions [get_ports {h[0] h[2] h[4] h[6] l[0] l[2] l[4] l[6] flash[*]}]
set even_decisions [get_ports {h[1] h[3] h[5] h[7] l[1] l[3] l[5] l[7]}]
set_input_delay -clock clk -clock_fall -max [after_fall $timing odd_settle] $odd_decisions
set_input_delay -clock clk -clock_fall -min [after_fall $timing odd_change] $odd_decisions
set_input_delay -clock clk -clock_fall -max [after_fall $timing even_settle] $even_decisions
set_input_delay -clock clk -clock_fall -min [after_fall $timing even_change] $even_decisions
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 [concat $odd_decisions $even_decisions]

# asynchronous, released in phase 2 away from both CLK edges
set_false_path -from [get_ports rst_n]

# OUTPUT
# DOUT must be valid 100 ns after CLK rises, when the tester reads it.
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.05 [all_outputs]
