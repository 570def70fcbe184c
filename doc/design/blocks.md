# Block notes

Design notes of the leaf blocks whose netlists carry only their devices' reasons. Ports are
the architecture's (Blocks and ports); the figures named are the design values of each block,
measured by its bench.

## bias: constant-gm current reference

I = 2 / (beta1 Rs^2) (1 - 1/sqrt(K))^2 in strong inversion, K = 4 here; the devices sit in moderate inversion, so Rs is set by simulation for I = 10 uA at tt (bias bench). Core: MN1 (diode, W/L) and MN2 (K W/L, source on Rs) under the PMOS mirror MP1/MP2. Sinks ib_cp, ib_vtoi, ib_out copy MN1 1:1 under NMOS cascodes: each pin sinks 10 uA (tt) from a consumer's diode-connected PMOS to vdd, and stays saturated down to about 0.3 V: the cascoded mains sit at Vds ~0.24 V, so a sink holds its current within about 1.5% from a pin voltage of 0.3 V up to vdd at tt (a bare 8u/4u copy moved 18%, design failures). Start-up: MS1 copies the core current into node x against the weak pull-down MS2; while the core is off x is low and MS3 pushes current into vn; once the core runs x sits near vdd and MS3 is off (no current in normal operation). en low: vp to vdd, vn and vcn to vss, x to vdd; every branch and sink carries no current.

## cp: charge pump

Unit current Iu = vr / Ru (design review DR-2): amplifier A1 (a PMOS pair, since vr ~0.1 V is near vss, with an NMOS mirror load) forces vr across Ru = 80 kohm, eight rppd segments equal to the loop filter's 10 kohm segments (same type and width), so Icp R is a resistor ratio: Icp = Iu (4 + 8 t3 + 4 t2 + 2 t1 + t0), nominally 5.1 .. 24 uA. The unit is half the earlier 40 kohm one so that the gain trim's codes keep at least two codes from either end at every corner and N (design review R4-5, R4-10). Up: cascoded PMOS units (vpu / vpc); down: cascoded NMOS units (vbn / vnc) mirrored from a low-voltage cascode diode fed by four PMOS units. The cascodes hold each unit's Vds, so up matches down over vctrl 0.35 .. 0.80 V at every code (row pump_match, cp bench). The unit sources sit ~0.21 .. 0.22 V from their rails (tt; vpc, vnc from weak diodes), leaving room for the cascode and the switch at the window ends with a 1.14 V supply. Trim: a group is switched by its gates (source and cascode gates parked at vdd / vss when off), so no switch sits in the current path. Steering: the current always flows, into vctrl (up=1 / dn=1) or into the dummy node vdm, which A2 (unity-gain buffer, rail-to-rail input) holds at vctrl, so a switch that flips meets no charge sharing. No bias pin: every amplifier runs from copies of Iu; a ~1 uA leaker (A1 tail) and a ~1 uA leaker (vpc diode) start the Iu loop from zero.

## div2: input buffer and divide-by-2

Input ck is the ring's op (and, in the equal dummy of DR-10, on): rail-to-rail with 50 to 100 ps
edges. Two inverters square it; the first is small so the ring leg sees an estimated 2 fF. Output q
toggles on every rising edge of ck (fvco / 2, about 50% duty) and drives div456's clock buffer.
The divider is the nine-transistor true-single-phase flip-flop with its inverted output fed back to D. It is dynamic: it holds its state for microseconds, far longer than the slowest band's period, and once the clock is back it needs no reset (any state divides).

## lf: loop filter, presets and vr

Filter (design review DR-1): R = 20 kohm (rppd, two 10 kohm segments, w = 1 um, the same segment that makes the pump's Ru = 80 kohm, so Icp R is a resistor ratio, DR-2), C1 = 31.8 pF in series (zero 1/(2 pi R C1) = 250 kHz), C2 = 1.27 pF shunt on vctrl (pole ~6.5 MHz). Node vz is the R-C1 node. Presets lo / mid / hi = 0.333 / 0.48 / 0.625 of vdd from a ~1.6 kohm rppd ladder that is powered only while one of plo, pmid, phi is high; each tap drives vctrl AND vz through its own transmission gate, so C1 is charged from the tap (the vz gates are twice as wide, NMOS and PMOS halves for the 0.38 to 0.79 V range; tau ~25 ns at tt: 1% in 0.12 us, cp bench) and not through R (tau = R C1 = 0.64 us). With no preset selected the ladder is cut at both ends (no current) and every gate is off. vr = 0.085 vdd from an always-on ~480 kohm rppd ladder (~2.5 uA), decoupled by 2 pF.

## obuf: ring to single-ended clock

The ring's latch outputs ip/in are rail-to-rail but not mirror images within one edge: the high node is first discharged by I2, the low node rises only once the latch regenerates, so the two legs cross near 0.25 V and each leg alone has ~40% duty at mid-swing (duty bench, tt, 480 MHz). Yet in(t) = ip(t + T/2) in a symmetric ring, so the crossings are exactly half a period apart: the edge must come from both legs together, not from one leg's threshold. Structure: three stages, each two equal inverters (one per leg) whose outputs are tied by a cross-coupled inverter pair of half their strength. The pair forces the two outputs of a stage to switch at one instant, set by both legs (the early falling leg and the late rising one pull together); each stage cuts the remaining skew between its complementary outputs. The block maps onto itself when ip and in are swapped, so the rising and the falling decisions are mirror images and the output duty follows the crossings. Sizing run: the ring's own tt 480 MHz waveform replayed into variants of this block. With one-third pairs in two stages, ya and yb switched 116 ps apart and o had 52.5% duty; with half-strength pairs in three stages o had 50.1% (tt) and 50.0% (sf). Both legs see the same gate load (one 1u/2u n/p inverter each, ~3 fF). Bias pin: ib is bias.ib_out's 10 uA sink (the contract's consumer form: a diode-connected PMOS to vdd). The block is switched CMOS and needs no current; the diode terminates the sink so the bias block sees its designed load.

## odrv: output pair driver

Load (the architecture, stimuli and loads): each leg drives four branches, each a 0.5 mm wire as a pi (50 fF, 44 ohm, 50 fF) ending in a 15 fF clock pin: ~460 fF a leg. Two matched paths leave i. Path op is four inverters, 0.5/1, 1.5/3, 4.5/9 and 16/32 um (n/p),
a fanout of about 3.5 a stage. Path on has a transmission gate in place of the first inverter
(same device sizes, so about the same delay into the same 9 fF), then the same three inverters:
one inversion less. Weak cross-coupled inverter pairs tie the two paths at the second and third stage outputs, so op and on switch at one instant and a residual skew of the TG against the inverter is pulled in. Every stage has the same fanout, and each path has the same stages after the first, so the rise/fall difference of one stage is undone by the next in both paths. Wp/Wn = 2 puts each inverter's threshold near vdd/2 (PMOS ~210, NMOS ~400 uA/um at tt).

## omux: glitch-free clock mux

bypass = 1 selects ref, 0 selects pll. Each side has its own request, cross-coupled with the other side's enable so one side is off before the other turns on: d_p = not(bypass or en_r), d_r = not(not bypass or en_p). Each request passes two falling-edge flops clocked by the side's own (buffered) clock, the second flop's output being the side's enable. An enable therefore changes only just after its clock's falling edge, while that clock is low, and the gate NAND(clock, enable) cannot cut a phase. o = NAND(NAND(pc, en_p), NAND(rc, en_r)), buffered. Dead side (the design review, DR-8): pll_dead clears the pll side's two flops asynchronously, ref_dead the ref side's, so the other side's request rises at once and the mux leaves a stopped clock. The clear comes through an rppd/cap_cmim delay of ~2.5 ns (0.69 x 24 kohm x 150 fF): when the flag comes with the clock's freeze (pll_dead is vco_en low), a clock frozen just after its rising edge still gives a high phase of at least that delay, instead of a runt; 40% of the loop clock's period is at most 1.25 ns (320 MHz). No clock edge is needed. Reset: rstb low clears all four flops (through the same delay): o low, sel_pll 0. After rstb rises the side chosen by bypass turns on after two falling edges of its own clock, so with bypass = 1 the output follows ref from a whole ref phase, with nothing cut. sel_pll = en_p (1 while the pll side's enable is active).

omux_dff: falling-edge master-slave flop, static, asynchronous clear (clr = 1, clrb = 0 clears; q = 0). Master transparent while ck is high, slave while ck is low. Each latch is a transmission gate into its storage node, a clear gate, and a clocked-inverter keeper that is on only in the latch's hold phase: the keeper is cut whenever the input gate is open, so neither fights the other, and in hold the node is driven by a full CMOS gate (no floating node, no ratioed keeper). ck and ckb are the side's two phases, made once a side (ckb one inverter after ck). Master stores through NAND(a, clrb), slave drives q through NOR(s, clr), so a clear forces both latches to the 0 state without fighting any gate.

## txclk_analog: the analog top

The top joins the leaf blocks of the architecture (Blocks and ports); it holds no devices of its
own and is never listed as a cell: benches include it after the cells. Its ports are the
architecture's, with two more at the end: fs, vtoi's fast-settle input, driven by the sequencer
during BIAS_WAIT (second design review, case 1), and dlim, the pfd's dn cut, high in LOCKED and HOLDOVER (design review R4-7). dn is the pfd's ungated dn, which the logic reads; the pump gets the cut one (dnp, dnpb).

The wiring (architecture, Block diagram):

- ref_in -> pfd (ref buffer, refo) ; fb from div456 ; up/dn -> cp -> vctrl <- lf
- vctrl -> vtoi -> vn2/vp1 -> vco_core -> op/on -> obuf -> omux -> odrv -> clk_p/clk_n
- op -> div2 -> div456 -> fb ; on -> an identical div2 as the equal dummy (DR-10)
- bias: ib_vtoi -> vtoi, ib_out -> obuf ; ib_cp is a spare sink (cp makes Iu from vr)
