#!/usr/bin/env python3
"""duty bench: output duty cycle through the whole output path (figure duty.duty_pct).

Rows duty (at = {ratio = [8, 10, 12]}) and duty_mismatch (samples = 30 at ratio 12), the
specification's "Output duty cycle, untrimmed, each leg at vdd/2 and the differential
crossing", 47 to 53 %.

Deck (the architecture, Blocks and ports, and the top's wiring): bias (ib_vtoi -> vtoi.ib,
ib_out -> obuf.ib) -> vtoi -> vco_core, band code and vctrl from a short search below; op ->
div2 and an identical dummy div2 on on (DR-10); op/on -> obuf -> omux in pll mode (bypass 0;
an ideal 40 MHz clock with 1 ns edges on omux.ref, where the product has the pfd's refo) -> odrv -> clk_p, clk_n, each with the
common four-branch load; obuf, omux and odrv each on a supply source of its own, for
their power (logged). vctrl is held by an ideal source (the filter's role in this bench).
Start: DC operating point with vco_en low (bias and vtoi settled, the ring held), vco_en up
at 1 ns, rstb up at 2 ns; measurement over 12 output periods after 30 ns.

Search (the band search's rule): band by successive approximation with vctrl at mid
(0.48 vdd): keep a bit while the ring is still at or above the target; then vctrl by secant
steps inside the control window, 0.35 to 0.80 V. Every search run is the same deck (same
devices, same order), so a mismatch sample keeps its devices through the search.

Figures (each printed value is judged): duty_pct of clk_p at vdd/2, of clk_n at vdd/2, and of
the differential crossing clk_p - clk_n = 0 (clk_p high); beside them op_high_ps, op_low_ps,
on_high_ps, on_low_ps, the ring's half-periods at each leg's mid-swing (DR-10).
Only figures go to stdout; logs go to $SIGNOFF_DIR.
"""
import os
import sys

import numpy as np

sys.dont_write_bytecode = True   # no __pycache__ in the repo
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from outbench import Bench, crossings  # noqa: E402

B = Bench("duty")
RUN, log, fail = B.run, B.log, B.fail
N, VDD = B.n, B.vdd

F_TARGET = 40e6 * N
T = 1.0 / F_TARGET
V_LO, V_HI = 0.35, 0.80
V_MID = 0.48 * VDD
T_MEAS0 = 30e-9
N_MEAS = 12
runs = [0]


def deck(code, vctrl, t_end, tstep, probes):
    b = [(code >> k) & 1 for k in range(4)]
    return f"""duty bench N={N} band {code} vctrl {vctrl:.5f}
{B.includes()}
.option method=trap
vdd vdd 0 {{vdd}}
vddob vddob 0 {{vdd}}
vddmx vddmx 0 {{vdd}}
vdddr vdddr 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f}
vb0 b0 0 {b[0] * VDD}
vb1 b1 0 {b[1] * VDD}
vb2 b2 0 {b[2] * VDD}
vb3 b3 0 {b[3] * VDD}
ven vco_en 0 pwl(0 0 1n 0 1.05n {{vdd}})
vbias bias_en 0 {{vdd}}
vfs fs 0 0
vbyp bypass 0 0
vpd pll_dead 0 0
vrd ref_dead 0 0
vrst rstb 0 pwl(0 0 2n 0 2.1n {{vdd}})
vref refo 0 pulse(0 {{vdd}} 3n 1.25n 1.25n 11.25n 25n)
xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias
rcp ib_cp vdd 20k
xvtoi vdd 0 vctrl ib_vtoi vn2 vp1 fs vtoi
xvco vdd 0 vn2 vp1 vco_en b0 b1 b2 b3 op on vco_core
xdiv2 vdd 0 op ck2 div2
xdiv2d vdd 0 on ck2d div2
xobuf vddob 0 op on ib_out pllck obuf
xomux vddmx 0 pllck refo bypass pll_dead ref_dead rstb muxo sel_pll omux
xodrv vdddr 0 muxo clk_p clk_n odrv
xlp clk_p 0 txclk_load
xln clk_n 0 txclk_load
.tran {tstep:.4e} {t_end:.5e} 0 {tstep:.4e}
.control
run
wrdata {RUN}/duty_wave.txt {probes}
.endc
.end
"""


def simulate(code, vctrl, t_end, probes):
    runs[0] += 1
    if runs[0] > 16:
        fail("search did not end in 16 runs")
    name = "duty_run%02d" % runs[0]
    return B.ngspice(name, deck(code, vctrl, t_end, T / 50, probes), "duty_wave.txt", t_end)


def mid(v):
    return 0.5 * (v.max() + v.min())


def ring_freq(code, vctrl):
    """Ring frequency from op's rising edges after 10 ns; a slow band gets one longer run."""
    for t_end in (21e-9, 45e-9):
        d = simulate(code, vctrl, t_end, "v(op)")
        t0, v = d[:, 0], d[:, 1]
        m = t0 > 10e-9
        if v[m].max() - v[m].min() < 0.3 * VDD:
            continue
        tc, rs = crossings(t0[m], v[m], mid(v[m]))
        tr = tc[rs]
        if len(tr) >= 3:
            f = (len(tr) - 1) / (tr[-1] - tr[0])
            log("band %2d vctrl %.4f V: %.2f MHz" % (code, vctrl, f / 1e6))
            return f
    fail("ring does not oscillate at band %d, vctrl %.3f" % (code, vctrl))


# ---------------------------------------------------------------- band and vctrl
code = 0
for bit in (8, 4, 2, 1):
    trial = code | bit
    if ring_freq(trial, V_MID) >= F_TARGET:
        code = trial
f_mid = ring_freq(code, V_MID)
if f_mid < F_TARGET:
    fail("band 0 below the target at mid (%.1f MHz)" % (f_mid / 1e6))
# secant on vctrl from (mid, f_mid) toward the low end
v_a, f_a = V_MID, f_mid
v_b = V_MID - (V_MID - V_LO) * 0.5
f_b = ring_freq(code, v_b)
vc = v_b
for it in range(3):
    if abs(f_b - F_TARGET) / F_TARGET < 0.003 or f_b == f_a:
        break
    vc = v_b + (F_TARGET - f_b) * (v_b - v_a) / (f_b - f_a)
    vc = min(max(vc, V_LO), V_HI)
    v_a, f_a = v_b, f_b
    v_b, f_b = vc, ring_freq(code, vc)
vc = v_b
ferr = (f_b - F_TARGET) / F_TARGET * 100
log("chosen band %d, vctrl %.4f V, ring %.2f MHz (%.2f %% from %.0f MHz)"
    % (code, vc, f_b / 1e6, ferr, F_TARGET / 1e6))
if abs(ferr) > 2.0:
    fail("could not tune within 2 %% of the target (%.2f %%)" % ferr)

# ---------------------------------------------------------------- the duty run
t_end = T_MEAS0 + (N_MEAS + 1.5) / f_b
d = simulate(code, vc, t_end, "v(clk_p) v(clk_n) v(op) v(on) v(sel_pll) i(vddob) i(vddmx) i(vdddr)")
t0 = d[:, 0]
cp, cn, op, on, sel = d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
m = t0 >= T_MEAS0
if sel[m].min() < VDD / 2:
    fail("omux not in pll mode during the measurement")


def duty_of(t0, v, th, name):
    tc, rs = crossings(t0, v, th)
    tr = tc[rs]
    tf = tc[~rs]
    if len(tr) < N_MEAS:
        fail("%s: only %d rising edges in the window" % (name, len(tr)))
    tr = tr[:N_MEAS + 1]
    highs = []
    for a, b in zip(tr[:-1], tr[1:]):
        f_in = tf[(tf > a) & (tf < b)]
        if len(f_in) != 1:
            fail("%s: %d falling edges in one period" % (name, len(f_in)))
        highs.append(f_in[0] - a)
    per = (tr[-1] - tr[0]) / (len(tr) - 1)
    dpct = float(np.mean(highs)) / per * 100
    log("%s: duty %.3f %%, period %.2f ps, high %.2f ps (%d cycles)"
        % (name, dpct, per * 1e12, np.mean(highs) * 1e12, len(highs)))
    return dpct, per


def halves(t0, v, name):
    th = mid(v)
    tc, rs = crossings(t0, v, th)
    tr = tc[rs]
    tf = tc[~rs]
    hi, lo = [], []
    for a, b in zip(tr[:-1], tr[1:]):
        f_in = tf[(tf > a) & (tf < b)]
        if len(f_in) != 1:
            fail("%s: %d falling edges in one period" % (name, len(f_in)))
        hi.append(f_in[0] - a)
        lo.append(b - f_in[0])
    if len(hi) < 4:
        fail("%s: too few periods" % name)
    log("%s: mid-swing %.3f V, high %.2f ps, low %.2f ps" % (name, th, np.mean(hi) * 1e12,
                                                               np.mean(lo) * 1e12))
    return float(np.mean(hi)) * 1e12, float(np.mean(lo)) * 1e12


tm = t0[m]
dp_, per_p = duty_of(tm, cp[m], VDD / 2, "clk_p")
dn_, per_n = duty_of(tm, cn[m], VDD / 2, "clk_n")
dd_, per_d = duty_of(tm, cp[m] - cn[m], 0.0, "clk_p-clk_n")
fo = 1.0 / per_d
log("output %.2f MHz (target %.0f MHz)" % (fo / 1e6, F_TARGET / 1e6))
# supply power of the output blocks over the whole measured periods (log only: budgets)
t_a = tm[0]
t_b = t_a + N_MEAS * per_d
mp = (t0 >= t_a) & (t0 <= t_b)
for k, nm in ((11, "obuf"), (13, "omux"), (15, "odrv and loads")):
    pw = -np.trapezoid(d[mp, k], t0[mp]) / (t0[mp][-1] - t0[mp][0]) * VDD * 1e3
    log("power %s: %.3f mW" % (nm, pw))
oph, opl = halves(tm, op[m], "op")
onh, onl = halves(tm, on[m], "on")
print("duty_pct = %.3f" % dp_)
print("duty_pct = %.3f" % dn_)
print("duty_pct = %.3f" % dd_)
print("op_high_ps = %.2f" % oph)
print("op_low_ps = %.2f" % opl)
print("on_high_ps = %.2f" % onh)
print("on_low_ps = %.2f" % onl)
