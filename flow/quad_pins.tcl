# Pin sides

# Keep the pins off the left and right edges, away from the rail via stacks
set inputs {clk rst_n}
set outputs {done}
foreach {name width} {cmp 4 thr 4 hyst_pin 2} {
  for {set index 0} {$index < $width} {incr index} {
    lappend inputs "$name\[$index\]"
  }
}
foreach {name width} {code 24 search 4 hold 4 hyst 8} {
  for {set index 0} {$index < $width} {incr index} {
    lappend outputs "$name\[$index\]"
  }
}

set_io_pin_constraint -region bottom:* -pin_names $inputs
set_io_pin_constraint -region top:* -pin_names $outputs
