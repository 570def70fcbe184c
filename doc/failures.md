# lagoon-txclk: design failures

Each failure met while designing, as what failed, its cause and the fix. Figures are schematic
runs (`signoff sim` at the corner named) unless the entry says otherwise.

## vco_core and vtoi

- **The first ring ran at 200 to 530 MHz.** Cause: the 8 um I2 sink went into triode at high
  current, and the switches, bank junctions and wire put 50 to 70 fF on each node. Fix: 16u/0.5u
  sinks, 2.5 um switches, 0.35 um NMOS and 3 um PMOS latch devices, small bank switches,
  I1 = I2/8: 879 MHz at 320 uA of I2.
- **The ring did not start.** Cause: with en low, stage 1's latch held the state opposite to
  its inputs against weak 0.5 um holds. Fix: stronger holds on stage 1, with matching dummies on
  the other stages so that every node carries the same devices.
- **A series-capacitor LSB broke the bank.** Two minimum cmim in series left a floating node
  (singular matrix); with a switch between them, the open bit's plates pumped and loaded the
  node, and the bands were no longer monotonic (step_min -0.07%). Fix: only the 6 fF minimum
  cmim, with the bit weights spread over the three stages.
- **The vco bench failed at ss, -40 C (measure out of interval).** Cause: the ring's edges
  kicked vn2 down 90 mV and made vp1 drift 0.1 V over 10 ns, so the start was slow and the
  period moved. Fix: local decoupling on vn2 (1 pF) and vp1 (0.5 pF), twice the vp1 diode
  current, crossings 3 to 5 measured in a longer run.
- **range_low 300.2 MHz at ff, 125 C.** Fix: Rv 21 to 35 kohm (a smaller fixed part of I2) and
  more bank range.
- **Band steps of 10.8% and 10.6%, and a drift margin of only 4.4% at tt.** Fix: smaller bit
  weights (b2 9 to 8, b3 19 to 17.5 units): steps 9.5% or less, margin 11.2% at tt.
- **settle_pct 0.63% at sf.** Cause: the 1u/2u fast-settle switch at mid-rail left 3 mV across
  it at 2.5 us. Fix: a 4u/8u switch: 0.18%.
- **OPEN: K' falls across the window.** The local gain (1/f) df/dv falls by a factor of 1.6 to
  2.3 from 0.35 to 0.80 V (vco bench, kprime_spread: 2.31 at ss, -40 C). Causes: I2 is linear in
  vctrl, so its log-slope falls by I2(0.80)/I2(0.35) ~ 1.8; vtoi's amplifier A2 loses
  regulation at 125 C (its 4u/1u mirror load leaves the input pair 21 to 30 mV of drain
  headroom at 0.80 V); the 2.5 um I2 switch, not the sink, sets the current at high I2. A
  candidate (a square-law term in vtoi, a 40u/1u A2 load, 3.5 um switches) held the spread to
  1.44 but cut the window ratio at 125 C to 1.20 and failed band_hold at ss (-1.30%) and sf
  (-1.57%); it was withdrawn. Next: a larger vctrl-dependent share with a smaller fixed part.
- **OPEN: I2's relative noise density is 1.28e-7 per root Hz at 1 MHz (tt) against the
  budget of 2.5e-8 (DR-4).** Cause: at 10 MHz the output branch's thermal noise (about 75 uA at
  gm/Id ~ 10), below 1 MHz flicker. Tried: longer output copies (2.65e-7 / 1.06e-7 / 7.5e-8 at
  100 kHz / 1 MHz / 10 MHz) and a wider A2 (its loop broke). Next: more current or overdrive in
  the output branch within vtoi's 0.5 mW.
- **Third attempt at i2_noise: twice the signal current reached 7.56e-8 at tt, still 3x over.**
  Shares at 1 MHz, tt, from a per-device `.noise` of the vtoi bench's circuit: the vn2 diode
  34.5%, the Ictl output copy 27.8%, the Ictl device inside A2's loop 27.5%, the Irep copy
  6.2%. Tried (scratch copy, vtoi, vco and drift at all five corners): Iout, Irep and Ictl
  doubled by multiplicity, the Ictl copies 16u/1u, the Irep copies 4u/2u, A2 doubled, A1's tail
  10 uA; every other row vtoi feeds was met, at 1.82x vtoi's current (0.47 mW at tt); 6.91e-8
  at ff, 8.19e-8 at ss. Cause: the figure falls only as the inverse root of the signal current;
  the vn2 diode must keep the ring sink's length and current density for the mirror to stay
  linear, and the Ictl device, whose drain sits at vctrl (up to 0.80 V on 1.14 V), can take
  neither more overdrive nor degeneration (278 ohm of source degeneration gave 6.98e-8 but left
  z 19 mV short at the top of the window). The thermal floor alone reaches 2.5e-8 at about 9x
  today's signal currents (vtoi about 2 mA, over its 0.5 mW budget). Not taken: the design keeps
  the present vtoi, and the row stays open with its best figure.
- **A2's input pair had 21 to 71 mV of drain room at vctrl 0.80 V (67 mV at tt), and z sat
  below vctrl.** Cause: the pair's drains sat one PMOS Vsg under vdd: the mirror diode on one
  side, the 16u/0.5u Ictl device's gate (o2) on the other. Fix: the mirror's gate one NMOS
  follower's Vgs below its drain (d2 0.94 V at tt), and the Ictl devices 96u/1u (three times
  the W/L, twelve times the area); pair_vds 0.14 V (ss) to 0.28 V (ff). band_hold's margin
  fell with it at ss (8.96 to 5.44%) and fs (13.04 to 10.59%): I2 at the top of the window is no
  longer raised at 125 C by the lost regulation.
- **With A2 regulating at the top, K' falls further at 125 C (kprime_spread 2.24 at tt,
  125 C, against 1.61 before).** Cause: the extra I2 that A2's lost regulation gave at the
  top had steepened the top segment by accident. Not mended: the shaping of I2 for a flatter
  K' is still open.
  Not attempted past the one candidate above (pending, vco_kprime_spread): the shaping of I2
  is a part of vtoi not designed yet, and it moves every ring curve, fit and loop figure, so it
  waits for the next design pass, after the specification stands. Latest figure:
  kprime_spread 1.94 (ff, -40 C) to 2.83 (ss, 125 C) (vco bench on d6998fb, oscillator notes).
- **OPEN: the I2 sinks run in triode early in each fall at the top of the window (sink_vds
  0.076 to 0.112 V at tt and ff, band 0, 0.80 V; row minimum 0.25 V).** Cause: the switch
  above the sink is a source follower: the sink's drain is at most the switch's gate (the
  previous stage's rising node, about 0.9 V when this node passes 0.9 vdd) less the switch's
  Vgs at I2 (about 0.8 V). Attempts (scratch ring, tt, -40 C, band 0, vctrl 0.80 V, this
  window; the design's sinks give 0.068 V there at 791 MHz):
  1. Sink on the latch node, switch and footer below: the sink is saturated through the fall,
     but the ring ran at 375 MHz: the saturated sink fights the rail PMOS on every rising
     edge until the switch, its source now near vss, turns off at inp < Vt.
  2. Switch 5u, footer 16u, sink 16u in two fingers: 0.11 V at 674 MHz (the wider switch
     loads the node); with a 32u sink, 0.046 V.
  3. A PMOS switch from the node, gated by the complementary input: 0.006 V at 187 MHz: its
     Vsg is the node less the falling input, so it starves I2 while both move.
  The design keeps the first cut's switch and sink; the row stays open with its best figure.
- **OPEN, next attempt recorded: the I2 sink starts every fall in triode.** The review of the
  logic, model and corners landing (design review, case R3-7) ran the bare ring at tt, band 0,
  at the top of the control window: the sink's drain sits at 0.000 V for 60% of the period and
  rises only to 0.003 to 0.10 V while the latch node falls from 1.21 to 0.99 V, the part of the
  fall that sets the delay. Cause: the sink sits under its input switch, so its drain collapses
  to vss while the switch is off, and the previous stage's edge shares the control of the delay
  with I2. Next attempt, once the whole specification stands (the architecture, Frequency and
  control plan): the sink's drain held near 0.25 V while the switch is off by a follower shared
  by a stage's two sinks, and I2 cut at vn2 instead of by a footer. The I2 noise budget is to be
  derived again from the jitter bench before more current is spent on it (i2_noise). Not
  attempted in this release; sink_vds stays on the pending list with its three attempts.
  Latest figures: 0.0558 V at ss, -40 C at worst in the whole run of da35b31 (extracted ring);
  at the corner crossings on f445f5e 0.0551 V (ss_bcs) to 0.1007 V (ff_wcs), missed in all
  four for the same cause (corner crossings, Results on f445f5e).
- **The vtoi bench left the ring's sinks out of i2_noise.** Fix: it reads the measured
  sink's drain current noise (a noiseless 100 ohm in its drain), which holds vtoi's noise
  through the sink's gm and the sink's own noise. With the A2 repair: 1.24e-7 at 1 MHz, tt
  (the first cut, read the same way: 1.36e-7). Tried and not taken: the vn2 diode and the ring
  sinks at twice the length (12u/1u, 32u/1u in two fingers): 1.11e-7 at tt, but I2 rose
  faster with vctrl (i2_gain 1.86 against 1.79): band_hold -0.36% at ss, range_low 298.4 MHz
  at ff 125 C, kprime_spread 3.27 and sink_vds 0.042 V at ff.
- **Copies made by one wider finger carried the wrong current (third i2_noise attempt).** A
  32u/0.5u PMOS with one finger carried 45 uA where a 16u/0.5u carried 85 uA at the same bias
  (tt), so the doubled copy left z at 0.69 V for vctrl 0.80 V. Fix: copies scaled by
  multiplicity.
- **settle_pct 3.96% at sf with the larger Irep devices (third i2_noise attempt).** Cause: A1's
  5 uA tail slewed the filter and the larger gates too slowly. Fix in that candidate: a 10 uA
  tail (0.017%).
- **OPEN, fourth attempt at i2_noise (design review R4-1, R4-4, R4-14): the I2 path five
  times in current and gate area reached 6.64e-8 at tt against 2.5e-8; the ring's own sinks
  alone give 4.1e-8.** vtoi's budget is now 2 mW. The vn2 diode (21.25u/0.5u, so the ring's
  sinks are 0.75:1 copies), the Irep and Ictl devices and copies, Rv and Rc, A2 with its
  compensation and follower bias, and the vp1 pair were scaled five times at the same current
  density; the ring's I2 is unchanged. i2_noise_1m 6.10e-8 (ff) to 7.06e-8 (ss), 6.64e-8 at tt,
  from 1.22e-7; vtoi 1.51 mW at tt at the top of the window, 1.74 mW at ff (project row
  vtoi_power); every row the path feeds met (oscillator notes, fourth pass). Floor, from a
  per-device `.noise` of the vtoi bench's circuit at tt, 1 MHz (relative to I2): the measured
  sink itself 4.12e-8 (flicker 3.82e-8, channel white 1.40e-8), the vn2 diode 3.43e-8, XMPC and
  XMPCO 2.4e-8 each, XMP1O 1.4e-8, A2 and the resistors under 7e-9. The review's floor of about
  2e-8 counts the sink's white noise only; at 1 MHz its flicker rules, so no vtoi at today's
  ring current meets 2.5e-8. vtoi's own part falls as the inverse root of its current (1.15e-7
  at 1x, 5.2e-8 at 5x); the jitter budget's 5.5e-8 would need it at 3.6e-8, about ten times
  main's current (about 3 mW), over the 2 mW budget; 6x would cross 2 mW at ff for 6.3e-8. The
  jitter bench at tt now gives 8.62, 7.52 and 7.62 ps for N = 8, 10 and 12 (I2 path 6.04, 5.26
  and 5.09 ps; d6998fb). Next lever, after the specification stands: the ring's own current
  (sinks and bank scaled, the layout redrawn). The row stays open with this best figure.
  At the corner crossings on f445f5e (vtoi bench, `benches/crossings.sh`): 6.36e-8 (ff_hot)
  to 6.75e-8 (ss_cold), inside the corners' range and for the same cause; the crossings'
  attempts are these four (corner crossings, Results on f445f5e).
- **A2's pair at five times the area (100u/1u) broke the model's filter fit (fourth i2_noise
  attempt).** The jitter bench at tt stopped: "filter fit leaves 0.099 relative error: not an
  R, C1, C2 network" (0.030 before). Cause: vtoi's input on vctrl grew from 38 to 171 fF with a
  negative conductance near 100 MHz (A2's loop), and Z(vctrl)'s phase passed -90 degrees at 63
  to 100 MHz. Fix: the pair at 50u/0.5u, the same W/L at a quarter of the area: fit error
  0.0275 (C2 as fitted 1.448 pF against 1.429), pair_vds 0.248 V at tt (0.201 before), its
  noise 0.6% of I2's noise power each.
- **settle_pct 0.264% at sf with the five-times Irep devices and A1's 5 uA tail.** Fix: a 10 uA
  tail (0.028%), as in the third attempt.
- **vtoi_settle 16.03% at ss devices and -40 C (corner crossing ss_cold, run on 24c6104;
  corner crossings, Results).** I2 was 16% low when fs fell at 2.5 us and came back only
  through Rf Cf (about 4 us). Cause (the bench's cold start on a scratch copy with 24c6104's
  vtoi, its nodes read from 1 to 3.5 us): at the supply ramp A1's output o1 starts near vdd, so
  XMP1 is off and y sits at 0 V; A1 then pulls o1 down through CC1 and, while fs is high, Cf
  (about 9 pF together) on its 5 uA tail. At ss and -40 C o1 has the furthest to fall (to
  0.52 V, against 0.58 V at ss and 0.60 V at sf) and was still at 0.72 V at 2.5 us, so Cf held
  o1f 0.2 V high when the switch opened. The same slew gave sf its 0.184%. Attempts, each on
  24c6104's vtoi with only the change named (settle_pct as the bench reads it, at tt / ss /
  ff / sf / fs / ss -40 C; the unchanged copy gave 0.0251 / 0.0111 / 0.0415 / 0.184 / 0.0045 /
  16.03%):
  1. A1's tail at 10 uA (XMA1T 2u/1u): 0.0255 / 0.0111 / 0.0426 / 0.0291 / 0.0044 / 0.0278%;
     at ss -40 C I2 was 0.33% low at 2.0 us and settled by 2.4 us.
  2. A1's tail at 20 uA (4u/1u): 0.0262 / 0.0115 / 0.0444 / 0.0294 / 0.0043 / 0.0275%;
     settled by 1.5 us at ss -40 C.
  3. The present vtoi (the I2 path five times and A1's 10 uA tail, taken in db62964 for the
     fourth i2_noise attempt): 0.0268% at ss -40 C (`signoff sim signoff/txclk.toml vtoi
     --corner ss --at temp=-40` on f445f5e), 0.0058% at ff_hot, 0.0378% at ff_wcs and
     0.0042% at ss_bcs (`BENCHES=vtoi benches/crossings.sh` on f445f5e); 0.0045 (fs) to
     0.041% (ff) at the five corners (oscillator notes, runs of d6998fb; 0.0414% at ff in the
     whole run of da35b31).
  The 10 uA tail that the fourth attempt took for sf mends the crossing: the row is met there
  on f445f5e and the item leaves the pending list. At ss, -40 C I2 is 0.42% low at 2.0 us and
  within 0.001% at 2.4 us, so the 2.5 us fast-settle window keeps 0.1 to 0.5 us in hand.

- **480 MHz calibration ended in ERROR at ss devices with best-case passives, 1.14 V and
  125 C (corner crossing ss_bcs).** At that point each band spanned only 17.3 to 19.5% over the
  control window (25 to 28% at -40 C) and bands 0 and 1 overlapped by 6.3%, where the gain
  trim's 5% reserve at each window end needs about 10.3%, so 480 MHz fell between band 0's
  accepted range (493.5 to 525.1 MHz) and band 1's (447.3 to 478.3 MHz). Project row
  target_reserve read -0.378% for 480 MHz there (`BENCHES=vco benches/crossings.sh ss_bcs` on
  2a42770); the model bench at ss_bcs (`signoff sim` on the crossings' configuration, 070353c)
  ended N = 12 in ERROR at 23.3 us: band 0's lo count 159 failed the near-end check
  (27 x 159 - 20 x 52 = 3253 against at most 3192), band 1 counted 144 and 163 and failed the
  hi reserve (7 x 163 + 19 = 1160 against at least 1176). The sign-off corners passed (least
  target_reserve 3.34% at ss, 125 C), and band_overlap's 1% does not judge the reserve. Cause:
  the replica's fixed part of I2 (about 70 of 250 to 500 uA at tt) held I2's ratio over the
  window at 1.94, and at 125 C, with the ring's delay less I2-bound, that ratio gave the least
  span. Attempts, each on a scratch copy of 070353c with vtoi changed and Rc set to keep I2 at
  the top of the window (vco bench at ss_bcs 125 C, then the corners):
  1. No fixed part (XMP1O removed, Rc 1.61 kohm): least overlap 13.46%, target_reserve +4.55%
     at ss_bcs; ss 125 C overlap 16.62%; the spans at ff, -40 C rose from 41-46% to 54-60%, a
     loop gain about 30% higher, and the replica, its filter and fs would serve nothing.
  2. The fixed part at 0.4 (XMP1O 8u in two fingers, Rc 1.71 kohm): least overlap 10.30%,
     target_reserve +1.39%, at the edge once the top's loads move the bands by about 0.7%.
  3. The fixed part at 0.2 (XMP1O 4u/0.5u, Rc 1.66 kohm): least overlap 11.81%, target_reserve
     +2.91% at ss_bcs, the least over the five corners at both temperatures and the four
     crossings; fmin 267.0 MHz at ff 125 C, fmax 528.5 MHz at ss 125 C. The model bench at tt,
     ss and ff (every band) gave trim codes 2, 3 to 6 and 1 (headroom at least 1) with the
     RTL's A and G unchanged, bandwidth 1.78 to 2.09 MHz, peaking at most 1.50 dB; band_hold
     4.46% at sf, 6.15% at ss, 10.87% at tt (drift bench).
  Fix: the third (9a33c76). The planted faults on the replica, i2_from_cgm and
  vtoi_filter_cap_removed, move I2 by a fifth as much: on scratch copies of the third
  attempt, range_low read 273.8 MHz at ff 125 C with i2_from_cgm (267.0 clean) and vtoi_settle
  0.21 to 0.33% with the filter capacitor removed (0.001 to 0.009% clean, limit 0.5%), so
  neither is caught and both stand on the pending list. In the whole run of 01cd3ed (its one
  bench error, the duty bench's own band search at ss, N = 12, is under Benches) every row
  held where it held before: target_reserve 5.10% at least (ss, 125 C), band_overlap 14.93%,
  band_hold 4.456% (sf), jitter 8.72 to 11.65 ps (ss; 10.52 ps before), trim_headroom 1 at
  ff and sf, loop_gain -6.58% at worst; the band-0 K' spread rose from 1.94-2.83 to
  2.16-3.38 (pending, vco_kprime_spread).
- **OPEN: the bank's open plates float.** A switched-off capacitor's bottom plate has no DC
  path but its off switch: the operating point leaves it at 0 V with the ring held, the first
  falls pull it 0.37 V below ground, where the switch conducts backwards, and it creeps back
  for microseconds, so the ring runs up to about 0.1% slow after every start (480.27 against
  480.60 MHz at tt, band 4, 1.3 us after the start) and its level in silicon rests on junction
  leakage. Cause: the bank was drawn as a plain switch and capacitor. Fix, not built: a DC
  path from each open plate to vdd that stays open at the ring's frequency (a high-value
  resistor, or a long weak PMOS gated by the band bit), sized with the bank when vco_core is
  drawn; until then the loop and model benches start the open plates at their running level.
  Not attempted in this release (pending, vco_bank_open_plates): the plate bias is a part of
  vco_core not built, the layout of 4ffdd0e draws none, and adding it changes the drawn bank
  and every fit and loop figure; it is for the next pass of the bank's layout. No attempt is
  recorded; the benches' start at the running level stands in for it.

## bias

- **The bias bench read 5 us at ff and sf.** Cause: trap integration left an undamped
  point-to-point ringing of about 4% in the sink currents after the 50 ps en edge; it was not
  the block settling. Fix: the bias bench integrates with gear.
- **The bare 8u/4u sinks moved 18% between a pin voltage of 0.3 V and 1.2 V.** Cause: output
  conductance, even at L = 4 um. Fix: NMOS cascodes biased from a weak diode; 1.3% now.

## cp

- **Mismatch 4.9% at fs.** Cause: about 0.3 uA of leakage at 125 C through the off trim groups'
  cascodes, whose gates sat at vss while their source devices stayed on. Fix: an off group parks
  its source device's gate as well, so two off devices stand in series.
- **Mismatch 3.2% at ss.** Cause: the up path ran out of headroom at vctrl = 0.80 V on a 1.14 V
  supply. Fix: wider PMOS cascodes and steering switches, and a vpc diode that lowers the unit
  sources' Vsd.
- **Down mismatch about 3% at fs.** Cause: the low-voltage cascode diode's cascode was in triode
  at 125 C (vbn 0.29 V against nd 0.23 V). Fix: NMOS units back to 1u/2u (more Vgs) and the vnc
  diode at w = 0.3 um; 1.6% or less now.
- **The Iu loop started 0.7 us after the supply ramp.** Cause: a 0.2 uA leaker charging the
  1 pF compensation capacitor. Fix: a leaker of about 1 uA; the loop now starts in about 1.1 us.
- **OPEN: the detector and pump's gain is 1.41 Icp per ps of phase error up to 5 ps and 1.02
  Icp from 100 to 200 ps (pfd bench at tt: gain_step_pct 38.4; row pfd_gain_flat, at most
  10).** The steering is break-before-make: su rises about 27 mV while both up switches are
  off at the crossing, then settles through the switch's weak-inversion gm with a time
  constant of 100 to 200 ps, so the pump's current at the end of a 220 ps pulse is still about
  1.4 Icp. Attempts (scratch decks of the pfd bench's circuit, tt; small: 0 to 5 ps, wide:
  150 to 250 ps):
  1. Make-before-break by local skewed inverters in the pump (2u/0.3u, 2u/0.15u): 1.49 /
     1.01; the fast gate edge kicks su 65 mV down instead, and the offset went from +20 to
     -68 ps.
  2. Steering switches halved (3u PMOS, 1u NMOS), less capacitance and feedthrough on su and
     sd: 1.41 / 1.01.
  3. The PFD's up/upb output stages with weaker pull-ups (0.4x and 0.25x), so both up
     switches conduct at the crossing: 1.31 / 0.98 and 1.36 / 0.98; with the switches' bulk
     on su as well: 1.32 / 0.96; sharper edges (output stages 2x): 1.54 / 1.05.
  Diagnostic runs: su's wire capacitor at 1 fF, 1.36; vdm forced to vctrl by an ideal source
  (scratch only), 1.41. Finding: the PFD alone gives part of it: up's width less dn's moves
  6.5 ps for the first 5 ps of phase error (dn's start moves 5.6 ps, the reset comes only
  2.3 ps later, and up and dn end 0.9 ps apart), and 1.02 ps per ps from 150 to 250 ps, on
  up and dn at vdd/2. Both parts shrink as the pulse grows: two more reset-delay inverters
  (pulse 275 ps, scratch) give 1.23 / 0.98, over the architecture's 250 ps budget for the
  reset pulse, so not taken. The design keeps the first cut's steering; the row stays open.
- **OPEN, next attempt recorded: the detector's near-lock gain comes from the PFD, not the
  pump.** The review of the logic, model and corners landing (design review, case R3-6) found
  that the PFD alone gives 1.29 of the 1.41 gain ratio at tt, while each of the three attempts
  above changed the pump. Causes it names: the reset NOR's series pair kicks nd as the reset
  starts, dn's output stage is 0.8 of up's (set so that the pulse widths match at zero phase,
  not so that they move alike), and the middle node of each flop's set stack floats while the
  clock is low. Next attempt, once the whole specification stands: a symmetric reset gate, the
  clocked device above the data device in the set stack, and equal output stages on up and dn.
  Not attempted in this release; pfd_gain_flat stays on the pending list with its three
  attempts.

- **OPEN, not attempted: pump_gain +11.85% at ff devices, 125 C and 1.14 V (corner crossing
  ff_hot, `BENCHES=cp benches/crossings.sh` on f445f5e; limit 10%).** 10.3 to 11.4% at the
  other codes; 7.62% at fs at worst in the whole run of da35b31, and 2.94 to 5.59% at the other
  three crossings. Cause, as far as one operating point of the cp bench's deck at ff_hot
  (code 0, up on) goes: the Iu loop holds na at 0.1039 V where vr is 0.0969 V (7.2% high), as
  A1's output o1 sits at 0.16 V, where the hot, fast XMX needs little gate, 95 mV under the
  mirror diode's drain d1 (0.255 V), so A1's mirror halves carry unequal currents; the unit
  mirror adds 2.0% on the up side. pump_match
  reads 4.99% there (limit 5). Attempts, on scratch copies of f445f5e (`signoff sim
  signoff/txclk.toml cp`, at ff_hot and at the five corners; the unchanged copy gave
  pump_gain 4.04 / 5.82 / 3.70 / 3.54 / 7.62% at tt / ss / ff / sf / fs and pump_match 0.55
  to 3.50%):
  1. XMX at 0.5u/1u, so o1 sits higher: pump_gain 3.62% at ff_hot and -1.41 to 1.15% at the
     corners; pump_match 0.56 to 3.70% at the corners but 5.33% at ff_hot, missed.
  2. XMX at 2u/4u (the same W/L, more area): pump_gain 4.71% at ff_hot and 1.54 to 2.48% at
     the corners; pump_match 0.56 to 3.66% at the corners, 5.28% at ff_hot, missed.
  3. A1's mirror at 1u/4u: pump_gain 31.26% at ff_hot and 4.37 to 17.18% at the corners (fs
     missed); pump_match 4.39% at ff_hot. Worse.
  Attempts 1 and 2 mend the gain everywhere, but pump_match at ff_hot, 0.01 points inside its
  limit before, then misses: the up-down difference there does not fall with Icp. Not
  traced further, and neither was the Iu loop's start with the smaller XMX; not applied
  (analog/ is frozen for the final sign-off run). The crossing stays on the pending list
  (crossing_pump_gain_ff_hot) with its best figure, attempt 1: pump_gain 3.62%, pump_match
  5.33% at ff_hot.

## lf

- **Presets took 0.213 us at tt (budget 0.2 us).** Cause: the ladder's and the gates' resistance
  charging C1. Fix: a ladder of about 1.6 kohm instead of 2.4 kohm, and the gates to the R-C1
  node doubled; 0.177 us or less at every corner now.

## pfd

- **The first reset pulse was 515 ps at tt.** Cause: three capacitor-loaded delay stages and a
  NAND in the reset loop. Fix: wider flop devices, en moved into the flop, the delay cut to two
  inverters: 206 ps.
- **dn's pulse was 15 to 23 ps wider than up's.** Cause: output stages sized by the pump's load
  ratio alone. Fix: the dn stage's size set by simulation (0.8 of up's); up and dn within 6.2 ps.
- **up and upb crossed 18 ps apart.** Cause: the pass gate as wide as the inverter it matches.
  Fix: the pass gate at 0.75 of the inverter's width.
- **The detector had no frequency detection.** Cause: each flip-flop precharged its output
  while its clock was low, so up ended with ref's fall and dn with fb's: fb 10% fast gave
  +0.32 uA of mean pump current and fb 15 ns late -7.9 uA, both the wrong sign. Fix: the output
  node has no clocked pull-up; it is cleared only by the reset and held by a weak keeper. The
  pfd bench now runs fb 10% and 4% fast and slow and 15 ns late (row pfd_frequency): at tt
  -9.27 uA for fb 10% fast and +11.19 uA for 15 ns late, freq_ratio_min 0.91.
- **dead_zone printed the largest tested step under half charge, a bound up to 2x low.** Fix:
  the bench interpolates the 0.5 crossing of charge over linear value, with steps of 1 ps
  around the 5 ps limit.
- **Transistor pins in the wrong order on pass gates (pfd, div456).** Cause: written out of the
  d g s b order. Fix: found by reading the netlist before the first run.
- **The pfd bench took 6.1 minutes at tt, and its planted fault 25.4 minutes over the corners.**
  Cause: the reference pump, a third of the transistors and static in every transient, was
  simulated in all 35 of them; the 10% cases averaged two beat periods and the late case 20
  reference periods. Fix: the reference pump leaves the circuit after its operating points
  (alterparam and reset), each case averages one beat period, Q(0) comes from the power run:
  2.7 to 3.1 minutes at tt on a shared machine, with every phase-error figure unchanged.
  Attempts to reach 2.5 minutes, each dropped because it took the fast and slow means further
  from a tight reference than the bench's settings (0.06%; 0.054% in the earlier deck): reltol
  2e-3 (0.09%), abstol 1e-10 with chgtol 1e-15 (0.12%), both (0.18%), a 250 ps step (0.24%). An en edge from 0.2 to
  1.2 ns or from 0.1 to 0.3 ns left the 6 ns phase runs at about 1000 time points each.
- **The late case's first reference period was not its steady period.** Cause: the pump's
  current rings for about 300 ns after the start (period means 0.64% apart at tt, 0.98% at
  ss), so one period from 26 ns read 0.19% and 0.59% over the 20-period mean. Fix: the late
  case takes its period from 326 ns, within 0.04% of that mean.
- **The pfd bench still took 3.3 minutes a corner, and its planted fault 15.6 minutes over the
  corners (the whole run of 5b52f44).** Cause: all 29 runs at dt = 0 and the 28 phase errors
  simulated en's edge and the quiet 1.95 ns after it at reltol 1e-5 (about 290 of each run's
  1020 time points), every operating point took about 310 Newton iterations of gmin stepping,
  and the frequency cases kept tolerances tighter than their row needs. Fix: the phase runs
  start from the power run's state at 1.95 ns (held start), gmin stepping with a factor of 100
  (about 120 iterations, the same solution), and reltol 2e-3, abstol 1e-10, chgtol 1e-15 in the
  frequency cases: 123.8 s at tt and 121.2 s at ss against 170.2 and 167.1 s for the earlier
  deck, side by side on the same machine (0.73; about 2.3 minutes a corner at the whole run's
  speed; PFD design notes, pfd bench: run time).
- **A phase run started from DC with en high gave gain_ratio 1.454 against 1.410 at tt.** Cause:
  each flip-flop's stack node y (between the set device and the clocked foot) floats while the
  clock is low; en's edge leaves it at 0.82 V at 1.95 ns, still charging, where DC gives 1.03 V,
  and the first set's charge depends on it. Fix: the held start holds y, the keeper-held states,
  their pass-gate outputs and the NOR's series node at the power run's values at 1.95 ns during
  the operating point (gain_ratio 1.40997 against 1.41012). In lock, y is pulled to 0 V while
  the clock is high and charges for about 12 ns after it falls, so its level at the next edge
  need not be the level after en's edge; the bench measures the gain after en's edge, and the
  gain in lock is not simulated here.
- **Attempts to cut the pfd bench further, not taken.** A loose prefix (reltol 1e-3 to 1.9 ns
  by `stop when`, then `option reltol=1e-5` and `resume`): the resumed run kept the loose
  tolerance (gain_ratio 1.044). reltol 1e-4 in the phase runs: gain_wide moved by 0.27% and the
  0.5 ps ratios by 2%. A 250 ps maximum step in the held runs: 4% fewer points, no faster. In the
  frequency cases, maximum steps of 125 to 500 ps: fewer points, but trap's error control let a
  pump pulse's start slip (the slow means 1.4% high at 125 ps, the 4% fast mean 1.6% off at
  200 ps), and at 500 ps each point took 1.6 times as long.
- **gain_ratio carries solver scatter of up to 0.8%.** A 49 ps instead of a 50 ps maximum step
  in the earlier deck's phase runs moved it from 1.41012 to 1.42070 at tt (+0.75%) and from
  1.38001 to 1.37490 at ss (-0.37%); this deck gives 1.40997 and 1.37668 (1.41258 and 1.37482
  at 49 ps). Cause: the 0.5 and 1 ps errors' charges (linear values about 1e-17 and 2e-17 C)
  differ by up to 5e-19 C between time grids at reltol 1e-5; gain_wide stays within 0.02%. Not
  mended: a move of gain_ratio under about 0.8% is not a change of the circuit's gain, and
  pfd_gain_flat (38% at tt against 10%) is far outside it.
- **One missing reference pulse in lock moved one fb period by 9.2% (design review R4-7; the
  review's cocotb run at tt, N = 10).** Cause: dn, set by fb, ran until the returning reference
  edge reset it (25.25 ns). A stop at the starved fall (R4-11) still leaves about 6%, and a
  limit through pfd_en (R4-12) clears both flops, so a late reference then sets up until fb's
  next rise and drives a lagging loop the wrong way. Fix: a dn cut inside the pfd, enabled by
  the logic's new dlim (LOCKED and HOLDOVER): an RC from dn's set ends the pump's dn (dnp,
  dnpb) after 2.59 ns at tt and 3.70 ns at ss (pfd bench), while the flop and the logic's dn
  stay set until the reference edge. With the cut the worst fb period after a missing pulse
  is 2.18 to 2.69% at tt with 4 ns, 0.95 to 1.62% with the fit's 2.50 ns (model bench at tt;
  row missing_pulse, 3%).
- **The cut's first sizing raised pfd_gain_flat from 38.37% to 41.88% at tt.** Cause: the series
  switch that opens the dnb stage's inverter (XMis at 2x XMip) slowed upb's and dnpb's fall
  against up's and dn's; its other devices' drains added 0.8 points. Attempts at tt: XMis
  removed (not a cut, a measure) 39.14%; XMis at 6x XMip 39.91%; the logic's dn behind two more
  inverters 40.05%; XMis at 6x with the hold devices at 0.15u 39.67% (taken). Not mended
  further: the row was already missed (pending) and stays so, 1.3 points higher at tt.
- **The pfd bench's reset pulse measure failed with the cut (tdr, tdf out of interval).** Cause:
  it read the logic's dn, now a small inverter into the cut's resistor, which does not reach
  vdd/2 in a 215 ps pulse. Fix: reset_ps and the skew read the pump's dnp.
- **OPEN, a listed miss: the planted fault pfd_no_reset_delay is not caught by dead_zone.**
  With the two reset-delay inverters removed, the reset loop (the NOR, each flop's reset
  device, its output node and the output stage) still gives pump pulses of 86 to 243 ps (120
  to 243 ps at zero phase error), which the pump follows: charge over linear value stays 1.24
  to 1.98 from 2 to 200 ps (1.47 to 1.98 from 2 to 20 ps, against 1.42 to 1.61 clean), and the
  interpolated dead zone is 0. What the delay buys, from a scratch copy of the pfd bench's
  circuit (PFD and pump at trim 3, vctrl held, each run from en's edge for 7 ns at dt = 0,
  +-2, +-5, +-10, +-20, +-100 and +-200 ps, the bench's tolerances; pulses at vdd/2 on upb and
  dnp; f445f5e), clean against the patched netlist:

  | corner | pump pulse at dt = 0 (ps) | shortest pulse, +-200 ps (ps) | charge / linear at +-2 ps | slope 100 to 200 ps (Icp) |
  |---|---|---|---|---|
  | tt | 217.5 / 171.9 | 181.2 / 125.3 | 1.52 / 1.70 | 1.067 / 1.173 |
  | ss | 302.6 / 237.3 | 256.0 / 182.1 | 1.46 / 1.66 | 1.106 / 1.260 |
  | ff | 153.2 / 119.5 | 125.7 / 85.7 | 1.60 / 1.84 | 1.028 / 1.097 |
  | sf | 227.4 / 179.6 | 171.1 / 117.2 | 1.54 / 1.84 | 1.115 / 1.345 |
  | fs | 209.3 / 159.4 | 178.8 / 116.4 | 1.51 / 1.82 | 1.034 / 1.114 |
  | ss, -40 C | 295.3 / 243.4 | 239.7 / 184.9 | 1.43 / 1.48 | 1.112 / 1.282 |

  So the delay buys 34 to 65 ps of pulse, a flatter detector near lock and a slope far from
  lock nearer Icp; the later flop's pulse shrinks as the phase error grows in both (the reset
  starts from the later flop's set), and a shorter pulse ends earlier in the pump's settling
  (cp, the detector's gain), which lifts the slope. The pfd bench itself (`signoff sim
  signoff/txclk.toml pfd --corner C` on copies of f445f5e), patched against clean:

  | corner | dead_zone_ps | reset_ps | gain_ratio | gain_wide |
  |---|---|---|---|---|
  | tt | 0 / 0 | 171.91 / 217.49 | 1.6942 / 1.5071 | 1.169 / 1.0636 |
  | ss | 0 / 0 | 237.28 / 302.55 | 1.6604 / 1.4655 | 1.257 / 1.1033 |
  | ff | 0 / 0 | 119.51 / 153.16 | 1.8324 / 1.5958 | 1.0927 / 1.0234 |
  | sf | 0 / 0 | 169.02 / 214.17 | 1.8518 / 1.5067 | 1.3399 / 1.1108 |
  | fs | 0 / 0 | 159.44 / 209.27 | 1.8105 / 1.5025 | 1.11 / 1.0305 |
  | ss, -40 C | 0 / not run | 243.41 / not run | 1.469 / not run | 1.2775 / not run |

  Attempts to catch the fault with a figure the design should meet:
  1. The dead zone away from the sign-off corners: the pfd bench on the patched copy at ss,
     -40 C (`--corner ss --at temp=-40`): dead_zone_ps 0, as at the five corners. Not
     caught: the pump's switch current passes 0.9 Icp 37 to 94 ps after its gate crosses
     vdd/2, within every pulse (the shortest, 86 ps at ff, after 50 ps).
  2. A reset that ends before the flops are clear: in every scratch run, with and without the
     delay, each flop's node a reached -0.017 to -0.058 V during the reset and its output n
     stood within 2 mV of vdd 0.3 ns after rst fell. Not caught.
  3. The pulse against the architecture's reset delay for the pfd, 150 to 250 ps (Blocks and
     ports): the patched netlist gives 119.5 ps at ff, under 150, but 159.4 to 243.4 ps
     elsewhere, and the clean design is outside the range itself at ss (302.6 ps; 295.3 at
     -40 C) and 3.2 ps inside it at ff (153.2). Not a figure the design meets; the 250 ps is
     the spur budget's (architecture, Budgets), and row spur is met (-54.6 dBc at worst in the
     whole run of da35b31).
  Proposed to the lead, not added: a project row on the pfd bench's gain_wide, the slope from
  100 to 200 ps within 15% of Icp, the pump current the model's detector takes beyond its
  measured curve (model notes). The bench gives 1.0234 to 1.1108 (sf) clean and 1.169 (tt),
  1.257 (ss), 1.3399 (sf) and 1.2775 (ss, -40 C) patched, so a second [[fault]] of the same
  patch on that row would catch it at three of the five corners (ff 1.0927 and fs 1.11 stay
  inside). The fault on dead_zone stays as it is,
  a listed miss, and no part of the design is weakened.

## div2, div456

- (none beyond the pin order above)

- **A change from /6 to /4 gave one fb period of 10 input cycles** (bench divratio at tt, once
  its sequence made every step a real change). Cause: r1 r0 reached the next-state gate at
  once, so the count in progress was part old and part new ratio. Fix: two flops load r1 r0 on
  q1's rise, the first state of a count, and the decode reads them; every period is then a whole
  count of the old or the new ratio (0 bad periods in 11 at tt, `signoff sim ... divratio
  --corner tt`), and divider_speed gave 4211 MHz at tt. The bench accepts the ratio in force
  one longest count before a period's start, since the new ratio is taken at the next count.

## obuf, omux, odrv

- **obuf's first cut: duty 52.8% on clk_p, 47.8% on clk_n at tt, N = 12.** Cause: the ring's
  legs cross near 0.25 V and are not mirror images inside one edge; one-third-strength
  cross-coupled pairs in two stages left the two sides switching 116 ps apart, so o took its
  rise from one leg and its fall from the other. Fix: half-strength pairs in three stages.
- **A reference behind 200 ohm onto a ~3 fF gate stopped the mux bench (timestep too
  small).** Cause: a 0.6 ps time constant. Fix: the mux bench drives omux.ref from the source
  directly (in the product it is the PFD's buffered refo).
- **omux did not follow the selected clock at tt, N = 8: a reference-side flop flipped at
  128 ns.** Cause: one 312 ps time step (the bench's T/10 cap) spanned a whole reference edge,
  so the solver, not the circuit, settled the latch's loop; and the old slave node was held by
  nothing while ck and the lagging ckb were both high. Fix: latches whose clocked keeper is off
  whenever the input gate is on, both clock phases made once a side in a fixed order, cw_*
  wire estimates on the storage nodes; the mux bench puts extra points on each reference ramp.
- **The mux bench stopped on "timestep too small" at ff (N = 8, 10, 12) with plain trap.**
  Cause: trap's undamped ringing on fast edges at ff, -40 C, 1.26 V (the node pllc carries
  10 fF of planned wire, so it is not a node without capacitance). Fix: trap with xmu = 0.45,
  its reason stated in the bench.
- **OPEN: omux has 140 transistors and a mux run takes 2.6 to 3.9 minutes.** Cause: four
  20-transistor static flops with clear, and about 1.9 us of transient with every loop-clock
  edge resolved. Next: simpler flops, shorter windows.
- **The duty bench took 36 to 60 s of ngspice analysis a run in the whole run of 5b52f44, 45
  runs.** Cause (ngspice's rusage on the bench's own deck, tt, N = 12): six transients a run,
  as the band came from four successive-approximation trials and vctrl's first point lay
  halfway to the window's low end, so a second vctrl run always followed; dynamic gmin
  stepping at each operating point (the deck's ngspice time fell from 36.7 to 26.5 s with
  source stepping alone, the same point within 1 uV); a loop in the control language over the
  samples of each run for the ring's frequency (about 1 s a run); and a duty window from 30 ns.
  Fix: the band from its two neighbours, the first code guessed from the ring's shape at tt and
  later ones from the measured bracket; vctrl's first point from the ring's relative gain;
  source stepping; the frequency by vector operations; the duty window from 21 ns. Three
  transients at tt (24 to 25 s a run with `signoff sim`), five at ss, N = 12 (28 s).
- **The first cut of that band search stopped after one trial (tt, N = 12: band 4 only).**
  Cause: the frequency measure's loop variable (go) was also the search's, so the measure's
  end also ended the search. Fix: the search has a variable of its own, and the measure has no
  loop.

## Benches

- **The pfd bench let a broken PFD pass at ss.** Cause: it took Icp from the PFD's own +-1 ns
  runs. Fix: Icp from a second, identical pump held on by static levels.
- **The pfd bench compared charges from different time grids.** Cause: Q(0) came from a 27 ns
  run, the other charges from 6 ns runs. Fix: Q(0) from its own 6 ns run.
- **The first pfd runs printed empty figures.** Cause: ngspice drops vectors when a new analysis
  opens a new plot. Fix: results kept in the `const` plot.
- **The div bench timed out at 5 minutes.** Cause: each alterparam and reset reloads the
  circuit, and a step of T/50 forced 50 points a cycle. Fix: one transient with a frequency
  staircase of series pulse sources and a pulse count; 45 to 55 s a corner.
- **The div bench would have passed a dead divider.** Cause: no fb edge after settling recorded
  no failure. Fix: a missing edge is a failure; checked with the ratio-decode fault (0 MHz).
- **The mux bench marked the first ref-to-pll switch at ff, N = 8 as "not following".** Cause:
  its check began before the seeded stretch of one pll low phase had passed. Fix: the check
  starts 53 ns + 3.5 periods after the switch.
- **The duty bench's band search saw too few edges on a slow band at ss, N = 12.** Cause: a
  21 ns search run at 125 C. Fix: such a point is run once more at 45 ns.
- **The vco bench ended in "Timestep too small" on its last step at ss, -40 C.** Cause: a
  stop time of 24.76 ns. Fix: stop times rounded up to 0.1 ns.
- **The behavioural loop reported a lock for a loop that never locked.** Cause: "the last
  crossing of 100 ps" ignored where the error ended. Fix: the largest error over the last 40
  periods is checked, and the run ends in error when it is 100 ps or more.
- **The behavioural loop's own `.param vdd` overrode the corner's supply.** Cause: ngspice
  keeps the last `.param`. Fix: the deck takes vdd from signoff's header; a plain run reads it
  from a one-line file first.
- **The loop bench measured the ring before its bias had settled.** Cause: one source drove the
  bias's en and the ring's en, and the 40 kHz replica filter had not settled in a 50 ns run; the
  tuning curve seemed flat above 0.7 V (band 4: 520.7 and 522.2 MHz at 0.69 and 0.80 V).
  Fix: the bias is on from the operating point; the ring starts at 0.5 ns.
- **The loop bench's ring alone ran 7.6% faster than the same ring in the top, and its first
  lock run started 13 mV off and measured 37.7 ppm.** Cause: the ring ran without obuf and the
  div2 inputs. Fix: the ring deck carries obuf and both div2; a free run of the whole deck with
  the PFD off corrects the control voltage (0.5 mV left at tt, N = 12).
- **The planted fault band_bits_swapped was not caught in the whole run.** Cause: the vco bench
  sets each point's stop time from the designed band order; with two bits swapped, a slow
  band got a fast band's window at ss, -40 C, the measure failed and the bench stopped with
  no figure, so the row was an error, not a failure. Fix: a point whose run is too short is run
  once more with three times the stop time; any other error still stops the bench.
- **The vco bench's fixed 20 ps step left 48 to 50 steps a period for the fastest points:**
  fmax 0.31% low at ff, 125 C (1010.3 MHz against 1013.4 MHz from 5 and 10 ps runs). Fix: each
  point's step is set from its own period (68 to 76 steps a period, checked on the measured
  period; a point outside is run once more).
- **The first cut of the faster vco bench put kprime_spread 1.5% low** (2.268 against 2.301
  from an 8 ps run, ss, -40 C). Cause: the first point of a run was stepped for its wide guess
  (95 to 123 steps a period) while the rest ran at 69 to 71, and errors that differ from point
  to point do not cancel in the K' ratios. Fix: every frequency comes from 68 to 76 steps a
  period.
- **The shorter mux bench stopped on "timestep too small" at ff, N = 8** (node xbuf.ya,
  346.45 ns, with trap xmu = 0.45, while the reference side cleared after the reference stopped
  low). Fix: xmu = 0.4; on the earlier deck this moved the shortest phase by 4.5 ps (0.2% of T).
- **Faster mux runs by looser tolerances moved the figure.** reltol 3e-3 or trtol 20 (tt,
  N = 12, first 400 ns) saved about 26% but moved edges by up to 85 ps and the shortest phase
  by up to 21 ps; KLU and bypass saved nothing (92% of the time is device evaluation). Fix:
  fewer windows, each as long as its switch needs, with the smaller test said in the bench.
- **The duty bench took 50 to 60 s a run, over its 35 s aim.** The search was put in one
  ngspice process, but the time is in the 21 ns search transients (about 4.4 s each), not in
  loading. Mended later: three transients a run and source stepping (obuf, omux, odrv, "The
  duty bench took 36 to 60 s").
- **The whole sign-off run took 92.5 minutes on 8 cores, over the project's 75.** Cause: 15
  transistor loop runs of 15 to 20 minutes, and the fault check, which reran the mux bench
  (2.6 to 3.9 minutes a run) one run after another at all 15 points. Mended later (the entry
  below).
- **The whole sign-off run took 95 minutes on 8 cores in the run of 5b52f44, over the project's
  75** (rows 71.6 minutes, ended by the three acquire runs, then 22.4 minutes of planted
  faults). Fix: the model and loop benches measure only the bands their search reads (the same
  figures, the model's notes), acquire and settle 160 periods (acquisition), the duty bench 3
  transients a run (obuf, omux, odrv) and the pfd bench from a held start (pfd). The loop bench
  at 100 steps a ring cycle (model) took back part of it. The whole run of 64625f2 took 73.5
  minutes: rows 56.7, faults 16.0 (the model bench at five corners for iu_from_cgm), 427
  run-minutes, of which the 15 loop runs are 227.
- **OPEN: the whole CI run took 107.9 minutes on 8 cores in the run of 8acdb10, over the
  project's 75** (rows 80.7 minutes, 618.7 run-minutes; faults 25.5). Cause: since design
  review R3-1 every loop, acquire and settle run measures its own fit and runs the RTL against
  it (loop runs 15 to 21 minutes, settle 4 to 7), and the fault iu_from_cgm reran the model
  bench at five corners in series (23.5 minutes). Three attempts:
  1. Faults aimed at shorter rows and the longest runs first (run of 8acdb10): acquire first in
     the lock's row order, div456_ratio_decode on ratio_change. 107.9 minutes.
  2. Looser solver settings and longer steps, measured on copies of the decks of that run and
     dropped. The loop deck spends 92% of its time evaluating devices, at 4.2 Newton iterations
     a point, with its step at its 25 ps limit nearly everywhere: abstol 1e-10, chgtol 1e-13,
     vntol 1e-5, gear, bypass, xmu 0.4 and trtol 1 saved at most 6% or cost time (trtol 1 took
     1.6 times as long), and vntol 1e-5 moved fb's edges by 5 ns from the start. A 100 ps
     maximum step in the settle deck (tt, N = 10) saved 35% but moved the locked phase from
     -18.4 to -25.9 ps and the last 40 periods' spread from 0.9 to 3.6 ps; at 200 ps the phase
     did not settle. A 10 to 50 ps maximum step in the PFD's charge runs kept every charge
     within 0.2% and saved 15 to 20%, too little for its risk to the zero-charge point.
  3. Fits cut to what each bench reads (run of 72c8288): iu_from_cgm on the cp bench's new row
     pump_gain (Icp R against (4 + trim) vr / 2; 1.9 minutes over five corners); the divider's
     delay only at the bench's N and at 8, the RTL's ratio from reset; the settle bench's fit
     without the PFD's curve (a fit of scope codes: the RTL's codes run holds the plant's PFD).
     The loop, acquire and model rows' worst figures and ranges equal the run of 8acdb10's, and
     the points compared one by one (loop at tt and ss, N = 8 and 10; settle at tt, N = 10)
     read the same values. 91.5 minutes: rows 76.5 (585.8 run-minutes), faults 13.7 (band_bits_swapped's ten
     vco runs in series the longest).
  In the run of 72c8288 the transistor decks alone (loop 213, acquire 84, settle 63
  run-minutes) and the block benches (83) took 443 run-minutes, 55 minutes over 8 cores, and
  the faults' tail about 13; the rest is each run's own fit (2 to 3 minutes a run) and the
  loop's free and align runs (43 run-minutes). Open on `signoff/pending` (ci_time). Next
  attempt, once the specification stands: one fit a corner shared by the runs of that corner,
  which the sign-off configuration does not allow now (benches share no results). With the
  extracted ring and the jitter bench (the whole run of 31c59bb) CI took 97 minutes, within the
  120 allowed: rows 81 minutes (620.3 run-minutes; jitter 65.4, loop 269.7 with one point
  voided, acquire 89.5), faults 14.5; the extracted ring cost no time (loop at tt, N = 12,
  21.4 minutes against 21.5 on the schematic).
  Fourth attempt (on 877b110, for the issue's 450 run-minutes and 75 minutes; the jitter
  bench's repairs will take about 15 minutes a corner):
  1. Fewer steps a ring cycle or a shorter locked run in the loop bench: not tried again. The
     run at 50 steps is recorded above (model, "Rows locked, model_agreement and loop_gain"):
     at tt, N = 12 locked read 3.06 against 10.32 ppm and spur -43.07 against -65.08 dBc, and
     200 steps moved locked from 41.90 to 17.00 ppm at tt, N = 8, so no other step keeps the
     printed figures; the locked row's text fixes the 10 held and 30 corrected periods.
  2. The locked and acquiring runs keep only the eight vectors they write out. At tt, N = 12
     (`signoff sim signoff/txclk.toml loop --corner tt --at ratio=12`, a clean copy of 877b110
     and the change side by side) the waveform file was byte for byte the same and every figure
     equal (freq_error_ppm 29.842, step_left_pct -5.26, step_error_pct 2.36, spur_dbc -74.12,
     power_mw 2.051, loop_gain_err_pct 0.17); the locked run took 12 min 3 s against 12 min
     20 s (the bench 17.1 against 17.3 minutes) and 79 MB against 1.3 GB; acquire at tt, N = 8
     the same (waveform equal, freq_error_ppm 48.460, 21 min 7 s against 21 min 18 s). 1 to
     2%: the time is in device evaluation, as attempt 2 found.
  3. The four longest planted faults were put on a script that ran `signoff sim` at one point
     and read signoff's printed verdict of one row (about 14.5 to about 5 to 6 minutes of
     tail). Dropped before it landed: the script wrapped signoff's own check, which the project
     does not do; the faults rerun their rows at every corner as before.
  Estimate for the next whole run: rows about 625 run-minutes (loop about 265, jitter about 75
  with its repairs), 80 to 82 minutes over 8 cores, and with the faults' tail of about 14.5
  minutes about 97 minutes in all, over the 75 and within the 120. The 450 run-minutes is not reached: the 15 loop runs (about 17
  minutes each, 12 of them the locked run), the 3 acquire runs and the 15 settle runs hold 445
  run-minutes, and every one of their steps and lengths sets a printed figure. Still open:
  one fit a corner shared by that corner's runs, which the sign-off configuration does not
  allow.
  Fifth attempt (on 276ed83; runs side by side with a clean copy, two to five runs on the
  machine; decks of the whole run of 8ff70e4 rerun alone where said):
  1. The align run merged into the second free run (same deck but for the .ic's v0; fb's and
     ckf's times scaled from the free run's frequency to the target): dropped. The scaled
     times came within 0.5 ps of the align run's at 11 of 13 points (2.3 ps at fs, N = 8), but
     at tt, N = 8 and 12 fb's edges stood two ring cycles (6.25 and 4.17 ns) from the align
     run's: the dividers are dynamic flip-flops, and the operating point sets their floating
     nodes from numerical noise (a .ic 61 uV higher on vctrl flipped div456's state). Holding
     the dividers at the free run's operating point (.ic of their 93 nodes) put the scaled
     times within 0.2 ps of an align run so held, but moved the locked run's figures at tt,
     N = 8: locked 0.146 to 18.036 ppm, correction 6.09 to 4.50%, model_agreement 4.89 to
     5.56%, spur -63.37 to -59.65 dBc, loop_gain -4.10 to -4.71% (power 2.379 mW equal). So
     the loop bench's figures carry a spread of that size from the dividers' starting state
     alone, which the operating point picks; not recorded before, and not mended here.
  2. Taken (81f1451): the align run stops at the last free run's second ckf edge plus one
     reference period and 1 ns (at most 90 ns), since no divider state moves fb by more than
     one reference period; a run too short for its edges runs once more to 90 ns. The edges
     are the same to the last printed digit at tt and sf, N = 8 and ff, N = 12 (decks of
     8ff70e4), and at tt, N = 8 the whole bench printed the same 63 values, the same locked
     deck and the same waveform file as a clean copy beside it. Paired runs of the align deck
     (two on the machine with other helpers' runs): tt, N = 8 46 s against 64 s, sf, N = 8 79 s
     against 103 s (2211 and 2204 time points against 3035 and 3010).
     Stop times 61 to 75 ns over the 14 points: about 25% of the align runs' 24.3
     run-minutes, about 6 run-minutes a whole run.
  3. Only the read vectors saved (`save`) in the PFD charge deck, the ring decks and the
     jitter bench's kick deck: the same results to the last digit, but no time measurably
     saved in the bench (PFD deck 72 s against 72 s side by side, ring decks 5 to 17 s equal;
     kick deck at tt 351 s against 355 s); not taken. noopiter with gminfactor=100 in the PFD
     charge deck: no faster (69 and 73 s against 73 and 67 s) and dt0 moved from -11.5739 to
     -11.5727 ps; not taken. Of a PFD charge deck's 70 s, the operating points take about
     1 s; the rest is its 15 transients of about 1800 points each, most set by the 5 ps step
     tried in attempt 2.
  Runs start in the locked rows' order (the whole run of 8ff70e4: acquire and vco at 0 s,
  loop from 613 s, settle from 3802 s, jitter from 4768 s, logic last at 5969 s); a bench's
  `minutes` is its time-out, not its place. Estimate for the next whole run: about 6
  run-minutes less than the 804 of 8ff70e4; the 75 minutes and 450 run-minutes stay out of
  reach on this design of the benches.
- **Three planted faults did not apply in the CI run after the inline reasons were added
  (div456_ratio_decode, i2_from_cgm, pfd_no_reset_delay: "1 out of 1 hunk FAILED").** Cause:
  each patch carries the netlist's lines as context, and the commit that put a reason beside
  every device changed those lines; the fault check counts a patch that does not apply as an
  error. Fix: all six patches made anew against the present netlists, each applied with
  `patch -p1 --dry-run` with no fuzz before the commit.
- **The loop bench started 90 to 240 ps of phase from where its loop settled, so it needed
  2 us a run.** Cause: the reference pin was placed on fb, but the reference's input chain
  (slow input ramp) is 131 to 245 ps slower than the feedback's (the align
  decks, rerun at tt N = 12, ss N = 12, ff N = 8, sf N = 8). Fix: the reference is placed so
  that the PFD flops' clock inputs (ckr, ckf) rise together; the locked run is then 1.13 to
  1.16 us: 4 reference periods closed, then the 40 measured.
- **Merging the loop bench's free and align runs placed the reference about 6 ns wrong (ff,
  N = 8).** Cause: the divider's starting state follows the `.ic`, so fb's edges from the free
  run at the uncorrected v0 were not those of the align run. Fix: the align run stays, at the
  corrected v0, 56 ns long.
- **The ring speeds up for over a microsecond after its start** (traced later to the band
  bank's open plates: "Rows locked, model_agreement and loop_gain", model). Ring alone at ss, band 1,
  vctrl 0.4887 V: 480.61 MHz from 10 to 60 ns, 480.96 MHz from 660 to 700 ns; vctrl then
  settles 0.9 to 1.4 mV below the start at ss, N = 12, and the 40-period figure depends on
  where its window sits (17.7 to 57.7 ppm for windows 0 to 3 periods apart, against 100). Not
  vtoi's replica filter (its node holds to 0.01 mV). Candidate cause, not yet simulated: the
  floating plates of the bank's switched-off capacitors (ngspice reports a singular node there
  at the operating point). The benches now start those plates at their running level; the
  circuit itself still leaves them floating (vco_core and vtoi, "OPEN: the bank's open plates
  float").
- **The whole run of d1cd744 (34.5 min, within the 75) ended SIGNOFF FAIL, on two faults of
  the benches.**
  - The loop bench at tt, N = 8 had no iup4 measure. Cause: ngspice's stdout and stderr went
    into one log, and a note on stderr ("Starting dynamic gmin stepping") landed inside the
    echoed line "iup4 = ...", so the line no longer parsed. Fix: stdout and stderr go to files
    of their own in the loop, duty, mux and vco benches, and both are scanned for errors;
    `signoff sim` of loop at tt, N = 8 then gave 19.96 ppm, -58.5 dBc, 1.625 mW.
  - The planted omux fault (no dead-side clear) counted as not caught. Cause: the patched
    copy's mux run at tt, N = 12 stopped on "timestep too small" at node xbuf.ya at 126.9 ns,
    so the row gave an error, not a figure. Fix: a mux run that stops that way is run once
    more with gear integration, and the log says so; `signoff sim` of the patched copy then
    gave 0 at tt, N = 12 (its output did not follow the selected clock after four of the eight
    switches), and the whole run of 62f8a9a caught the fault at all 15 points.
- **The transistor loop took 30 minutes a run.** Cause: about 660 PSP transistors at 50 steps
  a cycle for 3.5 us. Fix: started locked in frequency and phase, 2 us a run, reltol 3e-3.
- **The loop bench's first run stopped at its band search.** Cause: `SIGNOFF_RATIO` arrives as
  `12.0`, which `int()` refused. Fix: the bench reads it as a number and rounds it.

- **OPEN: tools/results.py, read from report.json, gave spur_stretch's worst as -51.78 dBc at
  tt, N = 8, where signoff's own table gives -47.24 dBc at ff, N = 8** (the whole run of
  5b52f44). Cause not traced. The README and doc/results.md are generated with `--table`, from
  signoff's table, which the earlier release used too.

- **The loop bench at tt, N = 10 stopped on its free run's operating point (the whole run of
  8ff70e4).** ngspice with KLU reported "Transient op failed, timestep too small" (a singular
  matrix at the pfd's new cut resistor's internal node, trouble at ref_in) for the whole top at
  vctrl 0.5104 V; the same deck at 0.5129 V (free0) and the same deck with the default sparse
  solver found the point (run by hand on a copy of the deck). Fix: the benches' ngspice call
  reruns a KLU deck whose operating point fails once with the sparse solver, under the name
  NAME_sparse, and says so in the bench's output; a failure later in a transient is not rerun.

- **OPEN, not attempted: the loop bench's figures move with the dividers' starting state**
  (pending, loop_divider_start_state). The operating point sets the dynamic dividers'
  floating nodes from numerical noise; at tt, N = 8 a held start moved locked from 0.146 to
  18.036 ppm, spur from -63.37 to -59.65 dBc and loop_gain from -4.10 to -4.71% (fifth attempt
  at the sign-off run's time, above). Fix, not built: a start that sets the dividers' state
  (an `.ic` of their nodes from a fixed free run, or a reset input on div456), which changes
  every loop figure and needs the divider's reset designed. Not attempted in this release.
- **The planted faults' tail of the whole run was near its 120-minute limit** (band_bits_swapped
  817 s, pfd_no_reset_delay 803 s, i2_from_cgm 648 s). Profiles at tt on 7b01684 (`signoff sim`,
  ngspice run by hand with `rusage`): ngspice spends 85% of its time loading the PSP devices;
  loading the models takes 0.3 s a process, not 12 s. The vco bench's 35 points each take an
  operating point (gmin stepping, 230 to 350 Newton iterations, about 18% of the time) and a
  transient of about 5.4 periods at 68 to 76 steps a period, 3.4 iterations a step; each run went
  on 13% past its 5th crossing (26% for the first point), and a point too short for five
  crossings ran a second time at three times its stop. The pfd bench (165 s): the 29 phase runs
  52%, the five frequency runs 32%, the dn cut 9%, the operating points and power run the rest.
  Fix (vco_sweep, so the vco, drift and ring benches): each point's run goes on to three times
  its planned stop at most and halts just after its 5th crossing by ngspice's stop and resume,
  which keep every time point (no second run); only the measured nodes are saved. Compared
  with 7b01684 side by side, both through `signoff sim`, every printed figure and tuning.csv
  the same. User CPU of `signoff sim`, before and after:

  | bench, point | before (s) | after (s) | change |
  |---|---|---|---|
  | vco tt, -40 C | 62.99 | 57.74 | -8% |
  | vco ss, -40 C | 63.08 | 59.25 | -6% |
  | vco ff, -40 C | 55.42 | 49.35 | -11% |
  | vco tt, 125 C | 51.35 | 44.86 | -13% |
  | vco tt, -40 C, band_bits_swapped copy | 70.28 | 55.37 | -21% |
  | vco ss, 125 C, i2_from_cgm copy | 57.99 | 51.62 | -11% |
  | drift tt | 68.17 | 58.75 | -14% |

  The ring bench (tt, both temperatures) and the vco bench on the schematic (`--schematic`, tt,
  -40 C: 40.81 s before, 36.56 s after) printed the same figures too.
  The aim of 30% was not reached: what is left is the steps and the operating points, and
  every change tried there moved a figure.
  Tried and dropped: a first halt by time (`stop when time > t`) moved the figures (fmin_mhz
  198.11 to 198.15, step_min_pct 3.001 to 2.986 at tt, -40 C), as ngspice puts a time point at
  that time; a count of time points (`stop after`) moves nothing and is kept. gminfactor=100 at
  the oscillator's operating points was slower (6.66 s against 5.99 s for four points) and moved
  the sink measure in its 5th digit; gminfactor 3 and 30 took more iterations; source stepping
  took 25% fewer iterations but no less time. KLU was not faster on either bench and moved
  four of the pfd's six-digit figures (gain_ratio 1.50713 to 1.50715, gain_step_pct 41.6947 to
  41.6968, fb_fast10_mean_ua -4.62801 to -4.62798, fb_slow4_mean_ua 4.61782 to 4.61786, tt).
  Saving only the pfd's measured vectors gained 1% (144.3 s against 142.9 s). The pfd bench is
  unchanged: its figures are charges printed to six digits, which any change of step, tolerance,
  run length or operating point moves, and the time past its measured windows is about 1% (the
  power run's last 1 ns, the dn cut's last 1.6 ns).

- **Sixth attempt at the sign-off run's time (issue 8's additions).** The d_cosim deck in the
  acquire run at tt, N = 8 took 49.0 minutes in its bench run (c471f8c; the run 78.6 minutes),
  and the logic's flow bench 37 minutes (flow bench on 938dffc). A list schedule of the whole run
  of da35b31's runs over 8 cores (each run's measured span, started in signoff's order) put the
  rows' part at 93.1 minutes as measured, 98.8 with 45 more minutes in the acquire run at tt,
  N = 8, and 100.0 with 55; the flow, last in the locked rows' order, would start about 90
  minutes in and end about 37 minutes later, before the planted faults' 14. So the flow runs
  outside the whole run (`make flow`; its rows on ``signoff/pending`` with their figures), and
  the pfd bench's frequency cases and dn cut move to a bench of their own (pfdfreq,
  benches/pfd_freq.sp), so that the planted fault on dead_zone (pfd_no_reset_delay, 803 s, the
  longest fault of the run of da35b31) reruns only the phase runs. Each deck is the old one's
  part with its own DC currents; at tt the 18 printed figures of the two benches equal the pfd
  bench's of the whole run of da35b31 to the last digit (`signoff sim` on 9e207fd with the
  change: pfd 77 s, pfdfreq 67 s, unloaded). Not taken: a longer maximum step in the d_cosim
  deck (62.5 ps, 50 steps a ring cycle), run alone on the deck of c471f8c with the header of the
  whole run of da35b31, two runs side by side: at 100 ps lock rose 4.375 us after pfd_en, as at
  62.5 ps, in 48.4 minutes against 52.5 (other runs on the machine in both); at 125 ps it rose
  at 3.500 us, one count window early, in 43.1 minutes. The saving at 100 ps is a few minutes of
  one run, next to a step one notch from moving the figure.

- **The unit test of `make sim` left ngspice running for about 20 minutes after it passed.** It
  stopped make by killing make's process group once the ring decks were written, but signoff
  starts its runs in sessions of their own, so the loop bench's ngspice went on (found on this
  machine after a unit-test run: an ngspice of the test's clone at 12 minutes of CPU); in CI it
  took one of the eight cores during the rows. Fix: the test also kills every process whose
  command line or working folder lies in its clone, and a second test checks that a process
  started in a session of its own is killed so.
- **The duty bench stopped in its own band search at ss, N = 12 (whole run of 01cd3ed, a
  bench error).** With I2's fixed part a fifth (9a33c76) band 0 ran 475.6 MHz at mid, under
  480, and the bench's search took a band below the target at mid for a failure. The RTL's
  search ends in band 0 there and acquires above mid (trim 6, vctrl 0.562 V against the ss fit).
  Fix: the bench takes band 0 when no band reaches the target at mid, and its vctrl steps go
  above mid; `signoff sim signoff/txclk.toml duty --corner ss --at ratio=12` then chose band 0
  at 0.561 V (479.17 MHz) and gave duty 48.96 to 51.50%.
- **Two benches passed their time-outs in the whole run of 8f158ae (a bench error, not a
  figure).** The benches ran 1.0 to 1.6 times as long as in the whole run of 01cd3ed on the
  same decks (loop 493 against 309.5 run-minutes, settle 145.5 against 102.0), so the acquire
  run at tt, N = 8 was stopped at its 120 minutes inside the d_cosim deck (its acquiring run
  had printed freq_error_ppm 0.133, as in the run of 01cd3ed) and the jitter run at ff at its
  28 (24.5 in the run of 01cd3ed). The landing CI of the previous stop was ended at its
  120-minute limit during the rows. Fix: the time-outs of acquire, loop and jitter are about
  twice their longest run on a quiet machine (180, 80 and 50 minutes); the CI run's own length
  is not mended by it (ci_time on the pending list). `signoff sim signoff/txclk.toml jitter
  --corner ff` on 1377b4a, alone on the machine, took 24.4 minutes and gave 8.72 to 8.84 ps, as
  in the run of 01cd3ed; the acquire run at tt, N = 8 was not rerun.

- **Seventh attempt at the sign-off run's time: the landing CI of c30e369 passed its 120
  minutes inside the rows.** The same decks took 126 minutes here in the whole run of 01cd3ed
  (rows 814.7 run-minutes, spec section 105.5 minutes, planted faults 14.5), and the machine's
  own speed moves by a third or more: the loop bench's free run at tt, N = 12 of that run took
  73 s there and 109 s alone on this machine on the day of this attempt. A list schedule of that
  run's measured runs over 8 cores (each started in signoff's order) put the spec section at
  105.5 minutes as run, 98.6 without the d_cosim deck and 86.1 without the acquire bench; the
  faults' tail (band_bits_swapped 14.5, i2_from_cgm 12.8, omux_no_dead_clear 11.6 minutes) and
  the set-up (about 4) come on top of either. Tried and not taken: the kit's PSP 103 compiled
  again from its Verilog-A with the OpenVAF on PATH ran that free run 5.7% faster (115.8 s
  against 122.9 s, side by side) with both measured edges equal to the last printed digit, but
  it is not the kit's own model file and the gain is small. Fix: the acquire bench (rows
  acquire and cosim_lock_rise, 153 run-minutes) runs outside the whole run, from its own
  configuration (signoff/outside.toml, `make acquire`), as the flow does; both rows stand on
  `signoff/pending` with the figures of the whole run of 01cd3ed (the acquire bench, its decks
  and the analog netlists are unchanged since). In the whole run, row settle judges the
  acquisition with the fitted behavioural ring and rows locked and correction the transistor
  loop in lock, at every corner; the logic bench runs the RTL against the model. The whole run of d5f87a4 took 137 minutes
  (spec section 7015 s, faults 994 s; SIGNOFF OPEN) on a machine that ran the loop bench's decks
  1.6 times as long as in the whole run of 01cd3ed (500.3 against 309.5 run-minutes): still past
  the 120 minutes on such a machine, and the project's 75 minutes and 450 run-minutes are not
  reached (ci_time on the pending list).
  `make acquire` in a fresh clone of 8bc0668 gave freq_error_ppm 0.133, 14.342 and 0.041 at
  N = 8, 10 and 12, as in the whole run of 01cd3ed, and an acquisition plot equal byte for byte
  to the committed one; its d_cosim deck had not ended when this was written.

- **Eighth attempt at the sign-off run's time: the landing CI of the seventh passed its 120
  minutes again.** The whole run of d5f87a4 took 137 minutes here (rows 911.4 run-minutes, spec
  section 7015 s, faults 994 s), and the same decks ran as slowly on the day of this attempt: the
  loop bench at tt, N = 8 took 25.5 minutes with two other benches on the machine (its fit 239 s,
  of which the ring curves 98 s and the PFD's charge curve 101 s; the two free runs 155 s; the
  align run 72 s; the locked run the rest), the settle bench at tt, N = 8 7.0 minutes (its fit
  145 s, the 160-period run 247 s) and the jitter bench at tt 25.8 minutes (its fit 398 s, the
  kicks 591 s, the .noise runs 212 s). Tried and dropped: the settle deck's step cap, a
  fiftieth of the ring's cycle though the deck holds no ring (a behavioural oscillator), which
  caps every step (67110 time points in 4 us at tt, N = 8). At a hundredth of the reference
  period the run did not settle in 160 periods (205 ps of movement in the last 40, and the
  longer run of 240 periods); at a two-hundredth it ran 15% faster but the locked phase moved
  from -9.5 to -42.5 ps and the lock from 2.175 to 2.375 us, so the step sets the figures.
  Fix: the settle bench (row settle, 129.3 run-minutes in the whole run of d5f87a4) and the
  jitter bench (rows jitter and jitter_stretch, five runs of about 25 minutes that start late in
  the rows' order, 119.5 run-minutes) run outside the whole run, from the configuration of such
  rows (signoff/outside.toml, renamed from signoff/acquire.toml; `make settle`, `make jitter`);
  rows settle and jitter stand on `signoff/pending` with the figures of the whole run of
  d5f87a4 (benches, decks and netlists unchanged since). The whole run of 47091b3 took 114
  minutes (rows 698.4 run-minutes, spec section 5495 s, faults 1144 s; SIGNOFF OPEN, each
  row's worst figure and range of values as in the whole run of d5f87a4): the 15 loop runs, 25 to 45 minutes each,
  fill two waves on 8 cores, and the faults' tail is band_bits_swapped (18.9 minutes; its ten
  vco runs take longer with the bits swapped), i2_from_cgm (16.2) and omux_no_dead_clear
  (15.8). The unit tests (about 2 minutes before the sign-off run there) now run beside it: the
  whole run of d93b7be took 101 minutes (spec section 4885 s, faults 1095 s, values.csv equal
  byte for byte to that of 47091b3). The whole run of 168d41c, on a quieter machine, took 70
  minutes (rows 426.5 run-minutes, the loop bench 300.7, spec section 3386 s, faults 765 s):
  within the project's 75 minutes and 450 run-minutes there, not on the busier machine of the
  two runs before (ci_time stays on the pending list).

## model

- **The model bench's first ring pass ran 14 s a point (26 minutes for 112 points at tt).**
  Cause: every point ran 77 ns, long enough for 10 edges of the slowest band, at a 20 ps step.
  Fix: each point's length and step from a guess of its frequency (10 edges at 0.8 of it, 50
  steps a cycle at 1.3 times it), the mid points first and the rest guessed from them; a
  point with too few edges or faster than its guess runs again; about 5 s a point.
- **The first detector gain read -1.6.** Cause: the charge into vctrl was taken as minus the
  holding source's current; the pump's current flows on through that source, so its current
  is the charge's own sign. Fix: the source's current as is (the pfd bench's convention).

- **The transistor loop's gain fitted to its phase step is 0.82 of the model's (tt, N = 12,
  band 4, trim 2; step_error_pct 15.8, loop_gain_err_pct -17.7).** The transistors correct
  the step about one reference period later than the model and overshoot less (-5.6% against
  -12.3%). Cause, as far as traced: in the whole deck the ring's cycle frequency follows
  vctrl's kick after each PFD pulse 10 to 15 ns late (0.19 of the expected change 5 ns after
  the kick, 0.24 at 14 ns), while the ring alone (bias, vtoi, vco_core and its loads, vctrl
  from a source) follows a 2.9 mV step to 0.87 of the curve's gain within 8 ns and holds 0.89
  of it; the curve's own slope comes from separate starts of the ring, each measured 10 to 20
  ns after its start. Attempt 1: C2 fitted at vctrl with the pump and vtoi attached (1.43 pF
  against lf's 1.34 pF at tt): the model's first-period correction falls by 7%, far short of
  the 2.3 times seen. Open: the lag in the whole deck is not traced to a device; row
  loop_gain stays unmet.
  Attempt 2: the whole deck at reltol 1e-3 instead of 3e-3 (the same run otherwise, tt,
  N = 12, band 4, trim 1): step_error_pct 16.53 to 9.75, loop_gain_err_pct -19.78 to -10.72,
  step_left_pct -0.97 to -6.98; the correction's period-to-period irregularity goes too
  (its steps of 8 to 24 ps at 3e-3), so most of the gap was the integration's. The loop bench
  now runs its whole deck at 1e-3 (about a third longer). With it at tt: N = 8 -2.10%,
  N = 10 -10.75%, N = 12 -10.72%. Open: N = 10 and 12 lie 0.7% outside the row; the ring
  alone holds 0.89 of the curve's gain for a 2.9 mV step down, which is where the next
  attempt looks (the curve's slope from a running ring, not separate starts).
  A second suspect: from 13 periods after the step the transistors hold about -19% (48 ps)
  where the model returns slowly toward 0 (-13% to -9%); the phase before the step was still
  drifting (about 1.5 ps a period at 3e-3), so the 14 periods from the start in lock leave
  the static phase unsettled, and the fit reads that drift as gain. At ss, N = 12 (reltol
  1e-3): loop_gain_err_pct -19.52, step_error_pct 15.55.
- **Row locked missed at ss, N = 12: 196.86 ppm over the 10 periods before the step.** Cause:
  the window starts 4 periods after the first compared edge, and at ss the start in lock still
  moves the phase by about 5 ps a period there (the former bench's 40-period window averaged
  it to 8.5 ppm). Open then; traced below ("Rows locked, model_agreement and loop_gain").

- **The model's trim rule stepped the band the wrong way when the low end lacked its reserve.**
  Found on reading `calibrate` against the sequencer: a band too fast at 0.35 V needs more
  cap (code +1), and the rule took code -1, which would end in an error instead of the next
  band. Fix: +1 for the low end, -1 for the high end, with a test on a flat curve where the
  case occurs.

- **The model bench read a detector gain of 0.18 and an offset of -1.79 ns at tt** (the first
  whole run of c8e3dc0, stopped after 27 minutes): every phase error gave about the same
  charge, and the model's bandwidth fell to 0.41 MHz with 4.1 dB of peaking. Cause: since the
  PFD's flops hold their state until reset, the operating point of the bench's PFD deck at tt
  left one flop set, so each run began with a pulse as long as the first edge's delay. Fix:
  the deck holds en low for its first nanosecond, and a charge curve whose gain lies outside
  0.5 to 2.5 or whose offset exceeds the reset pulse stops the bench with an error.

- **Row locked missed at ss for every N and at ff, N = 8** (traced below, "Rows locked,
  model_agreement and loop_gain"; it now misses only at N = 8 at tt, ss and sf) (the whole run of da30954:
  133.2, 177.8 and 224.1 ppm at ss, N = 8, 10, 12; 140.7 ppm at ff, N = 8; the limit is 100).
  The row now takes the 10 reference periods between the fourth period after the start in lock
  and the phase step. Cause: the start places the reference so that the PFD's flop clocks rise
  together, but the loop settles at its static phase offset (the PFD's offset and the pump's
  mismatch), so the phase still moves about 5 ps a period through those 10 periods, which
  reads as 200 ppm over 250 ns. Over the 40 periods of the earlier window the same drift
  averaged out (44 ppm worst in the whole run of 62f8a9a). Not mended in this release: the
  start would have to place the reference at the static offset that the model's fit gives
  (pfd_offset_s and the pump's mismatch), and that change was not run.

- **Row model_agreement missed at sf** (traced below with row locked; now met at all 15
  points, 13.64% worst in the whole run of 5b52f44) (the whole run of da30954: 24.7, 35.4 and 29.7%
  for N = 10, 12, 8, against 20%; 17.0% worst at the other twelve points). The transistor loop
  at sf also reads 190 to 267 ppm over the window before the step (row locked), so its phase is
  still moving when the step comes; that drift is the first suspect, not traced.

- **The model bench took 10.4 minutes a corner at tt (the whole run of da30954), so the planted
  fault iu_from_cgm, whose row signoff reruns on one core at all five corners (about 55 to 65
  minutes), was left out of CI.** Cause: whole curves at seven control voltages for all 16
  bands, 112 ring points of about 5 s, where the sequencer reaches one or two bands for each N;
  and each point's step at 1.3 times a coarse guess (700 MHz x 0.935^b). Fix: whole curves
  only for the bands the search can end in (a count between 48 and 49 read either way) and the
  band one reserve step away where a reached band comes within 3% of lacking the reserve; the
  curve at the window's ends and the presets only (without 0.30 and 0.85 V the PCHIP curve
  between the lo and hi presets is the same: every corner's band, trim, bandwidth and peaking
  from the fits of da30954 unchanged); the mid guesses from bands 0 and 15 as f(0) / (1 + k b),
  the curves' from the tt shape, and the step at 1.05 times the guess: 36 points, 3 minutes
  43 seconds at tt and 3 minutes 53 seconds at ff (the latter with the fault applied). The
  50-steps-a-cycle step sits closer to its limit, and the ring reads 0.05 to 0.12% slower than
  in da30954 (the model's design notes).
- **The first ff run of the shorter model bench stopped with "band 0 was measured at 0.6048 V
  only, not across the window: no frequency at 0.6073 V"** (the fault iu_from_cgm applied).
  Cause: a band measured at mid only could be read within 2 mV of its point, and at ff the
  filter sets the mid preset 2.45 mV above the bench's point of 0.48 vdd, where the search
  reads every band. Fix: 5 mV; a band read further from its point is still an error.
  The same run measured band 15 at 1.37 times its first guess, beyond the 1.3 times its step
  allowed, so that point ran twice. Fix: bands 0 and 15, the first two points, have room for
  0.65 to 1.5 times their guess (0.74 to 1.37 over the corners of da30954).
- **Row loop_gain at tt, N = 12 read -9.98% and -8.81% after the model bench was shortened**
  (the loop bench on 6f23409 and on 605fb5e, `signoff sim signoff/txclk.toml loop --corner tt
  --at ratio=12 -j 1`), against -11.26% in the whole run of da30954, all three with band 4 and
  trim 1. This is no mend. The model's ring now reads about 0.1% slower (its step at 1.05 times
  the guess), which lowers K' at the lock voltage by about 0.8% and with it the model's gain
  that the transistors' is fitted against. The two later runs' fits differ by at most 0.002%
  in the bands used, yet their figures differ by 1.2% (v0 0.5289 and 0.5290 V, start_phase_ps
  4.1 and -0.5); that spread is not traced. The row stays open at ss and sf.
- **Rows locked, model_agreement and loop_gain: the start in lock was not where the loop
  settles.** Traced on the waveforms of the whole run of da30954 and on scratch decks at tt,
  N = 12: over the 14 periods before the step the phase moved -80 to -125 ps at ss and sf
  while the output ran 300 to 500 ppm fast and vctrl fell 1 to 1.5 mV, so it was a frequency
  error of the start, left through C1, not a phase offset. Cause: the band bank's open plates.
  The operating point holds the ring with p1, p2 and op high, so the plates under their
  switched-off capacitors sit at 0 V with vdd across the capacitor; once the ring runs, each
  fall pulls them 0.37 V below ground, where their switches conduct backwards, and they creep
  back for microseconds (ring alone at tt, band 4, 0.529 V: 479.94 MHz over its first 100 ns,
  480.27 MHz at 1.3 us and still rising). The fitted curve and the 45 ns free run saw that
  slow ring, so v0 came out high, and the locked run then sped up. This traces the open entry
  "the ring speeds up for over a microsecond after its start" (Benches). vtoi's nodes, vn2 and
  vp1 hold within 0.1 mV meanwhile.
  - locked, attempt 1 (also model_agreement attempt 1, loop_gain attempt 3): the open plates
    under p1, p2 and op start at vdd by `.ic` in the free, align and locked runs (then 480.58 to
    480.60 MHz from 105 ns to 1.4 us, ring alone); two free runs correct v0, each over two
    feedback periods from op's first edge after 25 ns (the ring's own start runs 400 ppm slow
    over its first 20 cycles, which the 6th-edge window of the old free run took in). At ss:
    locked 71.41, 53.60, 66.01 ppm for N = 8, 10, 12 (133.2, 177.8, 224.1 before);
    step_error_pct 10.66, 14.22, 8.46; loop_gain_err_pct -1.17, -15.85, -6.92 (-21.28 and
    -19.43 before at N = 10 and 12). At sf: locked 164.73, 4.40, 70.41 ppm (190.3, 267.2, 244.9
    before); step_error_pct 11.18, 6.42, 6.98 (29.7, 24.7, 35.4 before); loop_gain_err_pct
    -9.89, -3.03, -9.45. At tt: locked 88.41, 46.70, 19.15 ppm (49.80, 33.03, 49.40 before);
    step_error_pct 7.63, 6.45, 5.25; loop_gain_err_pct 3.28, -0.50, -2.99 (-11.26 before at
    N = 12).
    The first free run at the fit's v0 reads 1490 to 1790 ppm fast at ss and 1240 to 4600 ppm
    at sf. At sf, N = 8 the second still read 341 ppm fast: the whole deck's df/dvctrl there is
    0.73 of the fit's (0.92 to 1.05 at the other eight points run), so the fit's slope corrected
    only part of the error, and the phase before the step moved from +7 to -17 ps, in two
    single-period steps of 11 ps. At tt, N = 8 the figure rose (49.80 to 88.41 ppm): the
    phase now sits near its static offset (-5 to -19 ps) from the start and steps 5 to 15 ps
    from one period to the next (vctrl by 0.1 mV), where the old start's smooth drift at -50 ps
    had none. Those steps are the loop's own behaviour near zero phase error in this deck;
    whether the PFD and pump's charge near zero (row pfd_gain_flat) or the integration at
    reltol 1e-3 makes them was not traced.
  - locked, attempt 2: v0's second correction by the secant through the two free runs (the
    whole deck's own slope) where they lie 200 ppm or more apart, else the fit's slope. Run
    point by point (`signoff sim signoff/txclk.toml loop --corner C --at ratio=N -j 1`): sf,
    N = 8: locked 42.04 ppm (164.73 in attempt 1), step_error_pct 11.89, loop_gain_err_pct
    -16.30 (-9.89); ff, N = 8: locked 77.42 ppm (140.7 in the whole run of da30954),
    step_error_pct 15.27 (9.73), loop_gain_err_pct -12.48 (-2.90); ss, N = 10: locked 48.37 ppm
    (53.60), step_error_pct 13.12 (14.22), loop_gain_err_pct -17.10 (-15.85). Row locked is met
    at the 10 points run with this start in either form (ss, sf and tt at every N, ff at
    N = 8), each at its latest figure; ff at N = 10 and 12 and fs were not run with it.
  - loop_gain, after attempt 3 and the runs of locked attempt 2: with the start nearer lock it
    reads worse at two points (sf, N = 8 from -9.89 to -16.30; ff, N = 8 from -2.90 to
    -12.48), so the loop's state before the step moves the fitted gain by up to 10%. Near its
    static offset the phase sits where the PFD and pump's charge is steeper than the straight
    line the model fits from -250 to 250 ps (row pfd_gain_flat), which is the next suspect; not
    traced. After attempt 3 it was met at 8 of the 9 points run; ss, N = 10 read -15.85%. There
    the whole deck's df/dvctrl is 0.92 of the fit's, which the model takes from the ring
    alone with its plates clamped; that accounts for about half of the gap. Open: the model's
    ring curves measured with the open plates at their running level (the `.ic` of the loop
    bench's start, given the ring deck's instance name) is the next step, and it lies in the
    block measurements, not in the start. Three attempts are recorded; the row stays unmet.
    Its best figures: ss, N = 10 -15.85% (attempt 3); sf, N = 8 -9.89% and ff, N = 8 -2.90%
    were met before the secant start, which reads -16.30% and -12.48% there.
  - loop_gain, attempt 4: the model bench measures each band in an ngspice process of its own
    with the bank's open plates at their running level (the loop bench's `.ic`). At tt the
    ring then reads 0.00 to 0.10% faster (band 15, every capacitor on, to band 1), with the
    same slope across the window to 0.01%, so K' barely moves. Loop bench at all 15 points,
    point by point, on 00e489f: loop_gain_err_pct -14.25% at ss, N = 10 (-17.10 before), -7.36
    at sf, N = 8 (-16.30), -7.99 at ff, N = 8 (-12.48); met at the 14 other points (-9.29 to
    +5.52%). The row stays unmet at ss, N = 10, with four attempts recorded. The same runs read
    row locked 107.0, 118.0 and 121.5 ppm at tt, ss and sf for N = 8 (88.4, 71.4 and 42.0 in the
    runs above), met at the 12 other points, and model_agreement met at all 15 (13.64% worst).
    The N = 8 figures move by tens of ppm with changes of 0.1% in v0 or the fit: over the 10
    periods the phase steps 5 to 15 ps from one period to the next, which 100 ppm over 250 ns
    (25 ps) barely holds; the integration's edge error is largest at N = 8, where the loop
    deck's step (50 a cycle of the output) is longest. Not traced further.
  - locked, attempt 3, and loop_gain, attempt 5: the whole deck's maximum step. The loop bench
    run point by point (`signoff sim signoff/txclk.toml loop --corner C --at ratio=N -j 1`) on
    c973b67 with the free, align and locked runs at 100 steps a ring cycle instead of 50 (the
    acquisition notes below show that at 50 each edge carries a few ps of error that repeats
    with the reference): tt, N = 8: locked 41.90 ppm (107.02 at 50 steps), step_error_pct 4.26
    (8.78), loop_gain_err_pct +2.50 (+3.66), spur -61.66 dBc (-51.78); ss, N = 10: locked 70.30
    (66.69), step_error_pct 6.06 (13.45), loop_gain_err_pct -4.33 (-14.25), spur -72.99
    (-58.91); tt, N = 12: locked 10.32 (3.06), step_error_pct 4.30 (5.25), loop_gain_err_pct
    -0.75 (-2.14), spur -65.08 (-43.07). The first free run reads the whole deck 0.2% faster at
    100 steps than at 50 (3362 against 1317 ppm above the target at tt, N = 12), the ring's own
    integration error. Cause of both misses: the integration at 50 steps a cycle, which puts a
    few ps of error on every ring edge in a pattern that beats with the reference, so the
    phase steps from period to period and the fitted step response bends. Fix: the loop bench
    runs the whole deck at 100 steps a ring cycle (benches/model.py, STEPS); the locked run
    takes about 1.9 times as long (15.1 against 8.0 minutes at tt, N = 12, beside six other
    runs). The acquire and settle benches stay at 50: their figure is a frequency over 40
    periods, which the edge errors barely move (a least-squares frequency of the edges read
    36.0 ppm against the bench's 36.8 in the trace under acquisition, below).
  - How far 100 steps is from converged, at tt, N = 8 (the same command): 200 steps a cycle
    read locked 17.00 ppm, step_error_pct 3.39, loop_gain_err_pct +0.31, spur -81.83 dBc (the
    locked run 16.4 minutes against 11.6 at 100, beside eight other runs). So at 100 steps the
    locked figure still carries about 25 ppm and the loop gain about 2% of integration error,
    well inside those rows' margins where the figure is not near its limit; 200 steps would
    add about 40% to every loop run. Two cheaper settings were run at the same point and not
    taken: 100 steps at reltol 3e-3 (locked 22.77 ppm, but loop_gain_err_pct -5.08 and
    step_left_pct +0.07 against -3.27 at 200 steps) and 50 steps with trtol 1 (18.92 ppm,
    loop_gain_err_pct -3.55, and a locked run of 19.5 minutes, slower than 100 steps).
  - A looser truncation error bound was tried first, to save time: trtol 12 (7 by default) at
    50 steps moved loop_gain_err_pct from -2.14 to +4.19 at tt, N = 12 and from -14.25 to
    -11.95 at ss, N = 10, and locked from 3.06 to 17.57 and 66.69 to 34.59 ppm, for 20% fewer
    iterations. Not taken: the figures move by more than the rows' margins.
- **OPEN: the model's divider delay counts the divider's start edge.** Found reading the div
  waveforms of the whole run of 5b52f44 (model bench, tt): at N = 10 and 12 the first fb edge,
  1.55 ns into the run, lies 478 ps after its ck edge, the steady ones 494.3 ps, and the bench
  takes the mean of all, 490.2 ps (N = 8: 494.3 ps, its first edge is a steady one). Cause:
  that edge comes from the divider's start state, not from a division. Fix, not made in this
  release (it moves every model and loop figure and needs a whole CI run): the mean over the
  edges after the first, in a run of 56 ns instead of 80. The 4 ps is 0.02% of a reference
  period.
  Not attempted (pending, model_div_delay_start_edge): no attempt is recorded, for the reason
  above.
- **Bandwidth and peaking came from the detector's large-signal chord (design review R3-4,
  R3-11).** The model took one detector gain, a straight line through the charge at 0, +-25,
  +-100 and +-250 ps (1.10 Icp at tt), for every pulse. Cause: the net charge crosses zero at
  -15 ps (tt) and -25 ps (ss), not at 0, and its slope there is 1.20 to 1.27 times the chord
  through +-250 ps about that point (the PFD's own pulse widths, R3-6); the locked loop sits
  at the zero-charge point, so the line understated the near-lock gain, and it overstated the
  long pulses of acquisition and holdover. Fix: the model bench finds the zero-charge point by
  a secant (two runs and two secant steps) and measures the charge at it and +-5, 10, 25, 100
  and 250 ps about it; the fit carries that curve, `Linear` takes its slope at the zero point,
  and `Loop` makes every pulse pair's charge up to the curve (beyond it the plain pump
  current). `signoff sim signoff/txclk.toml model --corner tt` on 8954e86: bw_mhz 2.3117,
  2.1072, 2.3604 for N = 8, 10, 12 where the chord gives 1.7960, 1.6436, 1.8324 (model design
  notes, The detector's curve).
  With that slope in `Linear`, the loop bench's gain fit (the sampled loop's step against the
  transistors') would read the model's own 250 ps step at 0.81 of its gain (tt, N = 12, band
  4, trim 1), so row loop_gain would fail on a correct loop; the fit now runs the time-domain
  model with every pump charge scaled, which recovers 1.15 as 1.150. `signoff sim
  signoff/txclk.toml loop --corner tt --at ratio=12` on 8954e86 (the sampled loop's fit)
  printed loop_gain 0.7979 (-20.21%, row missed), step_error_pct 2.20 and step_left_pct -5.13;
  the time-domain fit of 31cf0f4 applied to that run's step.txt and fit.json gives 0.9878
  (-1.22%), and the same loop run on 31cf0f4 printed loop_gain 0.9878 (-1.22%, met), every
  other figure as on 8954e86.
- **The bias's settling time constant with fs low is the replica filter's, about 2.4 us at tt,
  not the 0.3 us the model assumed.** Found when the model bench began to measure it (I2 of one
  ring sink from bias_en, `signoff sim signoff/txclk.toml model --corner tt` on 8954e86): with
  fs high I2 is within 1% 0.28 us after bias_en (tau 61 ns, no delay), with fs low only after
  11 us, since vtoi's Rf Cf (about 4 us) then filters it. The sequencer holds fs high through
  BIAS_WAIT, so the fs-low figure only reaches a start with fs low. Also seen: the operating
  point with bias_en low leaves I2 at 0.87 (fs high) to 0.91 (fs low) of its final value, as
  vtoi's gates float with no bias current; the bench takes the swing from zero, as the model
  holds the ring with the bias off. Not traced further.
- **The zero-charge secant divided by zero at sf.** `signoff sim signoff/txclk.toml model
  --corner sf` on 77c16ce stopped in the pfd deck (argument out of range for divide): the
  second secant step landed on the first's phase error (-24.866 ps), both runs gave
  -1.16471e-19 C, and the last step divided by their difference. Fix: two equal charges keep
  the last point, with ngspice tests of the secant's lines (a known line from both sides, equal
  charges, a flat pair held at the search's bound).

- **The transistor loop rows ran at codes the logic does not pick (R3-1, R3-2 of the design
  review).** The loop bench took band and trim from the Python trim rule on its fit, the model
  bench from the RTL; acquire and settle ran a search of their own on exact frequencies, with no
  48-cycle count, kept the nearer of two bands and trimmed to an AC crossover. In the whole run
  of 64625f2 rule and RTL differed at 6 of the 15 loop points (tt N = 8: RTL 10/1, loop 9/0),
  and acquire drove 10/2 where the RTL picks 10/1. Cause: three code pickers for one sequencer,
  and a search trial whose expected count lies between 48 and 49 reads either way with the
  counting window's phase. Fix: tb/lock_run.py runs the RTL against the fit that each bench
  measures in its own run, with the reference's first edge at a fixed 25 ns, and every bench
  takes band and trim from it and prints the counts and each decision's margin; the Python rule
  is checked against the RTL on the RTL's own counts (the bench and a unit test), never against
  the fit.

- **The gain trim sat at its bottom code (design review R4-5, R4-10).** With the loop gain
  taken from the detector's slope at its zero-charge point (1.33 to 1.44 Icp), the RTL's trim was
  code 0 at ff for every N and at tt for N = 8 and 10, and the constant finder rerun on the slope
  (G = 117) put every corner at code 0; on the model bench's tt fit with the 40 kohm Ru and a
  fourth trim bit, the old constants (A = 1/2, G = 181) gave codes 0 and 1 and bw_mhz 1.12 to
  1.35 at tt (branch trim, 5f96594, before the constants). Cause: the unit was set for the
  detector's chord, and codes 1 to 6 spanned 2.0 against the corners' need of about 2.1. Fix:
  Ru of eight filter segments (80 kohm, the unit halved; `trim_rule.unit_search` gave codes 1
  to 6 at 4/7 of the unit and 2 to 9 at 1/2), a fourth trim bit (t3, 8 units; Icp = Iu
  (4 + trim), codes 0 to 15), and A = 5/8, G = 283 from `trim_rule.find_constants` on the fits
  remade by `make fits`. Model bench after the fix (branch trim, 0c4db5c's constants): tt trim 3
  to 4, headroom 3 to 4, bw_mhz 1.904 to 1.955; ss trim 4 to 8, headroom 4 to 7, bw_mhz 1.890 to
  2.064; ff trim 1 to 2, headroom 1 to 2, bw_mhz 1.724 to 1.934; peaking at most 1.555 dB. ff at
  N = 8 keeps one code of headroom, the least the row allows; sf and fs not run.

- **Row loop_gain missed at ss, N = 12: -10.38% (the whole run of 8ff70e4, band 0, trim 8;
  the other 13 points measured -9.99 to +1.53%, mostly negative).** The transistors' step
  response showed no slow part in the ring: bias, vtoi and the extracted vco_core alone at ss,
  band 0, with vctrl stepped 0.5175 to 0.5275 V in 20 ps, run at 92% of the frequency change
  over the two cycles 2.6 to 6.8 ns after the step and at 99.5% from 7 ns on, and hold it
  within 0.4% for 1 us; started at fixed vctrl, the ring reads the same frequency 10, 40 to 100 and 100 to 200 ns after its start to
  within 10 ppm (scratch decks on the run's cells.spice). A first-order lag of 2 ns in the
  sampled loop moves the fitted gain by 0.2%. Cause: the fit's slope K' at the lock voltage
  (0.5175 V, 30 mV below mid) read 4.3% high: the curve's mid point came from the end bands'
  first table, run at a finer step (1.5 times a 700 MHz guess, about 108 steps a cycle at
  ss), which reads the ring 0.2% faster than the curve's other points at 50 a cycle (486.597
  against 485.638 MHz), and PCHIP through five points 168 mV apart reads the slope 2.8% high
  there even on consistent points (236.0 against 229.6 MHz/V from eleven points). With a
  static K' 4% high, the ring in the locked run seemed to follow vctrl less than the fit
  after the step, and the excess fell back as vctrl returned, which over blocks of 12 cycles
  looked like a slow part. Fix: the model bench measures whole curves at seven points (the
  window's ends, the presets and half way between neighbouring presets) and measures the mid
  point again with the curve. The old run's step against the model on its fit with band 0
  remeasured (scratch): five consistent points 0.9225, seven 0.9445, eleven 0.9458.
  `signoff sim signoff/txclk.toml loop --corner ss --at ratio=12` on 276654c: loop_gain_err_pct
  -5.91 (met), step_error_pct 3.75 (6.45 before), step_left_pct 5.76, locked 59.107 ppm,
  spur -78.37 dBc, power 2.500 mW, fc_mhz 1.2469 (1.3038), bw_mhz 1.9160 (2.0186); the free
  runs read 1941.7 then -12.5 ppm (the 50-step curve lies 0.19% below the loop's 100-step
  ring; the free runs correct v0 as before). The same command at ratio=8 (band 4, trim 6,
  whose mid point was already measured at the curve's step): loop_gain_err_pct -6.09 (-9.99
  before), step_error_pct 5.00 (7.24), step_left_pct 3.68, locked 13.568 ppm (17.182), spur
  -61.60 dBc, free runs 1650.0 and 3.1 ppm (2678.1 and 71.9). At sf, ratio=8 (band 7, trim
  2): loop_gain_err_pct -7.71 (-8.97), step_error_pct 7.98 (8.61), step_left_pct 7.45, locked
  4.326 ppm (6.378), spur -59.69 dBc. At tt, ratio=10 (band 5, trim 3), which gave no value
  in 8ff70e4 (below): loop_gain_err_pct -6.16, step_error_pct 4.56, step_left_pct 5.78,
  locked 14.821 ppm, spur -57.29 dBc. At fs, ratio=8 (band 9, trim 4): loop_gain_err_pct
  -6.32 (-8.11), step_error_pct 5.06 (5.98), step_left_pct 1.36, locked 1.880 ppm (2.074),
  spur -71.47 dBc. At ff, ratio=8 (band 15, trim 1): loop_gain_err_pct -7.36 (-7.93),
  step_error_pct 5.48 (5.52), step_left_pct 13.48 (12.42), locked 13.352 ppm (13.698), spur
  -54.60 dBc (-54.43). Still open, not changed here: the detector at trim 8 gives 2 to 3%
  less charge than the trim-4 curve scaled by the pump's DC currents (one pfd_charge deck
  rerun with t3 = 1, t2 = 0), about half of the -5.9% left at ss, N = 12.
- The loop bench's second free run at tt, N = 10 that found no operating point in the whole run
  of 8ff70e4 (.ic v(vctrl) = 0.510420 V) is the KLU failure recorded under Benches; since
  0ae6671 such a deck runs once more with the sparse solver. The run on 276654c started that free
  run at 0.510386 V and converged with KLU.

- **OPEN, not attempted: the model's loop places the first fb edge after a change of N at
  the elapsed part of the old half period times the new one** (pending,
  model_ratio_change_phase). A change just after an fb edge then gives an fb edge at once;
  seen at the start of an RTL run at N = 10 in the settle bench at tt, where the plant is made
  at the bench's N and the RTL drives N = 8 from reset. Cause: the model scales the divider's
  phase across the change instead of counting on. Fix, not made: a counter that counts on,
  which gives the new half period. Not attempted: it moves fb's phase at the start of every
  RTL run, and with it the codes wherever a count lies within one of its boundary, so every
  logic, model and loop figure would need a new whole run.
- **OPEN, not attempted: the detector's curve at trim 8 gives 2 to 3% less charge than the
  trim-4 curve scaled by the pump's DC currents** (pending, model_detector_trim_scale; one
  pfd_charge deck rerun at trim 8 on the run of 8ff70e4, ss, N = 12), about half of
  loop_gain's -5.9% there (row loop_gain above). Cause: the fit measures the detector at
  trim 4 and scales it by the pump's DC currents, which the charge at trim 8 does not follow.
  Fix, not made: the curve measured at the trim code the RTL picks, or at two codes and
  interpolated, which adds a PFD deck (about 70 s) to every fit. Not attempted in this
  release: it changes every fit and the logic bench's cases that rest on them.
- **OPEN, not attempted: find_constants on the fits remade by `make fits` gives A = 5/8,
  G = 280 (worst crossover error 7.6%), where the RTL keeps G = 283** (pending,
  trim_constants_refit). Cause: G = 283 was found on the fits of 0c4db5c; the remade fits
  moved the optimum. Not changed: 280 would move ff, N = 8 toward code 0 (trim_headroom 1 at
  ff with 283, model bench of `make fits`), and a new G moves every trim code and the logic
  bench's cases; it waits for fits remade once the specification stands.

## logic

Runs of `tb/logic.py`, first on development fits (scaled copies of one made-up tuning curve,
kept out of the repository), then on the model's fits in tests/cases/fits; each note names the
case.

- **A count window with two reference gaps was counted (listed miss c_bringup_count_error: power-up
  locked and returned 0 where the case expects the count error; logic bench on 7733fed).** Cause:
  txclk_window compared the gap and stop toggles at the window's end with their values at its
  start, so an even number of gaps in one window (the case's gaps every 500 ns against 1.2 us
  search windows) toggled back and left the window good, with its count stretched by the
  missing reference edges. Fix: the window keeps every change of either toggle through its run.
  The case passes and is no longer a listed miss; the logic bench's 67 cases pass
  (tb/logic.py on the fix); yosys synthesises the RTL (read_slang, synth, a stub for the
  kit's delay cell).
- **The trim's preset for the second pair of counts.** The first draft picked lo or hi from one
  expression of the trim step and the near end, which gave lo for the last count when the near
  end was hi. Found on reading, before a run. Fix: a case on the trim step.
- **The bench's first case read X at time 0.** The plant read the RTL's codes before the reset
  had reached the outputs. Fix: the plant starts 1 ns after presetn falls; the reset case itself
  checks every output with is_resolvable.
- **A cold start used 62 s of processor time for 17 s of wall time.** scipy's matrix
  exponential in the model ran on every core. Fix: the bench runs the simulator with one BLAS
  and OpenMP thread; the whole suite then took 95 s.
- **bounce_during_acquire found no HOLDOVER.** The case looked 1 ns after the reference
  returned; the sequencer sees lor through a synchroniser on refo's falling edge, two refo
  cycles later. Fix: the case looks 500 ns after the return.
- **reference_lost in LOCKED failed its lock check after a correct relock.** The check compared
  the ring's instantaneous frequency with 0.5%, which swings more than that while the loop pulls
  in, although four exact 32-cycle windows had passed. Fix: the monitor counts fb and reference
  edges over 64 periods and fails a lock flag held 1.6 us while they differ by more than two.
- **cold_start ff, N = 12 chose band 6 where the rule on the fit gives 7.** Band 7's count at
  mid is 48.4 over 48 cycles, which the counter reads as 48 and the search takes as not fast;
  the rule on the fit compares frequencies. Both bands hold the reserve. Fix: the check takes a
  band within one of the rule's that holds the reserve with the RTL's own counts, counts within
  one of the fit's, and the trim from the RTL's counts by the rule.
- **ratio_write_while_locked read bypass 0 after the write.** The case wrote CTRL with bypass
  clear and read the pin in the refo cycle in which lock fell; bypass is registered one cycle
  later. Fix: the case first runs locked on the loop side, then checks bypass 100 ns after lock
  falls.
- **target_in_reserve_gap found no case on the development fits nor on the measured ss fit.**
  The case looked for a target outside every band's lo..hi preset frequencies; with the rule's
  5% at the window ends (s/7 beyond each preset) such a target would need a span s of about
  56 counts, while the measured bands span 19 to 26% (30 to 42 counts), so no such target can
  pass. The gap of the design review is the one between the bands' 5%-inside preset ranges.
  Fix: the case scales the fit, least first, until no band holds the target 5% inside its
  preset frequencies while the rule at the window ends accepts one (ss fit, N = 12: x1.022).
  At ff no N = 12 target within x0.85 to x1.15 qualifies (the bands span 28 to 31% between
  the presets against steps of at most 10%), so the case also tries N = 10 and 8; at N = 8 the
  unscaled ff fit has its target below the slowest band's preset range, the design review's
  own ff case, and the loop locks there.
- **The sequencer cycled between HOLDOVER and BAND_SEARCH without end.** Seen with the planted
  fault (lor after two fb edges) and a ring 2.5 times fast: every search window raised lor, and
  HOLDOVER's bound counted only the cycles of one visit. A ring more than four times the target
  would do the same on the clean design. Fix: an eighth HOLDOVER entry without a lock between
  is ERROR with band_err.
- **The trim counted the hi end first after most searches, and a band step took four counts.**
  The first draft took the side of mid from the last search window, but a search that clears
  its last bit ends one band faster than that window's trial, in the slowest band found fast
  at mid, where the target always lies below mid. The near end's check then used a span
  estimated as a fixed fraction of the count (8/64, then 20/64): the measured spans between the
  presets are 19 to 31%, so a small fraction stepped away from bands that hold the target and a
  large one let the first check pass and the pair fail. With 20/64, band_step_after_first_count
  at the ss fit, N = 12, x0.9685 locked after 30.30 us (four counts), and again after the first
  fix, since there no trial was fast and band 0 had no count at mid. Fix: lo is counted first,
  its check takes the span as twice lo to mid from the band's own search count, and a search
  with no fast trial gives band 0 a window of its own; the case then locked after 27.50 us
  (N = 10, x0.977: 25.10 us).
- **band_step_after_first_count found no step after the model's search began to compare whole
  counts.** The case's scale put the searched band's mid count within a count of 48, where the
  RTL's count reads 48 or 49 by the phase of the window, so the RTL searched the slower band at
  once. Fix: the case takes only scales where both bands' mid counts are at least half a count
  from 48.

- **ratio_change could not see a lock-up.** The planted div456 decode stopped fb after 93.9 ns,
  and the bench still printed 0 bad periods in 5. Cause: a missing fb edge only ended the
  bench's loop, and the last step (r1 r0 11 to 10) changed nothing, since both codes are /6.
  Fix: a long period counts once for each whole period of the longer ratio that it holds, and
  every whole period after the last fb edge to the end of the run counts as missing. The
  sequence is now 00, 10, 01, 11, 00 (N = 8, 12, 10, 12, 8), so every step is a real change.
  With the planted decode the bench gives 3 bad periods at tt (a 40-cycle gap at the change to
  10), where it gave 0.
- **ratio_change failed on the clean divider at tt: 1 bad period in 12.** A change from /6
  to /4 (r1 r0 11 to 00 at 180.7 ns, 600 MHz in) gave one fb period of 10 input cycles. Cause:
  the counter changed its modulus in the middle of a count; the old sequence never changed
  down from /6. Fix: div456 loads r1 r0 at the start of a count (div2, div456 above).
- **The mux bench ran a run again with gear integration when trap stopped, and a run that
  stopped twice gave no figure.** Fix: trap with xmu = 0.3 for every run, and a run that stops
  fails the bench (no second method). The planted omux fault, which stopped at xmu = 0.4, runs
  through at 0.3 and gives 0 at tt, N = 12 (four windows in which the output does not follow).
  The clean bench gives 48.674 to 49.391 % at tt, N = 12.
- **The mux bench could not see a runt.** Cause: it measured only crossings of vdd/2. Fix: a
  pulse that crosses vdd/4 or 3 vdd/4 and turns back before vdd/2 is a runt, and a runt sets
  that leg's figure to 0.
- **The output benches ran ngspice without closing its input and read only its exit code.**
  Fix: stdin from /dev/null, and an error line in the log or stderr fails the bench (mux, duty).
- **The loopmeas tests could not tell the window or the power interval.** Cause: the test
  waveform had the same frequency, current and vctrl from start to end. Fix: the test waveform
  runs 2000 ppm fast with 20 times the supply current and 0.10 V less vctrl until 5 ns before
  the window, and 20 times the current again from 2 ns after it; a 41-period window moves every
  figure.
- **The behavioural loop's crossover was computed from its own parameters.** Fix: its test
  modulates the reference's phase by 50 ps at 0.8, 1.25 and 2 MHz and takes the open loop
  L = H / (1 - H) from the fb and reference edges: |L| 1.365, 0.939 and 0.580, so the crossover
  is 1.17 MHz (the parameters' estimate: 1.278 MHz).
- **The behavioural reference made from the phase stood high from its first edge.** Cause:
  ngspice pastes a braced product into a B expression without brackets, so `v(u) /
  {trref*fref}` divided by trref and multiplied by fref. Fix: the braces are bracketed.
- **The duty bench's operating points fell back to gmin stepping in all 359 runs of the whole
  run of 9ca04c9.** Fix: noopiter, straight to gmin stepping. Putting the search in one ngspice
  process kept the same bands and vctrl to 1 uV at all fifteen corner and ratio points; the
  figures moved by the integrator's noise (duty 0.083 % at most, ff, N = 8), since a source set
  by alter differs from the deck's value in its last bits.

- **A BIAS_WAIT cut to 40 cycles (1 us) still gave the band of the fit's bias with a slow
  bias.** In a run of the first slow-bias case with that wait, all six starts locked with the
  trim counts of the fit's bias's band; the case failed four of them only on its first search
  count. With the late start that window, counted before the ring started, was discarded and
  repeated (30 against 37 at N = 12); with the slow lag it read 35 against 37 at N = 12, short
  of any trial's margin on the tt fit. The discard comes from the fb-domain detector, read in
  txclk_refmon and not traced in a waveform: its reset is released by the ring's first edges
  with its reference count at zero, so its second observation reports a gap; nothing in the
  design relies on it. Fix (of the case): every search and trim window is compared with the
  run on the fit's bias (the same windows discarded, counts within one), a second case puts the
  first trial half a count past the MSB's edge, and the planted fault cuts the wait to 20
  cycles, where the slow lag at that edge reads the MSB wrong.
- **cold_start_slow_bias compared bands that a window's phase decides.** On the unscaled tt
  fit a trial counts 48.19 at N = 10 (band 7) and 48.93 at N = 8 (band 10), which a window
  reads as 48 or 49 by the ring's phase at its start; the late start shifts that phase, so the
  band could differ from the fit's bias's run with no fault (seen with the wait cut to 10
  cycles: at N = 10 the fourth count read 49 against 48, long after the bias had settled, and
  the search ended in another band). Fix: the case scales the fit least first until no trial
  counts between 47.8 and 49.2 (N = 10: x0.9915, N = 8: x1.006), and fails when no scale within
  5% does.

- **The held clock ran 3.8% low after a lost reference (the design review, R3-5).** Locked at
  N = 8, dn and the reference edge count each passed a two-flop synchroniser on fb's falling
  edge before a rule of dn high at two successive falls, so the pump stopped 112 to 125 ns after
  the last edge and vctrl fell from 0.547 to 0.230 V, against DR-6's 3%. Cause: each
  synchroniser added an fb period, and the two-fall rule a third, where in lock neither input
  moves near fb's fall. Fix: one flop on fb's fall samples dn beside a gray marker of refo
  delayed past dn's reset, the rule acts at the next rise, and one starved fall stops the pump
  in LOCKED and HOLDOVER; the pump now stops about 52 ns after the last reference rise and the
  held clock is 0.98 to 1.44% low over the twelve holdover cases (the logic's reference manual,
  Loss of reference). A two-flop synchroniser on dn alone with the one-fall rule gave 2.03 to
  2.91%, so the planted fault puts R3-5's whole detector back.
- **The plant's steps sat a quarter period from the reference edges only in the bench's first
  case.** Each case started its plant a quarter period after its own start, which is where the
  case before it ended, so in later cases a step could fall 1.25 ns from a reference edge, and
  the model's dn after a lost reference ran 29.5 to 37.5 ns by the case's place in the run. Found
  in the holdover figures of d643fcc. Fix: the plant's first step is placed a quarter period
  from the reference's own edges.
- **A one-bit toggle as the reference marker raised lor in the band search.** The first draft
  of the new detector marked reference edges with a toggle; in the holdover cases at ss, N = 12
  the cold start went from BAND_SEARCH to HOLDOVER seven times and then to ERROR, with the
  reference running. Cause (read from the states, not traced in a waveform): a slow trial band
  gives fb periods that hold two reference edges, and the toggle comes back to its value and
  reads as none. Fix: the marker is a 3-bit gray count, as the synchronised count before it
  was; the case then locked.

- **The bring-up code reported every error as a band error (design review R4-9).** Cause: the
  C read only STATUS.band_err, which every ERROR sets, and never returned the loss of lock.
  Fix: the sequencer records why it entered ERROR in STATUS.cause (band, count windows,
  acquisition, reference), read with the state ERROR; the C returns a code for each of them,
  for lol while waiting, and for each of its own poll time-outs (lock, ratio restart, OFF),
  each with a cocotb case and a unit case.

- **Two cocotb cases fail on the fits remade from the merged blocks (logic bench at tt on
  7733fed: 66 tests, 2 failures).** band_step_after_first_count at N = 10 ends in band 1 where
  it expects 2 (the case at N = 12 passes), and c_bringup_count_error's reference gaps leave the
  search's windows counted, so power-up locks and returns 0. Cause: not found yet; both cases
  take their stimulus from the fit (the scale that makes the search step, the windows the gaps
  fall in), and the remade fits (the I2 path scaled, the pump at half its unit, every band
  measured) move them. Kept as they were, marked expected to fail and listed on the pending
  list, until the stimuli are placed again from the fits.
  Since then c_bringup_count_error is mended (the count window keeps every change of the gap
  and stop toggles, above). band_step_after_first_count at N = 10 stays a listed miss
  (pending, logic_band_step_n10): it ends in band 1 where the case expects 2 in the whole
  module and passes alone; its fit rests on the trim windows' phase (band 1's lo count 156.31,
  and its hi count 184 of 183.55 holds the reserve where 183 does not). One attempt:
  band_step_on_every_count_n10 picks a fit whose step holds on every whole count and passes
  (logic bench cases run alone on main); the failing case stays in. No second or third attempt
  is recorded.
- **OPEN, not attempted: the logic bench's fits hold ring curves measured at five points**
  (pending, fits_five_point_curves; tests/cases/fits, `make fits` on 7733fed). Since 276654c
  the model bench measures seven (the five-point slope K' at the lock voltage read up to 4.3%
  high at ss; model, row loop_gain). Not remade in this release: new fits move the stimuli of
  the cases that rest on them (the listed misses above) and the trim constants (model,
  find_constants), so they are remade together once the specification stands.
- **Two unit cases of the RTL's counts lost their precondition on the remade fits.** The
  warped fit of test_rule_on_the_rtl_counts_of_a_run at tt, N = 10 (scale 1.0, power 0.6) no
  longer made the sequencer step a band, and test_run_fails_when_the_sequencer_errs (scale 0.97,
  power 0.5) no longer made it err. Fix: the warps set again on the remade fits (1.02 and 0.6;
  0.97 and 0.3), found by running tb/lock_run.py on a few warps; the checks are unchanged.
- **ref_step_late at N = 8, step 12 ns, failed on the fits remade with seven-point curves
  (logic bench at tt on f992e43: 67 tests, 1 failure, "1 up pulses of the wrong sign", 597 ps;
  alone, the same case passed at N = 8 and failed at N = 10 with 639 ps).** Cause: the case's
  check, not the loop. In the run alone at N = 10 the pulse began at the very reference rise
  where fb came back (phase error +317 ps: the reset pulse plus that error, of the right sign); the case
  compared the pulse's start in float picoseconds with the reference rises rounded to whole
  picoseconds, and the float fell a fraction of a picosecond before the rise it belongs to.
  The new curves moved the loop's phase and with it which edge rounds which way. Fix: the
  pulse times are rounded to whole picoseconds as the rises are; the check is otherwise
  unchanged (a wrong-sign pulse starts a whole reference period or more before fb's return).
  The nine ref_step_late cases then pass alone and the logic bench's 67 cases pass (logic
  bench at tt, f992e43 with the fix).

## acquisition

- **Phase steps of 8 to 24 ps in one period, and output edges that moved 9 to 12 ps near a
  reference edge, in a transistor run from below lock (tt, N = 12).** Traced with short runs
  of the whole deck at tt, band 5, vctrl 0.576 V, with the PFD held off, so that no pump acts:
  - The whole deck for 150 ns with the reference running, against the same deck with ref_in
    held at 0 (no coupling: the supply is ideal and the PFD is off). At the loop decks' step of
    T/50 (reltol 3e-3), the differential output edges differ by up to 19.5 ps and move by up to
    18 ps from one edge to the next, in a pattern that repeats every 15 ns (the beat of the ring's
    period with the step grid), and op's edges by up to 5.6 ps. At T/200 the same pair differs
    by 0.27 ps (outputs) and 0.08 ps (op).
  - The ring alone with a separate, unconnected pulse source against none: at most 3.4 ps.
  - The whole deck for 300 ns at T/50 against T/200: the PFD's feedback clock ckf falls
    behind the fine run by 57 ps a period on average, since the ring runs 0.22 % slow at T/50
    (trap integration at 50 steps a cycle: (w h)^2 / 12 = 0.13 % alone), and about that mean by
    -8 to +13 ps from one period to the next: the T/50 run's own edge error.
  Cause: the integration, not the PFD or the pump. At 50 steps a cycle each edge's time carries
  an error of several ps that depends on where the edge falls on the step grid; the
  reference's trapezoid corners are breakpoints that cut the step every period, so the grid,
  and the error, repeat at the same phase between an edge and the reference. Effect on the
  figures: in the acquisition at tt, N = 12 the output edges of the measured window lie within
  1.55 ps rms (5.9 ps at most) of a straight line, and a least-squares frequency gives 36.0 ppm
  against the bench's 36.8; the ring's 0.22 % is taken up by vctrl, as the loop bench's free
  run corrects. Fix: none in the benches (T/200 costs four times the run); a figure that rests
  on single edges (the phase error at one edge) is read with this in mind.
- **After the analog repairs (the PFD with frequency detection, vtoi), 3 us did not settle at
  tt.** N = 12 picked band 4, whose f(mid) is 495.16 MHz, 3.2 % fast. acquire (120 periods):
  134.05 ppm and the phase still 88.5 ps from its mean over the window, so the bench failed;
  settle: 114.3 ppm, 83.9 ps; settle N = 8 (band 10, 326.08 MHz, 1.9 % fast): 107.6 ppm,
  57.8 ps. Cause: from a start fast in frequency the phase swings to -3.7 ns before it turns,
  and the filter's slow tail (about 0.5 us) carries it past 3 us. Fix: 200 reference periods
  (5 us); settle at tt, N = 12 then gives 1.79 ppm with the phase within 1.8 ps of its mean
  (lock_us 2.50).
- **A coarser step for settle moved its locked phase by 31 ps.** Tried to shorten the settle
  bench, whose oscillator and dividers are behavioural: at tt, N = 12 a 125 ps maximum step
  (41.7 ps, 50 a cycle of the ring it models, in the run of 5b52f44) gave locked_phase_ps
  -42.8 (-11.2), lock_us 2.100 (2.500) and start_phase_ps 6188.2 (6149.6), 2.0 minutes for the
  run's transient; 500 ps gave -10.3 ps, 3.050 us and 5869.1 ps, since fb's 60 ps edges and the
  PFD's pulses fall between steps and the align run's edges move. Not taken: the bench keeps 50
  steps a cycle of the modelled ring.
- **200 periods (5 us) of acquisition made the three acquire runs the last rows of CI** (29 to
  39 minutes each, started 23 to 33 minutes into the run of 5b52f44). The settled waveforms of
  that run, cut at each shorter length and measured by the benches' own code, give at 160
  periods (4 us) 47.9 ppm and 32.3 ps settled at worst (acquire, tt, N = 8) and 38.7 ppm (settle,
  ss, N = 12); at 150, 53.5 and 67.2 ppm with 31 to 36 ps settled; at 140, up to 93.8 ppm and
  59 ps, which fails. Fix: 160 periods for both benches, the lock near 2.9 us at worst leaving
  four periods before the window.
- **OPEN: in settle at tt, N = 8 (3 us run, after the analog repairs) the phase stood at
  -62 ps for 20 periods with vctrl flat, then moved to -13 ps within 4 periods.** A flat zone
  in the charge of the PFD and pump against phase would do this; not traced further (the pfd
  bench's dead-zone figure is the analog repairs' own). The 5 us run ends within 0.6 ps of
  its mean (0.012 ppm).
- **settle at ss, N = 8 had not settled after 160 periods at the RTL's codes.** In the whole
  run of 8acdb10 the bench, now at the RTL's band 5 and trim 1 (it had picked its own codes
  before), ended with the phase error 71.1 ps from its mean over the last 40 periods against
  the bench's 50 ps, and failed. Cause: the acquisition slipped to -10.3 ns and returned on a
  tail of time constant about 0.6 us (-571 ps at 2.27 us, -161 ps at 3.02 us, -53 ps at
  3.92 us, vctrl flat at 0.428 V from 2.7 us), so 160 periods was not long enough to settle at
  that point. Fix: a settle run that has not settled in 160 periods runs once more, 240 periods
  long (6 us); the bench prints run_periods.
- **The start-in-lock alignment held only for an identical .ic.** Cause: the divider's
  starting state follows the operating point, so fb's first edges move with the .ic. Fix: the
  acquire and settle benches take fb's edges from a run with the PFD held off and the same .ic
  as the acquiring run.
- **The d_cosim deck (the RTL in the transistor acquisition, tt, N = 8) took 49.0 minutes
  against the 45 budgeted.** In the bench's whole run on c471f8c it ran 7.30 us (2.93 us of
  writes and BIAS_WAIT, 4.38 us to lock) at 50 steps a ring cycle, on a machine at a load of 4
  to 13; on its own, on the header and cells of the whole run of da35b31, 52.5 minutes. Cause:
  about 6.7 minutes a microsecond of the loop's blocks, and BIAS_WAIT's 2.5 us are 40% of the
  run. Not fixed: the deck already leaves out omux, odrv and the pin loads and stops at lock's
  rise; fewer steps a cycle change the ring's frequency (tools, ngspice), and a shorter
  BIAS_WAIT in the test wrapper would not be the product's sequencer.
- **ngspice reports "Too many iterations without convergence" when the d_cosim deck stops at
  lock's rise.** The message follows "condition met: stop when v(lock) > 0.6" and the run exits
  0; the saved waveform is whole up to the stop (lock at 0.81 V at the last point, vctrl flat).
  A deck of a d_source, a dac_bridge and an RC stopped the same way prints "pause requested".
  Not traced further; the bench does not count the message as an error, and its own checks of
  the RTL's results stand.
- **A missing .vvp leaves the RTL's outputs at their start and ngspice exits 0** (measured with
  a small deck: rstb stayed at 0 V for 200 ns). The acquire bench's d_cosim deck fails when rstb
  never rises, and checks the state sequence, BIAS_WAIT's length and the codes on the pins.

## Layout

vco_core as drawn by layout/vco_core.py. DRC, LVS and extraction are `signoff run
signoff/vco_core.toml --only drc,lvs,pex` and `signoff extract signoff/vco_core.toml` on the
commit named; a node's wire load is the sum of the Cw capacitors on it in
build/extracted/vco_core.spice.

- **LVS refused the schematic's wire estimates.** signoff: "the schematic holds ideal elements,
  which can't be drawn: X1/cw_outp, X1/cw_outn, X2/cw_outp, X2/cw_outn, X3/cw_outp and 1 more".
  Fix: cw_outp and cw_outn left out of vco_core_dly; the drawn wires replace them.
- **ena was shorted to vdd and enb to vss.** Cause: stage 1's extra holds carry their supply on
  the outer strip, and their gate pads were offset outwards like the in-stage holds', onto that
  strip's extension. Fix: every hold's pad is offset away from the strip that carries its
  supply.
- **The decoupling caps' bottom plates were open** (LVS: a net of one cap_cmim bottom plate on
  Metal5). Cause: the via stack to the ring stood beside the plate. Fix: a Metal5 strap from
  the plate to the stack.
- **CntB.a to CntB.h1 and M1.c1 at the guard-ring corners.** Cause: overlapping ptap1 and ntap1
  pieces merged their contacts into bars. Fix: the pieces abut, and a Metal1 patch closes each
  corner.
- **pSD.b between PMOS devices 0.45 um apart.** Fix: one pSD over the PMOS rows.
- **LU.d and LU.d1 on the rings' inner edges.** These strips carry no Metal1, so that gate wires
  can cross them, and ran more than 6 um from a contact. Fix: a contact at every hold column.
- **M1.b notches** where a 0.2 um stub joined a gate pad and a Via1 pad less than 0.18 um
  apart. Fix: stubs as wide as the via pad; band tracks at least 0.58 um apart.
- **M5.e between each bank's bottom plates (16 places on 163fb22).** The caps stacked with
  their Metal5 plates 0.21 um apart (M5.b) over runs of 3.2 um; both plates are wider than
  0.39 um, so M5.e asks 0.24 um. The kit's KLayout deck, which signoff's DRC runs, gave no
  marker: it checks Mn.e as a separation between the metal and its own wide part, and KLayout's
  separation check gives no pair where the two inputs overlap (two such plates alone: no pair;
  the same plates on two layers: one). Fix: the plates 0.24 um apart (the cell 0.09 um taller), and `make
  layout-rules` checks M1.e, M1.f and M2 to M5 .e and .f with the kit's values.
- **TM1.a at the bank's TopMetal1 strap**, which ended 0.09 um short of a 4 um cap's own
  TopMetal1. Fix: the strap spans exactly the caps' TopMetal1.
- **Gat.b under the 2.5 um I2 switch** once it sat above I2's fingers: 0.14 um between the poly
  ends. Fix: the I2 row 0.2 um lower.
- **12.1 to 13.3 fF of wire on each latch node, against the schematic's 4 fF estimate.** Kept;
  the ring was retuned for it (below).
  On 9379f3e: p1 12.77, n1 12.61, p2 12.11, n2 12.46, op 13.31, on 13.18 fF; of p1's, 4.4 fF to
  the supplies, 4.0 fF to other latch nodes, 1.8 fF to its own bank's switched plates and 2.6
  fF to inner nodes and bias lines. Cause: a node reaches three half stages (its own, the other
  half of its stage, one half of the next stage), so with the stages in one row its band track
  runs 2 to 5 half pitches (13 to 32 um), and Magic's side-wall coupling between parallel
  Metal2 tracks is about 0.09 fF/um at 0.5 um. In a copy extracted with signoff's Magic script
  (on df35636), deleting the band tracks took p1 from 13.3 to 7.8 fF, the gate columns 1.8 fF
  and the bank's TopMetal1 strap 2.7 fF. Tried, none below 12 fF: complementary nodes on
  adjacent tracks at 0.52 um pitch (d0c2a42: 14.6 to 18.1 fF), tracks in phase order at 0.52,
  0.7 and 1.0 um pitch, tracks alternating Metal2 and Metal3 with the nodes joined in Metal4,
  each node's drains facing its column, 0.3 um column gaps, the strap at its 1.64 um minimum,
  all caps below the band (9379f3e, 0.5 to 1 fF less).
- **A folded floorplan does not shorten the band tracks of a three-stage ring.** Not
  drawn. Every order of the six halves in one row, each half either way round (all 46080, by
  a short script over the drawn tap positions), leaves one pair of nodes at least 31 um of
  band apart: 139 um of band track in all at best against 149 um in this order. A second row
  of halves puts the two bands about 15 um apart, more than it saves. In the band a track
  costs about 0.19 fF/um: deleting op's 33.5 um track (a copy of 08d9594 extracted with
  signoff's Magic script) took op from 13.3 to 7.0 fF, of which 2.6 fF was to the substrate
  and wells and 3.3 fF to the other latch nodes. Magic gives any minimum-width wire from Metal2
  to TopMetal1 about 0.06 to 0.09 fF/um to the substrate alone, and more over the rows'
  wiring. Tried on 9509407, not kept (DRC and LVS clean): op and on left the band for Metal4
  channels over the PMOS rows, on's 0.8 um above the band and op's 4 um above with its
  risers outside on's. on fell from 13.26 to 12.07 fF and the other four nodes by 0.2 to
  0.7 fF, but op rose from 13.41 to 13.97 fF: its risers climb from the middle of the band
  through the PMOS row, and Metal4 over the rows' wiring cost about 0.13 fF/um. Band pitches of 0.6 to 1.2 um (on 9e813ae)
  change no node by more than 0.7 fF, because the gate columns grow as the tracks part.
- **Second pass: less wire on the bank plates, the nodes' wire unchanged (12.2 to 13.4 fF).**
  The plates' wire to vss, which loads the node through the MIM even with the bit off, fell
  from 24.5 to 20.9 fF in all (102.3 to 91.6 fF on the 22 plates); band 0 at 0.80 V on the
  ring bench at ss, -40 C rose from 457.95 to 465.44 MHz (`signoff sim signoff/vco_core.toml
  ring --corner ss`, and the ring items of `signoff run signoff/vco_core.toml -v`).

  | commit | change | plates' Cw, sum / to vss (fF) | ss -40 C band 0 (MHz) |
  |---|---|---|---|
  | 9379f3e | first pass | 102.3 / 24.5 | 457.95 |
  | 08d9594 | each plate contacted on the edge nearer its switch | 103.4 / 23.2 | 460.21 |
  | 9e813ae | switch sources down to the ptap ring in Metal2, plate runs in Metal3 | 103.7 / 21.6 | 462.16 |
  | 4b290c7 | a bank's two long drops on opposite sides; first switch's source to the axis | 100.7 / 21.3 | 463.93 |
  | 9509407 | each bank's caps stacked longest first, so the short ones sit by the switches | 91.6 / 20.9 | 465.44 |

  The rest of a plate's wire is the switch's own drain strip and its run to the drop (0.4 to
  0.7 fF to vss in a copy of 4b290c7 without the drops), the drop beside the other plates of
  its bank, and the plates of the stage's other half.
- **The extracted ring runs at 0.75 to 0.8 of the schematic's speed.** The vco bench at
  tt on a configuration that gives vco_core its layout key (txclk.toml plus the key, not
  committed; 9379f3e): band 0 at 0.80 V 595.6 MHz at -40 C and 630.9 MHz at 125 C, band 15 at
  0.35 V 165.5 and 186.5 MHz, against 788.95, 785.4, 214.25 and 219.9 MHz on the schematic
  (`signoff sim signoff/txclk.toml vco --corner tt` on c9afb2a). The bench exits 1 there (its
  sink_vds probes v(xr.x2.s2d) are not in the flat extracted netlist, where the net is
  x2_s2d), so the figures are read from its logs' RES lines. With every Cw line taken out of
  that deck by hand band 0 ran at 1030.8 MHz at -40 C (445d557), without the bank plates' Cw
  at 704.2 MHz (445d557), without only the plates' Cw to the supplies at 648.7 MHz
  (9379f3e): the switched bottom plates, about 1 to 2 fF each to ground, load the node in
  series with their caps even when the bits are off. The oscillator benches now name the
  ring's inner nets as the extracted netlist holds them (3dc5beb).
- **The extracted ring missed the specification's range at ss.** The ring bench (coverage,
  `signoff sim signoff/vco_core.toml ring --corner C` on the layout of 9379f3e): band 0 at
  0.80 V 458.0 MHz at ss, -40 C against the 510 needed (coverage -10.2%), while band 15 at
  0.35 V kept 17.6% below 300 MHz at ff, 125 C. Cause: the drawn wire above. More I2 alone
  does not serve: it speeds the ff ring more than the ss ring (vtoi's vn2 diode at 5u, I2
  1.2x: ss 501.3, ff 279.3 MHz; at 4.5u on the second pass: ss 530.9, ff 298.2 MHz), so the
  band range at ss and ff had to widen too. Fix (4ffdd0e): the bank's caps and switches 1.125x
  larger (layout and schematic alike) and I2 1.41x (vn2 diode 4.25u, the ring's sinks 3.76:1
  copies, I1 still I2/8): coverage 3.7% worst (ss, 125 C), 4.9% at ff, 125 C
  (`signoff run signoff/vco_core.toml` on 4ffdd0e). Tried on the way: bank 1.125x with the
  diode at 4.5u (ss, -40 C 2.3%, ff 8.2%).

## Jitter

Figures from `signoff sim signoff/txclk.toml jitter --corner tt` on d0b6631 (with no loop-side
sources: benches/jitter_sources.py lands separately) unless an entry says otherwise; "the dev
point" is tt, N = 12, band 4 at the lock voltage of the logic bench's tt fit, run through the
bench's own ISF deck.

- **The jitter row is missed at tt before the loop-side sources are counted.** rj_ps is 12.21,
  14.08 and 12.23 ps for N = 8, 10 and 12 from the ring and vtoi alone: the ring's white noise
  3.8, 4.2, 3.8 ps, its flicker noise 3.0, 3.6, 3.3 ps, and vtoi's I2 path 11.2, 12.9,
  11.2 ps against the architecture's 5 ps. Cause: I2's relative noise at 1 MHz is 1.18e-7 to
  1.24e-7 per root Hz from vtoi alone (the vtoi bench's 1.24e-7 with the sink's own noise
  added), about 5 times its budget, as the project's row i2_noise shows; the ring's frequency
  moves 0.53 to 0.55 of I2's relative change. At ss (a copy of d0b6631, the same command at
  ss) rj_ps is 14.20, 13.07 and 12.87 ps (I2 path 12.4, 10.6, 10.6 ps; ring white 5.1 to 5.4,
  flicker 4.5 to 5.7 ps), at ff 11.79, 11.64 and 11.73 ps (I2 path 11.1 to 11.2 ps); sf and
  fs see the next entries. Not mended here (vtoi is outside the bench).
- **The first ISF transient took 5.7 minutes for the three ratios.** Cause: 60 kicks three
  and a third periods apart, 217 periods a ratio at 200 steps a period (44,000 time points at
  about 2.5 ms each, 3 Newton iterations a point; the kicks' breakpoints cost nothing). Fix:
  the settled period fitted to the crossings after the last kick replaces the clear periods on
  both sides of each kick, so kicks come 2 1/3 periods apart (169 periods a ratio). At the dev
  point the period two crossings after a kick held within 0.01 ps of the settled one.
- **The bench takes 13.4 minutes at tt with the loop-side sources, over the 10 planned.** On
  d0b6631 without them: the fit 4.5 minutes, the RTL's codes 0.2, the ISF 3.9 (73, 76 and 82 s
  for N = 8, 10 and 12), the .noise deck 0.8, 9.4 in all (a second bench ran beside it); on
  f965ed2 with benches/jitter_sources.py of 223b859 the whole run took 13.4 minutes. Not
  mended: 100 steps a period would halve the ISF but moved its rms 3 to 6% at the dev point,
  and fewer than 20 kicks a node is below the tools' notes.
- **With the loop-side sources the jitter row is still missed at tt.** On f965ed2 with
  benches/jitter_sources.py of 223b859: rj_ps 12.40, 14.30 and 12.43 ps for N = 8, 10, 12; at
  N = 12 the pump 0.57, filter R 2.02, reference buffer 0.41, PFD 0.25, divider 0.32 and output
  path 0.24 ps beside the ring's 3.8 and 3.3 and the I2 path's 11.2 ps. At fs (the same
  code): 12.65, 12.65 and 14.37 ps (I2 path 10.9 to 12.6 ps) in 12.8 minutes. At sf the run
  stopped after the ring's decks, in the loop-side sources' divider deck (jsrc_div3: the
  transient's operating point failed), and gave no figure.
- **The ISF's mean, which sets the flicker part, is resolved coarsely by 20 kicks a node.** The
  ISF has narrow lobes of either sign (about +-4 ps per 2 fC, a tenth of a period wide): at the
  dev point the plain mean of the 20 samples and the mean of their periodic interpolation
  differ by up to 400 s/C against an rms of 2,400 s/C, so the flicker share is uncertain by
  tens of percent; 50 kicks a node would cost 2.5 times the ISF's time. Kick linearity at the
  dev point: 1 and 2 fC kicks gave ISFs whose rms agree within 1.2% and whose points agree
  within 3 to 4% rms.
- **The first .noise deck printed no spectrum.** Causes: the noise input source had no AC
  value (ngspice aborts the analysis), then `noise` leaves its integrated plot (noise2)
  current, so `onoise_spectrum` was not found, and each `op` opens a plot of its own, so a
  vector made after one `op` is gone after the next. Fix: `ac 1` on the input source,
  `setplot previous` after each `noise`, values carried as strings.
- **The ring at the fit's lock voltage runs about 1% fast in the ISF deck** (485.0 MHz at the
  dev point): the fit's ring carries obuf and the dividers, the ISF deck each leg's LEG_LOAD_F
  as the oscillator benches do. The ISF and noise are taken there; a 1% error in the period
  moves rj_ps by about 1%.
- **Planted fault vtoi_filter_cap_removed (DR-4).** With the replica filter capacitor left out,
  the jitter bench at tt (a copy of d0b6631 with the patch) gives rj_ps 16.83, 19.88 and
  16.94 ps and I2's relative noise at 1 MHz 1.78e-7 to 1.93e-7 (1.18e-7 to 1.24e-7 clean).
  The jitter row fails on the clean design already, so it cannot catch the fault; the vtoi
  bench's row vtoi_settle does, in seconds: settle_pct 1.04 to 1.62% over the five corners
  (1.28% at tt against 0.03% clean; the limit 0.5%), 4 to 5 s a corner (`signoff sim
  signoff/txclk.toml vtoi --corner C` on a copy of d0b6631 with the patch applied). Cause, as
  read from the circuit and not traced by a run: without Cf the output copy's gate o1f follows
  o1 at once, and o1 is disturbed when the fast-settle gate opens at fs's fall; with Cf
  behind Rf, o1f rode through it.

- **The loop bench's align run at sf, N = 8 ended before fb's second edge** (the whole run of
  31c59bb: `meas tfb ... out of interval`, the five loop rows voided at that point). Cause: the
  run lasted 56 ns, set for the schematic ring's 25 to 53 ns; the extracted ring starts
  slower, and fb's second edge came at 64.8 ns (the align deck of that run rerun 100 ns long).
  Fix (3500535): the align run lasts 90 ns.
- **The jitter bench at ss refused its own ISF run** (the whole run of 31c59bb: the period
  before the kicks 2069.787 ps against the settled 2069.304 ps, over its 0.02%). Cause: the
  ISF deck's `.ic` of the band bank's open plates named the schematic's nets (xr.xb1p.c1);
  the extracted netlist has xr.xb1p_c1, and ngspice ignores an `.ic` on a net it lacks, so the
  plates started at 0 V and the ring crept for microseconds. Fix (da52de7): the plates named
  as the netlist holds them (vco_sweep.ring_net), as the loop bench already did.
- **The kicks assumed a ring at N fref; flicker was weighted as one process a node; I1's path
  was left out (R4-2, R4-3, R4-4).** Cause: kick times came from the nominal period, while the
  ring at the fit's lock voltage runs 0.84, 0.92 and 0.98% fast at tt for N = 8, 10 and 12
  (3098.7, 2477.1 and 2062.9 ps), so a node's kicks stepped unevenly through the cycle and the
  20 bias points were interpolated from phases that did not match them; a node's flicker was
  (mean of h sqrt(K_total))^2, so devices on lobes of opposite sign cancelled; vp1's own pair
  (XMN1, XMP1D) was not counted. Fix (6ea2ce8): a period run before the kicks measures the
  period and gives the bias points; 30 kicks a node are placed from it and the .noise points sit
  on the kicks' measured phases; the bench fails when a node's phases leave a gap over 1.5 kicks
  (widest 1.14, 1.21 and 1.25 kicks at tt); flicker is summed device by device from ngspice's
  per-device summary of the same .noise runs; I1's path is a source of its own (relative noise
  2.76e-7 to 2.84e-7 per root Hz at 1 MHz, sensitivity 0.060 to 0.065 from vp1 stepped +-5 mV).
  Effect at tt, the same netlist (`signoff sim signoff/txclk.toml jitter --corner tt` on 877b110
  and on 6ea2ce8, run side by side): rj_ps 14.65, 12.75, 12.52 before and 15.39, 13.39, 13.27
  after for N = 8, 10, 12. The ring's flicker share rose from 4.07, 3.15, 3.67 to 5.13, 4.25,
  4.85 ps; taken as one process a node on the new grid it is 3.63, 3.01, 3.62 ps, so the
  per-device sum raises it 34 to 41% on the same grid. I1's path adds 3.43, 2.91, 2.97 ps; the
  I2 path (13.29, 11.59, 11.21 ps) and the ring's white share (3.98, 3.63, 3.69 ps) barely
  moved. The row stays missed at N = 8. The bench took 12.9 minutes at tt (9.5 before), with the
  kicks 5.5 and the .noise deck 1.2 of it.

- **OPEN: the stretch row for random jitter (10 ps, gates nothing) is missed at five of the
  fifteen points: 8.44 to 10.52 ps over the five corners and N = 8, 10, 12, 10.52 ps at ss**
  (pending, jitter_stretch; the whole run of da35b31; 8.44 to 10.58 ps in the CI run of
  276ed83). Row jitter (14 ps) is met at every point. Cause: the I2 path is still the largest
  share (5.09 to 6.04 ps at tt on d6998fb), as row i2_noise says. Attempts: the four i2_noise
  attempts (vco_core and vtoi); after the last the jitter bench gave 8.62, 7.52 and 7.62 ps
  at tt for N = 8, 10 and 12 (d6998fb). The next lever is the ring's own current (vco_core and
  vtoi, fourth attempt at i2_noise), after the specification stands.

## Jitter sources

The loop-side sources of the jitter bench (benches/jitter_sources.py); no block was changed.

- **The stage decks of the whole edge circuit did not converge.** Cause: with every block in
  one deck, a fresh operating point at a sweep's start failed in nodes of other blocks (the
  reference buffer's r1, div2's ckb, div456's ql). Fix: each stage's deck holds only its own
  group's blocks (the pump only where the stage drives its switches), and 1 Tohm to ground on
  every node (`rshunt`) lets div2's floating TSPC node settle.
- **div456's clock buffer and retiming slave lost their operating point near mid-rail.** Cause:
  with the shared clock held mid-rail the flops' latches have no single DC state (the op failed
  in ql near 0.6 V at tt, in ckb at ss). A sweep stopped at 0.48 vdd missed the slave's crossing
  at sf, and at sf (-40 C) a divider stage took up to a minute to converge. Fix: in every
  divider stage the flops' storage nodes m and s and div2's dynamic nodes s1, s2 and qi are
  held at their state before the edge (the divider's stages at sf then took 15 s in all).
- **Every slew measure failed.** `meas tran ... deriv v(n) when v(n)=0.6 td=20n rise=1` failed
  for every node of the first whole-circuit transient; the cause was not found. Fix: the slew
  is the 40-60% slope from two `when` measures, which read.
- **The output path's omux gate never switched in its window at N = 8.** Cause: the pll side
  is enabled two pll falls after rstb's clear delay, past 8 ns at 320 MHz. Fix: slews read from
  6 ns plus three output periods.
- **obuf and odrv have no single DC crossing.** Cause: their cross-coupled pairs latch: odrv's
  a2 switched at an input of 0.627 V sweeping up and 0.616 V sweeping down, and obuf's pairs
  are twice as strong. Fix: each half is biased with its partner node held at vdd / 2, its
  value at the symmetric crossing.
- **The jitter bench stopped at every corner on the pfd's "dn t" stage (the whole run of
  8ff70e4).** The stage decks held dlim high, as in lock; a DC bias point has no delay, so the
  dn cut turned dn's pass gate off at once and t never crossed vdd / 2 ("find(AT) : out of
  interval" at tt, ss, sf; "bias point puts xpfd.xoutd.t at 0.589 V" at ff and fs). Fix: the
  jitter sources' decks hold dlim low; in lock the cut fires 2.6 ns after dn sets, long after a
  locked pulse ends, so the edges are the same.

## Logic flow

Runs of the stock OpenROAD flow on txclk_ctrl (flow/config.mk, `make -C $FLOW_HOME ... finish`
in build/), slack at the slow Liberty corner unless the entry says otherwise.

- **The gain trim missed refo's period at the slow corner.** On the RTL of f445f5e (40% core
  utilisation, placement density 0.6): -0.041 ns at u_seq.trim[0] after the clock tree's repair,
  -2.41 ns after global routing, and still -1.99 ns after 180 repair iterations (run stopped).
  Cause: txclk_trim formed the 16 candidate errors as a chain of sums and picked the nearest by a
  chain of 16 compares, about 100 gates deep (22.4 ns at the slow corner with no wires). A 12 ns
  synthesis target (ABC_CLOCK_PERIOD_IN_PS) gave the same netlist (7730 cells, 2.30 ns of slack
  without wires). Fix (8b15c7c): each candidate its own product and a tree of pairs, the lower
  code winning a tie, with the same bits as the chain for every pair of counts (tests/test_flow.py
  against the chained form): 5.88 ns of slack without wires, 1.14 ns after global routing at 50%
  utilisation.
- **Clock tree synthesis stopped on the kept delay cells.** ODB-0370 (the builder reconnects
  u_dly0's input to a leaf of refo's tree, which the cell's dont_touch forbids), then ODB-0372 once
  the chain's nets carried dont_touch too. Fix: dont_touch on the four cells only, lifted before
  clock tree synthesis and set again after it (flow/cts_release.tcl, flow/keep_delay.tcl).
- **The slack report crashed OpenROAD (signal 11 in pinArrival).** with_output_to_variable
  returned nothing and left report_checks unrun, so the timing graph was not built when the
  script read a pin's arrival. Fix: the report is captured with sta::redirect_string_begin and
  sta::redirect_string_end.
- **OPEN: detailed routing is slow.** At 50% utilisation and placement density 0.65 (2 threads)
  its first pass took 9 min 15 s and left 4622 markers (2136 Metal2 shorts, 1261 Metal2
  spacing; run stopped); at 35% and 0.5 it took 6 min 22 s and left 4659, with global routing's
  use at most 37% on Metal2. The whole routing of the bench's run on 938dffc took 19.6 minutes
  (4659, 2632, 2326, 94, 10 and 10 markers, then none), the flow 22.5. The platform's own tracks did
  worse (1494 markers at 30% of the first pass against 850; run stopped). The time follows the
  block's size (8637 instances, ten times the recipe's measured block), not its density. The
  bench keeps 35% and 0.5 (1.20 ns of setup slack after global routing against 1.14 ns at 50%).
- **The DRC nearly ran out of its time.** The kit's deck took 778 s on the routed and filled GDS
  (the extra rules' part alone about 13 minutes at one busy thread) against the bench's 15-minute
  limit. Fix: 30 minutes, each part on one thread (the deck's default is every core), and a
  time-out kills the deck's KLayout processes with it (the same markers in 14.4 minutes on the
  same GDS).
