* bias: constant-gm (beta-multiplier) current reference with start-up and enable
.subckt bias vdd vss en ib_cp ib_vtoi ib_out
* enable inverter
XMie  enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; enb for the vn clamp
XMine enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; inverter pull-down, minimum logic
* core
XMP1 vn  vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2    ; 10 uA at |Vgs|~0.65 V; L=1u for low CLM
XMP2 vp  vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2    ; diode, equal to MP1 (1:1 branches)
XMN1 vn  vn vss vss sg13_lv_nmos w=8u l=4u ng=2    ; diode, moderate inversion; the sinks copy it
XMN2 vp  vn ns  vss sg13_lv_nmos w=32u l=4u ng=8   ; K = 4 x MN1
XRS  ns  nr vss rppd w=1u l=18.6u b=0                ; Rs, rppd sets the current (constant gm)
XRS2 nr  vss vss rppd w=1u l=18.6u b=0               ; second half of Rs (two equal segments)
* sinks: copies of MN1 under cascodes
XMO1 c1 vn vss vss sg13_lv_nmos w=8u l=4u ng=2          ; main, = MN1
XMO2 c2 vn vss vss sg13_lv_nmos w=8u l=4u ng=2          ; main for ib_vtoi, = MN1
XMO3 c3 vn vss vss sg13_lv_nmos w=8u l=4u ng=2          ; main for ib_out, = MN1
XMK1 ib_cp   vcn c1 vss sg13_lv_nmos w=8u l=1u ng=2     ; cascode, Vgs ~0.33 V
XMK2 ib_vtoi vcn c2 vss sg13_lv_nmos w=8u l=1u ng=2     ; cascode, = XMK1
XMK3 ib_out  vcn c3 vss sg13_lv_nmos w=8u l=1u ng=2     ; cascode, = XMK1
XMKB vcn vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1        ; ~2.5 uA copy for the cascode gate
XNKB vcn vcn vss vss sg13_lv_nmos w=0.5u l=4u ng=1     ; weak diode: vcn ~0.57 V = Vgs(cascode) + 0.24 V
* start-up
XMS1 x   vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1    ; ~2.5 uA copy: beats MS2 once running
XMS2 x   en vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ; weak pull-down (~1 uA), off when en low
XMS3 vn  x  vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  ; kick into vn while x is low
* enable clamps
XMC1 vp  en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; en low: PMOS mirror off
XMC2 x   en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; en low: x high, MS3 off
XMC3 vn  enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; en low: NMOS side and sinks off
XMC4 vcn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; en low: cascode gates off
* wire estimates
cw_vn vn vss 20f                                      ; ~100 um of wire, vn to the three sinks
.ends bias
