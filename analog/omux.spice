* lagoon-txclk omux: glitch-free 2:1 clock mux, loop clock (pll) or reference bypass (ref)
.subckt omux_dff vdd vss d ck ckb clr clrb q
* master: TG in (on when ck high), mb = NAND(a, clrb), clocked keeper mb -> a (on when ck low)
XMNT1 d ck a vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; input TG, minimum
XMPT1 d ckb a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; TG's PMOS half, minimum as XMNT1
XMPN1 mb a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; NAND2 pull-ups, parallel, minimum
XMPN2 mb clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; NAND2 pull-up on clrb, minimum
XMNN1 mb a nm vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; NAND2 stack, minimum (drives 2 gates)
XMNN2 nm clrb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; NAND2 stack on clrb, matches XMNN1
XMPK1 ka ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; keeper, clocked inverter: off while TG1 is on
XMPK2 a mb ka vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; keeper pull-up, minimum: it only holds a
XMNK2 a mb kb vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; keeper pull-down, 0.3u: only holds a, light load
XMNK1 kb ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; keeper clock switch, off while TG1 is on; as XMNK2
* slave: TG in (on when ck low), q = NOR(s, clr), clocked keeper q -> s (on when ck high)
XMNT3 mb ckb s vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; input TG, minimum
XMPT3 mb ck s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; TG's PMOS half, minimum as XMNT3
XMPR1 pr s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; NOR2 series pull-ups, 2x width
XMPR2 q clr pr vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; NOR2 series pull-up on clr, 2x width as XMPR1
XMNR1 q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; NOR2 pull-downs, parallel, minimum
XMNR2 q clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; NOR2 pull-down on clr, minimum
XMPK3 ks ckb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; keeper, clocked inverter: off while TG3 is on
XMPK4 s q ks vdd sg13_lv_pmos w=0.5u l=0.13u ng=1         ; keeper pull-up, minimum: it only holds s
XMNK4 s q kt vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; keeper pull-down, 0.3u: only holds s, light load
XMNK3 kt ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; keeper clock switch, off while TG3 is on; as XMNK4
cw_a a vss 0.5f                                           ; 2.5 um planned wire each storage node
cw_s s vss 0.5f                                           ; 2.5 um planned wire, slave storage node
cw_q q vss 1f                                             ; 5 um to the next flop / gate
.ends omux_dff
*
* omux_inv: plain inverter, parameterised NMOS width, PMOS twice it (threshold near vdd/2)
.subckt omux_inv vdd vss a y wn=0.5u
XMP y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1        ; 2x wn: Wp/Wn 2:1 puts the threshold near vdd/2
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1          ; wn set by the instance for its load
.ends omux_inv
*
* omux_nand2: NAND2, series NMOS at 2x so rise and fall match an inverter of width wn
.subckt omux_nand2 vdd vss a b y wn=0.5u
XMPA y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1       ; parallel pull-up at 2x wn, as the inverter's PMOS
XMPB y b vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1       ; same as XMPA
XMNA y a n1 vss sg13_lv_nmos w={2*wn} l=0.13u ng=1  ; series at 2x wn: stack pulls down as one wn NMOS
XMNB n1 b vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1  ; same as XMNA
.ends omux_nand2
*
* omux_nor2: NOR2, series PMOS at 4x
.subckt omux_nor2 vdd vss a b y wn=0.5u
XMPA p1 a vdd vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1  ; series at 4x wn: stack pulls up as 2x wn PMOS
XMPB y b p1 vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1    ; same as XMPA
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1     ; parallel pull-down at wn, as the inverter's NMOS
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1     ; same as XMNA
.ends omux_nor2
*
* omux_cdel: clear delay, kb = 1 is "keep running"; c = 1 clears (~2.5 ns after kb falls)
.subckt omux_cdel vdd vss kb c cb
XR1 kb kd vss rppd w=0.5u l=46u b=0                      ; 24 kohm (260 ohm/sq x 92 sq)
XC1 kd vss cap_cmim w=10u l=10u                          ; 150 fF: RC 3.6 ns, 0.69 RC ~2.5 ns to vdd/2
Xs1 vdd vss kd c omux_inv wn=0.5u                        ; squares the slow RC ramp; c = 1 while clearing
Xs2 vdd vss c cb omux_inv wn=1u                          ; cb = 0 while clearing (drives 4 latch gates)
.ends omux_cdel
*
.subckt omux vdd vss pll ref bypass pll_dead ref_dead rstb o sel_pll
* clock input buffers
* Clock the flops and the gate from one squared clock: an enable that moves after the flop's
* falling edge then always meets a low clock.
Xpb1 vdd vss pll p1 omux_inv wn=0.5u                     ; pll input: ~3 fF load on obuf
Xpb2 vdd vss p1 pc omux_inv wn=1.5u                      ; fanout 3: drives 2 flop clocks and the gate
Xrb1 vdd vss ref r1 omux_inv wn=0.5u                     ; ref input: same as the pll side
Xrb2 vdd vss r1 rc omux_inv wn=1.5u                      ; equal to Xpb2: fanout 3 on the ref side
Xpbb vdd vss pc pcb omux_inv wn=0.5u                     ; pll side's second phase, shared by both flops
Xrbb vdd vss rc rcb omux_inv wn=0.5u                     ; ref side's second phase
cw_p1 p1 vss 1f                                          ; 5 um planned wire between the input inverters
cw_r1 r1 vss 1f                                          ; equal to cw_p1
cw_pc pc vss 4f                                          ; 20 um planned wire to flops and gate
cw_rc rc vss 4f                                          ; equal to cw_pc
cw_pcb pcb vss 3f                                        ; 15 um planned wire to the two flops
cw_rcb rcb vss 3f                                        ; equal to cw_pcb
* control inputs
Xbi vdd vss bypass bypb omux_inv wn=0.5u                 ; minimum: bypb drives one NOR2 input, static
Xri vdd vss rstb rstn omux_inv wn=0.5u                   ; rstn = 1 in reset
Xkp vdd vss pll_dead rstn kpb omux_nor2 wn=0.5u          ; kpb = 0: clear the pll side
Xkr vdd vss ref_dead rstn krb omux_nor2 wn=0.5u          ; krb = 0: clear the ref side
Xdp vdd vss kpb clp clpb omux_cdel
Xdr vdd vss krb clr clrb omux_cdel
* requests, cross-coupled with the other side's enable
Xqp vdd vss bypass en_r d_p omux_nor2 wn=0.5u            ; d_p = not(bypass or en_r)
Xqr vdd vss bypb en_p d_r omux_nor2 wn=0.5u              ; d_r = not(bypb or en_p)
* two flops a side, on the side's own falling edge
Xf1p vdd vss d_p pc pcb clp clpb q1p omux_dff
Xf2p vdd vss q1p pc pcb clp clpb en_p omux_dff
Xf1r vdd vss d_r rc rcb clr clrb q1r omux_dff
Xf2r vdd vss q1r rc rcb clr clrb en_r omux_dff
* gate and combine, fanout ~3 a stage
Xgp vdd vss pc en_p gp omux_nand2 wn=1u                  ; wn 1u: fanout ~3 stage, gates pc with en_p
Xgr vdd vss rc en_r gr omux_nand2 wn=1u                  ; equal to Xgp: ref path matches pll path
Xgo vdd vss gp gr og omux_nand2 wn=1u                    ; wn 1u: fanout ~3 stage, combines gp and gr
Xob1 vdd vss og o1 omux_inv wn=1u                        ; wn 1u: drives Xob2 (wn 2u)
Xob2 vdd vss o1 o omux_inv wn=2u                         ; drives odrv's input (~12 fF) and wire
cw_o o vss 6f                                            ; 30 um planned wire to odrv
* status
Xsb1 vdd vss en_p sb omux_inv wn=0.5u                    ; minimum: status path, static
Xsb2 vdd vss sb sel_pll omux_inv wn=0.5u                 ; minimum: sel_pll is a static status output
.ends omux
