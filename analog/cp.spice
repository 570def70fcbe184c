* cp: current-steering charge pump with 4-bit current trim
.subckt cp vdd vss up upb dn dnb vr t0 t1 t2 t3 vctrl

* Iu loop: A1 holds na = Ru x Iu at vr
XA1t  s1 vpu vdd vdd sg13_lv_pmos w=4u l=2u ng=2      ; tail, 2 Iu
XA1k  s1 vss vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1   ; leaker ~1 uA: A1 runs before Iu exists
XA1p1 d1 vr  s1 vdd sg13_lv_pmos w=4u l=1u ng=2       ; PMOS pair: vr ~0.1 V; bulk to vdd lifts s1
XA1p2 o1 na  s1 vdd sg13_lv_pmos w=4u l=1u ng=2       ; input pair half on na, = XA1p1
XA1n1 d1 d1  vss vss sg13_lv_nmos w=1u l=1u ng=1      ; mirror load
XA1n2 o1 d1  vss vss sg13_lv_nmos w=1u l=1u ng=1      ; mirror output to o1, = XA1n1
XCc1  o1 vss cap_cmim w=26u l=26u                      ; 1 pF: dominant pole of the Iu loop (~2 MHz)
XMX   vpu o1 vss vss sg13_lv_nmos w=2u l=1u ng=1       ; drives the PMOS reference diode
XMPU  vpu vpu vdd vdd sg13_lv_pmos w=2u l=2u ng=1      ; diode; its own accuracy is inside the loop
* reference unit: cascoded like every pump unit, so the units copy Iu at the same Vds
XMUs  pu  vpu vdd vdd sg13_lv_pmos w=2u l=2u ng=1      ; unit: 2u/2u, Iu ~1.28 uA, weak inversion
XMUc  na  vpc pu  vdd sg13_lv_pmos w=4u l=0.5u ng=2    ; unit cascode, wide: room at vctrl = 0.8 V
XRu1  na  nu1 vss rppd w=1u l=38.5u b=0                ; Ru = 8 x 10 kohm (the filter's segment)
XRu2  nu1 nu2 vss rppd w=1u l=38.5u b=0                ; Ru segment 2 of 8, = XRu1
XRu3  nu2 nu3 vss rppd w=1u l=38.5u b=0                ; Ru segment 3 of 8, = XRu1
XRu4  nu3 nu4 vss rppd w=1u l=38.5u b=0                ; Ru segment 4 of 8, = XRu1
XRu5  nu4 nu5 vss rppd w=1u l=38.5u b=0                ; Ru segment 5 of 8, = XRu1
XRu6  nu5 nu6 vss rppd w=1u l=38.5u b=0                ; Ru segment 6 of 8, = XRu1
XRu7  nu6 nu7 vss rppd w=1u l=38.5u b=0                ; Ru segment 7 of 8, = XRu1
XRu8  nu7 vss vss rppd w=1u l=38.5u b=0                ; Ru segment 8 of 8, = XRu1

* NMOS reference: four PMOS units into a low-voltage cascode diode
XMRs  pr  vpu vdd vdd sg13_lv_pmos w=8u l=2u ng=4      ; 4 units
XMRc  vbn vpc pr  vdd sg13_lv_pmos w=16u l=0.5u ng=8   ; cascode of the 4 units, 4 x XMUc
XMNdc vbn vnc nd  vss sg13_lv_nmos w=8u l=1u ng=4      ; cascode of the diode (4 units)
XMNd  nd  vbn vss vss sg13_lv_nmos w=4u l=2u ng=4      ; 4 units of 1u/2u: Vgs ~0.4 V, cascode room at 125 C

* cascode gates: diodes one notch weaker than the units
XMPcb vpc vpc vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1    ; weak diode; sets the unit sources' Vsd ~0.22 V
XMPcs vpc vbn vss vss sg13_lv_nmos w=1u l=2u ng=1      ; one NMOS unit feeds it
XMPck vpc vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1  ; leaker ~1 uA: vpc before vbn at start-up
XMNcb vnc vnc vss vss sg13_lv_nmos w=0.3u l=2u ng=1    ; weak diode; sets the unit sinks' Vds ~0.21 V
XMNcs vnc vpu vdd vdd sg13_lv_pmos w=2u l=2u ng=1      ; one PMOS unit feeds it

* trim decode
XTi0p t0b t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; t0b inverter pull-up, minimum logic (PMOS wider)
XTi0n t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; t0b inverter pull-down, minimum logic
XTi1p t1b t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; t1b inverter pull-up, minimum logic (PMOS wider)
XTi1n t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; t1b inverter pull-down, minimum logic
XTi2p t2b t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; t2b inverter pull-up, minimum logic (PMOS wider)
XTi2n t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; t2b inverter pull-down, minimum logic
XTi3p t3b t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; t3b inverter pull-up, minimum logic (PMOS wider)
XTi3n t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; t3b inverter pull-down, minimum logic
* group gates: a bit low parks both gates of its group, two off devices in series
XG0a vpc0 t0  vpc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vpc to vpc0 (NMOS half), minimum L
XG0b vpc0 t0b vpc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vpc (PMOS half), same W as XG0a
XG0c vpc0 t0  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; bit low: parks vpc0 at vdd; narrow, it holds a gate
XG0d vnc0 t0  vnc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vnc to vnc0 (NMOS half), minimum L
XG0e vnc0 t0b vnc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vnc (PMOS half), same W as XG0d
XG0f vnc0 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; bit low: parks vnc0 at vss; narrow, it holds a gate
XG1a vpc1 t1  vpc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vpc to vpc1 (NMOS half), minimum L
XG1b vpc1 t1b vpc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vpc (PMOS half), same W as XG1a
XG1c vpc1 t1  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; bit low: parks vpc1 at vdd; narrow, it holds a gate
XG1d vnc1 t1  vnc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vnc to vnc1 (NMOS half), minimum L
XG1e vnc1 t1b vnc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vnc (PMOS half), same W as XG1d
XG1f vnc1 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; bit low: parks vnc1 at vss; narrow, it holds a gate
XG2a vpc2 t2  vpc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vpc to vpc2 (NMOS half), minimum L
XG2b vpc2 t2b vpc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vpc (PMOS half), same W as XG2a
XG2c vpc2 t2  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; bit low: parks vpc2 at vdd; narrow, it holds a gate
XG2d vnc2 t2  vnc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vnc to vnc2 (NMOS half), minimum L
XG2e vnc2 t2b vnc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vnc (PMOS half), same W as XG2d
XG2f vnc2 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; bit low: parks vnc2 at vss; narrow, it holds a gate
XG3a vpc3 t3  vpc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vpc to vpc3 (NMOS half), minimum L
XG3b vpc3 t3b vpc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vpc (PMOS half), same W as XG3a
XG3c vpc3 t3  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; bit low: parks vpc3 at vdd; narrow, it holds a gate
XG3d vnc3 t3  vnc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vnc to vnc3 (NMOS half), minimum L
XG3e vnc3 t3b vnc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vnc (PMOS half), same W as XG3d
XG3f vnc3 t3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; bit low: parks vnc3 at vss; narrow, it holds a gate

XG0g vpu0 t0  vpu vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vpu to vpu0 (NMOS half), minimum L
XG0h vpu0 t0b vpu vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vpu (PMOS half), same W as XG0g
XG0i vpu0 t0  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; bit low: parks vpu0 at vdd; narrow, it holds a gate
XG0j vbn0 t0  vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vbn to vbn0 (NMOS half), minimum L
XG0k vbn0 t0b vbn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vbn (PMOS half), same W as XG0j
XG0l vbn0 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; bit low: parks vbn0 at vss; narrow, it holds a gate
XG1g vpu1 t1  vpu vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vpu to vpu1 (NMOS half), minimum L
XG1h vpu1 t1b vpu vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vpu (PMOS half), same W as XG1g
XG1i vpu1 t1  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; bit low: parks vpu1 at vdd; narrow, it holds a gate
XG1j vbn1 t1  vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vbn to vbn1 (NMOS half), minimum L
XG1k vbn1 t1b vbn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vbn (PMOS half), same W as XG1j
XG1l vbn1 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; bit low: parks vbn1 at vss; narrow, it holds a gate
XG2g vpu2 t2  vpu vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vpu to vpu2 (NMOS half), minimum L
XG2h vpu2 t2b vpu vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vpu (PMOS half), same W as XG2g
XG2i vpu2 t2  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; bit low: parks vpu2 at vdd; narrow, it holds a gate
XG2j vbn2 t2  vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vbn to vbn2 (NMOS half), minimum L
XG2k vbn2 t2b vbn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vbn (PMOS half), same W as XG2j
XG2l vbn2 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; bit low: parks vbn2 at vss; narrow, it holds a gate
XG3g vpu3 t3  vpu vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vpu to vpu3 (NMOS half), minimum L
XG3h vpu3 t3b vpu vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vpu (PMOS half), same W as XG3g
XG3i vpu3 t3  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; bit low: parks vpu3 at vdd; narrow, it holds a gate
XG3j vbn3 t3  vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; bit high: passes vbn to vbn3 (NMOS half), minimum L
XG3k vbn3 t3b vbn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; bit high: passes vbn (PMOS half), same W as XG3j
XG3l vbn3 t3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; bit low: parks vbn3 at vss; narrow, it holds a gate

* up units into su: base 4, t0 1, t1 2, t2 4, t3 8
XUbs ub  vpu  vdd vdd sg13_lv_pmos w=8u l=2u ng=4      ; base: 4 units, 4 x XMUs (2u/2u)
XUbc su  vpc  ub  vdd sg13_lv_pmos w=16u l=0.5u ng=8   ; base cascode, 4 x XMUc (4u/0.5u)
XU0s u0  vpu0 vdd vdd sg13_lv_pmos w=2u l=2u ng=1      ; t0: 1 unit, = XMUs
XU0c su  vpc0 u0  vdd sg13_lv_pmos w=4u l=0.5u ng=2    ; t0 cascode, = XMUc
XU1s u1  vpu1 vdd vdd sg13_lv_pmos w=4u l=2u ng=2      ; t1: 2 units, 2 x XMUs
XU1c su  vpc1 u1  vdd sg13_lv_pmos w=8u l=0.5u ng=4    ; t1 cascode, 2 x XMUc
XU2s u2  vpu2 vdd vdd sg13_lv_pmos w=8u l=2u ng=4      ; t2: 4 units, 4 x XMUs
XU2c su  vpc2 u2  vdd sg13_lv_pmos w=16u l=0.5u ng=8   ; t2 cascode, 4 x XMUc
XU3s u3  vpu3 vdd vdd sg13_lv_pmos w=16u l=2u ng=8     ; t3: 8 units, 8 x XMUs
XU3c su  vpc3 u3  vdd sg13_lv_pmos w=32u l=0.5u ng=16  ; t3 cascode, 8 x XMUc
* down units from sd: base 4, t0 1, t1 2, t2 4, t3 8
XDbs db  vbn  vss vss sg13_lv_nmos w=4u l=2u ng=4      ; base: 4 NMOS units (1u/2u each), = XMNd
XDbc sd  vnc  db  vss sg13_lv_nmos w=8u l=1u ng=4      ; base cascode, 4 x 2u/1u, = XMNdc
XD0s d0  vbn0 vss vss sg13_lv_nmos w=1u l=2u ng=1      ; t0: 1 NMOS unit (1u/2u)
XD0c sd  vnc0 d0  vss sg13_lv_nmos w=2u l=1u ng=1      ; t0 cascode, 1 x 2u/1u
XD1s d1x vbn1 vss vss sg13_lv_nmos w=2u l=2u ng=2      ; t1: 2 NMOS units
XD1c sd  vnc1 d1x vss sg13_lv_nmos w=4u l=1u ng=2      ; t1 cascode, 2 x 2u/1u
XD2s d2  vbn2 vss vss sg13_lv_nmos w=4u l=2u ng=4      ; t2: 4 NMOS units
XD2c sd  vnc2 d2  vss sg13_lv_nmos w=8u l=1u ng=4      ; t2 cascode, 4 x 2u/1u
XD3s d3  vbn3 vss vss sg13_lv_nmos w=8u l=2u ng=8      ; t3: 8 NMOS units
XD3c sd  vnc3 d3  vss sg13_lv_nmos w=16u l=1u ng=8     ; t3 cascode, 8 x 2u/1u

* steering into vctrl or vdm
XSU1 vctrl upb su vdd sg13_lv_pmos w=8u l=0.13u ng=4    ; up=1: su -> vctrl
XSU2 vdm   up  su vdd sg13_lv_pmos w=8u l=0.13u ng=4    ; up=0: su -> dummy
XSD1 vctrl dn  sd vss sg13_lv_nmos w=2u l=0.13u ng=1    ; dn=1: vctrl -> sd
XSD2 vdm   dnb sd vss sg13_lv_nmos w=2u l=0.13u ng=1    ; dn=0: dummy -> sd

* A2: unity-gain buffer, vdm follows vctrl
XA2tp s2p vpu vdd vdd sg13_lv_pmos w=16u l=2u ng=8     ; 8 Iu tail (~20 uA)
XA2p1 e1  vctrl s2p vdd sg13_lv_pmos w=8u l=0.5u ng=4  ; PMOS pair: works up to ~0.5 V
XA2p2 vdm vdm   s2p vdd sg13_lv_pmos w=8u l=0.5u ng=4  ; PMOS pair half, gate on vdm (unity gain), = XA2p1
XA2m1 e1  e1  vss vss sg13_lv_nmos w=2u l=1u ng=2      ; its NMOS mirror
XA2m2 vdm e1  vss vss sg13_lv_nmos w=2u l=1u ng=2      ; mirror output to vdm, = XA2m1
XA2tn s2n vbn vss vss sg13_lv_nmos w=8u l=2u ng=8      ; 8 Iu tail (~20 uA)
XA2n1 f1  vctrl s2n vss sg13_lv_nmos w=4u l=0.5u ng=2  ; NMOS pair: works from ~0.45 V up
XA2n2 vdm vdm   s2n vss sg13_lv_nmos w=4u l=0.5u ng=2  ; NMOS pair half, gate on vdm (unity gain), = XA2n1
XA2m3 f1  f1  vdd vdd sg13_lv_pmos w=4u l=1u ng=2      ; its PMOS mirror
XA2m4 vdm f1  vdd vdd sg13_lv_pmos w=4u l=1u ng=2      ; mirror output to vdm, = XA2m3
XCdm  vdm vss cap_cmim w=18.3u l=18.3u                 ; 0.5 pF: holds vdm through a short pulse, A2's load pole

* wire estimates
cw_su su vss 10f                                       ; ~50 um of wire, su to the up switches
cw_sd sd vss 10f                                       ; ~50 um of wire, sd to the down switches
cw_vctrl vctrl vss 20f                                 ; ~100 um of wire to the vctrl pin
.ends cp
