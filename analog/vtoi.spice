* vtoi: control voltage to the ring's discharge current I2 (and its matched I1).
*
* Ports: vdd vss vctrl ib vn2 vp1 fs
*   vctrl  loop filter voltage, 0.35 to 0.80 V; gates only (no DC load on the filter)
*   ib     10 uA sink from the bias block; vtoi presents a diode-connected PMOS here
*   vn2    gate of the ring's NMOS I2 sinks (vtoi's diode carries I2/2.67)
*   vp1    gate of the ring's PMOS I1 sources (vtoi's diode carries I1/2, I1 = I2/8)
*   fs     fast settle, active high (sequencer, during BIAS_WAIT): shorts the replica
*          filter's resistor so that Cf follows A1's output while the bias comes up, and
*          I2 is settled when fs falls (instead of a 4 us filter time constant)
*
* Iout (into the vn2 diode) = Irep + Ictl, both mirrored 1:1:
*   Irep = Vrep / Rv    Vrep = Vsg of a PMOS replica (bulk at source) at 5 uA ~ |Vtp|;
*                       an amplifier holds Vrep across Rv (rppd). Its output (a PMOS gate)
*                       reaches the output copy through Rf-Cf (rppd, cap_cmim), a 40 kHz
*                       low-pass that takes the replica's, Rv's and the amplifier's noise
*                       out of I2 (architecture, Frequency and control plan).
*   Ictl = vctrl / Rc   an amplifier holds vctrl across Rc (rppd); unfiltered, so the
*                       control path to the ring has its -3 dB above 100 MHz.
* So I2 = (|Vtp|/Rv) (1 + (Rv/Rc) vctrl/|Vtp|), the architecture's (|Vtp|/Rv)(a + b vctrl)
* with a = 1 and b = Rv/(Rc |Vtp|): the vctrl part is scaled by Rc, not by the replica.
* Rv/Rc sets the share of the fixed part: the ring's frequency goes as about I2^0.4 (part
* of each stage delay is regeneration), so a window ratio near 1.28 needs I2(0.80)/I2(0.35)
* near 1.85, which wants a fixed part of about 18% of I2 at the top of the window; Rv is
* set a little higher (fixed part ~12%) so that band 15 reaches under 300 MHz at ff.
* Both amplifiers are NMOS-input, with wide pairs in weak inversion so that their tails keep
* some headroom at vctrl = 0.35 V; a PMOS pair has none at vctrl = 0.80 V on a 1.14 V supply.
* Supply: Iout, Irep, Ictl, the vp1 branch, 40 uA of tails, tail reference and replica, 10 uA on ib.

.subckt vtoi vdd vss vctrl ib vn2 vp1 fs
* ---- bias from the bias block's 10 uA
XMPB ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1          ; diode for bias.ib_vtoi; L=1u for mirror accuracy
XMPC1 nbd ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1        ; 10 uA to the NMOS tail diode
XMNBD nbd nbd vss vss sg13_lv_nmos w=2u l=1u ng=1       ; tail reference diode (10 uA)
XMPX x ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1           ; 5 uA into the replica
* ---- |Vtp| replica: PMOS with bulk at source, gate and drain at vss
XMRP vss vss x x sg13_lv_pmos w=4u l=0.5u ng=1          ; Vsg at 5 uA in 8 squares, near |Vtp|; no body effect, like the ring's latch PMOS (source at vdd)
* ---- amplifier A1: holds y at x (NMOS pair, PMOS mirror load; output o1 drives MP1)
XMA1T t1 nbd vss vss sg13_lv_nmos w=1u l=1u ng=1        ; 5 uA tail
XMA1A o1 x t1 vss sg13_lv_nmos w=10u l=1u ng=1          ; pair: weak inversion, so the tail keeps headroom at Vrep = 0.30 V (ff, 125 C)
XMA1B d1 y t1 vss sg13_lv_nmos w=10u l=1u ng=1          ; pair half on y, = XMA1A
XMA1L d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1         ; mirror load (diode on the y side, so y up -> o1 up -> less current: negative feedback)
XMA1M o1 d1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1         ; mirror output to o1, = XMA1L
XCC1 o1 vdd cap_cmim w=26u l=26u                        ; 1 pF: dominant pole of the replica loop, below the pole at y
XMP1 y o1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1         ; carries Irep ~ 13 uA into Rv
XRV y vss vss rppd w=1u l=134u b=0                      ; Rv ~ 35 kohm: Irep = Vrep/Rv ~ 13 uA at tt
* ---- replica filter: Rf-Cf between A1's output and the output copy; fs shorts Rf
XRF o1 o1f vss rppd w=0.5u l=960u b=0                   ; Rf ~ 500 kohm (drawn as a serpentine)
XCF o1f vdd cap_cmim w=73u l=73u                        ; Cf ~ 8 pF to vdd (the PMOS gate's source rail): 40 kHz with Rf
XMFN o1 fs o1f vss sg13_lv_nmos w=4u l=0.13u ng=1       ; fast-settle switch (transmission gate); o1 sits mid-rail, so both halves
*                                                         are wide: Ron ~ 5 kohm, Ron*Cf ~ 40 ns (1u/2u left 3 mV across it at 2.5 us, sf)
XMFP o1 fsb o1f vdd sg13_lv_pmos w=8u l=0.13u ng=1      ; PMOS half of the fast-settle gate, 2 x XMFN's W
XMFI1 fsb fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; fs inverter
XMFI2 fsb fs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; fs inverter pull-up, 2 x XMFI1's W
XMP1O vn2 o1f vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1    ; output copy of Irep (1:1), filtered gate
* ---- amplifier A2: holds z at vctrl; Ictl = vctrl / Rc
XMA2T t2 nbd vss vss sg13_lv_nmos w=4u l=1u ng=1        ; 20 uA tail: gm for low input noise and a fast loop
XMA2A o2 vctrl t2 vss sg13_lv_nmos w=20u l=1u ng=1      ; pair: weak inversion down to vctrl = 0.35 V; large area for low flicker
XMA2B d2 z t2 vss sg13_lv_nmos w=20u l=1u ng=1          ; pair half on z, = XMA2A
XMA2L d2 g2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1         ; mirror load on the z side (as in A1), its gate one follower's Vgs below d2
XMA2M o2 g2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1         ; mirror output to o2, = XMA2L
* level shift: d2 sits a follower's Vgs above the mirror's gate instead of at it, which gives
* the input pair its drain room at vctrl = 0.80 V
XMA2S vdd d2 g2 vss sg13_lv_nmos w=4u l=0.5u ng=1       ; follower in weak inversion: shift ~0.3 V, less than the load's Vsg
XMA2Q g2 nbd vss vss sg13_lv_nmos w=1u l=1u ng=1        ; 5 uA for the follower, half the nbd diode
XCC2 o2 vdd cap_cmim w=26u l=26u                        ; 1 pF: dominant pole of the control loop, ahead of the pole at z
XMPC z o2 vdd vdd sg13_lv_pmos w=96u l=1u ng=12        ; carries Ictl up to 86 uA; W/L 3x for a low Vsg (A2's pair drain room), 12x area for flicker
XRC z vss vss rppd w=1u l=36u b=0                       ; Rc ~ 9.3 kohm: Ictl = vctrl/Rc, 38 to 86 uA over the window
XMPCO vn2 o2 vdd vdd sg13_lv_pmos w=96u l=1u ng=12    ; output copy of Ictl (1:1), = XMPC
* ---- outputs
XMN2 vn2 vn2 vss vss sg13_lv_nmos w=6u l=0.5u ng=1    ; vn2 diode: Iout ~ 50 to 100 uA; ring sinks 16u/0.5u are 2.67x copies
XMN1 vp1 vn2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1     ; Iout/6 into the vp1 diode (stiff enough that the ring's kicks settle in a period)
XMP1D vp1 vp1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1     ; vp1 diode: the ring's 4u/0.5u I1 sources carry 2x = Iout/3 = I2/8
.ends vtoi
