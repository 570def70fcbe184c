# txclk_ctrl: clocks refo, fb and pclk; every crossing bounded at its synchroniser's first stage
current_design txclk_ctrl

# clocks
# refo is the 40 MHz reference; fb is the divider output, up to 510 MHz / 8 in lock and faster
# while a fast ring is pulled in (12 ns covers 83 MHz); pclk is the register bus at 50 MHz.
create_clock -name refo -period 25 [get_ports refo]
create_clock -name fb -period 12 [get_ports fb]
create_clock -name pclk -period 20 [get_ports pclk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# register bus (the master on the same pclk)
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock pclk -max 8.0 $apb_in
set_input_delay -clock pclk -min 0.0 $apb_in
set_output_delay -clock pclk -max 8.0 $apb_out
set_output_delay -clock pclk -min 0.0 $apb_out

# crossings
# Every crossing is cut for hold and bounded for setup with the clock latency left out, never
# put in asynchronous clock groups. The bound of 5 ns is below half of fb's period, so a gray
# count moves one bit between samples and a handshake's data settles long before its request
# is seen (two stages and one edge later).
set cross 5.0

proc cross_bound { from to } {
  set_max_delay $::cross -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# fb edge count (gray) into refo's falling-edge txclk_sync
cross_bound [get_clocks fb] [get_pins {u_fb_count_sync.meta*/D}]
# lor, pump stop, stop and gap toggles into refo's falling-edge txclk_sync
cross_bound [get_clocks fb] [get_pins {u_detector_sync.meta*/D}]
# lock and the lol and error toggles (refo) and lor (fb) into pclk's txclk_sync
cross_bound [get_clocks {refo fb}] [get_pins {u_flag_sync.meta*/D}]
# the one-fall level and ref_ok into fb's falling-edge txclk_sync
cross_bound [get_clocks refo] [get_pins {u_refmon.u_one_fall_sync.meta*/D u_refmon.u_ref_ok_sync.meta*/D}]
# the reference marker (gray, on refo delayed) sampled by one flop a bit on fb's fall and used
# at fb's next rise: half a period to resolve
cross_bound [get_clocks refo] [get_pins {u_refmon.mark_s*/D}]
# settings handshake, pclk to refo: request into refo's txclk_sync, acknowledge back into
# pclk's, and the data held under the request
cross_bound [get_clocks pclk] [get_pins {u_settings.u_req_sync.meta*/D}]
cross_bound [get_clocks refo] [get_pins {u_settings.u_ack_sync.meta*/D}]
cross_bound [get_clocks pclk] [get_pins {u_settings.dst_data*/D}]
# status handshake, refo to pclk, the same way round
cross_bound [get_clocks refo] [get_pins {u_status.u_req_sync.meta*/D}]
cross_bound [get_clocks pclk] [get_pins {u_status.u_ack_sync.meta*/D}]
cross_bound [get_clocks refo] [get_pins {u_status.dst_data*/D}]
# fb's reset follows vco_en (pclk's enable and the sequencer's keep-alive): asserted at once,
# released on fb by txclk_reset_sync
cross_bound [get_clocks {pclk refo}] [get_pins {u_fb_reset.*/RESET_B}]

# asynchronous inputs
# presetn asserts every domain's reset at once and is released by each txclk_reset_sync; dn
# (the PFD) is sampled by one flop on fb's fall and used at the next rise; sel_pll (omux) goes
# through refo's txclk_sync.
cross_bound [get_ports presetn] [get_pins {u_pclk_reset.*/RESET_B u_ref_reset.*/RESET_B u_fb_reset.*/RESET_B}]
cross_bound [get_ports dn] [get_pins {u_refmon.dn_s*/D}]
cross_bound [get_ports sel_pll] [get_pins {u_sel_pll_sync.meta*/D}]
