# vco_core layout

vco_core is the one drawn block. `layout/vco_core.py` places the kit's SG13_dev PCells (nmos,
pmos, cmim, ptap1, ntap1) and draws its own wires; `make layout` writes build/gds/vco_core.gds,
which is never committed. The six half stages (the devices on one latch node) stand side by
side in one row: the latch NMOS and PMOS rows face each other across a band of the six
latch-node tracks, the I2 sinks and footers lie below, the I1 sources and headers above, and the
bank switches at the bottom. Each half's band bank stacks down from the band over its NMOS rows,
with its top plates on the node's Metal4 and each bottom plate contacted on the edge nearer its
switch. A ptap1 ring closes round the NMOS rows and an ntap1 ring round the PMOS rows; the en
buffer is at the left, the vn2 and vp1 decoupling caps outside the rings.

![vco_core layout](../plots/layout_vco_core.png)

The plot is made by `python3 tools/plot_layout.py build/gds/vco_core.gds -o
doc/plots/layout_vco_core.png` from the layout of 69d075a.

## Ports

| port | layer | use |
|---|---|---|
| vdd, vss | Metal1 rings | supply; vss also ties the ptap ring |
| vn2, vp1 | Metal2 | I2 sink and I1 source gate biases from vtoi |
| en | Metal1 | ring enable (low holds the latch state) |
| b0 to b3 | Metal2 | band bits |
| op, on | Metal2, Metal3 | differential output (stage 3's latch nodes) |

## Checks

`signoff run signoff/vco_core.toml` in the whole run of 168d41c (SIGNOFF PASS): the kit's
KLayout DRC deck with no violation (density rules not run: they run only on cells marked as
finished tiles), LVS with 126 devices and 11 ports matched, C-only extraction (265.5 fF of
wiring), the planted fault layout_bank_swapped caught by LVS, and the coverage row on the
extracted ring. Antenna rules are not run by signoff.

The kit's deck draws its wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f) as a separation
between a metal and its own wide part, and KLayout's separation check gives no pair where the
two inputs overlap. `make layout-rules` (run by make signoff and make test) checks these rules
on the GDS with the kit's values, Metal1 to Metal5, by `tools/layout_rules.py`. Each bank's
Metal5 bottom plates stand 0.24 um apart for M5.e, not at the 0.21 um of M5.b.

| figure | value | run |
|---|---|---|
| cell | 94.33 x 40.44 um (3815 um^2) | `signoff run signoff/vco_core.toml`, whole run of 168d41c |
| wire on the latch nodes p1, n1, p2, n2, op, on | 13.11, 12.97, 12.56, 12.80, 13.68, 13.52 fF | `signoff extract signoff/vco_core.toml`, 69d075a (sum of Cw on each net) |
| wire on the 22 bank plates | 91.4 fF in all | `signoff extract`, 69d075a |
| coverage, tt / ss / ff, worst of -40 and 125 C | 33.6 / 3.6 / 11.0% | ring bench, `signoff run signoff/vco_core.toml`, whole run of 168d41c |

## From schematic to drawn ring

The schematic carried 4 fF of estimated wire on each latch node; the drawn nodes carry 12.5 to
13.7 fF, because each node reaches three half stages in the row and its band track runs 13 to
33 um at about 0.19 fF/um (design failures, Layout). The extracted ring first ran at 0.75 of the
schematic (band 0 at 0.80 V, ss, -40 C: 458 MHz against the 510 the range needs). A second pass
shortened the bank plates (465 MHz); no order of the six halves in one row gave less node wire.
The ring was then retuned on the extracted netlist: the bank's caps and switches 1.125 times
larger and I2 1.41 times larger (vtoi's vn2 diode 6u to 4.25u, so the ring's sinks are 3.76:1
copies; I1 follows as I2/8).

| ring, extracted, band 0 at 0.80 V / band 15 at 0.35 V (MHz), -40 C and 125 C | tt | ss | ff |
|---|---|---|---|
| layout 9379f3e, ring as designed on the schematic | 595.6, 630.8 / 165.5, 186.5 | 458.0, 479.8 / 122.1, 138.7 | 764.2, 806.4 / 223.2, 247.3 |
| 4ffdd0e, retuned | 707.2, 708.9 / 198.3, 214.0 | 531.7, 528.9 / 146.5, 157.7 | 917.8, 923.6 / 266.2, 285.2 |
| 168d41c, as drawn now | 711.3, 709.6 / 181.9, 199.2 | 532.2, 528.3 / 133.3, 146.3 | 927.3, 927.5 / 246.5, 267.0 |

The first row is from `signoff sim signoff/vco_core.toml ring --corner C` on the layout of
9379f3e with the ring bench of 3dc5beb; the second from the whole vco_core run of 4ffdd0e; the
third from that of 168d41c, after the ring's later changes (design failures, vco_core and vtoi).

## Next layout pass

The drawn band bank loads each of its 22 bottom plates with 2.9 to 5.6 fF of drop wire, 40 to
60% of the 6.75 fF unit, and neighbouring plates couple by 1.2 to 1.5 fF (`signoff extract
signoff/vco_core.toml` on 1497683). The largest band step is therefore 10.6% (tt, -40 C) to
11.0% (ss, 125 C) against the plan's 10%, and range_high at ss, 125 C fell from 603 to 528.9 MHz
between the schematic and the extracted ring. The retune bought that range back with a smaller
vn2 diode, which is the noisier way to raise I2.

The next pass is made once the specification stands, together with the ring's own current. Each
switch is placed under its plate with a short drop of its own, the extracted plate load is put
into the bank's schematic, and the ring is retuned through the vn2 diode's current instead of
its size. Raising the ring's own current (its sinks, the latch devices and the bank scaled
together) is also the lever for the I2 noise row and the jitter stretch row, because the sinks
themselves set a noise floor near 2e-8 per root Hz at today's current.
