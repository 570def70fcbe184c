* lagoon-txclk vtoi: control voltage to the ring's discharge current I2 and its matched I1
.subckt vtoi vdd vss vctrl ib vn2 vp1 fs
* bias from ib
XMPB ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1          ; diode for bias.ib_vtoi; L=1u for mirror accuracy
XMPC1 nbd ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1        ; 10 uA to the NMOS tail diode
XMNBD nbd nbd vss vss sg13_lv_nmos w=2u l=1u ng=1       ; tail reference diode (10 uA)
XMPX x ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1           ; 5 uA into the replica
* |Vtp| replica
XMRP vss vss x x sg13_lv_pmos w=4u l=0.5u ng=1          ; Vsg near |Vtp| at 5 uA; no body effect, as the ring's PMOS
* amplifier A1: y held at x
XMA1T t1 nbd vss vss sg13_lv_nmos w=2u l=1u ng=1        ; 10 uA tail: o1 slews the Irep gates in time
XMA1A o1 x t1 vss sg13_lv_nmos w=10u l=1u ng=1          ; pair: weak inversion, so the tail keeps headroom at Vrep = 0.30 V (ff, 125 C)
XMA1B d1 y t1 vss sg13_lv_nmos w=10u l=1u ng=1          ; pair half on y, = XMA1A
XMA1L d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1         ; mirror load, diode on the y side
XMA1M o1 d1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1         ; mirror output to o1, = XMA1L
XCC1 o1 vdd cap_cmim w=26u l=26u                        ; 1 pF: dominant pole of the replica loop, below the pole at y
XMP1 y o1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5        ; carries Irep ~ 70 uA into Rv; area with the current, for flicker
XRV y vss vss rppd w=5u l=132.73u b=0                  ; Rv ~ 6.9 kohm: Irep = Vrep/Rv ~ 70 uA at tt; wide for its noise
* replica filter, shorted by fs
XRF o1 o1f vss rppd w=0.5u l=960u b=0                   ; Rf ~ 500 kohm (drawn as a serpentine)
XCF o1f vdd cap_cmim w=73u l=73u                        ; Cf ~ 8 pF to vdd (the PMOS gate's source rail): 40 kHz with Rf
XMFN o1 fs o1f vss sg13_lv_nmos w=4u l=0.13u ng=1       ; fast-settle gate, o1 mid-rail: Ron*Cf ~ 40 ns
XMFP o1 fsb o1f vdd sg13_lv_pmos w=8u l=0.13u ng=1      ; PMOS half of the fast-settle gate, 2 x XMFN's W
XMFI1 fsb fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; fs inverter
XMFI2 fsb fs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; fs inverter pull-up, 2 x XMFI1's W
XMP1O vn2 o1f vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1     ; 1:5 copy of Irep, filtered gate: a larger fixed part narrows the bands hot
* amplifier A2: z held at vctrl
XMA2T t2 nbd vss vss sg13_lv_nmos w=20u l=1u ng=5       ; 100 uA tail: gm to drive XMPC's gates as fast as before
XMA2A o2 vctrl t2 vss sg13_lv_nmos w=50u l=0.5u ng=5  ; pair: weak inversion down to vctrl = 0.35 V
XMA2B d2 z t2 vss sg13_lv_nmos w=50u l=0.5u ng=5      ; pair half on z, = XMA2A
XMA2L d2 g2 vdd vdd sg13_lv_pmos w=20u l=1u ng=5        ; mirror load on the z side (as in A1), its gate one follower's Vgs below d2
XMA2M o2 g2 vdd vdd sg13_lv_pmos w=20u l=1u ng=5        ; mirror output to o2, = XMA2L
* level shift: d2 a follower's Vgs above the mirror's gate, the pair's drain room at 0.80 V
XMA2S vdd d2 g2 vss sg13_lv_nmos w=20u l=0.5u ng=5      ; follower in weak inversion: shift ~0.35 V at tt, less than the load's Vsg
XMA2Q g2 nbd vss vss sg13_lv_nmos w=5u l=1u ng=5        ; 25 uA for the follower, a quarter of A2's tail
XCC2 o2 vdd cap_cmim w=58u l=58u                        ; 5 pF: dominant pole of the control loop, ahead of the pole at z; scaled with A2's gm
XMPC z o2 vdd vdd sg13_lv_pmos w=480u l=1u ng=60        ; Ictl up to 480 uA; low Vsg, large area for flicker
XRC z vss vss rppd w=5u l=31.88u b=0                   ; Rc ~ 1.66 kohm: Ictl = vctrl/Rc, 210 to 480 uA over the window; wide for its noise
XMPCO vn2 o2 vdd vdd sg13_lv_pmos w=480u l=1u ng=60    ; output copy of Ictl (1:1), = XMPC
* outputs
XMN2 vn2 vn2 vss vss sg13_lv_nmos w=21.25u l=0.5u ng=5 ; vn2 diode, Iout ~225 to 495 uA; wide, so I2 takes little of its noise
XMN1 vp1 vn2 vss vss sg13_lv_nmos w=5u l=0.5u ng=5     ; Iout/4.25 into the vp1 diode: stiff against the ring's kicks
XMP1D vp1 vp1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5    ; vp1 diode: the ring's I1 sources copy it 0.4:1, I1 = I2/8
.ends vtoi
