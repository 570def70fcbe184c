# lagoon-txclk: design failures

Each failure met while designing, as what failed, its cause and the fix. Figures are schematic
runs (`signoff sim` at the corner named) unless the entry says otherwise.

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
- **Transistor pins in the wrong order on pass gates (pfd, div456).** Cause: written out of the
  d g s b order. Fix: found by reading the netlist before the first run.

## div2, div456

- (none beyond the pin order above)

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
- **The loop bench's first run stopped at its band search.** Cause: `SIGNOFF_RATIO` arrives as
  `12.0`, which `int()` refused. Fix: the bench reads it as a number and rounds it.
