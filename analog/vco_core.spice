* lagoon-txclk vco_core: three-stage ring of regenerative C2MOS latch delay elements with a band bank
.subckt vco_core vdd vss vn2 vp1 en b0 b1 b2 b3 op on
* bias decoupling: the ring's edges kick vn2 and vp1 through Cgd
XCDN vn2 vss cap_cmim w=26u l=26u                       ; 1 pF
XCDP vp1 vdd cap_cmim w=18u l=18u                       ; 0.5 pF, to vdd (the I1 sources' source rail)
* en buffer
XMEI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; small: enb is static in use
XMEI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; 2x XMEI1: threshold near vdd/2
XMEI3 ena enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives 6 footers and 3 hold pull-ups
XMEI4 ena enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; 2x XMEI3: threshold near vdd/2
* three stages; stage 1 input crossed
X1 vdd vss on op p1 n1 vn2 vp1 ena enb vco_core_dly
X2 vdd vss p1 n1 p2 n2 vn2 vp1 ena enb vco_core_dly
X3 vdd vss p2 n2 op on vn2 vp1 ena enb vco_core_dly
* Hold stage 1 harder than the in-cell holds: its hold state disagrees with its inputs, and
* its latch would be bistable with en low.
XHU1 p1 ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; beats the 0.35u NMOS stack holding p1 low
XDD1 p1 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; dummy (off): balances XHD1 on n1
XHD1 n1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; beats the 3u PMOS stack holding n1 high
XDU1 n1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; dummy (off): balances XHU1 on p1
* band banks, weights spread over the stages
XB1P p1 vss b0 b1 b2 b3 vco_core_bank1
XB1N n1 vss b0 b1 b2 b3 vco_core_bank1
XB2P p2 vss b0 b1 b2 b3 vco_core_bank2
XB2N n2 vss b0 b1 b2 b3 vco_core_bank2
XB3P op vss b0 b1 b2 b3 vco_core_bank3
XB3N on vss b0 b1 b2 b3 vco_core_bank3
.ends vco_core

.subckt vco_core_dly vdd vss inp inn outp outn vn2 vp1 en enb
* inverter A (outp)
XPIA pa inn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; rail-side input, in triode while regenerating
XPDA outp outn pa vdd sg13_lv_pmos w=3u l=0.13u ng=1   ; latch device, sets the regeneration; 3u fastest
XNDA outp outn na vss sg13_lv_nmos w=0.35u l=0.13u ng=1 ; small: only completes I2's fall
XNIA na inn vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1   ; rail-side input device
* inverter B (outn), mirror image of A
XPIB pb inp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      ; mirror of XPIA
XPDB outn outp pb vdd sg13_lv_pmos w=3u l=0.13u ng=1    ; mirror of XPDA
XNDB outn outp nb vss sg13_lv_nmos w=0.35u l=0.13u ng=1  ; mirror of XNDA
XNIB nb inp vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1    ; mirror of XNIA
* I2 switches and sinks
XS2 outn inp s2d vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; 2.5u: wider loads the node more than it frees the sink
XS4 outp inn s4d vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; equal to XS2: the same I2 switch on outp
XI2N s2d vn2 s2f vss sg13_lv_nmos w=16u l=0.5u ng=1    ; I2 sink, 0.75:1 copy of vtoi's 21.25u/0.5u vn2 diode
XI2P s4d vn2 s4f vss sg13_lv_nmos w=16u l=0.5u ng=1    ; equal to XI2N
XF2N s2f en vss vss sg13_lv_nmos w=8u l=0.13u ng=1     ; footer: en low cuts I2; 8u, ~16 mV drop
XF2P s4f en vss vss sg13_lv_nmos w=8u l=0.13u ng=1     ; equal to XF2N
* I1 feedthrough sources
XH1P h1p enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; header: en low cuts I1
XI1P s1s vp1 h1p vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; I1 source, 0.4:1 copy of vtoi's 10u/0.5u vp1 diode: I1 ~ I2/8
XS1 outp inn s1s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small switch: I1 is at most ~50 uA
XH1N h1n enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; equal to XH1P
XI1N s3s vp1 h1n vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; equal to XI1P
XS3 outn inp s3s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; equal to XS1
* en-low hold, with matching dummies
XHUP outp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small: holds outp at vdd unopposed; light load
XHDN outn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small: holds outn at vss, as XHUP
XDUP outn vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; dummy (off), matches XHUP on outn
XDDN outp vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; dummy (off), matches XHDN on outp
.ends vco_core_dly

.subckt vco_core_bank1 x vss b0 b1 b2 b3
XC1 x c1 cap_cmim w=2u l=4.5u                               ; b1: 13.5 fF
XW1 c1 b1 vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1        ; 0.28u per 6.75 fF: 0.56u for 13.5 fF
XC2 x c2 cap_cmim w=2u l=6.75u                               ; b2: 20.2 fF
XW2 c2 b2 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1       ; 0.28u per 6.75 fF: 0.84u for 20.2 fF
XC3 x c3 cap_cmim w=4u l=6.75u                               ; b3: 40.5 fF
XW3 c3 b3 vss vss sg13_lv_nmos w=1.69u l=0.13u ng=1        ; 0.28u per 6.75 fF: 1.69u for 40.5 fF
.ends vco_core_bank1

.subckt vco_core_bank2 x vss b0 b1 b2 b3
XC0 x c0 cap_cmim w=2u l=2.25u                               ; b0: 6.75 fF
XW0 c0 b0 vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1       ; 0.28u per 6.75 fF: 0.28u for 6.75 fF
XC1 x c1 cap_cmim w=2u l=2.25u                               ; b1: 6.75 fF
XW1 c1 b1 vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1       ; 0.28u per 6.75 fF: 0.28u for 6.75 fF
XC2 x c2 cap_cmim w=2u l=6.75u                               ; b2: 20.2 fF
XW2 c2 b2 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1       ; 0.28u per 6.75 fF: 0.84u for 20.2 fF
XC3 x c3 cap_cmim w=2u l=12.38u                              ; b3: 37.1 fF
XW3 c3 b3 vss vss sg13_lv_nmos w=1.55u l=0.13u ng=1      ; 0.28u per 6.75 fF: 1.55u for 37.1 fF
.ends vco_core_bank2

.subckt vco_core_bank3 x vss b0 b1 b2 b3
XC0 x c0 cap_cmim w=2u l=2.25u                               ; b0: 6.75 fF
XW0 c0 b0 vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1       ; 0.28u per 6.75 fF: 0.28u for 6.75 fF
XC1 x c1 cap_cmim w=2u l=2.25u                               ; b1: 6.75 fF
XW1 c1 b1 vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1       ; 0.28u per 6.75 fF: 0.28u for 6.75 fF
XC2 x c2 cap_cmim w=2u l=4.5u                               ; b2: 13.5 fF
XW2 c2 b2 vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1        ; 0.28u per 6.75 fF: 0.56u for 13.5 fF
XC3 x c3 cap_cmim w=4u l=6.75u                               ; b3: 40.5 fF
XW3 c3 b3 vss vss sg13_lv_nmos w=1.69u l=0.13u ng=1        ; 0.28u per 6.75 fF: 1.69u for 40.5 fF
.ends vco_core_bank3
