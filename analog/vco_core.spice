* vco_core: three-stage differential ring of regenerative C2MOS latch delay elements
* (Chen, Liao and Tzou, ISCAS 2000, section 3) with a 4-bit cap_cmim band bank on every
* latch node.
*
* Ports: vdd vss vn2 vp1 en b0 b1 b2 b3 op on
*   vn2    gate bias of the I2 sinks (from vtoi); I2 discharges the high latch node from vdd
*          to vdd-|Vtp|, which sets a stage delay of about C |Vtp| / I2
*   vp1    gate bias of the small I1 sources (from vtoi) that cancel clock feedthrough
*   en     high runs the ring; low cuts every I2 and I1 path and holds every stage at
*          outp = vdd, outn = vss (no current; stage 1 then sits ready to discharge its outp,
*          so the ring starts on the first I2 edge when en rises)
*   b3..b0 band code = 8 b3 + 4 b2 + 2 b1 + b0; code +1 adds cap and slows the ring
*   op on  differential output (stage 3 latch nodes); both carry the same devices
*
* Ring: each element is non-inverting (outp follows inp after one delay); stage 1 takes
* stage 3's outputs crossed, so the period is six stage delays.

.subckt vco_core vdd vss vn2 vp1 en b0 b1 b2 b3 op on
* local decoupling of the two bias gates at the sinks and sources: the ring's edges kick
* them through Cgd (seen without them: vn2 down 90 mV at start, vp1 drifting 0.1 V over 10 ns
* at ss, -40 C, which slowed the start and moved the frequency from one period to the next).
XCDN vn2 vss cap_cmim w=26u l=26u                       ; 1 pF
XCDP vp1 vdd cap_cmim w=18u l=18u                       ; 0.5 pF, to vdd (the I1 sources' source rail)
* en buffer: enb for the PMOS headers and the hold pull-downs; ena, a second inversion,
* drives the footers and hold pull-ups, so that both polarities come from driven nodes
XMEI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; small: enb drives hold pull-downs and I1 headers, static in use
XMEI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; 2x XMEI1: threshold near vdd/2
XMEI3 ena enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives 6 footers and 3 hold pull-ups
XMEI4 ena enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; 2x XMEI3: threshold near vdd/2
* three stages; stage 1 input crossed
X1 vdd vss on op p1 n1 vn2 vp1 ena enb vco_core_dly
X2 vdd vss p1 n1 p2 n2 vn2 vp1 ena enb vco_core_dly
X3 vdd vss p2 n2 op on vn2 vp1 ena enb vco_core_dly
* stage 1 is the one stage whose hold state disagrees with its inputs (it sits ready to
* discharge p1), so its latch is bistable against the small in-cell holds; these stronger
* holds make the en-low state unique. Each node gets one of each polarity (the other off).
XHU1 p1 ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; beats the 0.35u NMOS stack holding p1 low
XDD1 p1 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; dummy (off): balances XHD1 on n1
XHD1 n1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; beats the 3u PMOS stack holding n1 high
XDU1 n1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; dummy (off): balances XHU1 on p1
* band bank: both nodes of a stage get the same bank (duty kept by symmetry); the weights
* are spread over the stages (the period is the sum of the six node delays), so that the
* least cmim (2u x 2u, 6 fF) can stand for a ring-total LSB below the 10% step.
XB1P p1 vss b0 b1 b2 b3 vco_core_bank1
XB1N n1 vss b0 b1 b2 b3 vco_core_bank1
XB2P p2 vss b0 b1 b2 b3 vco_core_bank2
XB2N n2 vss b0 b1 b2 b3 vco_core_bank2
XB3P op vss b0 b1 b2 b3 vco_core_bank3
XB3N on vss b0 b1 b2 b3 vco_core_bank3
* op/on are stage 3's latch nodes, loaded alike (each node carries the same devices)
.ends vco_core

* One regenerative delay element.
* Ports: vdd vss inp inn outp outn vn2 vp1 en enb
* Latch: inverter A drives outp from outn, inverter B drives outn from outp. Each is a C2MOS
* inverter whose two input-gated devices (gates inp or inn) sit at the rails and whose
* latch-gated devices (gates outp/outn) sit at the output (Fig. 8(b) arrangement): an
* input edge only charges the inner node against a rail, never shares charge with the
* output. Inverter A's input devices both take inn, B's both take inp, so in each half
* cycle a stack can only pull its output one way: there is never a path vdd to vss.
.subckt vco_core_dly vdd vss inp inn outp outn vn2 vp1 en enb
* inverter A (outp)
XPIA pa inn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; rail-side input device; in triode while its stack regenerates
XPDA outp outn pa vdd sg13_lv_pmos w=3u l=0.13u ng=1   ; latch device; turns on once outn < vdd-|Vtp|; sets the regeneration (3u: faster than 2u or 5u, self-load)
XNDA outp outn na vss sg13_lv_nmos w=0.35u l=0.13u ng=1 ; latch device; only completes a fall that I2 has begun, so kept small (less load)
XNIA na inn vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1   ; rail-side input device
* inverter B (outn), mirror image of A
XPIB pb inp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      ; mirror of XPIA
XPDB outn outp pb vdd sg13_lv_pmos w=3u l=0.13u ng=1    ; mirror of XPDA
XNDB outn outp nb vss sg13_lv_nmos w=0.35u l=0.13u ng=1  ; mirror of XNDA
XNIB nb inp vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1    ; mirror of XNIA
* I2 switches (S2 on outn gated by inp, S4 on outp gated by inn), each to its own sink
XS2 outn inp s2d vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; 2.5u: wider loads the node more than it frees the sink; its source follows inp, so it sets the sink's drain
XS4 outp inn s4d vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; equal to XS2: the same I2 switch on outp
XI2N s2d vn2 s2f vss sg13_lv_nmos w=16u l=0.5u ng=1    ; I2 sink, 2.67:1 copy of vtoi's 6u/0.5u vn2 diode; in triode early in each fall at the top of the window (drain under the switch)
XI2P s4d vn2 s4f vss sg13_lv_nmos w=16u l=0.5u ng=1    ; equal to XI2N
XF2N s2f en vss vss sg13_lv_nmos w=8u l=0.13u ng=1     ; footer: en low cuts I2; 8u at full gate drive, about 16 mV under the sink
XF2P s4f en vss vss sg13_lv_nmos w=8u l=0.13u ng=1     ; equal to XF2N
* I1 feedthrough sources (S1 on outp gated by inn, S3 on outn gated by inp), PMOS from vdd
XH1P h1p enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; header: en low cuts I1
XI1P s1s vp1 h1p vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; I1 source, 2:1 copy of vtoi's 2u/0.5u vp1 diode: I1 ~ I2/8 by sizing, which cancels the feedthrough dip and pre-charges the low node
XS1 outp inn s1s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small switch: I1 is at most ~50 uA
XH1N h1n enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; equal to XH1P
XI1N s3s vp1 h1n vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; equal to XI1P
XS3 outn inp s3s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; equal to XS1
* hold state for en low: outp pulled to vdd, outn to vss; each node also carries the
* other polarity's device, off, so both nodes see one NMOS and one PMOS drain
XHUP outp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small: holds outp at vdd unopposed; light load
XHDN outn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small: holds outn at vss, as XHUP; light node load
XDUP outn vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; dummy (off), matches XHUP on outn
XDDN outp vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; dummy (off), matches XHDN on outp
* estimated wire: latch node to its four next-stage gates and the bank, ~20 um each
cw_outp outp vss 4f                                    ; ~20 um estimated wire at 0.2 fF/um
cw_outn outn vss 4f                                    ; equal to cw_outp
.ends vco_core_dly

* Band banks, one a stage (each on both of its nodes): cap_cmim, each through an NMOS switch
* to vss; caps in multiples of the kit's least cmim (2u x 2u, about 6 fF). Ring-total weights
* in 6 fF units (u) summed over the three stages:
*   bit   stage 1   stage 2   stage 3   total
*   b0       0         6         6       2 u
*   b1      12         6         6       4 u
*   b2      18        18        12       8 u
*   b3      36        33        36      17.5 u
* The code-0 ring is an estimated ~15 u (a ~30 fF node), so the LSB step is ~13% of its cap (~10% of
* frequency); the carry steps (b2 - b1 - b0 = 2 u, b3 - b2 - b1 - b0 = 3.5 u) are at most ~13%
* of the cap they land on (4 u gave a 10.6% step at 7 to 8, tt), so every step is a drop of
* under ~10% of frequency. Code 15 has about 3x the code-0 cap, which covers the corners' spread.
* Switch widths scale with the cap (0.25u per 6 fF: Ron*C ~ 40 ps, well under the stage
* delay of the bands that use it), small so that an open bit adds little junction cap.
* An open bit's bottom plate floats and clamps itself one junction below vss in the first
* cycle; it then carries no charge.
.subckt vco_core_bank1 x vss b0 b1 b2 b3
XC1 x c1 cap_cmim w=2u l=4u                               ; b1: 12 fF
XW1 c1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; 0.25u per 6 fF: 0.5u for 12 fF
XC2 x c2 cap_cmim w=2u l=6u                               ; b2: 18 fF
XW2 c2 b2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1       ; 0.25u per 6 fF: 0.75u for 18 fF
XC3 x c3 cap_cmim w=4u l=6u                               ; b3: 36 fF
XW3 c3 b3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1        ; 0.25u per 6 fF: 1.5u for 36 fF
.ends vco_core_bank1

.subckt vco_core_bank2 x vss b0 b1 b2 b3
XC0 x c0 cap_cmim w=2u l=2u                               ; b0: 6 fF
XW0 c0 b0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1       ; 0.25u per 6 fF: 0.25u for 6 fF
XC1 x c1 cap_cmim w=2u l=2u                               ; b1: 6 fF
XW1 c1 b1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1       ; 0.25u per 6 fF: 0.25u for 6 fF
XC2 x c2 cap_cmim w=2u l=6u                               ; b2: 18 fF
XW2 c2 b2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1       ; 0.25u per 6 fF: 0.75u for 18 fF
XC3 x c3 cap_cmim w=2u l=11u                              ; b3: 33 fF
XW3 c3 b3 vss vss sg13_lv_nmos w=1.375u l=0.13u ng=1      ; 0.25u per 6 fF: 1.375u for 33 fF
.ends vco_core_bank2

.subckt vco_core_bank3 x vss b0 b1 b2 b3
XC0 x c0 cap_cmim w=2u l=2u                               ; b0: 6 fF
XW0 c0 b0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1       ; 0.25u per 6 fF: 0.25u for 6 fF
XC1 x c1 cap_cmim w=2u l=2u                               ; b1: 6 fF
XW1 c1 b1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1       ; 0.25u per 6 fF: 0.25u for 6 fF
XC2 x c2 cap_cmim w=2u l=4u                               ; b2: 12 fF
XW2 c2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; 0.25u per 6 fF: 0.5u for 12 fF
XC3 x c3 cap_cmim w=4u l=6u                               ; b3: 36 fF
XW3 c3 b3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1        ; 0.25u per 6 fF: 1.5u for 36 fF
.ends vco_core_bank3
