* lagoon-txclk div456: synchronous divide-by-4/5/6 with a retimed output
.subckt div456 vdd vss ck r0 r1 fb
* clock buffer, shared by the four flops
XMc1n ckb ck vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; 1 um: drives ckb, 16 flop clock gates and XMc2
XMc1p ckb ck vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMc1n for equal rise and fall
XMc2n ckp ckb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; equal to XMc1n: ckp carries the other 16 clock gates
XMc2p ckp ckb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2x XMc2n for equal rise and fall
cw_ckb ckb vss 4f  ; wire estimate, ckb to the four flops
cw_ckp ckp vss 4f  ; equal to cw_ckb: the complementary clock wire
* ratio retiming
* Load r1 r0 on q1's rise, the first state of a count: they come from the logic's clock at
* any moment, and a count must never be part old and part new ratio. Hold the raw bits, not
* s2 and s3: every pair decodes to a legal count (11 is /6).
XMl1n ql q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: local clock, keeps 16 gates off q1
XMl1p ql q1b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMl1n for equal rise and fall
XMl2n qlb ql vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; equal to XMl1n: the complementary clock
XMl2p qlb ql vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMl2n for equal rise and fall
xr0 vdd vss r0 ql qlb rq0 rq0b div456_ff
xr1 vdd vss r1 ql qlb rq1 rq1b div456_ff
* ratio decode: s2 = not rq1, s3 = rq0 + rq1
XMs2n s2 rq1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; 0.3u: static decode level, speed not needed
XMs2p s2 rq1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; 2x XMs2n
XMo1p o1 rq0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; 0.6u: series PMOS of the NOR, static level
XMo2p s3b rq1 o1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; equal to XMo1p (series pair)
XMo1n s3b rq0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; 0.3u: static decode level
XMo2n s3b rq1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; equal to XMo1n
XMs3n s3 s3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; 0.3u: static decode level
XMs3p s3 s3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; 2x XMs3n
* next-state gate d1 = not(q2.(s2 + q1b) + q3.s3), pull-down
XMg1n d1 q2 g1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; 1.0u: two-high stack on the counter's critical path
XMg2n g1 s2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; equal to XMg1n, in series with it
XMg3n g1 q1b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; equal to XMg2n, in parallel with it
XMg4n d1 q3 g2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; 1.0u: two-high q3.s3 branch, critical path
XMg5n g2 s3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1  ; equal to XMg4n, in series with it
* next-state gate, pull-up (dual)
XMh1p h1 q3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2.0u: the weaker PMOS in a stack up to three high
XMh2p h1 s3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; equal to XMh1p, in parallel with it
XMh3p d1 q2 h1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2.0u, as XMh1p: the q2 branch of the upper stage
XMh4p h2 s2 h1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2.0u, as XMh1p: in the three-high path
XMh5p d1 q1b h2 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1  ; 2.0u, as XMh1p: in the three-high path
* counter and retiming flop
xf1 vdd vss d1 ckp ckb q1 q1b div456_ff
xf2 vdd vss q1 ckp ckb q2 q2b div456_ff
xf3 vdd vss q2 ckp ckb q3 q3b div456_ff
xf4 vdd vss q1 ckp ckb q4 q4b div456_ff
* output buffer
XMfb1n fbb q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: small first stage, light load on q4
XMfb1p fbb q4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMfb1n for equal rise and fall
XMfb2n fb fbb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; x3 of stage 1: drives fb (10 fF)
XMfb2p fb fbb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1  ; 2x XMfb2n for equal rise and fall
cw_fb fb vss 4f  ; wire estimate, fb to the PFD
.ends div456
*
* div456_ff: static positive-edge master-slave flip-flop, buffered outputs
.subckt div456_ff vdd vss d ckp ckb q qb
* master pass gate (on for ck low)
XMt1n m ckb d vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: master pass gate, drives only the master's gates
XMt1p m ckp d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; equal to XMt1n: CMOS pass gate
XMi1n mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: master inverter, drives the slave pass gate
XMi1p mb m vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMi1n for equal rise and fall
* master keeper: clocked inverter mb -> m, on for ck high
XMk1p k1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small: the keeper only holds m
XMk2p m ckb k1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small, as XMk1p
XMk2n m ckp k2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small, as XMk1p
XMk1n k2 mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small, as XMk1p
* slave pass gate (on for ck high)
XMt2n s ckp mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: slave pass gate, as the master's
XMt2p s ckb mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; equal to XMt2n: CMOS pass gate
XMi2n sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: slave inverter, as the master's
XMi2p sb s vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMi2n for equal rise and fall
* slave keeper: clocked inverter sb -> s, on for ck low
XMk3p k3 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small: the keeper only holds s
XMk4p s ckp k3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; small, as XMk3p
XMk4n s ckb k4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small, as XMk3p
XMk3n k4 sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; small, as XMk3p
* outputs: s = not d (captured), so q = not s, qb = not sb
XMqn q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 0.5u: buffer, keeps the load off s
XMqp q s vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMqn for equal rise and fall
XMqbn qb sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; matched to XMqn, keeps the load off sb
XMqbp qb sb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; 2x XMqbn for equal rise and fall
.ends div456_ff
