# lagoon-txclk datasheet

lagoon-txclk is an integer-N charge-pump PLL for the transmit clock of a four-lane half-rate
serializer, on IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd and cap_cmim passives). It takes a
40 MHz reference and gives a differential 320, 400 or 480 MHz clock (N = 8, 10 or 12) to four
serializer clock pins on each leg. It raises lock, loss-of-lock and loss-of-reference flags, and
it is controlled through an APB register block by the C bring-up code.

The oscillator is a ring of three regenerative C2MOS latch delay elements (after Chen, Liao and
Tzou, ISCAS 2000, section 3). The discharge current I2 of each element sets its delay. A V-to-I
converter (vtoi) makes I2 from the filter voltage vctrl and a PMOS |Vtp| replica, and a 16-band
cap_cmim bank on every latch node selects the band. The rest of the loop is a three-state PFD
with a gated dn, a current-steering pump with a four-bit gain trim, a second-order passive
filter with three preset voltages, a TSPC divide-by-2 followed by a divide-by-4, 5 or 6 counter,
and a differential-to-CMOS buffer behind a glitch-free bypass mux. The SystemVerilog control
logic (txclk_ctrl) starts the loop, searches the band, trims the pump gain from two frequency
counts, watches lock and the reference, and holds the register block.

```
 ref_in ─[pfd: ref buffer, 3-state PFD, reset delay, dn cut]─up/dn─[cp: trim<3:0>]─┐
   │ refo                       ▲ fb                                           vctrl │
   │                            │                  [lf: R, C1, C2; presets lo/mid/hi; vr]
   │                  [div456]◄─[div2 TSPC]◄─┐                                       │
   │                   ÷4/5/6      ÷2        │ op     [vtoi: |Vtp| replica, fs]◄─────┘
   │                          [div2 dummy]◄──┤ on          │ vn2 (I2), vp1 (I1)
   │                                         ├─◄─ op/on ─[vco_core: 3 latch stages, 4-bit cmim bank]
   │                                         ▼
   ├──────────► [omux: glitch-free, ref bypass]◄─[obuf diff→CMOS]
   │                    │ (sel_pll)
   │                    └─►[odrv]─► clk_p / clk_n ─► 4 loads each
   │ [bias: constant-gm, start-up] ─► ib_vtoi, ib_out
   │
   └─► [txclk_ctrl: sequencer, band search, gain trim, lock, loss of reference, APB]
```

Every figure on this page is marked by the kind of simulation that gave it and names its run.
**Extracted layout** is the transistor schematics with vco_core, the one drawn block, simulated
from its extracted layout. **Schematic** is the transistor schematics alone. **Model** is the
z-domain loop model fitted at the corner to the block benches, and **model, RTL** is the
SystemVerilog in Icarus run against that model.

## Ports

The IP is two tops, which the chip joins pin for pin: the analog top txclk_analog (a SPICE
subcircuit, pins in its `.subckt` order) and the logic top txclk_ctrl. Both tables are written
by hand. The unit tests check the pin names against the subcircuit, and the port names,
directions and widths against the RTL.

| pin | direction | width | domain | meaning |
|---|---|---|---|---|
| vdd, vss | supply | 1 | | 1.2 V supply and ground |
| ref_in | in | 1 | 40 MHz | reference from the pad |
| clk_p, clk_n | out | 1 | output clock | differential transmit clock to the four loads of each leg |
| refo | out | 1 | refo | buffered reference, to txclk_ctrl.refo |
| fb | out | 1 | fb | divider output, to txclk_ctrl.fb |
| up | out | 1 | | PFD up, for observation |
| dn | out | 1 | | PFD dn before the cut, to txclk_ctrl.dn |
| b0, b1, b2, b3 | in | 1 | refo | band code from txclk_ctrl.band (b0 least significant) |
| t0, t1, t2, t3 | in | 1 | refo | pump trim code from txclk_ctrl.trim (t0 least significant) |
| r0, r1 | in | 1 | refo | divide ratio from txclk_ctrl (r1 r0 = 00, 01, 10 for N = 8, 10, 12) |
| pfd_en | in | 1 | refo, fb | PFD enable, low holding both flops reset |
| plo, pmid, phi | in | 1 | refo | preset switches of the filter, one at a time |
| bypass | in | 1 | refo, fb | omux selects the reference |
| pll_dead, ref_dead | in | 1 | refo, fb | clear the dead side of omux at once |
| sel_pll | out | 1 | | omux reports the loop side in use, to txclk_ctrl.sel_pll |
| rstb | in | 1 | pclk | omux reset |
| bias_en | in | 1 | pclk, refo | bias enable |
| vco_en | in | 1 | pclk, refo | ring enable, low holding the latch state |
| vctrl | inout | 1 | analog | filter voltage, for observation only |
| fs | in | 1 | pclk, refo | vtoi's fast settle, high during BIAS_WAIT |
| dlim | in | 1 | refo | arms the PFD's dn cut, high in LOCKED and HOLDOVER |

| port | direction | width | domain | meaning |
|---|---|---|---|---|
| refo | in | 1 | refo | buffered reference from txclk_analog |
| fb | in | 1 | fb | divider output from txclk_analog |
| dn | in | 1 | async | PFD dn, sampled on fb's falling edge |
| sel_pll | in | 1 | async | omux's side in use, synchronised to refo |
| pclk | in | 1 | pclk | APB clock |
| presetn | in | 1 | async | reset, asserted at once and released on each domain's clock |
| psel, penable, pwrite | in | 1 | pclk | APB |
| paddr | in | 5 | pclk | APB byte address |
| pwdata | in | 16 | pclk | APB write data |
| prdata | out | 16 | pclk | APB read data |
| pready | out | 1 | pclk | tied high |
| pslverr | out | 1 | pclk | refused access (see Registers) |
| band | out | 4 | refo | band code to b3..b0 |
| trim | out | 4 | refo | pump trim code to t3..t0 |
| r0, r1 | out | 1 | refo | ratio: r1 r0 = 00 for N = 8, 01 for 10, 10 for 12 |
| plo, pmid, phi | out | 1 | refo | preset switches |
| pfd_en | out | 1 | refo, fb | PFD enable, also cleared at once by the fb-domain pump stop |
| dlim | out | 1 | refo | the PFD's dn cut |
| bias_en, vco_en | out | 1 | pclk, refo | bias and ring enables |
| fs | out | 1 | pclk, refo | vtoi's fast settle |
| bypass | out | 1 | refo, fb | omux select, handed to the loop at once on a lost reference after trim |
| pll_dead | out | 1 | pclk, refo | not vco_en |
| ref_dead | out | 1 | fb | lor |
| rstb | out | 1 | pclk | omux reset, the released pclk reset |
| lock | out | 1 | refo, fb | in lock, low while lor |
| lol | out | 1 | pclk | lock was lost (sticky, STATUS.lol) |
| lor | out | 1 | fb | reference lost |
| band_err | out | 1 | pclk | ERROR was entered (sticky, STATUS.band_err) |

A domain of two clocks marks a gate of flops of both, which acts while refo is dead.

## Operating conditions

| item | value |
|---|---|
| supply | 1.2 V +-5% (1.14 to 1.26 V) |
| junction temperature | -40 to 125 C |
| reference | 40 MHz trapezoid, 1 ns 10-90% edges, behind 200 ohm |
| output | N x 40 MHz, N = 8, 10 or 12 |
| load on each leg | four branches, each a 0.5 mm wire as a pi (50 fF, 44 ohm, 50 fF) ending in a 15 fF clock pin |
| register bus | APB, 16-bit data, paddr<4:0>, pclk of any frequency |

Every row is simulated at the five corners below unless the row says otherwise. The
oscillator rows also run each corner at -40 and 125 C, and where a point is written
`ratio=10` it is the run at N = 10.

<!-- corners: begin -->
Generated by tools/datasheet.py from the specification's locked corners; do not edit by hand.

| corner | devices | supply (V) | temperature (C) | passives |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss | ss | 1.14 | 125 | wcs |
| ff | ff | 1.26 | -40 | bcs |
| sf | sf | 1.14 | -40 | typical |
| fs | fs | 1.26 | 125 | typical |
<!-- corners: end -->

## Normal operation

Writing CTRL.enable raises bias_en, vco_en and fs together with the mid preset on vctrl, so the
ring and the divider run before any reference edge comes. The sequencer waits 2.5 us
(BIAS_WAIT, 100 reference cycles) while vtoi settles with fs high. It then searches the band by
successive approximation from band 8, counting fb edges over 48 reference cycles at the mid
preset for each trial. The gain trim counts fb over 160 cycles at the lo and hi presets, checks
that the target lies at least 5% inside both ends of the control window (0.35 and 0.80 V), and
sets the pump trim from the slope between the two counts. In ACQUIRE the presets are released
and the pump runs. Four 32-cycle windows in a row with exactly 32 fb edges raise lock (LOCKED).

The output stays on the reference (bypass) until lock. In LOCKED it follows CTRL.bypass, and
omux changes sides without a runt. A ratio write restarts the band search with the output in
bypass. Clearing CTRL.enable selects bypass, waits for omux to leave the loop side, and then
turns the ring and the bias off (OFF). The bring-up code below walks these steps and bounds
every wait.

## Special cases

| case | what the design does |
|---|---|
| lock lost | A window off by more than one count sets STATUS.lol (sticky), drops lock and restarts the band search with the output in bypass. |
| reference lost | Four fb periods without a reference edge set lor, stop the pump and freeze band, trim and vctrl (HOLDOVER), and the clock keeps running. Once trim has completed, the output is handed to the loop side at once. |
| one missing reference pulse in lock | The pump stops at the first fb fall that finds dn high with no reference edge since the previous fall, and the PFD cuts the pump's dn after at most 4 ns (rows missing_pulse and pfd_dn_cut). |
| reference returns | Eight reference edges release lor. Once trim has completed, the loop reacquires from HOLDOVER without a search (row relock_time), and before that the search starts again. |
| calibration cannot finish | No band holding the target with its reserve, eight discarded count windows, no lock within 40 windows in ACQUIRE, or a reference lost through HOLDOVER enter ERROR with STATUS.band_err and STATUS.cause. CTRL.start restarts the calibration. |
| manual codes | With CTRL.man_band and CTRL.man_trim set, the sequencer goes from BIAS_WAIT to ACQUIRE with BAND.manual and TRIM.manual. With one of them set, it searches or trims the other. |

The logic's reference manual (design notes, Logic) gives the states, their bounds, the clock
crossings and the cases of the logic bench.

## Registers

Registers are 16 bits wide at byte offsets on paddr<4:0>, on APB with pclk. A write that sets a
reserved or read-only bit, a ratio of 3, any write to COUNT or ID, and any access to another
offset get pslverr and change nothing. STATUS reads stay live while the reference is lost. The
tables are the C header that the bring-up code includes (sw/txclk_regs.h). A field of access W
reads as 0. A field of access RW1C clears on writing 1, and an event in the same pclk cycle
wins over the clear.

<!-- registers: begin -->
Generated by tools/regmap.py from sw/txclk_regs.h; do not edit by hand.

| offset | register | bits | field | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL: settings | 0 | enable | RW | 0 | power up and run the sequencer |
|  |  | 1 | start | W | 0 | restart the calibration |
|  |  | 2 | bypass | RW | 1 | output from the reference even in lock |
|  |  | 4:3 | ratio | RW | 0 | divide ratio, 3 refused |
|  |  | 5 | man_band | RW | 0 | drive BAND.manual, no band search |
|  |  | 6 | man_trim | RW | 0 | drive TRIM.manual, no gain trim |
|  |  | 15:7 | - | R | 0 | reserved |
| 0x04 | STATUS: flags and sequencer state | 0 | lock | R | 0 | in lock, low while lor |
|  |  | 1 | lol | RW1C | 0 | lock was lost (sticky) |
|  |  | 2 | lor | R | 0 | reference lost (live, from the fb domain) |
|  |  | 3 | band_err | RW1C | 0 | ERROR was entered (sticky) |
|  |  | 6:4 | state | R | 0 | sequencer state |
|  |  | 8:7 | cause | R | 0 | why ERROR was last entered |
|  |  | 15:9 | - | R | 0 | reserved |
| 0x08 | BAND: oscillator band | 3:0 | in_use | R | 0 | band code driven, 8 once refo runs |
|  |  | 7:4 | - | R | 0 | reserved |
|  |  | 11:8 | manual | RW | 8 | band code with CTRL.man_band |
|  |  | 15:12 | - | R | 0 | reserved |
| 0x0C | TRIM: pump gain trim | 3:0 | in_use | R | 0 | trim code driven, 8 once refo runs |
|  |  | 7:4 | - | R | 0 | reserved |
|  |  | 11:8 | manual | RW | 8 | trim code with CTRL.man_trim |
|  |  | 15:12 | - | R | 0 | reserved |
| 0x10 | COUNT: last count window | 8:0 | count | R | 0 | fb edges in the last count window |
|  |  | 15:9 | - | R | 0 | reserved |
| 0x14 | ID: identification | 15:0 | id | R | 0x7C01 | identification |

| field | value | C name | meaning |
|---|---|---|---|
| CTRL.ratio | 0 | TXCLK_RATIO_8 | N = 8, 320 MHz |
| CTRL.ratio | 1 | TXCLK_RATIO_10 | N = 10, 400 MHz |
| CTRL.ratio | 2 | TXCLK_RATIO_12 | N = 12, 480 MHz |
| STATUS.state | 0 | TXCLK_STATE_OFF | powered down |
| STATUS.state | 1 | TXCLK_STATE_BIAS_WAIT | 2.5 us for bias and vtoi, fast settle on |
| STATUS.state | 2 | TXCLK_STATE_BAND_SEARCH | successive approximation of the band |
| STATUS.state | 3 | TXCLK_STATE_TRIM | counts at the lo and hi presets, pump trim |
| STATUS.state | 4 | TXCLK_STATE_ACQUIRE | loop closed, waiting for lock |
| STATUS.state | 5 | TXCLK_STATE_LOCKED | in lock |
| STATUS.state | 6 | TXCLK_STATE_HOLDOVER | band, trim and vctrl held without a reference |
| STATUS.state | 7 | TXCLK_STATE_ERROR | stopped with band_err set and the cause recorded |
| STATUS.cause | 0 | TXCLK_CAUSE_BAND | no band holds the target with its reserve, or no slope |
| STATUS.cause | 1 | TXCLK_CAUSE_COUNT | 8 count windows discarded in a row (search or trim) |
| STATUS.cause | 2 | TXCLK_CAUSE_ACQUIRE | no lock within ACQUIRE's 40 windows |
| STATUS.cause | 3 | TXCLK_CAUSE_REFERENCE | reference lost through HOLDOVER, or 8 holdovers |
<!-- registers: end -->

## C bring-up

The bring-up code (sw/txclk_bringup.c) is compiled with g++ as C++ with C exports. It reaches
the registers only through two callbacks, `int read(uint32_t addr, uint16_t *value)` and
`int write(uint32_t addr, uint16_t value)`, each returning non-zero for a bus error. Every wait
is a count of STATUS polls given by the caller, and every function returns 0 or an error code.

| function | does |
|---|---|
| txclk_power_up(read, write, divide, bypass, polls) | checks ID, clears the sticky flags, writes CTRL and waits for lock |
| txclk_set_ratio(read, write, divide, polls) | writes the ratio, waits for the old lock to drop, then for the new one |
| txclk_set_bypass(read, write, bypass) | writes CTRL.bypass |
| txclk_recover(read, write, polls) | waits for lor to clear, restarts from ERROR or clears lol, and waits for lock |
| txclk_power_down(read, write, polls) | selects bypass, clears enable and waits for OFF |
| txclk_wait_lock(read, write, polls) | polls STATUS until LOCKED, ERROR with band_err, or lol |

| code | name | meaning |
|---|---|---|
| 0 | TXCLK_OK | done |
| 1 | TXCLK_ERR_ARGUMENT | a null callback, a ratio other than 8, 10 or 12, or a ratio change while disabled |
| 2 | TXCLK_ERR_BUS | a callback returned a bus error |
| 3 | TXCLK_ERR_ID | ID does not read 0x7C01 |
| 4 | TXCLK_ERR_TIMEOUT | no lock within the polls |
| 5 | TXCLK_ERR_BAND | ERROR with cause 0: no band holds the target |
| 6 | TXCLK_ERR_NO_REFERENCE | the polls ran out with the reference lost |
| 7 | TXCLK_ERR_LOSS_OF_LOCK | STATUS.lol was set while waiting |
| 8 | TXCLK_ERR_COUNT | ERROR with cause 1: the count windows kept being discarded |
| 9 | TXCLK_ERR_ACQUIRE_TIMEOUT | ERROR with cause 2: no lock within ACQUIRE's windows |
| 10 | TXCLK_ERR_HOLDOVER_TIMEOUT | ERROR with cause 3: the reference stayed lost past HOLDOVER |
| 11 | TXCLK_ERR_RESTART_TIMEOUT | after a ratio write the old lock did not drop within the polls |
| 12 | TXCLK_ERR_OFF_TIMEOUT | OFF was not reached within the polls at power-down |

## Results

The table gives each row of the specification with its worst figure, the point where it
stands, its margin to the nearer bound (positive when met, in the row's unit), the range of
its values with their number as the sign-off counts them (a value printed twice at one point
counts once), and the kind of simulation. A stretch row gates nothing. A
row marked open is on the project's list of open items below. The row settle runs the PFD, pump, filter and bias in
transistors with the ring and dividers behavioural, fitted at the corner to the extracted ring.
The row jitter is an estimate from the extracted ring's impulse sensitivity and each device's
noise, shaped by the fitted loop.

The row band_hold judges, for each target, the band that runs nearest the target from above at
mid. The band search keeps a band only when it counts more than 48 fb edges in 48 reference
cycles at mid, about 2% above the target, and a band within a count of that boundary is kept
or not with the window's phase. So the search can keep the next faster band, which band_hold
does not judge. In the drift bench's runs of the whole run of 01cd3ed, 9 of the 30 picks
(at tt, ff, sf and fs) ran 0.05 to 1.75% above the target at mid; the next faster band's hold
at the other temperature was not run. The row target_reserve judges each target's best band
at one temperature, not across a temperature change.

The rows acquire, cosim_lock_rise, settle, jitter and jitter_stretch run outside the whole run
(`make acquire`, `make settle`, `make jitter`). On 168d41c acquire read 0.285 to 15.487 ppm,
cosim_lock_rise 4.375 us, settle 0.014 to 25.392 ppm and jitter 8.72 to 11.64 ps (the stretch
row missed at 9 of 15 points). The settle runs were make settle's command five at a time.

<!-- results: begin -->
Generated by tools/datasheet.py from report.json of the whole run of 168d41c (verdict OPEN); do not edit by hand.

| row | limit | worst | where | margin | all values | kind | state |
|---|---|---|---|---|---|---|---|
| acquire | at most 100 ppm | - | - | - | - | extracted layout | outside the whole run, open |
| range_low | at most 300 MHz | 266.95 MHz | ff temp=125 | 33.05 | 133.34 to 266.95 (10) | extracted layout | met |
| range_high | at least 510 MHz | 528.32 MHz | ss temp=125 | 18.32 | 528.32 to 927.53 (10) | extracted layout | met |
| band_overlap | at least 1 % | 15.04 % | ss temp=125 | 14.04 | 15.04 to 29.746 (10) | extracted layout | met |
| band_order | at least 0.5 % | 2.883 % | ff temp=-40 | 2.383 | 2.883 to 3.196 (10) | extracted layout | met |
| band_hold | at least 0 % | 6.073 % | ss | 6.073 | 6.073 to 14.025 (5) | extracted layout | met |
| bandwidth | 1.5 to 3 MHz | 1.7296 MHz | tt | 0.2296 | 1.7296 to 2.1266 (15) | model | met |
| peaking | at most 2 dB | 1.501 dB | ff | 0.499 | 1.066 to 1.501 (15) | model | met |
| lock_time | at most 30 us | 23.45 us | sf | 6.55 | 20.825 to 23.45 (10) | model, RTL | met |
| relock_time | at most 10 us | 3.862 us | tt | 6.138 | 3.862 to 3.862 (5) | model, RTL | met |
| locked | at most 100 ppm | 70.003 ppm | ss ratio=12 | 30 | 1.362 to 70.003 (15) | extracted layout | met |
| correction | at most 60 % | 8.46 % | ss ratio=12 | 51.54 | -0.11 to 8.46 (15) | extracted layout | met |
| model_agreement | at most 20 % | 4.5 % | fs ratio=8 | 15.5 | 1.52 to 4.5 (15) | extracted layout | met |
| settle | at most 100 ppm | - | - | - | - | schematic, behavioural ring | outside the whole run, open |
| spur | at most -32 dBc | -52.42 dBc | ff ratio=8 | 20.42 | -78.54 to -52.42 (15) | extracted layout | met |
| spur_stretch | at most -36 dBc | -52.42 dBc | ff ratio=8 | 16.42 | -78.54 to -52.42 (15) | extracted layout | stretch, met |
| power | at most 16 mW | 2.787 mW | tt ratio=12 | 13.21 | 2.787 (1) | extracted layout | met |
| jitter | at most 14 ps | - | - | - | - | extracted layout | outside the whole run, open |
| jitter_stretch | at most 10 ps | - | - | - | - | extracted layout | stretch, outside the whole run |
| duty | 47 to 53 % | 51.886 % | sf ratio=12 | 1.114 | 48.778 to 51.886 (45) | extracted layout | met |
| duty_mismatch | 47 to 53 % | 51.867 % | tt ratio=12 sample 27 | 1.133 | 48.369 to 51.867 (90) | extracted layout | met |
| mux_phase | at least 40 % | 47.637 % | sf ratio=12 | 7.637 | 47.637 to 49.88 (30) | schematic | met |
| bias_start | at most 2 us | 0.16431 us | tt | 1.836 | 0.082676 to 0.16431 (5) | schematic | met |
| dead_zone | at most 5 ps | 0 ps | tt | 5 | 0 to 0 (5) | schematic | met |
| pump_match | at most 5 % | 3.50161 % | fs | 1.498 | 0.55182 to 3.5016 (5) | schematic | met |
| divider_speed | at least 600 MHz | 2769 MHz | ss | 2169 | 2769 to 4211 (5) | schematic | met |
| logic_tests | at most 0 | 0 | tt | 0 | 0 (1) | model, RTL | met |
| flow_setup | at least 0 ns | - | - | - | - | extracted layout (OpenROAD) | outside the whole run, open |
| flow_hold | at least 0 ns | - | - | - | - | extracted layout (OpenROAD) | outside the whole run, open |
| flow_drc | at most 0 | - | - | - | - | extracted layout (OpenROAD) | outside the whole run, open |
| trim_headroom | at least 1 codes | 1 codes | tt | 0 | 1 to 6 (9) | model, RTL | met |
| holdover | at most 3 % | 0.0808 % | ss | 2.919 | 0.0488 to 0.0808 (15) | model, RTL | met |
| missing_pulse | at most 3 % | 2.044 % | fs | 0.956 | 1.056 to 2.044 (15) | model, RTL | met |
| pfd_dn_cut | at most 4 ns | 3.6998 ns | ss | 0.3002 | 1.8376 to 3.6998 (5) | schematic | met |
| pump_gain | -10 to 10 % | 7.61636 % | fs | 2.384 | 3.54 to 7.6164 (5) | schematic | met |
| vtoi_settle | at most 0.5 % | 0.00895843 % | ff | 0.491 | 0.00084548 to 0.0089584 (5) | schematic | met |
| pfd_frequency | at least 0.7 | 0.89159 | fs | 0.1916 | 0.89159 to 0.91078 (5) | schematic | met |
| pfd_gain_flat | at most 10 % | 55.9312 % | ff | -45.93 | 32.835 to 55.931 (5) | schematic | missed, open |
| sink_vds | at least 0.25 V | 0.0558 V | ss temp=125 | -0.1942 | 0.0558 to 0.0851 (10) | extracted layout | missed, open |
| target_reserve | at least 0 % | 5.066 % | ss temp=125 | 5.066 | 5.066 to 16.53 (30) | extracted layout | met |
| vtoi_pair_vds | at least 0.1 V | 0.184712 V | ss | 0.08471 | 0.18471 to 0.31129 (5) | schematic | met |
| vtoi_bandwidth | at least 20 MHz | 141.499 MHz | ss | 121.5 | 141.5 to 309.62 (5) | schematic | met |
| vtoi_power | at most 2 mW | 1.80702 mW | ff | 0.193 | 1.3895 to 1.807 (5) | schematic | met |
| i2_noise | at most 2.5e-08 1/sqrt(Hz) | 7.28745e-08 1/sqrt(Hz) | ss | -4.787e-08 | 6.2108e-08 to 7.2874e-08 (5) | schematic | missed, open |
| pfd_enable_hold | at most 60 mV | 0.082092 mV | fs | 59.92 | 0.061034 to 0.082092 (5) | schematic | met |
| pfd_enable_hold_dn | at most 60 mV | 0.099322 mV | fs | 59.9 | 0.058614 to 0.099322 (5) | schematic | met |
| ratio_change | at most 0 periods | 0 periods | tt | 0 | 0 to 0 (5) | schematic | met |
| loop_gain | -10 to 10 % | -6.41 % | ss ratio=10 | 3.59 | -6.41 to 0.4 (15) | extracted layout | met |
| cosim_lock_rise | at most 6.2 us | - | - | - | - | extracted layout, RTL through d_cosim | outside the whole run, open |
<!-- results: end -->

### Random jitter

The ring's period is measured first. Thirty charge kicks a node, placed from that period in one
noiseless transient, give the impulse sensitivity, and `.noise` at the kicks' phases gives each
device's share, with flicker summed device by device. vtoi's I2 path, I1's path and the
loop-side sources (pump, filter R, reference buffer, PFD, divider, output path) follow as
sources of their own. Each is shaped by the loop fitted at the corner and integrated from
10 kHz to 20 MHz (jitter bench, outside the whole run: `make jitter`). Each corner holds the
three points N = 8, 10 and 12.

<!-- jitter: begin -->
Generated by tools/datasheet.py from spec/values.csv of the jitter run of 168d41c (make jitter); do not edit by hand.

| corner | least (ps) | greatest (ps) | values |
|---|---|---|---|
| tt | 9.8845 | 10.9948 | 3 |
| ss | 11.0687 | 11.6411 | 3 |
| ff | 8.7226 | 8.8407 | 3 |
| sf | 10.3704 | 10.5461 | 3 |
| fs | 9.7212 | 10.4452 | 3 |
<!-- jitter: end -->

![phase noise by source](plots/phase_noise_tt_n12.png)

The plot gives the phase noise by source at tt, N = 12 (extracted layout and model, jitter
bench, `make jitter` on 168d41c).

### Plots

![tuning curves](plots/tuning_tt.png)

The 16 tuning curves at tt, -40 and 125 C (extracted layout, vco bench, whole run of 168d41c).

![acquisition](plots/acquire_tt_n12.png)

Acquisition at tt, N = 12, from the RTL's band and trim codes and the mid preset, the reference
a quarter period off: vctrl, the PFD's phase error and the periods within 50 ps (extracted
layout, acquire bench, `make acquire` on 168d41c, the plot by tools/plot_acquire.py).

![phase step](plots/step_tt_n12.png)

Response to a 250 ps step of the reference's phase at tt, N = 12, the transistor loop against
the fitted model (extracted layout and model, loop bench, whole run of 168d41c).

### Rows

<!-- rows: begin -->
Generated by tools/datasheet.py from the specification's rows; do not edit by hand.

| row | measures | points |
|---|---|---|
| acquire | Whole transistor loop from the preset band and trim codes and the mid preset voltage, reference a quarter period off in phase: mean output frequency over the last 40 reference periods of a run long enough to settle | tt, at ratio 8, 10 and 12 |
| range_low | Lowest frequency of the slowest band, control window low end | every corner, at temp -40 and 125 |
| range_high | Highest frequency of the fastest band, control window high end | every corner, at temp -40 and 125 |
| band_overlap | Least overlap of adjacent bands, as % of the band's centre frequency | every corner, at temp -40 and 125 |
| band_order | Least drop in centre frequency from one band code to the next (binary search needs monotonic bands) | every corner, at temp -40 and 125 |
| band_hold | Band chosen at one temperature extreme still reaches 320/400/480 MHz at the other, control voltage inside the window; margin as % of frequency | every corner |
| bandwidth | Closed-loop -3 dB bandwidth after gain trim, one value for each of N = 8, 10 and 12 | every corner |
| peaking | Closed-loop peaking after gain trim, one value for each of N = 8, 10 and 12 | every corner |
| lock_time | Cold start to lock flag, band search and gain trim included (logic against the model), one value for each of N = 8, 10 and 12 | every corner |
| relock_time | Reference returns after a loss to lock flag (logic against the model), one value for each of N = 8, 10 and 12 | every corner |
| locked | Transistor loop started in lock: mean output frequency over the 10 reference periods before the phase step, against N x 40 MHz | every corner, at ratio 8, 10 and 12 |
| correction | Transistor loop started in lock: part of a 250 ps step of the reference's phase still at the PFD ten reference periods after it; a correction of the wrong sign leaves over 100% | every corner, at ratio 8, 10 and 12 |
| model_agreement | Largest difference of the fitted model's response to the 250 ps reference phase step from the transistors', over the 30 reference periods after it, % of the step | every corner, at ratio 8, 10 and 12 |
| settle | Oscillator and dividers behavioural, fitted to their benches at the corner; PFD, pump, filter and bias in transistors: from the preset codes and the mid preset voltage, reference a quarter period off in phase, mean output frequency over the last 40 reference periods of a run long enough to settle | every corner, at ratio 8, 10 and 12 |
| spur | Reference spur at the output, closed loop in transistors | every corner, at ratio 8, 10 and 12 |
| spur_stretch | Reference spur, stretch | every corner, at ratio 8, 10 and 12 |
| power | Supply power of the whole analog loop and output at 480 MHz, four loads driven | tt, at ratio 12 |
| jitter | Random jitter, 10 kHz to 20 MHz, one value for each of N = 8, 10 and 12 (estimate from the ISF and .noise, shaped by the fitted loop) | every corner |
| jitter_stretch | Random jitter, stretch, one value for each of N = 8, 10 and 12 | every corner |
| duty | Output duty cycle, untrimmed, each leg at vdd/2 and the differential crossing | every corner, at ratio 8, 10 and 12 |
| duty_mismatch | Output duty cycle over the mismatch run, untrimmed, at 480 MHz where a fixed skew costs most | every corner, at ratio 12, 30 mismatch samples |
| mux_phase | Shortest high or low phase through the bypass mux, % of the faster clock's period | every corner, at ratio 8, 10 and 12 |
| bias_start | Constant-gm bias within 1% of its current after a 1 us supply ramp, and after en rises at steady supply | every corner |
| dead_zone | PFD and pump: smallest phase error whose charge is under half the linear value | every corner |
| pump_match | Up against down current, every trim code, over the control window | every corner |
| divider_speed | Highest input frequency at which the divider gives 8, 10 and 12 without a slip | every corner |
| logic_tests | Failed cocotb tests of the RTL and the bring-up code | tt |
| flow_setup | Worst setup slack of the placed and routed logic, slow Liberty corner | tt |
| flow_hold | Worst hold slack of the placed and routed logic, fast Liberty corner | tt |
| flow_drc | DRC markers of the logic's GDS in the kit's KLayout deck | tt |
| trim_headroom | The gain trim code the RTL picks against the corner's fit, its distance to the nearer end of codes 0 to 15, one value for each of N = 8, 10 and 12 | every corner |
| holdover | Held output's mean frequency error over a 3 us loss of reference, locked at N = 8, 10 and 12, the reference stopped low and then high (the RTL against the model on the corner's own fit, the model bench); DR-6 allows 3% of the output frequency | every corner |
| missing_pulse | Worst fb period after one missing reference pulse in lock, in % of the reference's, with the pfd's dn cut at the worse of the corner's measured length and the limit's 4 ns (the RTL against the model on the corner's own fit, N = 8, 10, 12; design review R4-7, R4-11); DR-6's budget is 3% | every corner |
| pfd_dn_cut | The pfd's dn cut with dlim high (LOCKED and HOLDOVER): the pump's dn high time with fb 15 ns ahead of the reference, while the logic's dn stays set (design review R4-11: at most 4 ns at the slow corner) | every corner |
| pump_gain | Icp R at every trim code against its design value (4 + trim) vr / 4, where the pump's Iu is vr / Ru and Ru and R are the filter's rppd segments (DR-2); the architecture's bandwidth budget gives vdd and Ru/R 6% and the pump's mirrors the rest | every corner |
| vtoi_settle | I2 within 0.5% of its settled value when the band search starts: 2.5 us after a cold start with fs high until then (second review of the plan, case 1) | every corner |
| pfd_frequency | PFD and pump with fb 10% and 4% fast and slow and fb 15 ns late: least of the mean pump current, sign-corrected, over Icp times a three-state detector's duty (a phase-only detector gives a wrong sign or a collapse) | every corner |
| pfd_gain_flat | Detector and pump gain (charge per ps over Icp) at phase errors up to 5 ps against 100 to 200 ps, difference in % of the latter | every corner |
| sink_vds | Least Vds of the ring's I2 sinks while their latch nodes fall from 0.9 vdd to vdd/2, band 0, vctrl 0.80 V (I2 follows vtoi only while the sinks are saturated) | every corner, at temp -40 and 125 |
| target_reserve | For each of 320, 400 and 480 MHz, the band that holds the target farthest inside the control window: its least distance to a window end (0.35 or 0.80 V) as % of the target, less the 5% reserve that the gain trim requires at each end; one value for each target, below 0 where no band is accepted | every corner, at temp -40 and 125 |
| vtoi_pair_vds | Least Vds of vtoi's control amplifier input pair across the control window (its regulation holds z at vctrl) | every corner |
| vtoi_bandwidth | vctrl to I2 bandwidth well above the loop's filter pole (6.5 MHz), so vtoi adds no phase at the crossover | every corner |
| vtoi_power | vtoi's supply power at the top of the control window (vctrl 0.80 V, where Ictl is largest), its ib diode included: the architecture's budget for vtoi (Budgets, power) | every corner |
| i2_noise | I2's relative noise density at 1 MHz, the architecture's budget for the ring's control-current noise (DR-4) | every corner |
| pfd_enable_hold | PFD with en low: highest up while both flops are held reset, reference and feedback running (architecture, pfd: en low holds both flops reset) | every corner |
| pfd_enable_hold_dn | PFD with en low: highest dn while both flops are held reset, reference and feedback running | every corner |
| ratio_change | Feedback periods that are neither the old nor the new ratio around a change of r1 r0, or missing (00, 10, 01, 11, 00 at 600 MHz in, every step a change of N): a ratio change never locks the counter up | every corner |
| loop_gain | Loop gain fitted to the transistor loop's response to the 250 ps reference phase step, against the fitted model's: a 1.5x gain error passes a 20% step agreement (design review DR-16) | every corner, at ratio 8, 10 and 12 |
| cosim_lock_rise | Time from pfd_en's rise to lock's rise with the RTL in the transistor loop through d_cosim, set up through its registers with the manual band and trim at the codes of the acquire bench; the cold-lock budget's acquire and lock-detect share, 3 + 3.2 us (architecture, Budgets). A lock that never rises prints the run's length after pfd_en, a lower bound over the limit | tt, at ratio 8 |
<!-- rows: end -->

## Loop plan

| item | value |
|---|---|
| filter | R 20 kohm rppd, C1 31.8 pF, C2 1.27 pF cap_cmim, with the zero at 250 kHz and the pole near 6.5 MHz |
| pump | Iu = vr / Ru with Ru 80 kohm (eight of the filter R's segments) and vr = 0.085 vdd, and Icp = Iu (4 + trim) with trim<3:0> |
| oscillator | three regenerative C2MOS latch stages, I2 from a \|Vtp\| replica over rppd plus vctrl over rppd, 16 bands of cap_cmim |
| gain trim | From the counts c_lo and c_hi at the presets, with s = c_hi - c_lo and x = (160 - c_lo)/s, trim is the code whose (4 + trim) s (1 + A (0.5 - x)) lies nearest G, with A = 5/8 and G = 283. |
| band reserve | 7 c_lo - s <= 1064 and 7 c_hi + s >= 1176, the target 5% inside the window ends 0.35 and 0.80 V |
| presets | lo, mid and hi at 0.333, 0.48 and 0.625 vdd, driving vctrl and the R-C1 node |
| detector | The model takes the net charge per reference edge measured at the detector's zero-charge point and at 5, 10, 25, 100 and 250 ps either side. Bandwidth, peaking and the noise transfer use the slope at the zero-charge point. |

## Blocks

| block | what it is |
|---|---|
| bias | beta-multiplier constant-gm core on rppd with start-up and enable clamps, three cascoded 10 uA sinks |
| vtoi | I2 = Vrep/(5 Rv) + vctrl/Rc, the PMOS \|Vtp\| replica across Rv filtered at 40 kHz and copied 1:5, with a fast-settle switch (fs) |
| vco_core | three differential regenerative delay elements (two C2MOS inverters cross-coupled, input devices at the rails, I2 sinks and I1 sources switched by the inputs), a bank of 6.75 fF cmim units on every latch node, drawn |
| pfd | reference buffer, three-state PFD of two hand-written flops, a NOR and a two-inverter reset delay, and the dn cut, which ends the pump's dn in LOCKED and HOLDOVER (dlim) while the logic's dn stays set |
| cp | current steering with cascoded units, trim groups of 1, 2, 4 and 8 units switched at their gates, the idle node held at vctrl by a unity-gain amplifier |
| lf | series R and C1, shunt C2, a preset ladder powered only while a preset is selected, an always-on vr string |
| div2 | input buffer and a TSPC divide-by-2, with an identical div2 on on as the equal dummy |
| div456 | static three-flop synchronous counter, /4 /5 /6 on r1 r0 = 00, 01, 10 (11 is /6), loaded at the start of a count, fb retimed by a fourth flop |
| obuf | three stages of equal inverter pairs tied by half-strength cross-coupled pairs, so the edge follows the op/on crossing |
| omux | glitch-free 2:1 clock mux, each side's enable retimed by two falling-edge flops of that side, with pll_dead and ref_dead clearing a side at once behind a delay that keeps a frozen high phase whole |
| odrv | a four-inverter op path and a transmission-gate-matched on path tied by weak cross-coupled pairs |

## Layout and extraction

vco_core is drawn with the kit's device cells (layout/vco_core.py), passes the kit's DRC deck,
its wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, which the deck does not report; `make
layout-rules`) and LVS, and is extracted (capacitance only) into every bench that holds the ring. Its own
sign-off in the whole run is below.

![vco_core layout](plots/layout_vco_core.png)

The plot is vco_core as drawn by the layout of 69d075a.

<!-- layout: begin -->
Generated by tools/datasheet.py from vco_core's report.json of the whole run of 168d41c (verdict PASS); do not edit by hand.

| check | item | state | result |
|---|---|---|---|
| drc | vco_core | met | no violation |
| lvs | vco_core | met | 126 devices and 11 ports match |
| lvs | vco_core/port_order | met | as the configuration's ports |
| pex | vco_core | met | 265.5 fF and 0 resistors of wiring |
| spec | coverage | met | 3.589 % (at least 0) at ss temp=125; 6 values from 3.589 to 39.384 |
| spec | corners | met | tt, ss, ff |
<!-- layout: end -->

The drawn latch nodes carry about three times the wire capacitance that the schematic
estimated, so the ring was retuned on the extracted netlist (bank 1.125 times, I2 1.41 times,
design notes, vco_core layout). The table gives each row's worst figure and margin with the
schematic ring before the layout and with the extracted, retuned ring.

<!-- margins: begin -->
Generated by tools/margins.py from the whole sign-off run of 72c8288 (schematic) and the whole sign-off run of 31c59bb (rows with one run voided by a bench error show '-') (vco_core extracted from its layout); do not edit by hand. Margin: distance of the worst figure from the nearer bound, in the row's unit, positive when met.

| row | limit | unit | schematic: worst (where) | margin | extracted: worst (where) | margin | change |
|---|---|---|---|---|---|---|---|
| acquire | <= 100 | ppm | 50.841 (tt ratio=8) | 49.16 | 48.46 (tt ratio=8) | 51.54 | +2.381 |
| range_low | <= 300 | MHz | 287.35 (ff temp=125) | 12.65 | 285.2 (ff temp=125) | 14.8 | +2.15 |
| range_high | >= 510 | MHz | 603.08 (ss temp=125) | 93.08 | 528.87 (ss temp=125) | 18.87 | -74.21 |
| band_overlap | >= 1 | % | 10.941 (ss temp=125) | 9.941 | 9.078 (ss temp=125) | 8.078 | -1.863 |
| band_order | >= 0.5 | % | 3.989 (ff temp=-40) | 3.489 | 2.828 (ff temp=-40) | 2.328 | -1.161 |
| band_hold | >= 0 | % | 5.438 (ss) | 5.438 | 1.377 (sf) | 1.377 | -4.061 |
| bandwidth | >= 1.5 and <= 3 | MHz | 2.6197 (sf) | 0.3803 | 2.6521 (fs) | 0.3479 | -0.0324 |
| peaking | <= 2 | dB | 1.287 (ff) | 0.713 | 1.264 (ff) | 0.736 | +0.023 |
| lock_time | <= 30 | us | 22.575 (tt) | 7.425 | 22.575 (ss) | 7.425 | +0 |
| relock_time | <= 10 | us | 4.751 (ff) | 5.249 | 4.751 (ff) | 5.249 | +0 |
| locked | <= 100 | ppm | 95.008 (ss ratio=8) | 4.992 | - | - | - |
| correction | <= 60 | % | 0.64 (tt ratio=10) | 59.36 | - | - | - |
| model_agreement | <= 20 | % | 6.79 (ff ratio=8) | 13.21 | - | - | - |
| settle | <= 100 | ppm | 42.839 (ss ratio=12) | 57.16 | 32.647 (ss ratio=12) | 67.35 | +10.19 |
| spur | <= -32 | dBc | -58.49 (tt ratio=10) | 26.49 | - | - | - |
| power | <= 16 | mW | 2.016 (tt ratio=12) | 13.98 | 2.051 (tt ratio=12) | 13.95 | -0.035 |
| jitter | <= 14 | ps | - | - | - | - | - |
| duty | >= 47 and <= 53 | % | 51.784 (sf ratio=10) | 1.216 | 51.808 (sf ratio=12) | 1.192 | -0.024 |
| duty_mismatch | >= 47 and <= 53 | % | 52.274 (tt ratio=12 sample 29) | 0.726 | 52.027 (tt ratio=12 sample 28) | 0.973 | +0.247 |
| mux_phase | >= 40 | % | 47.637 (sf ratio=12) | 7.637 | 47.637 (sf ratio=12) | 7.637 | +0 |
| bias_start | <= 2 | us | 0.16431 (tt) | 1.836 | 0.16431 (tt) | 1.836 | +0 |
| dead_zone | <= 5 | ps | 0 (tt) | 5 | 0 (tt) | 5 | +0 |
| pump_match | <= 5 | % | 1.6243 (fs) | 3.376 | 1.6243 (fs) | 3.376 | +0 |
| divider_speed | >= 600 | MHz | 2769 (ss) | 2169 | 2769 (ss) | 2169 | +0 |
| logic_tests | <= 0 |  | 0 (tt) | 0 | 0 (tt) | 0 | +0 |
| flow_setup | >= 0 | ns | - | - | - | - | - |
| flow_hold | >= 0 | ns | - | - | - | - | - |
| flow_drc | <= 0 |  | - | - | - | - | - |
| holdover | <= 3 | % | 1.3283 (tt) | 1.672 | 1.3283 (tt) | 1.672 | +0 |
| pump_gain | >= -10 and <= 10 | % | 6.1158 (fs) | 3.884 | 6.1158 (fs) | 3.884 | +0 |
| vtoi_settle | <= 0.5 | % | 0.18402 (sf) | 0.316 | 0.1842 (sf) | 0.3158 | -0.00018 |
| pfd_frequency | >= 0.7 |  | 0.90557 (fs) | 0.2056 | 0.90557 (fs) | 0.2056 | +0 |
| pfd_gain_flat | <= 10 | % | 47.877 (ff) | -37.88 | 47.877 (ff) | -37.88 | +0 |
| sink_vds | >= 0.25 | V | 0.0576 (ss temp=-40) | -0.1924 | 0.0505 (ss temp=-40) | -0.1995 | -0.0071 |
| vtoi_pair_vds | >= 0.1 | V | 0.14327 (ss) | 0.04327 | 0.14327 (ss) | 0.04327 | +0 |
| vtoi_bandwidth | >= 20 | MHz | 123.24 (ss) | 103.2 | 120.43 (ss) | 100.4 | -2.81 |
| i2_noise | <= 2.5e-08 | 1/sqrt(Hz) | 1.3356e-07 (ss) | -1.086e-07 | 1.3176e-07 (ss) | -1.068e-07 | +1.8e-09 |
| pfd_enable_hold | <= 60 | mV | 0.084177 (fs) | 59.92 | 0.084177 (fs) | 59.92 | +0 |
| pfd_enable_hold_dn | <= 60 | mV | 0.10065 (fs) | 59.9 | 0.10065 (fs) | 59.9 | +0 |
| ratio_change | <= 0 | periods | 0 (tt) | 0 | 0 (tt) | 0 | +0 |
| loop_gain | >= -10 and <= 10 | % | 5.41 (fs ratio=12) | 4.59 | - | - | - |
<!-- margins: end -->

## Open items

The project's list of open items (signoff/pending) holds the following, each with its best
figure and recorded attempts. The rows among them stand in the results table with their figures.

| item | what is open |
|---|---|
| txclk:spec:flow_setup, txclk:spec:flow_hold, txclk:spec:flow_drc | The logic's OpenROAD flow on the kit's standard cells is built (`make flow`) and meets its three rows, but it runs outside the whole sign-off run: it takes about 37 minutes and would start after every transistor run, which would put the run past its time limit. |
| flow_ref_delay, flow_gate_reset | The routed refo delay (1.140 ns against at least 1.0 ns at the fast corner) and the reset case on the routed netlist (no failure) are measured by `make flow` outside the whole run. |
| txclk:spec:acquire, cosim_lock_rise | The whole transistor acquisition at tt (N = 8, 10 and 12) and the RTL in it through d_cosim (N = 8) run outside the whole sign-off run (`make acquire`): their three runs take about 150 run-minutes. Both met in `make acquire` on 168d41c (0.285 to 15.487 ppm; lock rose 4.375 us after pfd_en). |
| txclk:spec:settle | The settling run from the presets at every corner and N runs outside the whole sign-off run (`make settle`): its 15 runs take 100 to 130 run-minutes. It met its row in the settle bench's run on 168d41c (at most 25.4 ppm against 100). |
| txclk:spec:jitter | The jitter estimate at every corner runs outside the whole sign-off run (`make jitter`): its five runs take 20 to 25 minutes each. It met its row in `make jitter` on 168d41c (8.72 to 11.64 ps against 14). |
| flow_density_rules | Five global density rules (AFil.g, M1.j to M4.j) are left out of the flow's DRC count: the block's full rows leave no room for front-end or Metal1 fill, which the chip's fill over the whole die provides. |
| txclk:spec:i2_noise | I2's noise at 1 MHz misses its budget at every corner. The ring's own sinks alone exceed it, so the ring's current is the next lever. |
| txclk:spec:pfd_gain_flat | The detector's gain near lock is higher than at 100 to 200 ps. The model takes the measured curve, and the gain trim is aimed on the slope at zero charge. |
| txclk:spec:sink_vds | The ring's I2 sinks leave saturation at the top of the control window, because the switch above each sink acts as a source follower. |
| txclk:faults:i2_from_cgm, txclk:faults:vtoi_filter_cap_removed | The planted faults on vtoi's \|Vtp\| replica (the fixed part from the constant-gm current, the filter capacitor removed) are not caught: the replica's copy carries a fifth of its current, a few % of I2, so neither slip reaches a row. They are listed misses. |
| txclk:faults:pfd_no_reset_delay | The planted fault that removes the PFD's reset delay is not caught, since the PFD's own reset loop still gives pulses that the pump follows. It is a listed miss. |
| jitter_stretch | Random jitter meets row jitter at every point and misses the stretch row at some (9 of 15 in `make jitter` on 168d41c). |
| vco_bank_open_plates | The band bank's switched-off capacitors leave their bottom plates floating, so the ring runs slightly slow for microseconds after a start. The plate bias is not built. |
| vco_kprime_spread | The oscillator's local gain falls across the control window, and I2 is not shaped to flatten it. |
| model_ratio_change_phase | On a change of N the model places the next fb edge from the old half period, where a counter that counts on would give the new one. |
| model_div_delay_start_edge | The model bench's divider delay averages in the divider's start edge. |
| model_detector_trim_scale | The fit measures the detector's curve at trim 4 and scales it by the pump's DC currents, which gives slightly more charge than the transistors at high trim codes. |
| loop_divider_start_state | The loop bench's figures move with the dividers' starting state, which the operating point sets. A start that fixes it is not built. |
| crossing_sink_vds_i2_noise | The corner crossings run outside CI miss sink_vds and i2_noise, as the corners do. |
| crossing_pump_gain_ff_hot | At ff devices, 125 C and 1.14 V (a crossing run outside CI) the pump's gain reads 11.85% over its target at code 0, against 10%, because A1 holds the pump's mirror node above vr. |
| make_acquire_exit | `make acquire` exits 1 after its runs and does not remake the acquisition plot: with its explicit points signoff judges cosim_lock_rise at N = 10 and 12 too, where the d_cosim deck does not run. The figures it prints stand. |
| ci_time | The whole sign-off run took 70 minutes on 8 cores in the whole run of 168d41c on a quiet machine, within the project's 75, but 114 and 101 minutes in those of 47091b3 and d93b7be on a busier one (with the acquisition, the settling run and the jitter estimate outside it), within the landing CI's 120 minutes. |
| dr12_reserve_gap_wording | The design review's band-reserve case cannot occur as worded, so the logic bench judges the gap between the bands' ranges instead. |
| logic_four_counts_after_band0 | After a band search that ends in band 0 (five windows), a target that passes the near end's reserve check and fails the pair takes four counts and locks after about 31 us, over the 30 us cold start. One logic bench case shows it on a flattened fit and is a listed miss. |
| spread_spectrum | Spread-spectrum modulation, named by the specification as later work, is not built. |
