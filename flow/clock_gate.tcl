# GATE OF CLKC
# Synthesis may build clkc = ~clk & dec_en as and2b, nor2b, or nor2 behind an
# inverted dec_en. In each of these clk enters without inversion and the gate
# passes its low phase. The search steps back from the port through the output
# buffers.
proc clkc_gate_pins {} {
  set net [get_nets clkc]
  while {1} {
    set driver [get_pins -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} {
      error "no single driver on [get_full_name $net]"
    }
    set cell [get_cells -of_objects $driver]
    set inputs [get_pins -of_objects $cell -filter "direction == input"]
    if {[llength $inputs] != 1} {
      break
    }
    set net [get_nets -of_objects $inputs]
  }

  set name [get_full_name $cell]
  set type [get_property $cell ref_name]
  if {[llength $inputs] != 2} {
    error "clkc is driven by $type, not by a two-input gate"
  }
  if {![regexp {^sky130_fd_sc_hd__([a-z0-9]+)_\d+$} $type -> function]} {
    error "clkc is driven by $type, not by a kit cell"
  }
  set clock_pins {}
  foreach pin $inputs {
    if {[sta::is_clock $pin]} {
      lappend clock_pins [get_property $pin lib_pin_name]
    }
  }
  switch -- "$function [join $clock_pins]" {
    "and2b A_N" { return [list [get_pins $name/A_N] [get_pins $name/B]] }
    "nor2b A"   { return [list [get_pins $name/A] [get_pins $name/B_N]] }
    "nor2 A"    { return [list [get_pins $name/A] [get_pins $name/B]] }
    "nor2 B"    { return [list [get_pins $name/B] [get_pins $name/A]] }
  }
  error "clkc is driven by $type with clk on [join $clock_pins], not by a gate of ~clk & dec_en"
}
