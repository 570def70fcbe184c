* lagoon-txclk odrv: single-ended clock to the complementary output pair
.subckt odrv vdd vss i op on
* op path, four inverters
XMPA1 a1 i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; first stage: small load on omux (~3 fF)
XMNA1 a1 i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; half of XMPA1: threshold near vdd/2
XMPA2 a2 a1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      ; fanout 3 from stage 1
XMNA2 a2 a1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    ; fanout 3 from stage 1, Wp/Wn 2:1
XMPA3 a3 a2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1      ; fanout 3
XMNA3 a3 a2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1    ; fanout 3, Wp/Wn 2:1
XMPA4 op a3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8     ; final stage: ~6 mA peak into ~460 fF
XMNA4 op a3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8     ; 8 fingers of 2 um (multi-finger final stage)
* on path, a transmission gate and three inverters
XMNT b1 vdd i vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; TG always on: stands in for XMNA1's delay
XMPT b1 vss i vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; same sizes as the first inverter
XMPB2 b2 b1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      ; equal to XMPA2
XMNB2 b2 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    ; equal to XMNA2
XMPB3 b3 b2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1      ; equal to XMPA3
XMNB3 b3 b2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1    ; equal to XMNA3
XMPB4 on b3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8     ; equal to XMPA4
XMNB4 on b3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8     ; equal to XMNA4
* alignment pairs, 1/4 of the stage
XMPX2A a2 b2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; 1/4 of stage 2: aligns without fighting it
XMNX2A a2 b2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1   ; ~1/4 of XMNA2's 1.5u
XMPX2B b2 a2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; mirror of XMPX2A
XMNX2B b2 a2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1   ; mirror of XMNX2A
XMPX3A a3 b3 vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1   ; 1/4 of stage 3
XMNX3A a3 b3 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1   ; ~1/4 of XMNA3's 4.5u
XMPX3B b3 a3 vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1   ; mirror of XMPX3A
XMNX3B b3 a3 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1   ; mirror of XMNX3A
* wire estimates, 0.2 fF/um
cw_a3 a3 vss 4f                                          ; 20 um to the final stage
cw_b3 b3 vss 4f                                          ; equal to cw_a3: 20 um to the final stage
cw_op op vss 10f                                         ; 50 um to the pad of the leg
cw_on on vss 10f                                         ; equal to cw_op: 50 um to the pad
.ends odrv
