txclk_pkg.sv
txclk_sync.sv
txclk_reset_sync.sv
txclk_handshake.sv
txclk_delay.sv
txclk_window.sv
txclk_trim.sv
txclk_refmon.sv
txclk_seq.sv
txclk_regs.sv
txclk_ctrl.sv
