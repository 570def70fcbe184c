* lagoon-txclk pfd: reference buffer, three-state phase-frequency detector and the pump's dn cut
.subckt pfd vdd vss ref fb en dlim up upb dnp dnpb dn refo
* input squaring, ref side
XMr1n r1 ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small: light load on the source, low crowbar
XMr1p r1 ref vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMr1n for equal rise and fall
XMr2n r2 r1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; x2 of stage 1: sharpens the edge
XMr2p r2 r1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMr2n for equal rise and fall
* refo branch
XMo3n r3o r2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; as XMr3n: keeps refo's load off r2
XMo3p r3o r2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMo3n for equal rise and fall
XMo4n refo r3o vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1  ; x3 of XMo3n: drives refo (50 fF)
XMo4p refo r3o vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1  ; 2x XMo4n for equal rise and fall
* detector branch
XMr3n r3 r2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; same as XMo3n: r2's load matches f2's (XMd3 + XMf3)
XMr3p r3 r2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMr3n for equal rise and fall
XMr4n ckr r3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; drives the ref flop's 3 clock gates
XMr4p ckr r3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMr4n for equal rise and fall
* input squaring, fb side
XMf1n f1 fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; matched to XMr1n: equal ref and fb delay
XMf1p f1 fb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; matched to XMr1p
XMf2n f2 f1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; matched to XMr2n
XMf2p f2 f1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; matched to XMr2p
XMd3n f3d f2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; dummy = XMo3n: f2 loaded as r2
XMd3p f3d f2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; dummy, equal to XMo3p
XMf3n f3 f2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; matched to XMr3n
XMf3p f3 f2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; matched to XMr3p
XMf4n ckf f3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; matched to XMr4n: equal clock drive
XMf4p ckf f3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; matched to XMr4p
* flip-flops, D = 1
xffu vdd vss ckr rst enb nu pfd_ff
xffd vdd vss ckf rst enb nd pfd_ff
* outputs
xoutu vdd vss nu up upb vss vdd pfd_out k=1  ; k = 1: up/upb drive the pump's 8 um PMOS pair (est. 20 fF); never cut
xoutd vdd vss nd dnp dnpb cut cutb pfd_out k=0.8  ; k = 0.8: where the up and dn pulses came out equal into the pump
XMdmn dn nd vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1  ; XMin's 0.2u that k = 0.8 takes off nd: the logic's ungated dn
XMdmp dn nd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1  ; XMip's 0.4u that k = 0.8 takes off nd
* reset NOR
XMa1p a1 nu vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1  ; 3u series PMOS: the NOR's rise is in the reset loop
XMa2p andr nd a1 vdd sg13_lv_pmos w=3.0u l=0.13u ng=1  ; equal to XMa1p (series pair)
XMa1n andr nu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: the NOR's fall is outside the reset loop
XMa2n andr nd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; equal to XMa1n
* reset delay
xdl1 vdd vss andr d1 pfd_dly
XMd2n rst d1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; drives rst: four flop gates and est. 25 um of wire
XMd2p rst d1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMd2n for equal rise and fall
* enable
XMe1n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small: en is a static level; enb drives four gates
XMe1p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; 2x XMe1n
* dn cut: dk charges from dn's set through XRk, and the pump's dn ends when it crosses
XMkd vss nu vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1  ; dummy of XMkn: equal flop loads
XMkn dk nd vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1  ; empties XCk at once when dn resets
XRk dn dk vss rppd w=1u l=38.5u b=0  ; 10 kohm, the filter's segment: with XCk sets the cut length
XCk dk vss cap_cmim w=10u l=10u  ; 150 fF: cut 2.6 ns at tt (limit 4 at ss)
XMxn dkb dk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; senses dk; crowbar only while dk ramps
XMxp dkb dk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; 2x XMxn
XMln dlimb dlim vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; dlim is a static level
XMlp dlimb dlim vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; 2x XMln
XMg1p g1 dkb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; series pair: cut only with dlim high and dk past its threshold
XMg2p cutx dlimb g1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; equal to XMg1p
XMg1n cutx dkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; releases the cut when dk empties
XMg2n cutx dlimb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; equal to XMg1n
XMbn1 cutb cutx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives XMtn and XMtc in xoutd
XMbp1 cutb cutx vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMbn1
XMbn2 cut cutb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; drives XMtp, XMis and XMic in xoutd (5 um of gate)
XMbp2 cut cutb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMbn2
* wire estimates
cw_rst rst vss 5f  ; est. 25 um of reset wire to both flops
cw_ckr ckr vss 2f  ; wire estimate, ckr to the ref flop's clock gates
cw_ckf ckf vss 2f  ; equal to cw_ckr: matched clock wire
cw_refo refo vss 4f  ; wire estimate at refo; the bench adds the 50 fF load
.ends pfd

.subckt pfd_ff vdd vss ck rst enb n
* stage 1: a precharges while ck is low
XM0p x0 enb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 1 um: a's precharge is off the loop
XM1p x rst x0 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; equal to XM0p: series stack, outside the reset loop
XM2p a ck x vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; equal to XM0p: series stack, outside the reset loop
XM1n a rst vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; 1 um: pulls a low inside the reset loop (rst -> a -> n)
XM0n a enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; 0.3u: enb's pull-down is static, outside the reset loop
* stage 2: set on ck rising, cleared only by reset
* Give n no clocked pull-up: a flop that precharged n on ck's fall would follow its own clock
* and lose frequency detection.
XM2n n a y vss sg13_lv_nmos w=2.0u l=0.13u ng=1  ; 2 um: the set is in the reset loop
XM3n y ck vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1  ; equal to XM2n: series pair of the set path
XM4p n a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2 um = XM2n: reset is in the loop
* keeper: holds n through a reference or feedback period
XM5n nk n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum sense inverter
XM5p nk n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; 2x XM5n
XM6n n nk vss vss sg13_lv_nmos w=0.15u l=1u ng=1  ; weak: set and reset overdrive it 20x
XM6p n nk vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1  ; weak, as XM6n
.ends pfd_ff

.subckt pfd_out vdd vss n o ob cut cutb k=1
* cut high turns the pass gate off and holds o low and ob high; the flop's n is left alone
XMtn t cutb n vss sg13_lv_nmos w={0.75u*k} l=0.13u ng=1  ; 0.75 of XMin: at equal width o ran 18 ps ahead of ob
XMtp t cut n vdd sg13_lv_pmos w={1.5u*k} l=0.13u ng=1  ; 0.75 of XMip, as XMtn
XMtc t cutb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; holds t high while cut: minimum, one drain on t
XMin i n vss vss sg13_lv_nmos w={1.0u*k} l=0.13u ng=1  ; first inverter of ob's path (1.0u at k = 1)
XMip i n is vdd sg13_lv_pmos w={2.0u*k} l=0.13u ng=1  ; 2x XMin for equal rise and fall
XMis is cut vdd vdd sg13_lv_pmos w={12.0u*k} l=0.13u ng=1  ; series switch, off while cut: 6x XMip
XMic i cut vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; holds i low while cut: minimum, one drain on i
XMon o t vss vss sg13_lv_nmos w={2.0u*k} l=0.13u ng=1  ; drives the pump's switch gate (est. 20 fF at k = 1)
XMop o t vdd vdd sg13_lv_pmos w={4.0u*k} l=0.13u ng=1  ; 2x XMon for equal rise and fall
XMbn ob i vss vss sg13_lv_nmos w={2.0u*k} l=0.13u ng=1  ; matched to XMon so o and ob cross together
XMbp ob i vdd vdd sg13_lv_pmos w={4.0u*k} l=0.13u ng=1  ; matched to XMop, 2x XMbn
cw_o o vss 3f  ; wire estimate, o to the pump's switch gate
cw_ob ob vss 3f  ; equal to cw_o: matched output wire
.ends pfd_out

.subckt pfd_dly vdd vss i o
XMn o i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; small: 0.6 of XMd2n, adds delay
XMp o i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; 2x XMn for equal rise and fall
.ends pfd_dly
