* lagoon-txclk div2: input buffer and true-single-phase divide-by-2
.subckt div2 vdd vss ck q
* input buffer
XMb1n k1 ck vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  ; small: the ring leg sees est. 2 fF
XMb1p k1 ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  ; 2x XMb1n for equal rise and fall
XMb2n ckb k1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; x3 of stage 1: sharp clock edges
XMb2p ckb k1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  ; 2x XMb2n for equal rise and fall
cw_ck ckb vss 2f  ; wire estimate, ckb to the flop's clock gates
* true-single-phase flip-flop, D = qi: toggles on ck rising
* stage 1 (ck low: s1 = not qi; ck high: s1 holds, or can only fall)
XM1p a qi vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 1 um: stage 1 pull-up, two-high with XM2p
XM2p s1 ckb a vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; clocked series PMOS, equal to XM1p
XM1n s1 qi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: a single NMOS, no stack, so half the PMOS
* stage 2 (ck low: precharge s2 = 1; ck high: s2 = not s1)
XM3p s2 ckb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 1 um: precharges s2 while ck is low
XM2n s2 s1 b vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; 1 um, two-high with XM3n: evaluates s2 on ck high
XM3n b ckb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; clocked foot of the stack, equal to XM2n
* stage 3 (ck high: qi = not s2; ck low: qi holds)
XM4p qi s2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 1 um: pulls qi high when s2 falls
XM4n qi ckb c vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; 1 um, two-high with XM5n: pulls qi low on ck high
XM5n c s2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; equal to XM4n (series pair)
* output inverter
XMon q qi vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1  ; isolates qi, drives div456 (5 fF)
XMop q qi vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1  ; 2x XMon for equal rise and fall
cw_q q vss 4f  ; wire estimate, q to div456's clock buffer
.ends div2
