* lagoon-txclk pfd: reference buffer and three-state phase-frequency detector
* (architecture, Blocks and ports: pfd). Ports: vdd vss ref fb en up upb dn dnb refo.
*
* ref  : 40 MHz reference pin, 1 ns 10-90% edges behind 200 ohm. Squared by a four-inverter
*        chain; refo (to the logic and the output mux) and the detector's own clock leave
*        the second inverter on separate branches, so refo's load does not move the
*        detector's timing.
* fb   : the feedback divider's output; it passes an identical chain (with an equal dummy
*        where ref has its refo branch), so ref and fb reach the flops with equal delay.
* up/dn: two resettable true-single-phase flip-flops, D tied high, clocked by ref and fb.
*        When both are set, NOR of their inverted states -> reset delay -> both flops reset
*        (the three-state PFD of Chen, Liao and Tzou, section 4). The reset loop makes the
*        up and dn pulses wide enough (about 200 ps at zero phase error at tt) that the
*        pump's switches turn fully on before they close, which removes the dead zone.
* en   : low holds both flops reset (up = dn = 0, upb = dnb = 1).
* upb/dnb : the complements for the current-steering pump, timed with up/dn: each true
*        output is a pass gate then an inverter, each complement two inverters.
*
.subckt pfd vdd vss ref fb en up upb dn dnb refo
* ---- input squaring, ref side
* first stage small: it loads the 200 ohm source little (est. 2 fF, 0.4 ps) and keeps the
* crowbar current of the 1.25 ns ramp small
XMr1n r1 ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small: light load on the source, low crowbar
XMr1p r1 ref vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMr1n for equal rise and fall
* second stage: x2, sharpens the edge before the branch point
XMr2n r2 r1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; x2 of stage 1: sharpens the edge
XMr2p r2 r1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMr2n for equal rise and fall
* refo branch: x3 last stage for the output mux, the logic and their wire (50 fF in the
* bench: 108 ps rise, 89 ps fall 10-90% at tt, scratch run)
XMo3n r3o r2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; as XMr3n: keeps refo's load off r2
XMo3p r3o r2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMo3n for equal rise and fall
XMo4n refo r3o vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1  ; x3 of XMo3n: drives refo (50 fF)
XMo4p refo r3o vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1  ; 2x XMo4n for equal rise and fall
* detector branch: drives the ref flip-flop's three clock gates
XMr3n r3 r2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; same as XMo3n: r2's load matches f2's (XMd3 + XMf3)
XMr3p r3 r2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMr3n for equal rise and fall
XMr4n ckr r3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; drives the ref flop's 3 clock gates
XMr4p ckr r3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMr4n for equal rise and fall
* ---- input squaring, fb side: the same chain; the dummy stands where refo's branch is
XMf1n f1 fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; matched to XMr1n: equal ref and fb delay
XMf1p f1 fb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; matched to XMr1p
XMf2n f2 f1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; matched to XMr2n
XMf2p f2 f1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; matched to XMr2p
* dummy: same gate load on f2 as refo's first stage puts on r2
XMd3n f3d f2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; dummy = XMo3n: f2 loaded as r2
XMd3p f3d f2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; dummy, equal to XMo3p
XMf3n f3 f2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; matched to XMr3n
XMf3p f3 f2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; matched to XMr3p
XMf4n ckf f3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; matched to XMr4n: equal clock drive
XMf4p ckf f3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; matched to XMr4p
* ---- the two flip-flops (D = 1), reset rst
xffu vdd vss ckr rst enb nu pfd_ff
xffd vdd vss ckf rst enb nd pfd_ff
* ---- outputs: true = pass gate + inverter, complement = inverter + inverter (matched).
* Drives follow the pump's switch gates: up/upb steer its 8 um PMOS pair (est. 20 fF with
* wire), dn/dnb its 2 um NMOS pair (est. 6 fF). k = 0.8 on dn, not the load ratio: it is the
* size at which the up and dn pulses came out equal into the pump (201 / 206 ps at tt,
* scratch run); at k = 0.5 dn ran 23 ps wider, which the loop would lock out as offset.
xoutu vdd vss nu up upb pfd_out k=1  ; k = 1: up/upb drive the pump's 8 um PMOS pair (est. 20 fF)
xoutd vdd vss nd dn dnb pfd_out k=0.8  ; k = 0.8: where the up and dn pulses came out equal into the pump
* nd's dummy: the gate area the smaller dn stage leaves off nd, so both flops see nearly equal load
XMdmn vss nd vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1  ; XMin's 0.2u that k = 0.8 takes off nd
XMdmp vdd nd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1  ; XMip's 0.4u that k = 0.8 takes off nd
* ---- reset: both set (nu = nd = 0) -> NOR high -> delay -> rst high
* NOR: it sits in the reset loop, so it is sized for speed: series PMOS 3u each, NMOS 0.5u
* (it only has to fall once both flops are reset, which is outside the loop)
XMa1p a1 nu vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1  ; 3u series PMOS: the NOR's rise is in the reset loop
XMa2p andr nd a1 vdd sg13_lv_pmos w=3.0u l=0.13u ng=1  ; equal to XMa1p (series pair)
XMa1n andr nu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: the NOR's fall is outside the reset loop
XMa2n andr nd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; equal to XMa1n
* reset delay: two inverters after the NOR. The loop without them (flop set -> NOR -> flop
* reset) already gave up/dn pulses of 112 ps (ff) to 225 ps (ss) at zero phase error, which
* the pump followed with no dead zone (pfd bench); the pair adds 44 ps at tt (162 -> 206 ps)
* as margin for the pump's switches at the fast corner, and no more: a longer pulse only
* adds static phase offset and reference spur (the architecture's budget: <= 250 ps).
xdl1 vdd vss andr d1 pfd_dly
* second inverter: drives rst (four gates of the flops and est. 25 um of wire, cw_rst 5 fF)
XMd2n rst d1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; drives rst: four flop gates and est. 25 um of wire
XMd2p rst d1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMd2n for equal rise and fall
* en low: enb high holds both flops reset (up = dn = 0) through their enb inputs
XMe1n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small: en is a static level; enb drives four gates
XMe1p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; 2x XMe1n
* planned wire: the reset net runs to both flops (est. 25 um)
cw_rst rst vss 5f  ; est. 25 um of reset wire to both flops
cw_ckr ckr vss 2f  ; wire estimate, ckr to the ref flop's clock gates
cw_ckf ckf vss 2f  ; equal to cw_ckr: matched clock wire
cw_refo refo vss 4f  ; wire estimate at refo; the bench adds the 50 fF load
.ends pfd
*
* pfd_ff: resettable true-single-phase flip-flop with D = 1. Output n (active low: n = 0
* when set). ck low with rst low precharges a = 1 and n = 1; ck rising discharges n
* (set). rst high pulls a low, which turns n's reset PMOS on (n = 1) and holds a low until
* ck falls, so a reset while ck is still high cannot set the flop again. enb high (en low)
* holds a low, and so n high, whatever ck does.
.subckt pfd_ff vdd vss ck rst enb n
* stage 1: a = 1 only through the three PMOS (en high, rst low, ck low); not in the reset
* loop, so 1 um is plenty (a recharges in the 12.5 ns low phase of ck)
XM0p x0 enb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 1 um: a's precharge is off the loop
XM1p x rst x0 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; equal to XM0p: series stack, outside the reset loop
XM2p a ck x vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; equal to XM0p: series stack, outside the reset loop
* reset pull-down of a: in the reset loop (rst -> a -> n), so 1 um; enb's pull-down is not
XM1n a rst vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; 1 um: pulls a low inside the reset loop (rst -> a -> n)
XM0n a enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; 0.3u: enb's pull-down is static, outside the reset loop
* stage 2: precharge by ck, evaluate through a and ck; 2 um series NMOS: the set is in the
* reset loop (ck -> n fall, 68 ps at tt from ck's 50% point, scratch run)
XM3p n ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 1 um: precharges n in ck's 12.5 ns low phase
XM2n n a y vss sg13_lv_nmos w=2.0u l=0.13u ng=1  ; 2 um: the set is in the reset loop
XM3n y ck vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1  ; equal to XM2n: series pair of the set path
* reset pull-up of n: in the reset loop, as wide as the evaluation NMOS
XM4p n a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2 um = XM2n: reset is in the loop
.ends pfd_ff
*
* pfd_out: o = not n through a pass gate and an inverter, ob = n through two inverters;
* the always-on pass gate stands for the first inverter's delay, so o and ob cross together
* (the gate is 0.75 of the inverter's width: at equal width it ran 18 ps ahead).
* k scales the whole stage to the gate it drives (k = 1: 2 um / 4 um output, est. 20 fF).
.subckt pfd_out vdd vss n o ob k=1
XMtn t vdd n vss sg13_lv_nmos w={0.75u*k} l=0.13u ng=1  ; 0.75 of XMin: at equal width o ran 18 ps ahead of ob
XMtp t vss n vdd sg13_lv_pmos w={1.5u*k} l=0.13u ng=1  ; 0.75 of XMip, as XMtn
XMin i n vss vss sg13_lv_nmos w={1.0u*k} l=0.13u ng=1  ; first inverter of ob's path (1.0u at k = 1)
XMip i n vdd vdd sg13_lv_pmos w={2.0u*k} l=0.13u ng=1  ; 2x XMin for equal rise and fall
XMon o t vss vss sg13_lv_nmos w={2.0u*k} l=0.13u ng=1  ; drives the pump's switch gate (est. 20 fF at k = 1)
XMop o t vdd vdd sg13_lv_pmos w={4.0u*k} l=0.13u ng=1  ; 2x XMon for equal rise and fall
XMbn ob i vss vss sg13_lv_nmos w={2.0u*k} l=0.13u ng=1  ; matched to XMon so o and ob cross together
XMbp ob i vdd vdd sg13_lv_pmos w={4.0u*k} l=0.13u ng=1  ; matched to XMop, 2x XMbn
cw_o o vss 3f  ; wire estimate, o to the pump's switch gate
cw_ob ob vss 3f  ; equal to cw_o: matched output wire
.ends pfd_out
*
* pfd_dly: the reset delay's first stage, fanout 1.7 into the rst driver (3.0 um of gate over 1.8 um).
.subckt pfd_dly vdd vss i o
XMn o i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; small: 0.6 of XMd2n, adds delay
XMp o i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; 2x XMn for equal rise and fall
.ends pfd_dly
