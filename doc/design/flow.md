# Logic flow: txclk_ctrl on sg13g2 cells

The logic goes through the stock OpenROAD flow scripts on the kit's sg13g2 standard cells, by one
short script: `flow/flow.py` (bench `flow`, `make flow`) runs the flow from synthesis to the
routed GDS in the run's folder, reads the slack at the slow and fast Liberty corners, runs the
kit's KLayout DRC deck on the GDS, and runs the logic bench's reset case on the routed netlist in
Icarus. The design files are in `flow/`: `config.mk` (the flow's settings), `txclk.sdc` (clocks,
ports and crossings), `tracks.tcl` and `fastroute.tcl` (routing grid), `keep_delay.tcl` and
`cts_release.tcl` (the refo delay's cells kept), and `slack.tcl` (the slack report). The flow's
`make lvs` is not used: it does not run on this platform.

## Settings

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog packages and imports |
| VERILOG_TOP_PARAMS | SLOPE_WEIGHT, GAIN_TARGET from the model's trim rule | the parameters the logic bench builds with |
| CORNERS | slow fast | repair at both corners, not only the first |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the kit's corner Liberty |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.5 | 1.20 ns of setup slack after global routing (1.14 ns at 50%, 0.65); no faster routing at 50% |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | on the cells' grid; the platform's tracks miss it |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 50 um | Liberty's fanout limit of 8 binds the clock tree |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| USE_FILL | 1 | metal fill on Metal1 to TopMetal2 (the platform's rules) |
| NUM_CORES | 2 | the bench's share of the machine; the DRC runs in two parts of one thread |
| derate | 5% early and late (in the SDC) | |

The four sg13g2_dlygate4sd3_1 cells of txclk_delay (the loss-of-reference detector's refo delay)
carry dont_touch from the floorplan on, so that neither buffer removal nor the resizer takes them.
The clock tree builder drives the first of them from a leaf of refo's tree, which a dont_touch
forbids: the mark is lifted for clock tree synthesis alone and set again after it.

## Clocks and crossings

| clock | period | source |
|---|---|---|
| refo | 25 ns | the 40 MHz reference |
| fb | 12 ns | the divider output: 510 MHz / 8 in lock, faster while a fast ring is pulled in |
| pclk | 20 ns | the register bus at 50 MHz |

Each crossing is bounded at its synchroniser's first stage by `set_max_delay 5
-ignore_clock_latency` and cut for hold (`set_false_path -hold`); no clock groups. 5 ns is below
half of fb's period, so a gray count moves one bit between samples and a handshake's data settles
long before its request is seen. Any other path between the clocks stays timed between their
edges, as if synchronous, so a crossing without a synchroniser is not hidden.

| signal | from | to | first stage |
|---|---|---|---|
| fb edge count (gray), 9 bits | fb | refo (fall) | u_fb_count_sync.meta |
| lor, pump stop, stop and gap toggles | fb | refo (fall) | u_detector_sync.meta |
| lock, lol and error toggles; lor | refo; fb | pclk | u_flag_sync.meta |
| one-fall level, ref_ok | refo | fb (fall) | u_refmon.u_one_fall_sync.meta, u_refmon.u_ref_ok_sync.meta |
| reference marker (gray), 3 bits | refo (delayed) | fb (fall), used at the next rise | u_refmon.mark_s |
| settings request; acknowledge; data | pclk; refo; pclk | refo; pclk; refo | u_settings.u_req_sync.meta, u_settings.u_ack_sync.meta, u_settings.dst_data |
| status request; acknowledge; data | refo; pclk; refo | pclk; refo; pclk | u_status.u_req_sync.meta, u_status.u_ack_sync.meta, u_status.dst_data |
| vco_en into fb's reset | pclk, refo | fb reset release | u_fb_reset (RESET_B) |
| presetn | port | each domain's reset release | u_pclk_reset, u_ref_reset, u_fb_reset (RESET_B) |
| dn | port (PFD) | fb (fall), used at the next rise | u_refmon.dn_s |
| sel_pll | port (omux) | refo | u_sel_pll_sync.meta |

The register bus has 8 ns of input and output delay against pclk (0 ns at least). The analog
control outputs carry no output delay: each is a flop or a gate of flops, and the transistor
benches judge what they drive.

The refo delay has no SDC bound (STA checks no minimum on a clock path): the bench prints
`ref_delay_ns`, refo's earliest arrival at the reference marker's clock pins less its latest at
the pins of refo's own net, at the fast corner, and row flow_ref_delay holds it to at least the
1 ns that the RTL bench gives txclk_delay.

## Results

The flow is not in the whole sign-off run yet: signoff starts a bench in the locked rows' order, which would put the flow's 37 minutes after every transistor run and the run past its time limit, so `make flow` runs flow/flow.py alone, and its rows stand on the pending list with the figures below. The figures below are from `signoff sim signoff/txclk.toml flow` on 938dffc (the flow's own
slack report on the extracted layout, the kit's DRC deck with its main and extra rules, the
reset case in Icarus 13). Since that run the bench counts the density rules that the fill meets
(GatPoly, Metal5, the top metals; none had a marker), gives each DRC part one thread, and allows
the DRC 30 minutes.

| figure | slow | fast | bench prints | row |
|---|---|---|---|---|
| setup slack (ns) | 1.470 (pclk) | 2.929 | setup_slack_ns = 1.470 | flow_setup, at least 0 |
| hold slack (ns) | 0.299 | 0.092 (pclk) | hold_slack_ns = 0.092 | flow_hold, at least 0 |
| refo delay (ns) | | 1.140 | ref_delay_ns = 1.140 | flow_ref_delay, at least 1.0 |
| DRC markers, density rules left out | | | drc_violations = 0 | flow_drc, at most 0 |
| reset case on 6_final.v | | | gate_reset_failures = 0 | flow_gate_reset, at most 0 |

The worst setup path at the slow corner is on the register bus; refo's worst is 3.105 ns (the
gain trim, txclk_trim). The block has 8637 instances on 581 x 581 um. The flow took 22.5 minutes
on 2 threads, 19.6 of them in detailed routing (passes to no violation from 4659 markers after
the first), and the DRC 13 minutes, most of it in the extra rules. The DRC as the bench runs it
now (one thread a part) gave the same markers on that GDS in 14.4 minutes; the bench takes about
37 minutes in all.

The reset test was checked against a planted fault by hand: with one output flop's reset tied
high in a copy of the synthesised netlist, the case fails with `unknown in reset: ['dlim']`.

## Density rules left out

The kit's global density rules measure a layer's share of the whole layout. The flow's metal
fill (USE_FILL, the platform's fill rules) brings Metal5, TopMetal1 and TopMetal2 over their
limits, and GatPoly meets its 15% from the cells alone, so those rules are counted. Five are
not met by the block alone, and are left out of drc_violations, printed apart by the bench, and
listed on signoff/pending; the chip's fill over the whole die meets them.

| rule | limit | block (run of 938dffc) | why it cannot be filled here |
|---|---|---|---|
| AFil.g | Activ at least 35% | 25.6% | front-end fill needs room between cells, and the rows are full (fill cells) |
| M1.j | Metal1 at least 35% | 19.5% | the rows' own Metal1 leaves no room for fill (the flow placed none) |
| M2.j, M3.j, M4.j | at least 35% | 20.9%, 22.8%, 28.1% | the fill keeps 1 um from the routing and 1.2 um between its own shapes |

A denser fill (smaller spacings than the platform's rules) was not tried.
