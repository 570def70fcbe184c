* lagoon-txclk stimuli and loads of every bench (architecture, Benches: stimuli and loads)
* txclk_ref: the 40 MHz reference, a trapezoid with 1 ns 10-90% edges (1.25 ns 0-100%),
* 0 to vdd, behind 200 ohm. td sets its first rising edge.
.subckt txclk_ref out vss td=1n
vref src vss pulse(0 {vdd} {td} 1.25n 1.25n 11.25n 25n)
rsrc src out 200
.ends txclk_ref
*
* txclk_load: one output leg's load, four branches, each a 0.5 mm wire as a pi
* (50 fF, 44 ohm, 50 fF) ending in a 15 fF clock pin.
.subckt txclk_load pin vss
c1a pin vss 50f
r1 pin p1 44
c1b p1 vss 50f
c1p p1 vss 15f
c2a pin vss 50f
r2 pin p2 44
c2b p2 vss 50f
c2p p2 vss 15f
c3a pin vss 50f
r3 pin p3 44
c3b p3 vss 50f
c3p p3 vss 15f
c4a pin vss 50f
r4 pin p4 44
c4b p4 vss 50f
c4p p4 vss 15f
.ends txclk_load
