* lf: second-order passive loop filter, preset ladder and the pump's reference vr
.subckt lf vdd vss vctrl plo pmid phi vr
* loop filter
XR1a vctrl nr  vss rppd w=1u l=38.5u b=0      ; 10 kohm segment (the pump's Ru is eight of these)
XR1b nr    vz  vss rppd w=1u l=38.5u b=0      ; 10 kohm segment; R = 20 kohm
XC1a vz vss cap_cmim w=72.7u l=72.7u          ; C1 in four equal plates, 4 x 7.95 pF = 31.8 pF
XC1b vz vss cap_cmim w=72.7u l=72.7u          ; C1 plate 2 of 4, = XC1a
XC1c vz vss cap_cmim w=72.7u l=72.7u          ; C1 plate 3 of 4, = XC1a
XC1d vz vss cap_cmim w=72.7u l=72.7u          ; C1 plate 4 of 4, = XC1a
XC2  vctrl vss cap_cmim w=29.1u l=29.1u       ; C2 = C1/25 = 1.27 pF

* preset decode: en_l = plo | pmid | phi powers the ladder
XMa1 na1  plo  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; NOR3 pull-up, three in series
XMa2 na2  pmid na1  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; NOR3 pull-up, = XMa1
XMa3 enlb phi  na2  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; NOR3 pull-up, = XMa1; its drain is enlb
XMb1 enlb plo  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; NOR3 pull-down, minimum: one alone pulls enlb low
XMb2 enlb pmid vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; NOR3 pull-down, = XMb1
XMb3 enlb phi  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; NOR3 pull-down, = XMb1
XMc1 enl  enlb vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; inverter: en_l for the bottom switch
XMc2 enl  enlb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; inverter pull-down, half of XMc1
* select inverters (transmission-gate PMOS sides)
XMd1 plob plo  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; plob pull-up, 2 x XMd2 for like edges
XMd2 plob plo  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; plob pull-down, minimum logic
XMd3 pmidb pmid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; pmidb pull-up, 2 x XMd4 for like edges
XMd4 pmidb pmid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; pmidb pull-down, minimum logic
XMd5 phib phi  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; phib pull-up, 2 x XMd6 for like edges
XMd6 phib phi  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; phib pull-down, minimum logic

* preset ladder: vdd, SWP, Rt, hi, Rm2, mid, Rm1, lo, Rb, SWN, vss
XMSP lt   enlb vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12  ; top switch, wide: a small part of the span
XRt  lt   thi  vss rppd w=6u l=13.06u b=0                 ; top segment, 0.375 of the span less the switch
XRm2 thi  tmid vss rppd w=6u l=5.18u b=0                  ; hi to mid, 0.145
XRm1 tmid tlo  vss rppd w=6u l=5.26u b=0                  ; mid to lo, 0.147
XRb  tlo  lb   vss rppd w=6u l=11.78u b=0                 ; bottom segment, 0.333 less the switch
XMSN lb   enl  vss vss sg13_lv_nmos w=30u l=0.13u ng=6   ; bottom switch, wide for the same reason

* preset gates: each tap to vctrl and to vz
XTlo1n tlo  plo   vctrl vss sg13_lv_nmos w=4u l=0.13u ng=2  ; lo tap to vctrl, NMOS half: charges C2
XTlo1p tlo  plob  vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; lo tap to vctrl, PMOS half, 2 x XTlo1n's W
XTlo2n tlo  plo   vz    vss sg13_lv_nmos w=8u l=0.13u ng=4  ; lo tap to vz, NMOS half: 2 x XTlo1n, charges C1
XTlo2p tlo  plob  vz    vdd sg13_lv_pmos w=16u l=0.13u ng=8  ; lo tap to vz, PMOS half: 2 x XTlo1p
XTmi1n tmid pmid  vctrl vss sg13_lv_nmos w=4u l=0.13u ng=2  ; mid tap to vctrl, NMOS half: charges C2
XTmi1p tmid pmidb vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; mid tap to vctrl, PMOS half, 2 x XTmi1n's W
XTmi2n tmid pmid  vz    vss sg13_lv_nmos w=8u l=0.13u ng=4  ; mid tap to vz, NMOS half: 2 x XTmi1n, charges C1
XTmi2p tmid pmidb vz    vdd sg13_lv_pmos w=16u l=0.13u ng=8  ; mid tap to vz, PMOS half: 2 x XTmi1p
XThi1n thi  phi   vctrl vss sg13_lv_nmos w=4u l=0.13u ng=2  ; hi tap to vctrl, NMOS half: charges C2
XThi1p thi  phib  vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; hi tap to vctrl, PMOS half, 2 x XThi1n's W
XThi2n thi  phi   vz    vss sg13_lv_nmos w=8u l=0.13u ng=4  ; hi tap to vz, NMOS half: 2 x XThi1n, charges C1
XThi2p thi  phib  vz    vdd sg13_lv_pmos w=16u l=0.13u ng=8  ; hi tap to vz, PMOS half: 2 x XThi1p

* vr = 0.085 vdd, always on
XRv1 vdd nv1 vss rppd w=0.5u l=280u b=0     ; top, 3 x 146 kohm
XRv2 nv1 nv2 vss rppd w=0.5u l=280u b=0     ; top string, 146 kohm, = XRv1
XRv3 nv2 vr  vss rppd w=0.5u l=280u b=0     ; top string, 146 kohm, = XRv1
XRv0 vr  vss vss rppd w=0.5u l=77.84u b=0   ; bottom, 0.085 of the string
XCv  vr  vss cap_cmim w=36.5u l=36.5u        ; 2 pF: the pump amplifier's kick and the string's noise

* wire estimates
cw_vctrl vctrl vss 30f                       ; ~150 um of wire, vctrl to the pump and the V-to-I
cw_vz    vz    vss 30f                       ; ~150 um of wire, vz to the C1 plates
.ends lf
