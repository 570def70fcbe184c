* lagoon-txclk: the whole loop closed on behavioural blocks, N = 12, 480 MHz

* loop plan (the contract's numbers)
.param nratio = 12          $ feedback ratio, 480 MHz out
.param fref   = 40e6        $ reference frequency
.param icp    = 18e-6       $ pump current at trim 10: Iu (4 + 10), Iu = 1.28 uA
.param rz     = 20e3        $ filter R (DR-1)
.param c1     = 31.8e-12    $ zero at 1/(2 pi R C1) = 250 kHz
.param c2     = 1.27e-12    $ C1/25: pole near 6.5 MHz
.param kp     = 0.55        $ K' at the band centre, /V
.param vmid   = 0.575       $ centre of the 0.35..0.80 V control window
.param fband  = 486.7e6     $ band centre: 480 MHz falls at vctrl ~0.55 V
.param vstart = 0.45        $ start 0.1 V below the locked value
.param tdref  = 2e-9        $ reference delay; its rising crossing of vdd/2 is at tdref + 0.625 ns
.param trref  = 1.25e-9     $ linear ramp: 10-90% in 1 ns
.param tpd    = 200e-12     $ PFD reset delay (the architecture's spur budget: <= 250 ps)
.param tstop  = 6e-6        $ run length: lock in 2 to 3 us, then the 1 us measuring window
.param periods = 40         $ measuring window, reference periods
.param pm_a   = 0           $ reference phase modulation: amplitude (s) ...
.param pm_f   = 1e6         $ ... and frequency (Hz), for the crossover measured from the response
* the same numbers for the .control section
.csparam nratio = {nratio}
.csparam fref = {fref}
.csparam icp = {icp}
.csparam rz = {rz}
.csparam kp = {kp}
.csparam vmid = {vmid}
.csparam tstop = {tstop}
.csparam periods = {periods}

* reference
* a trapezoid in the reference's phase x = (time - tdref - theta) fref, theta = pm_a
* sin(2 pi pm_f time): u = x - floor(x) rises over the first trref fref of each period and
* falls from half a period on (with pm_a = 0, the pulse source it replaced)
Bx refx 0 v = (time - {tdref} - {pm_a} * sin(2 * pi * {pm_f} * time)) * {fref}
Bu refu 0 v = v(refx) - floor(v(refx))
* (a braced product is pasted into a B expression without brackets: bracket it)
Bref refsrc 0 v = {vdd} * max(0, min(1, min(v(refu) / ({trref*fref}),
+ ({0.5 + trref*fref} - v(refu)) / ({trref*fref}))))
Rref refsrc ref 200         $ the reference's source impedance (the contract, Stimuli)
Cref ref 0 5f               $ PFD input pin

* VCO: phase integrator
* f(v) = fband (1 + K' (v - vmid)); phi (in cycles) integrates f into 1 F.
Bvco 0 phi i = {fband} * (1 + {kp} * (v(vctrl) - {vmid}))
Cphi phi 0 1
* op/on: the output legs; rising crossing of vdd/2 at each integer phi; tanh(2 sin) gives
* 10-90% edges of about 0.39 ns at 480 MHz, smooth enough that a straight line between 20 ps
* steps finds the crossing within 0.2 ps.
Bop op 0 v = {vdd}/2 * (1 + tanh(2 * sin(2*pi*v(phi))))
Bon on 0 v = {vdd}/2 * (1 - tanh(2 * sin(2*pi*v(phi))))

* ideal divide by 12: fb rises after every 12th output cycle (10-90% in 1.1 ns)
Bfb fb 0 v = {vdd}/2 * (1 + tanh(8 * sin(2*pi*v(phi)/{nratio})))

* three-state PFD: two set-by-edge flops, reset by up AND dn after tpd
* The bridges see a crossing at the first time point past it, so each edge reaches the flops
* up to one 20 ps step late; the loop settles with fb ~16 ps after ref (under the 100 ps lock
* bound, and no spur: both sides pulse for the whole reset delay).
Aref [ref fb] [dref dfb] adc_in
.model adc_in adc_bridge(in_low = {0.5*vdd} in_high = {0.5*vdd} rise_delay = 1e-12 fall_delay = 1e-12)
Aone one pull1
.model pull1 d_pullup(load = 0)
Aup one dref NULL drst up NULL dflop
Adn one dfb  NULL drst dn NULL dflop
.model dflop d_dff(clk_delay = 1e-12 set_delay = 1e-12 reset_delay = 1e-12
+ rise_delay = 1e-12 fall_delay = 1e-12 ic = 0)
Arst [up dn] drst and_rst
.model and_rst d_and(rise_delay = {tpd} fall_delay = 1e-12)

* ideal current-steering pump, matched
Apd [up dn] [upa dna] dac_pd
.model dac_pd dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 10e-12 t_fall = 10e-12)
Bcp 0 vctrl i = {icp} * (v(upa) - v(dna))

* loop filter: R-C1 in parallel with C2
Rz vctrl nz {rz}
C1 nz 0 {c1}
C2 vctrl 0 {c2}

* phase error against the reference
* x = (reference phase - divided VCO phase) in reference periods; perr = Tref (x - nearest
* integer) is the time by which fb's rising crossing of vdd/2 trails ref's (positive: fb late).
* ref crosses vdd/2 at tdref + trref/2 + k Tref (its 200 ohm x 5 fF adds 1 ps) and fb at each
* multiple of 12 output cycles, so at the edges perr is the edge-to-edge error.
Bperr perr 0 v = ((time - {tdref} - {0.5*trref} - {pm_a}*sin(2*pi*{pm_f}*time))*{fref}
+  - v(phi)/{nratio}
+  - floor((time - {tdref} - {0.5*trref} - {pm_a}*sin(2*pi*{pm_f}*time))*{fref}
+  - v(phi)/{nratio} + 0.5)) / {fref}
Bpabs pabs 0 v = abs(v(perr))

.ic v(vctrl) = {vstart} v(nz) = {vstart} v(phi) = 0

* trap, 100 steps a 480 MHz cycle (the edges of op set the measure's resolution)
.option method = trap
.tran 20p {tstop} 0 20p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(op) v(on) v(vctrl) v(ref) v(fb) v(perr)
* mean output frequency over the last 40 reference periods, edges counted between the
* first and last rising crossing in the window; op's rising crossing of vdd/2 falls at
* each integer phi, so the edges are found on the smooth phase ramp
* the window ends 1 ns before the run does ($& hands meas 7 digits; a time rounded up past
* the last sample would be out of the run)
let tend = tstop - 1n
let twin = periods / fref
let t1 = tend - twin
meas tran phi1 find v(phi) at = $&t1
meas tran phi2 find v(phi) at = $&tend
let n1 = floor(phi1) + 1
let n2 = floor(phi2)
* meas keeps 7 digits: the span itself is measured, so its resolution is 0.1 ps (0.1 ppm)
meas tran tspan trig v(phi) val = $&n1 rise = 1 targ v(phi) val = $&n2 rise = 1
let fmean = (n2 - n1) / tspan
let ferr = abs(fmean / (nratio * fref) - 1) * 1e6
meas tran vlock avg v(vctrl) from = $&t1 to = $&tend
* lock: the last time the phase error crosses 100 ps, once it is under 100 ps over the whole
* last 40 reference periods; a loop that has not locked by then ends the run with an error
meas tran pmax max v(pabs) from = $&t1 to = $&tend
if pmax >= 100p
  echo "loop_behavioural: not locked, phase error up to $&pmax s in the last 40 periods"
  quit 1
end
meas tran tlk when v(pabs) = 100p cross = last
let lock_us = tlk * 1e6
* crossover estimate with this VCO's K' at the locked control voltage
* f = fband (1 + K' (v - vmid)) gives (1/f) df/dv = K' / (1 + K' (v - vmid))
let kloc = kp / (1 + kp * (vlock - vmid))
let fc = icp * rz * kloc * fref / (2 * pi) / 1e6
echo "lock_us = $&lock_us"
echo "vctrl_locked = $&vlock"
echo "freq_error_ppm = $&ferr"
echo "fc_mhz = $&fc"
.endc

.end
