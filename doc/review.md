# lagoon-txclk: review table

Each finding of the design review of the plan (the design review, DR-1 to DR-11) and of the
second review of the plan (R2-1 to R2-5, filed as an issue: "Cases from a second review of the
plan"), the test or run that shows it, and its state. "Built" means the test exists and runs in
`make test`; "pending" means it waits for the part named, and the item stands on
`signoff/pending`. Figures name the run that made them; "schematic" means the transistor
schematic with its `cw_*` wire estimates, nothing drawn yet.

## The design review (DR)

| id | finding, in short | fix in the design | test or run | state |
|---|---|---|---|---|
| DR-1 | bandwidth set on the crossover, judged at -3 dB | filter R = 20 kohm, C1 = 31.8 pF (zero 250 kHz), C2 = C1/25 (pole ~6.5 MHz), crossover 1.25 MHz (block lf) | behavioural loop prints the crossover (`benches/loop_behavioural.sp`); the loop bench picks the trim whose crossover, from the measured Z(f), Icp and K', lies nearest 1.25 MHz and prints fc_mhz; rows bandwidth and peaking need the model | design built; rows bandwidth, peaking pending (model) |
| DR-2 | the gain trim cannot see Icp or R | pump unit current Iu = vr / Ru, Ru of the filter R's rppd segment (block cp, lf) | bench cp prints Icp at every code; rows bandwidth and peaking at ff and ss with the measured Icp, and the planted fault "Iu from the constant-gm sink", need the model | design built; test pending (model) |
| DR-3 | band coverage and drift with temperature | I2 = (\|Vtp\|/Rv)(a + b vctrl) from a PMOS replica over rppd (block vtoi) | rows range_low, range_high, band_overlap, band_order at -40 and 125 C (bench vco), band_hold (bench drift); planted fault i2_from_cgm | built |
| DR-4 | control-current noise missing from the jitter budget | replica filtered below 50 kHz (rppd, cap_cmim), large output devices (block vtoi) | bench vtoi prints I2's relative noise density at 100 kHz, 1 MHz, 10 MHz; row jitter and the planted fault "filter capacitor removed" need the jitter bench | noise print built; the project's row i2_noise misses the budget (1.28e-7 against 2.5e-8 at 1 MHz, tt; three attempts in the design failures, the best 7.56e-8 at 1.8x vtoi's current, not taken); row jitter and the fault pending (jitter bench), which will judge the budget line itself, since the ring's frequency goes as I2 to a power below one |
| DR-5 | counting windows for trim and lock | 48-cycle search at mid, 160-cycle trim counts near the window ends | cocotb against the ss and ff models | pending (logic, model) |
| DR-6 | loss-of-reference rule trips in normal operation | pump stop on dn at fb's falling edge; lor after four fb edges | cocotb cold starts and reference stops | pending (logic) |
| DR-7 | flags and registers die with the reference | fb-domain flags, pclk register block | cocotb: stop the reference, read STATUS | pending (logic) |
| DR-8 | the output mux cannot leave a stopped clock | omux with pll_dead, ref_dead and sel_pll (block omux) | row mux_phase (bench mux) with stopped clocks at seeded phases, both ways: since d1cd744 two seeded switches each way and the four stopped-clock switches (eight windows; before, eight seeded switches each way, 2.4 to 3.8 min a run), so that the fault check fits the CI time; planted fault omux_no_dead_clear, caught at all 15 points in the whole run of 62f8a9a (at tt, N = 12 after the bench's one retry with gear integration: the trap run of the patched copy stops on a too-small step); no clean point needed the retry, shortest phase 47.36% | built |
| DR-9 | BIAS_WAIT shorter than the bias row allows; enable path unbenched | bias bench steps en at steady supply as well as ramping the supply | row bias_start (bench bias, the worse of both cases); model-bench cold start with a planted slow bias needs the model | row built; cold start pending (model) |
| DR-10 | div2 loads one leg of the ring | div2 behind its own input buffer on op, an identical div2 on on as the dummy (top) | rows duty and duty_mismatch (bench duty), which prints op's and on's half-periods | built |
| DR-11 | the loop bench cannot finish in its time | rows once a ratio; the transistor deck starts locked | the tt, N = 12 loop run timed first (3 us: 26 min of transient on this machine); the bench then corrects the start on the whole deck and places the reference so that the PFD flops' clock inputs rise together, so it starts locked in frequency and phase; it runs 4 reference periods closed and then the 40 measured (1.13 to 1.16 us) instead of the planned 3 to 4 us (before 473a7f5, 2 us, started 90 to 240 ps off in phase); each bench's time at tt in the README (the whole run of 62f8a9a: loop 9.4 min at tt, the whole CI run 38.4 min of the 75) | built; run length changed from the plan, with its reason and the window evidence in the loop bench; the ring's slow drift after its start (design failures) keeps the figure window-dependent at ss, N = 12 (17.7 to 57.7 ppm over windows 0 to 3 periods apart) |

## The second review of the plan (R2)

| id | case, in short | finding from the shortest run | fix, or where the rule now stands | state |
|---|---|---|---|---|
| R2-1 | the band search starts before vtoi's 50 kHz replica filter settles | held for the plan: the replica filter (500 kohm, 8 pF, 40 kHz) has tau = 4 us, so without help I2 is far from settled at 2.5 us; the loop bench's first ring runs, whose bias started with the ring, read band 4 up to 11% slow | vtoi has a seventh port fs (fast settle) that shorts the filter resistor through a transmission gate while the sequencer is in BIAS_WAIT; bench vtoi prints settle_pct, I2's distance from its settled value at 2.5 us after a cold start with fs high until then (0.004 to 0.18% over the corners in development runs); the project's row vtoi_settle holds it under 0.5% (I2 within 0.5% keeps the ring within about 0.3%, since f goes as I2^0.4 to 0.6) | fixed in vtoi (row vtoi_settle); the sequencer driving fs waits for the logic |
| R2-2 | a second reference loss during relock discards the codes | not simulated: the logic is not built | rule for the sequencer: once trim has completed, lor in ACQUIRE goes to HOLDOVER and keeps band, trim and the output selection; the search restarts only for a lor before trim completes | not built yet (pending: logic) |
| R2-3 | a reference gap too short for lor stops the pump and forces a search | not simulated: the logic is not built | rule: a reference edge that returns before lor re-enables the PFD at the next fb falling edge; a lock window in which the pump was stopped is discarded | not built yet (pending: logic) |
| R2-4 | with no reference at start-up the sequencer hangs with no flag | not simulated: the logic is not built | rule: CTRL.enable raises bias_en and vco_en with the mid preset without a refo edge, so fb runs and the fb-domain detector raises lor | not built yet (pending: logic) |
| R2-5 | the band check accepts bands with less reserve than the drift | not simulated in the logic; the drift bench's band_hold judges the band rule at the corners | rule for the trim: the target at least 5% in frequency inside both window ends; the band range sized so one band always qualifies | not built yet (pending: logic) |
