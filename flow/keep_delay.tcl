# The refo delay's four kit cells stay as drawn: remove_buffers and the resizer would take them
# for buffers, and the loss-of-reference detector needs their delay (txclk_delay).
set delay_cells [get_cells -hierarchical *u_ref_delay*u_dly*]
if { [llength $delay_cells] != 4 } {
  error "txclk: expected the refo delay's 4 cells, found [llength $delay_cells]"
}
set_dont_touch $delay_cells
