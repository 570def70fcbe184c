# Logic: reference manual

The control logic starts the loop, calibrates its band and pump gain, watches lock and the
reference, and holds the register block. It is synthesisable SystemVerilog in `rtl/`, one module
a file, with `txclk_ctrl` as its top. Three clocks drive it: refo (the buffered 40 MHz
reference), fb (the divider output, which keeps running while the reference is lost) and the
bus's pclk. The C bring-up code in `sw/` drives it through the registers, and the cocotb bench in
`tb/` closes its loops around the z-domain model.

| module | clock | contents |
|---|---|---|
| txclk_ctrl | all | top: resets, crossings, analog control outputs |
| txclk_regs | pclk | APB slave, CTRL, STATUS, BAND, TRIM, COUNT, ID, sticky flags |
| txclk_seq | refo | sequencer, band search, trim sequence, lock detector |
| txclk_window | refo | one fb count window, discarded on a pump stop or a reference gap |
| txclk_trim | none | reserve rule and gain trim rule (combinational) |
| txclk_refmon | fb (delayed refo for its reference marker) | fb edge counter, pump stop, gap and loss-of-reference detector |
| txclk_delay | none | refo delayed past the PFD's reset of dn (kit delay cells in synthesis) |
| txclk_sync, txclk_reset_sync, txclk_handshake | any | two-flop synchroniser, reset release, four-phase handshake |
| txclk_pkg | none | state codes, register offsets, masks |

## Normal operation

Writing CTRL.enable raises bias_en, vco_en and fs with the mid preset at once, from the pclk
register and the reference domain's reset values, so the ring and fb run even when no refo edge
comes. The sequencer then waits 2.5 us (BIAS_WAIT, 100 refo cycles, fs high), searches the band,
trims the pump and acquires.

The band search is a successive approximation on band<3:0> from 1000, with vctrl held at the mid
preset and the pump off. Each trial settles for 8 cycles and counts fb edges over 48 reference
cycles; a count above 48 means the ring is still fast with the trial bit set, so the bit is kept
(code +1 adds cap and slows the ring). The search therefore ends in the slowest band that was
found fast at mid, whose own trial was one of the windows, so the target lies between that
band's lo preset and mid. When no trial was fast the search ends in band 0, which then gets a
fifth window of its own.

The trim counts fb over 160 cycles at the lo and hi presets (c_lo, c_hi), each after 8 cycles of
preset settling. The end on the target's side, lo (hi when band 0 is slow at mid too), is
counted first. Its reserve is judged at once from its count c and the band's own search count m
at mid, with the span taken as twice the distance to mid (mid lies half way between the
presets): 27 c - 20 m <= 3192 at lo, 27 c - 20 m >= 3528 at hi. Then the far end is counted and
the pair is judged by the reserve rule below; a manual band has no search count, and only its
pair is judged. A band that fails steps once away from the failing end and both ends
are counted again; a second failure, a step past band 0 or 15, or a slope that does not rise is
ERROR with band_err. The usual sequence is two counts, and three with the step. Because the
ring's gain falls from lo to hi, twice lo to mid overstates the span by about a tenth, so a
target within about two counts of the lo end's reserve can pass the first check and fail the
pair; that case takes four counts. After a search that ends in band 0 (five windows) the
four-count case locks after about 31 us, over the 30 us cold start (a listed miss of the logic
bench, below).

| rule | integer form in txclk_trim |
|---|---|
| s = c_hi - c_lo | must be > 0 |
| reserve at 0.35 V: c_lo - s/7 at least 5% below 160 | 7 c_lo - s <= 1064 |
| reserve at 0.80 V: c_hi + s/7 at least 5% above 160 | 7 c_hi + s >= 1176 |
| x = (160 - c_lo)/s, s_eff = s (1 + A (0.5 - x)) | 32 s_eff = 32 s + SLOPE_WEIGHT (s - 320 + 2 c_lo), A = SLOPE_WEIGHT/16 |
| trim: (4 + trim) s_eff nearest G | the smallest \|(4 + t) 32 s_eff - 32 G\| over t = 0..7, ties to the lower code |

In ACQUIRE the presets are off and the pump runs. Lock detection counts fb over back-to-back
32-cycle windows: four windows in a row with exactly 32 set lock (LOCKED). In LOCKED a window off
by more than one count sets lol (sticky), drops lock and restarts the search with the output in
bypass. A window in which the pump stopped or the reference skipped two edges is discarded,
neither lock nor loss of lock; the window keeps every change of the stop and gap toggles, so
two gaps in one window discard it as one does.

With CTRL.manual_band and CTRL.manual_trim both set, the sequencer goes from BIAS_WAIT straight to
ACQUIRE with BAND.manual and TRIM.manual. With manual_band alone it trims in the written band
(no band step); with manual_trim alone it searches and then uses the written trim.

## States

| code | state | outputs | leaves to | bound |
|---|---|---|---|---|
| 0 | OFF | mid preset, bypass | BIAS_WAIT on enable | none (idle) |
| 1 | BIAS_WAIT | mid preset, fs | BAND_SEARCH, TRIM or ACQUIRE (manual codes) | 100 cycles |
| 2 | BAND_SEARCH | mid preset, bypass | TRIM; HOLDOVER on lor | 4 windows (5 when none is fast); 8 discarded windows: ERROR |
| 3 | TRIM | lo or hi preset, bypass | ACQUIRE; ERROR; HOLDOVER on lor | at most 4 counts; 8 discarded windows: ERROR |
| 4 | ACQUIRE | pump on, bypass (loop side after a holdover) | LOCKED; ERROR; HOLDOVER on lor | 40 windows (32 us): ERROR |
| 5 | LOCKED | pump on, output as CTRL.bypass | BAND_SEARCH on lol; HOLDOVER on lor | 8 discarded windows in a row: lol |
| 6 | HOLDOVER | pump off, presets off, codes frozen | ACQUIRE (trim done) or BAND_SEARCH | 255 cycles with refo running and lor still high, or an eighth entry without a lock between: ERROR |
| 7 | ERROR | bypass, then ring off once sel_pll falls | BIAS_WAIT on CTRL.start; OFF on disable | 64 cycles for sel_pll |

A ratio write restarts from BAND_SEARCH with the output in bypass, from any state but OFF,
BIAS_WAIT and ERROR. CTRL.start restarts the search (from ERROR: BIAS_WAIT with the ring on
again); in OFF and BIAS_WAIT it has no effect. Clearing CTRL.enable selects bypass, waits for sel_pll to fall (at most 64 cycles) and
then goes to OFF, which drops vco_en and bias_en.

## Loss of reference

The detector runs on fb, which keeps running on the held vctrl. At each fb falling edge one flop
samples dn, and one flop a bit samples a 3-bit gray count of reference edges, the marker. The
marker counts refo delayed past the PFD's reset of dn (txclk_delay: 1 ns in simulation, the fast
corner's delay of four kit delay cells, against a reset of 0.15 to 0.30 ns in the fits), so that a
fall between a reference edge and dn's reset reads dn high with no edge yet, never an edge beside
a dn that the same edge is about to clear (the design review, R3-9). The rule acts at fb's next
rising edge, half a period after the samples, so a sample taken while its input moves has that
half period to resolve; in lock neither input moves near the fall, which lies half a period from
the aligned rising edges.

A fall is starved when dn was high and the marker had not moved since the previous fall.

| event (fb edges) | action |
|---|---|
| one starved fall in LOCKED and HOLDOVER, two successive starved falls elsewhere | pump stopped at the next rising edge (pfd_en low at once) |
| a reference edge seen again before lor | pump re-enabled at the fall after the rise that sees it |
| two successive fb periods with no reference edge | gap: the running count window is discarded |
| four successive fb periods with no reference edge | lor, pump stopped, lock pin low, ref_dead high |
| 8 refo edges counted in the reference domain while lor is high | lor released (ref_ok, through txclk_sync) |

The one-fall level is the sequencer's dlim flop (LOCKED or HOLDOVER) in the reference domain,
brought to fb through txclk_sync; it changes only with the state. The same level goes out as
dlim and arms the pfd's dn cut (design review R4-7, R4-12): the pump's dn ends after the cut
while the dn flop, and the dn the rule samples, stay set until the reference edge. Elsewhere a ring up to
twice the reference leaves at most one fb period without a reference edge at each slip, so two
starved falls in a row mean a lost reference, and a fast ring is still pulled in and still seen
by the lock windows. The stop is a flop set at fb's rise and copied at the next fall; their or
is pfd_en's stop term, so it rises at the rise and falls at the fall, and never glitches.

With the reference lost while locked, the last reference rise at 0, fb rises at about 25 ns and
dn with it, the fall at 37.5 ns is starved, and the pump stops at the rise at 50 ns. In the run
of the bench by `signoff sim signoff/txclk.toml logic --corner tt` on commit 668a556 (63 cases,
no failure, 271 s of simulation, 4.6 minutes in all) the RTL stopped the pump 51.74 to 52.50 ns
after the last reference rise at N = 8 and at N = 12 alike, dn high for 25 ns of it. The
plant applies pfd_en at its 12.5 ns steps, a quarter period from the reference edges, so the
model's dn ran 31.25 ns in every case, and the figures below include 6.25 ns of pump current
that the RTL does not give. The cases lock from the trim rule's band and trim on the fit,
written as manual codes (tt N = 8: band 9, trim 0; tt N = 12: 4, 1; ss N = 8: 5, 1; ss N = 12:
1, 2; ff N = 8: 15, 0; ff N = 12: 7, 0); at three of the six points that band is one from the
cold start's (tt N = 8, ss N = 8, ff N = 12), as the cold start's check allows.

| case (reference stopped for 3 us) | tt | ss | ff |
|---|---|---|---|
| N = 8, held low | -1.067 % | -1.023 % | -1.436 % |
| N = 8, held high | -1.070 % | -1.027 % | -1.442 % |
| N = 12, held low | -1.184 % | -0.986 % | -1.435 % |
| N = 12, held high | -1.180 % | -0.983 % | -1.430 % |

Each figure is the ring's mean frequency over the loss (its phase in the model from the stop's
start to its end) against N x 40 MHz, from the same run; the row holdover takes its magnitude,
at most 3% (DR-6). The planted fault refmon_two_flop_sync puts R3-5's detector back (a two-flop
synchroniser on dn in front of the rule, and two starved falls in every state): in a run of the
twelve holdover cases (`python3 tb/logic.py --filter holdover`) in a patched copy of 668a556 the
pump stopped 113.2 to 116.9 ns after the last reference rise and the held clock ran 3.09 to
4.36% low, every case over the row. A two-flop synchroniser on dn alone, with the one-fall rule
kept, stops the pump one fb period later; it gave 2.03 to 2.91% in a run of the same cases on an
earlier draft of the bench (cold locks, the plant's step phase left to the case's start time),
within the row, so the fault is not that alone.

The figures above are of the run before the pfd's dn cut. With the cut (dlim high in LOCKED and
HOLDOVER) the pump's dn runs only the cut's length after the last fb rise, and the model bench
prints the row holdover from the RTL against the corner's own fit at N = 8, 10 and 12, the
reference held low and then high (`signoff sim signoff/txclk.toml model --corner C` on the
tree committed as 37ea1b6): 0.075 to 0.092% at tt and 0.099 to 0.111% at ss,
the pump stopped 50.22 to 50.34 ns after the last reference rise; ff, sf and fs were not run.
The planted fault refmon_two_flop_sync now runs its own check, `python3 tb/lock_run.py --fit
tests/cases/fits/tt.json --ratio 8 --mode hold` (one loss held low, about 5 s): clean, the pump
stopped 50.23 ns after the last reference rise; with the patch 100.41 ns, and the run fails
("not at the first starved fall").

The sweep case ref_edge_at_fb_fall has been seen to catch R3-9's hazard: in scratch copies of
d643fcc, whose detector and sweep are this release's (`python3 tb/logic.py --filter
ref_edge_at_fb_fall`), R3-5's rule (dn high at two
successive falls and no edge at the second) with the marker counting refo undelayed stopped the
pump in the 10% run, while the 2 and 5% runs passed; either change alone, the delayed marker or
the starved-falls rule, passed all three.

The sequencer does not step while refo is dead; it sees lor when the reference returns and goes
to HOLDOVER with band and trim frozen. If trim had completed it then goes to ACQUIRE (no search,
no trim), else it restarts the search. Once trim has completed, a lor hands the output to the
loop side at once (bypass = sequencer's bypass and not (lor and trim done)), since the bypass side
has no clock; the loop side keeps the output through HOLDOVER and the ACQUIRE that follows, and
after relock the output returns to CTRL.bypass. A disable written while the reference is dead
takes effect when the reference returns, so the ring runs until then.

## Crossings

| signal | from | to | crossing |
|---|---|---|---|
| fb edge count, 9 bits | fb | refo | gray code, txclk_sync on refo's falling edge |
| lor, pump stop, stop and gap toggles | fb | refo | txclk_sync on refo's falling edge |
| reference marker, 3 bits | refo (delayed) | fb | gray code, one flop a bit on fb's falling edge, used at the next rise |
| dn | PFD | fb | one flop on fb's falling edge, used at the next rise |
| one-fall level (LOCKED or HOLDOVER) | refo | fb | txclk_sync on fb's falling edge |
| ref_ok | refo | fb | txclk_sync on fb's falling edge |
| sel_pll | omux | refo | txclk_sync |
| settings (enable, bypass, ratio, manual codes, start toggle), 14 bits | pclk | refo | txclk_handshake (four-phase); a write while refo is dead is kept and sent when it returns |
| state, band, trim, count, 19 bits | refo | pclk | txclk_handshake, refreshed continuously |
| lock, lor, lol and error toggles | refo, fb | pclk | txclk_sync; lol and band_err become sticky bits in pclk |
| presetn | pad | each domain | txclk_reset_sync (asynchronous assert, release on the domain's clock); fb's reset also follows vco_en |

The analog control outputs are flops, except for four gates of flops: vco_en (pclk
enable or the sequencer's keep-alive), pfd_en (sequencer and the fb-domain stop, itself the or of two fb flops on opposite edges), bypass
(sequencer and the lor hand-over) and lock (sequencer and lor). The fb-domain input of each
gate is what lets it act while refo is dead.

## Ports

| port | dir | meaning |
|---|---|---|
| refo, fb, dn | in | reference, divider output and PFD down output from the analog top |
| sel_pll | in | omux reports the loop side in use |
| pclk, presetn, psel, penable, pwrite, paddr<4:0>, pwdata<15:0> | in | APB |
| prdata<15:0>, pready, pslverr | out | APB (pready tied high) |
| band<3:0>, trim<3:0> | out | band and pump trim codes |
| r1 r0 | out | ratio: 00 for N = 8, 01 for 10, 10 for 12 |
| plo, pmid, phi | out | preset switches (one at a time) |
| pfd_en, bias_en, vco_en, fs | out | PFD enable, bias enable, ring enable, vtoi fast settle |
| dlim | out | the pfd's dn cut, high in LOCKED and HOLDOVER |
| bypass, pll_dead, ref_dead, rstb | out | omux select, dead-side clears (not vco_en, lor), omux reset |
| lock, lol, lor, band_err | out | flags (lol and band_err sticky) |

## Registers

Byte offsets on paddr<4:0>; 16-bit registers. A write that sets a reserved or read-only bit, a
write with ratio 11, a write to COUNT or ID and any access to another offset get pslverr and
change nothing.

| offset | name | bits | access | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | 0 enable | RW | power up and run the sequencer |
| | | 1 start | W, reads 0 | restart the calibration |
| | | 2 bypass | RW | output from the reference once locked (reset 1) |
| | | 4:3 ratio | RW | 00 N = 8, 01 N = 10, 10 N = 12; 11 refused |
| | | 5 manual_band, 6 manual_trim | RW | use BAND.manual, TRIM.manual |
| 0x04 | STATUS | 0 lock | R | lock (live, low while lor) |
| | | 1 lol | R, W1C | loss of lock seen (sticky) |
| | | 2 lor | R | loss of reference (live, from the fb domain) |
| | | 3 band_err | R, W1C | calibration failed, ERROR entered (sticky) |
| | | 6:4 state | R | sequencer state (table above) |
| | | 8:7 cause | R | why ERROR was last entered: 0 band, 1 count windows discarded, 2 no lock in ACQUIRE, 3 reference lost through HOLDOVER or 8 holdovers |
| 0x08 | BAND | 3:0 in use | R | band code driven |
| | | 11:8 manual | RW | manual band code (reset 8) |
| 0x0C | TRIM | 3:0 in use | R | trim code driven |
| | | 11:8 manual | RW | manual trim code (reset 8) |
| 0x10 | COUNT | 8:0 | R | last count window's fb edges |
| 0x14 | ID | 15:0 | R | 0x7C01 |

The same map is `sw/txclk_regs.h`.

## Parameters

| parameter | default | meaning |
|---|---|---|
| SLOPE_WEIGHT | 10 | the trim's A in sixteenths |
| GAIN_TARGET | 283 | the trim's G, in 160-cycle counts |
| TRIM_BASE | 4 | the pump's base units: Icp = Iu (TRIM_BASE + trim) |

The defaults of SLOPE_WEIGHT and GAIN_TARGET are the model's trim rule's A and G, found from
the fits. `tb/logic.py` and
`tb/lock_run.py` build the RTL with the values in the model's trim rule (or TXCLK_SLOPE_WEIGHT and
TXCLK_GAIN_TARGET when set), and the bench's own checks use the same values.

## C bring-up

`sw/txclk_bringup.c` is compiled with g++ into a shared library (`sw/Makefile`). It reaches the
registers only through two callbacks, `int read(uint32_t addr, uint16_t *value)` and
`int write(uint32_t addr, uint16_t value)`, each returning non-zero for a bus error. Every wait is
a count of STATUS polls given by the caller.

| function | does | returns |
|---|---|---|
| txclk_power_up(read, write, divide, bypass, polls) | checks ID, clears sticky flags, writes CTRL, waits for lock | 0 or an error code |
| txclk_set_ratio(read, write, divide, polls) | writes the ratio, waits for the old lock to drop and the new one | |
| txclk_set_bypass(read, write, bypass) | writes CTRL.bypass | |
| txclk_recover(read, write, polls) | waits for lor to clear, restarts from ERROR, clears lol, waits for lock | |
| txclk_power_down(read, write, polls) | bypass, then enable low, waits for OFF | |
| txclk_wait_lock(read, write, polls) | polls STATUS for LOCKED, ERROR (with band_err) or lol | |

Error codes, one for each failure: 1 argument, 2 bus, 3 ID, 4 no lock within the polls, 5 band
error, 6 no reference when the polls ran out, 7 loss of lock (STATUS.lol while waiting), 8 count
windows discarded, 9 acquisition time-out, 10 holdover time-out (the last three and 5 from
STATUS.cause, read with the state ERROR), 11 the old lock did not drop after a ratio write, 12 OFF
not reached at power-down.

## Testbench

`tb/logic.py` (bench `logic`) compiles the C library and the RTL, runs every case of
`tb/test_txclk.py` and `tb/test_bringup.py` in Icarus under cocotb, and prints `tests` and
`failures`. The row holdover and the missing reference pulse are printed by the model bench,
where the RTL runs against the corner's own fit (tb/lock_run.py, design review R4-6); the twelve
holdover cases on the committed fits were dropped here. cocotb drives refo (40 MHz, stoppable, with gaps and period changes), pclk (50 MHz)
and the model's fb and dn: every 12.5 ns, a quarter period from the reference edges, the plant hands the model the codes the RTL drives and
the reference edges of the next interval, and schedules the fb and dn edges it returns. A stand-in
for omux's sel_pll follows bypass and clears a dead side. The fits are those of
tests/cases/fits.

| case | checks |
|---|---|
| reset_outputs_known | every output resolvable (is_resolvable) in reset and after, no refo |
| registers_refuse_bad_writes | every reserved bit, ratio 11, writes to COUNT and ID, every unmapped offset: pslverr, nothing changed |
| cold_start (tt, ss, ff, ss_bcs x N = 8, 10, 12) | lock within 30 us; counts within one of the fit's; band within one of the rule's on the fit and holding the reserve; trim by the rule from the RTL's counts; vctrl in 0.35-0.80 V; lor never high |
| cold_start_slow_bias (late start, slow lag x N = 12, 10, 8) | the tt fit scaled least first so that no search trial counts between 47.8 and 49.2 at mid (N = 10: x0.9915, N = 8: x1.006), where a window's phase could turn the band; a cold start with the fit's bias, then, after a reset, one at the same phase of pclk and refo with a bias that comes within 1% of its current only at 2 us, the row bias_start's limit: no current for 2 us less the fit's 1% time with fs, then the fit's lag (late start), or one lag of 0.43 us (slow lag); the same windows discarded (none) and every count within one, the same band, no band_err, then the checks of cold_start |
| cold_start_slow_bias_msb_edge (late start, slow lag) | as cold_start_slow_bias at N = 8 with the tt fit x0.9074, so that band 8, the first trial, counts 49.5 at mid: a first count more than 3% low reads the MSB wrong |
| calibration_cannot_succeed (all bands x0.4, x2.5) | ERROR, band_err, ring stopped, bypass; no lock |
| reference_lost (search, trim, acquire, locked, each stopped high and low) | lor, pump off, codes frozen, STATUS live; lock again (10 us once trim is done, without a search) |
| reference_gap (1, 2 edges) | no lor, no lol, lock held throughout; with two edges the pump stops and that window is discarded (in LOCKED one missing edge stops it too; the pump was stopped for 3 and 6 steps of 12.5 ns in the run of 668a556) |
| bounce_during_acquire | lol, then the reference lost in ACQUIRE: HOLDOVER, output clock gone at most 400 ns, relock, output back to bypass |
| no_reference_at_start | bias_en, vco_en, fs, pmid at once; lor readable; lock once the reference starts |
| target_in_reserve_gap (ss, ff) | the fit and N (12, 10, 8) with the least scaling at which no band holds the target 5% inside its preset frequencies (ss: N = 12 at x0.987; ff: N = 8 at x1.116): lock, checks as cold_start |
| target_one_count_from_boundary (ss, ff x two seeded reference phases) | the fit scaled so that the rule's band counts 49 at mid over 48 cycles: lock within 30 us, right trim, vctrl in the window |
| band_step_after_first_count (ss, N = 12 and 10) | the ss fit scaled and, where no scale serves, its curves flattened about mid, least first, so that the searched band's lo count fails the near end's judgement and the next slower band holds the reserve, both bands' mid counts at least half a count from 48 (N = 12: x1.1005 and the power 0.8; N = 10: x0.9315 and 0.8; band 0 after five windows): one band step, three counts, lock within 30 us |
| band_step_on_every_count_n10 | as band_step_after_first_count at N = 10, on a fit whose step and slower band's reserve hold for either whole count of each window (x0.9315 and the power 0.9): a listed miss, since its fit takes the four-count path after five search windows and locks after 30.90 us |
| ring_started_fast | manual codes, ring 5% fast at ACQUIRE: lock, never held off frequency |
| ratio_write_while_locked | lock drops, bypass, relock at N = 8 |
| status_live_without_reference | STATUS lor 1, lock 0 within 2 us; a CTRL write during the loss is kept and applied |
| ref_step_late (3, 8, 12 ns x N = 8, 10, 12) | locked at the ss fit from the rule's codes written as manual codes, every reference edge then moved 3, 8 or 12 ns later at once (phase error -3, -8, -12 ns, fb ahead; design review R4-12): until fb first comes back to the reference no up pulse outlasts 1.5 reset pulses (no wrong-sign pulse), as many fb rises as reference rises over the step and 6 us after it (no slip), the lag never past the step by 1 ns, settled within 1 ns, LOCKED held |
| ref_edge_at_fb_fall (2, 5, 10% fast) | manual codes in ACQUIRE, no model: fb at a fixed period 2, 5 or 10% fast and a three-state PFD with the tt fit's reset; a reference rise placed from 300 ps before to 300 ps after an fb fall in 10 ps steps, each five fb periods into its own run: the pump never stops, lor never rises |
| fb_offset_sweep | locked at N = 12, fb as the logic sees it offset +-1 ps (2000 periods each), then swept -300 to +300 ps over 1e4 periods with 10 ps rms seeded jitter: no lor, no lol, lock held |
| trim_rule_matches_model | txclk_trim's reserve and trim against the model's trim rule for c_lo 120-175, spans 1-60, and a falling slope refused (counts forced in the sequencer) |
| c_bringup_walk | the C library: power-up, bypass off, ratio change, holdover recovery, bypass on, power-down, bad ratio refused without a bus access |
| c_bringup_band_error | power-up returns the band error when no band reaches the target |
| c_bringup_lock_timeout | power-up given 5 polls returns the lock time-out (4) |
| c_bringup_loss_of_lock | locked, the ring held 2 us at 0.80 V: lol, and the wait returns the loss of lock (7) |
| c_bringup_count_error | two-edge reference gaps every 0.5 us from BAND_SEARCH: power-up returns the count error (8) |
| c_bringup_acquire_timeout | the ring held at 0.80 V through ACQUIRE: power-up returns the acquisition time-out (9) |
| c_bringup_holdover_timeout | ten 1.5 us reference stops from BAND_SEARCH: power-up returns the holdover time-out (10) |
| c_bringup_restart_and_off_timeouts | a ratio change and a power-down polled once return their own time-outs (11, 12) |

Cold starts in the run of the bench by `signoff sim signoff/txclk.toml logic --corner tt` on
the fits of 9a33c76 (70 cases, no failure, the listed miss failing as expected); the two
band-step cases locked after 27.50 us. ss_bcs is the crossed corner (ss devices, best-case
passives, 1.14 V, 125 C), whose fit the model bench makes on the crossings' configuration.

| fit | N | lock (us) | band | trim | vctrl (V) |
|---|---|---|---|---|---|
| tt | 8 | 22.60 | 8 | 2 | 0.547 |
| tt | 10 | 22.60 | 5 | 2 | 0.551 |
| tt | 12 | 22.60 | 2 | 1 | 0.496 |
| ss | 8 | 20.90 | 4 | 5 | 0.517 |
| ss | 10 | 22.60 | 1 | 3 | 0.460 |
| ss | 12 | 22.40 | 0 | 6 | 0.562 |
| ff | 8 | 22.60 | 15 | 1 | 0.562 |
| ff | 10 | 22.60 | 9 | 1 | 0.557 |
| ff | 12 | 22.60 | 7 | 1 | 0.584 |
| ss_bcs | 8 | 22.60 | 5 | 4 | 0.425 |
| ss_bcs | 10 | 20.90 | 2 | 5 | 0.440 |
| ss_bcs | 12 | 23.20 | 0 | 6 | 0.452 |

The slow-bias cases (the design review, DR-9) give the model's bias the slowest start that the
row bias_start allows, in a copy of the fit. The late start sets the fit's start delay
(bias_delay_s: the ring has no current for that long after bias_en rises) to 2 us less 4.6
times the fit's lag with fs (0.15 us, the fit's default), 1.31 us; this is the review's case of
a start-up circuit that fires late, and a count started too early runs on no I2 at all. The
slow lag sets one lag of 2 us / ln 100 = 0.43 us with fs high and low, which leaves the longer
tail at the end of BIAS_WAIT (0.32% against 0.04%). In the run of the bench by `signoff sim` at
commit e65a441 (48 cases, no failure, 182 s of simulation, 3.1 minutes in all) the eight
slow-bias starts locked after 20.80 to 21.70 us, as did the starts with the fit's bias before
them, in the same band, with no window discarded and every count within one.

The planted fault bias_wait_short cuts BIAS_WAIT to 20 cycles (0.5 us). In its run at
e65a441 (48 cases, 2.9 minutes) six of the eight slow-bias cases fail and every other case
passes. With the late start the first window, counted before the ring started, is discarded
and the search runs one window late (N = 12: x14, then 36 50 43 46 against 36 50 43 46); with
the slow lag at N = 12 the first count reads 35 against 37; at the MSB's edge the first count
reads 48 against 50, the MSB is cleared, and the search ends in band 7 instead of 8, taken
with its reserve at the rule's limit (counts 158 and 200). The slow lag at N = 10 and 8 loses
at most one count and passes.

Throughout, a monitor counts fb and reference edges over 1.6 us; the lock flag held for more
than 1.6 us while they differ by more than two fails the case. `tb/lock_run.py --fit FIT
--ratio N --out DIR` runs one cold start and one 2 us loss of reference against a fit and prints
lock_us, band, trim, vctrl and relock_us for the model bench.
