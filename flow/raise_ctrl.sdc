current_design raise_ctrl

# clocks
create_clock -name clk_fast -period 50 [get_ports clk_fast]
create_clock -name clk_hold -period 500 [get_ports clk_hold]

# the two clocks come from unrelated sources; every signal between the
# domains passes a two-flop synchronizer (fast_meta, fast_on and
# hold_meta, hold_on)
set_clock_groups -asynchronous -group {clk_fast} -group {clk_hold}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the synthesised netlist names no register, so each synchronizer stage is
# found by the net its flop drives
proc flop_driving {net} {
  return [get_cells -of_objects [get_pins -of_objects [get_nets $net] -filter "direction == output"]]
}

proc data_pins {nets} {
  set pins {}
  foreach net $nets {
    set cell [flop_driving $net]
    if {[llength $cell] != 1} {
      error "no single flop drives $net"
    }
    lappend pins [get_pins -of_objects $cell -filter "lib_pin_name == D"]
  }
  return $pins
}

# mode is asynchronous and reaches only the first stages of the hand-over
# synchronizers
set_false_path -from [get_ports mode] -to [data_pins {fast_meta hold_meta}]

# en is the asynchronous reset of every flop and drives dis directly. its
# release is synchronised to clk_fast by run_meta and run, and the other
# flops are either synchronizers or held by run
set_false_path -from [get_ports en]

# pins
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
