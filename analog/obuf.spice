* lagoon-txclk obuf: the ring's op/on to a single-ended CMOS clock
.subckt obuf vdd vss ip in ib o
* bias pin termination
XMB ib ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1        ; diode for ib_out's 10 uA; long L, steady drop
* stage 1 on the ring's legs, equal ip/in load
XMP1A ya ip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; Wp/Wn 2:1: threshold near vdd/2
XMN1A ya ip vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; 1 um: ~3 fF on the ring's latch node
XMP1B yb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; mirror of XMP1A
XMN1B yb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; mirror of XMN1A
XMP2A ya yb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; cross-coupled pair at 1/2: aligns ya/yb, the inputs still win
XMN2A ya yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; half of XMN1A, n/p 1:2 as the inverters
XMP2B yb ya vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; mirror of XMP2A
XMN2B yb ya vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; mirror of XMN2A
* stage 2: the same at 2x
XMP3A za ya vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; 2x XMP1A: fanout ~2 from stage 1
XMN3A za ya vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; 2x XMN1A, Wp/Wn 2:1 for a vdd/2 threshold
XMP3B zb yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; mirror of XMP3A
XMN3B zb yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; mirror of XMN3A
XMP4A za zb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; 1/2 of stage 2
XMN4A za zb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; half of XMN3A, n/p 1:2
XMP4B zb za vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; mirror of XMP4A
XMN4B zb za vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; mirror of XMN4A
* stage 3: the same at 4x
XMP5A wa za vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; 4x XMP1A: fanout ~2 from stage 2; two 4u fingers
XMN5A wa za vss vss sg13_lv_nmos w=4u l=0.13u ng=1   ; 4x XMN1A, Wp/Wn 2:1
XMP5B wb zb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; mirror of XMP5A
XMN5B wb zb vss vss sg13_lv_nmos w=4u l=0.13u ng=1   ; mirror of XMN5A
XMP6A wa wb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; 1/2 of stage 3
XMN6A wa wb vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; half of XMN5A, n/p 1:2
XMP6B wb wa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; mirror of XMP6A
XMN6B wb wa vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; mirror of XMN6A
* output in phase with ip; the inverter on wb is its equal dummy
XMPOA o wa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2    ; drives omux's pll input buffer and wire (~15 fF)
XMNOA o wa vss vss sg13_lv_nmos w=4u l=0.13u ng=1    ; half of XMPOA: threshold near vdd/2
XMPOB od wb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; equal dummy of XMPOA
XMNOB od wb vss vss sg13_lv_nmos w=4u l=0.13u ng=1   ; equal dummy of XMNOA
cdum od vss 10f                                       ; the dummy's load: omux's pll input (~3 fF) plus its share of wire, as on o
cw_o o vss 10f                                        ; 50 um planned wire to omux
cw_ip ip vss 4f                                       ; 20 um planned wire from the ring, equal on both legs
cw_in in vss 4f                                       ; equal to cw_ip: 20 um planned wire on the in leg
.ends obuf
