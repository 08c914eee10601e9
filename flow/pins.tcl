# Pin sides

# Keep the pins off the left and right edges. Every row rail runs out to the
# ring there and climbs to it through a via stack, and a pin level with one
# leaves a Metal3 spacing error that the detailed router clears only slowly.
set_io_pin_constraint -region bottom:* -pin_names {
  clk rst_n cmp thr[0] thr[1] thr[2] thr[3] hyst_pin[0] hyst_pin[1]
}
set_io_pin_constraint -region top:* -pin_names {
  code[0] code[1] code[2] code[3] code[4] code[5] search hold hyst[0] hyst[1] done
}
