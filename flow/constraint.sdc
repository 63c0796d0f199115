current_design adc_logic

# CLOCK
# CLK is PHI1 buffered, high for 95 ns of the 200 ns period.
create_clock -name clk -period 200 -waveform {0 95} [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DECISIONS
# Counted from CLK's falling edge, with the logic timing file that the logic
# benches use too (a header naming the corners, then a name and one value a
# corner on each line). A group's minimum delay is its smallest change and its
# maximum its largest settle over the corners, each against its own corner's
# CLK. The even decisions arrive in the next period, about 101 ns after CLK
# falls.
set timing_path $::env(LOGIC_ROOT)/rtl/adc_logic_timing.txt
set corners {tt ss_cold ss_hot ff_hot}
set edges {clk_rise clk_fall odd_change odd_settle even_change even_settle}
set number {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}

set timing_file [open $timing_path]
set lines [split [read $timing_file] "\n"]
close $timing_file
set timing [dict create]
set header_read 0
foreach line $lines {
  if {[regexp {^(#|\s*$)} $line]} {
    continue
  }
  set fields [regexp -all -inline {\S+} $line]
  if {!$header_read} {
    if {$fields ne [list name {*}$corners]} {
      error "$timing_path: '$line' is not the header 'name $corners'"
    }
    set header_read 1
    continue
  }
  set name [lindex $fields 0]
  if {[llength $fields] != [llength $corners] + 1 || $name ni $edges} {
    error "$timing_path: '$line' is not an edge name and [llength $corners] values"
  }
  if {[dict exists $timing tt $name]} {
    error "$timing_path: $name is given twice"
  }
  foreach corner $corners text [lrange $fields 1 end] {
    if {![regexp $number $text] || $text < 0 || $text >= 400} {
      error "$timing_path: $name at $corner '$text' is not a time within two periods"
    }
    dict set timing $corner $name $text
  }
}
foreach name $edges {
  if {![dict exists $timing tt $name]} {
    error "$timing_path: no $name"
  }
}
foreach corner $corners {
  foreach before [lrange $edges 0 end-1] after [lrange $edges 1 end] {
    if {[dict get $timing $corner $before] >= [dict get $timing $corner $after]} {
      error "$timing_path: $before is not before $after at $corner"
    }
  }
}

proc after_fall {timing corners name pick} {
  set delays {}
  foreach corner $corners {
    lappend delays [expr {[dict get $timing $corner $name] - [dict get $timing $corner clk_fall]}]
  }
  return [tcl::mathfunc::$pick {*}$delays]
}

set odd_decisions [get_ports {h[0] h[2] h[4] h[6] l[0] l[2] l[4] l[6] flash[*]}]
set even_decisions [get_ports {h[1] h[3] h[5] h[7] l[1] l[3] l[5] l[7]}]
set_input_delay -clock clk -clock_fall -max [after_fall $timing $corners odd_settle max] $odd_decisions
set_input_delay -clock clk -clock_fall -min [after_fall $timing $corners odd_change min] $odd_decisions
set_input_delay -clock clk -clock_fall -max [after_fall $timing $corners even_settle max] $even_decisions
set_input_delay -clock clk -clock_fall -min [after_fall $timing $corners even_change min] $even_decisions
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 [concat $odd_decisions $even_decisions]

# asynchronous, released in phase 2 away from both CLK edges
set_false_path -from [get_ports rst_n]

# OUTPUT
# DOUT must be valid 100 ns after CLK rises, when the tester reads it.
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.05 [all_outputs]
