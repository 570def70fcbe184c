# The tree builder drives the refo delay's first cell from a leaf of refo's tree, which a
# dont_touch forbids: released for clock tree synthesis alone, and set again after it.
set delay_cells [get_cells -hierarchical *u_ref_delay*u_dly*]
unset_dont_touch $delay_cells
foreach cell $delay_cells {
  unset_dont_touch [get_nets -of_objects [get_pins -of_objects $cell]]
}
