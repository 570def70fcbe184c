#!/usr/bin/env python3
"""duty bench: output duty cycle through the output path at the band and vctrl where the ring
runs at N x 40 MHz (figure duty.duty_pct); described in the output path's notes, Benches."""
import os
import sys

import numpy as np

sys.dont_write_bytecode = True   # no __pycache__ in the repo
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from outbench import Bench, duty_cycle, freq_text, half_periods  # noqa: E402

B = Bench("duty")
RUN, log, fail = B.run, B.log, B.fail
N, VDD = B.n, B.vdd

F_TARGET = 40e6 * N
T = 1.0 / F_TARGET
V_LO, V_HI = 0.35, 0.80
V_MID = 0.48 * VDD
T_MEAS0 = 21e-9                  # the duty window opens where the vctrl runs stop
N_MEAS = 12
F_TOL = 0.003                    # vctrl's tolerance on the ring's frequency
MAX_TRIALS = 16                  # the bracket's own bound: one code fewer each trial
# the ring's shape at tt, for first guesses only: band 0 at mid, period per unit of bank cap,
# relative gain in vctrl, b3's cap in units of b0's (b1, b2 are 2 and 4)
F0, R_UNIT, K_REL, W3 = 716e6, 0.105, 0.67, 8.75
TSTEP = "%.4e" % (T / 50)       # step and step cap of every run
T_FIN = "%.5e" % (T_MEAS0 + (N_MEAS + 1.5) / (0.98 * F_TARGET))   # duty run's end: 2% slow ring
MAX_RUNS = 24                    # transients in the whole search and final run
PROBES = "v(clk_p) v(clk_n) v(op) v(on) v(sel_pll) i(vddob) i(vddmx) i(vdddr)"


def measure(t_to, keep):
    """Control-section text: the ring's frequency from the present transient into fres; keep
    leaves the transient's plot for a resume."""
    keep_text = "" if keep else "    setplot const\n    destroy all\n"
    return freq_text("v(op)", "10e-9", t_to) + keep_text


def ring_freq(tag, keep=False):
    """Control-section text: run band (rb3..rb0) at vctrl rv and set fres. A run is 21 ns,
    and 45 ns when 21 ns showed too few crossings. keep: the run is a candidate for the duty
    run, so it is made as a run to T_FIN that stops at 21 ns (45 ns), and the duty run is its
    continuation (resume)."""
    runs = ""
    if not keep:
        for t_end in ("2.10000e-08", "4.50000e-08"):
            runs += f"""  if fres eq 0
    if nrun lt {MAX_RUNS}
      tran {TSTEP} {t_end} 0 {TSTEP}
      let nrun = nrun + 1
{measure(t_end, False)}    end
  end
"""
    else:
        runs += f"""  if nrun lt {MAX_RUNS}
    delete all
    stop when time > 21n
    tran {TSTEP} {T_FIN} 0 {TSTEP}
    let nrun = nrun + 1
{measure("2.10000e-08", True)}    if fres eq 0
      delete all
      stop when time > 45n
      resume
{measure("4.50000e-08", True)}    end
  end
"""
    return f"""* ring frequency: {tag}
if bad eq 0
  let x = rb0*vdd0
  alter vb0 dc = $&x
  let x = rb1*vdd0
  alter vb1 dc = $&x
  let x = rb2*vdd0
  alter vb2 dc = $&x
  let x = rb3*vdd0
  alter vb3 dc = $&x
  let x = floor(rv*1e6 + 0.5)/1e6
  alter vctl dc = $&x
  let fres = 0
{runs}  let code = 8*rb3 + 4*rb2 + 2*rb1 + rb0
  if fres eq 0
    let bad = 1
    echo "search: no oscillation at band $&code, vctrl $&rv V"
  else
    echo "search: band $&code vctrl $&rv V f $&fres Hz"
  end
end
"""


def indent(text):
    """Control-section text moved in by four spaces (for a block inside an if)."""
    return "\n".join("    " + ln if ln else ln for ln in text.splitlines())


def code_bits(var):
    """Control-section text: rb3..rb0 from the band code in var."""
    return f"""let x = {var}
let rb3 = floor(x/8)
let x = x - 8*rb3
let rb2 = floor(x/4)
let x = x - 4*rb2
let rb1 = floor(x/2)
let rb0 = x - 2*rb1
"""


def weight(var, out):
    """Control-section text: the bank's cap of band code var into out (units of b0's cap)."""
    return f"""let x = {var}
let y = floor(x/8)
let {out} = {W3}*y
let x = x - 8*y
let y = floor(x/4)
let {out} = {out} + 4*y
let x = x - 4*y
let {out} = {out} + x
"""


def control():
    c = f"""set num_threads=1
setplot const
let vdd0 = {VDD!r}
let ft = {F_TARGET!r}
let vmid0 = {V_MID!r}
let vlo = {V_LO!r}
let vhi = {V_HI!r}
let bad = 0
let nrun = 0
let fres = 0
let rv = vmid0
let rb3 = 0
let rb2 = 0
let rb1 = 0
let rb0 = 0
let lo = -1
let hi = 16
let flo = 0
let fhi = 0
let wl = 0
let wh = 0
let ws = 0
let wk = 0
let k = 0
let y = 0
let cb = 0
let ntr = 0
let fkept = 0
let code = 0
let x = 0
let va = 0
let fa = 0
let vb = 0
let fb = 0
let vc = 0
let done = 0
let rel = 0
let tv = 0
let vv = 0
let n = 0
let i0 = 0
let go = 0
let gw = 0
let vmax = 0
let vmin = 0
let th = 0
let nr = 0
let j = 0
let tc = 0
let t1 = 0
let tl = 0
let i1 = 0
* band: the highest code at or above the target at mid, from its two neighbours measured, or
* band 0 when no band is
let gw = 1
while gw
  if bad eq 0
    let done = 0
    if hi eq lo + 1
      let done = 1
    end
    if lo eq 15
      let done = 1
    end
*   band 0 slow at mid: the RTL's search also ends in band 0, and vctrl goes above mid
    if hi eq 0
      let done = 1
      let lo = 0
      let flo = fhi
    end
    if ntr ge {MAX_TRIALS}
      if done eq 0
        let done = 1
        let bad = 1
        echo "search: no band bracketed in {MAX_TRIALS} trials"
      end
    end
  else
    let done = 1
  end
  if done eq 1
    let gw = 0
  else
*   cap where the ring meets the target: nominal shape, else from the measured neighbours
    let ws = ({F0!r}/ft - 1)/{R_UNIT!r}
    if lo ge 0
{indent(indent(weight("lo", "wl")))}
      let ws = (flo/ft*(1 + {R_UNIT!r}*wl) - 1)/{R_UNIT!r}
    end
    if hi le 15
{indent(indent(weight("hi", "wh")))}
      let ws = (fhi/ft*(1 + {R_UNIT!r}*wh) - 1)/{R_UNIT!r}
      if lo ge 0
        let ws = wl + (1/ft - 1/flo)*(wh - wl)/(1/fhi - 1/flo)
      end
    end
*   highest code at or under that cap, inside the open bracket
    let cb = 0
    let k = 0
    while k le 15
{indent(indent(indent(weight("k", "wk"))))}
      if wk le ws
        let cb = k
      end
      let k = k + 1
    end
    if cb le lo
      let cb = lo + 1
    end
    if cb ge hi
      let cb = hi - 1
    end
{indent(indent(code_bits("cb")))}
    let rv = vmid0
{indent(indent(ring_freq("band trial")))}
    let ntr = ntr + 1
    if bad eq 0
      if fres ge ft
        let lo = cb
        let flo = fres
      else
        let hi = cb
        let fhi = fres
      end
    end
  end
end
if bad eq 0
{indent(code_bits("lo"))}
  let fkept = flo
end
* vctrl: first point from the ring's relative gain, then secant steps
let va = vmid0
let fa = fkept
let vb = vmid0
if bad eq 0
  let vb = vmid0 + ln(ft/fkept)/{K_REL!r}
  if vb lt vlo
    let vb = vlo
  end
  if vb gt vhi
    let vb = vhi
  end
end
let rv = vb
""" + ring_freq("vctrl, first point", keep=True) + """let fb = fres
let vc = vb
let done = 0
"""
    for it in range(3):
        c += f"""* secant step {it + 1}
if bad eq 0
  if done eq 0
    let rel = abs(fb - ft)/ft
    if rel lt {F_TOL!r}
      let done = 1
    end
    if fb eq fa
      let done = 1
    end
  end
  if done eq 0
    let vc = vb + (ft - fb)*(vb - va)/(fb - fa)
    if vc lt vlo
      let vc = vlo
    end
    if vc gt vhi
      let vc = vhi
    end
    let va = vb
    let fa = fb
    let vb = vc
    let rv = vb
""" + indent(ring_freq("secant step %d" % (it + 1), keep=True)) + """
    let fb = fres
  end
end
"""
    c += f"""let vc = vb
* the duty run: the last vctrl run (the chosen band and vctrl) continued to T_FIN
if bad eq 0
  let code = 8*rb3 + 4*rb2 + 2*rb1 + rb0
  echo "chosen: band $&code vctrl $&vc V f $&fb Hz"
  delete all
  resume
  wrdata {RUN}/duty_wave.txt {PROBES}
end
echo "runs: $&nrun"
rusage time
"""
    return c


# operating points by source stepping alone (noopiter, gminsteps=0): the direct Newton attempt
# fails on this deck, and dynamic gmin stepping reaches the same point about four times slower
deck = f"""duty bench N={N}
{B.includes()}
.option method=trap noopiter gminsteps=0
vdd vdd 0 {{vdd}}
vddob vddob 0 {{vdd}}
vddmx vddmx 0 {{vdd}}
vdddr vdddr 0 {{vdd}}
vctl vctrl 0 {V_MID:.6f}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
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
.control
{control()}.endc
.end
"""

# search and duty run
wp = os.path.join(RUN, "duty_wave.txt")
lp = os.path.join(RUN, "duty_deck.log")
for p in (wp, lp):
    if os.path.exists(p):
        os.remove(p)
# stderr goes to a file of its own (Bench.run_deck): merged into the log, a note from ngspice
# on stderr can land inside an echoed line (the loop bench lost a measure that way)
B.run_deck("duty_deck", deck)
chosen = None
with open(lp) as lf:
    for ln in lf:
        ln = ln.strip()
        if ln.startswith("search: band ") and " f " in ln:
            w = ln.split()
            log("band %2d vctrl %.4f V: %.2f MHz" % (int(float(w[2])), float(w[4]),
                                                     float(w[7]) / 1e6))
        elif ln.startswith("search:"):
            fail(ln)
        elif ln.startswith("chosen:"):
            w = ln.split()
            chosen = (int(float(w[2])), float(w[4]), float(w[7]))
        elif ln.startswith("runs:"):
            log("ngspice runs: %s" % ln.split()[1])
if chosen is None:
    fail("the search printed no result (see duty_deck.log)")
code, vc, f_b = chosen
ferr = (f_b - F_TARGET) / F_TARGET * 100
log("chosen band %d, vctrl %.4f V, ring %.2f MHz (%.2f %% from %.0f MHz)"
    % (code, vc, f_b / 1e6, ferr, F_TARGET / 1e6))
if abs(ferr) > 2.0:
    fail("could not tune within 2 %% of the target (%.2f %%)" % ferr)
t_end = T_MEAS0 + (N_MEAS + 1.5) / f_b
if not os.path.exists(wp):
    fail("no waveform from the duty run")
d = np.loadtxt(wp)
if d.ndim != 2 or d[-1, 0] < t_end * 0.999:
    fail("the duty run ended early")
t0 = d[:, 0]
cp, cn, op, on, sel = d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
m = t0 >= T_MEAS0
if sel[m].min() < VDD / 2:
    fail("omux not in pll mode during the measurement")


def duty_of(t0, v, th, name):
    try:
        dpct, per, high = duty_cycle(t0, v, th, N_MEAS)
    except ValueError as e:
        fail("%s: %s" % (name, e))
    log("%s: duty %.3f %%, period %.2f ps, high %.2f ps (%d cycles)"
        % (name, dpct, per * 1e12, high * 1e12, N_MEAS))
    return dpct, per


def halves(t0, v, name):
    try:
        th, hi, lo = half_periods(t0, v)
    except ValueError as e:
        fail("%s: %s" % (name, e))
    log("%s: mid-swing %.3f V, high %.2f ps, low %.2f ps" % (name, th, hi * 1e12, lo * 1e12))
    return hi * 1e12, lo * 1e12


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
