charge pump: up against down current over the control window, every trim code
.include ../analog/cp.spice
.include ../analog/lf.spice

Vdd vdd 0 {vdd}
Vp0 p0 0 0
XL  vdd 0 nlf p0 p0 p0 vr lf
Vup  up  0 0
Vupb upb 0 {vdd}
Vdn  dn  0 0
Vdnb dnb 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vc vctrl 0 0.575
* preset steps: plo 0.1 .. 0.5 us, phi 0.5 .. 1.0 us, plo 1.0 .. 1.5 us, pmid 1.5 .. 2.0 us
* (break-before-make 1 ns)
Vpl pl 0 PWL(0 0 0.1u 0 0.1001u {vdd} 0.5u {vdd} 0.5001u 0 1.001u 0 1.0011u {vdd} 1.5u {vdd} 1.5001u 0)
Vph ph 0 PWL(0 0 0.501u 0 0.5011u {vdd} 1.0u {vdd} 1.0001u 0)
Vpm pm 0 PWL(0 0 1.501u 0 1.5011u {vdd} 2.0u {vdd} 2.0001u 0)
Vd2 vdd vdd2 0
XL2 vdd2 0 pv pl pm ph vr2 lf
XL3 vdd 0 lk p0 p0 p0 vr3 lf
Vlk lk 0 0.575
XL4 vdd 0 rt p0 p0 p0 vr4 lf
Vrt rt 0 0.585
Vrz xl4.vz 0 0.575
* the pump's own supply current is measured in Vdc (the ladder's is not)
Vdc vdd vddc 0
X1 vddc 0 up upb dn dnb vr t0 t1 t2 t3 vctrl cp

.control
* vectors live in the plot of the analysis that made them: carry numbers in variables
op
let vd0 = v(vdd)
set vd = $&vd0
set worst = 0
let rop = 0.01 / abs(i(vrt))
let vrop = v(vr)
set rl = $&rop
set vrv = $&vrop
let rk = rop / 1000
echo "r_kohm = $&rk"
set gworst = 0
set gsigned = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8)
  let x0 = b0 * $vd
  let x1 = b1 * $vd
  let x2 = b2 * $vd
  let x3 = b3 * $vd
  alter vt0 dc = $&x0
  alter vt1 dc = $&x1
  alter vt2 dc = $&x2
  alter vt3 dc = $&x3
  * up
  alter vup dc = $vd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vd
  dc vc 0.35 0.80 0.025
  let iup = i(vc)
  set upplot = $curplot
  * down
  alter vup dc = 0
  alter vupb dc = $vd
  alter vdn dc = $vd
  alter vdnb dc = 0
  dc vc 0.35 0.80 0.025
  let idn = -i(vc)
  let iup = {$upplot}.iup
  let mm = vecmax(abs(iup - idn) / ((iup + idn) / 2)) * 100
  let icp = (iup[9] + idn[9]) / 2 * 1e6
  echo "icp_ua_t$code = $&icp"
  echo "mismatch_pct_t$code = $&mm"
  if mm gt $worst
    set worst = $&mm
  end
  let pg = (icp * 1e-6 * $rl / ($vrv * (4 + $code) / 4) - 1) * 100
  let pga = abs(pg)
  echo "pump_gain_pct_t$code = $&pg"
  if pga gt $gworst
    set gworst = $&pga
    set gsigned = $&pg
  end
end
echo "pump_gain_pct = $gsigned"
* idle: up = dn = 0 at code 15, the current into vctrl and the dummy's error
alter vdn dc = 0
alter vdnb dc = $vd
dc vc 0.35 0.80 0.025
let idle = vecmax(abs(i(vc))) * 1e9
let dme = vecmax(abs(v(x1.vdm) - v(vctrl))) * 1e3
echo "idle_na = $&idle"
echo "vdm_err_mv = $&dme"
op
let pw = abs(i(vdc)) * $vd * 1e3
let lpw = abs(i(vd2)) * $vd * 1e3
echo "mismatch_pct = $worst"
echo "power_mw = $&pw"
echo "lf_power_mw = $&lpw"
dc vlk 0.35 0.80 0.025
let lk = vecmax(abs(i(vlk))) * 1e9
echo "lf_leak_na = $&lk"
tran 1n 2.1u 0 1n
let ps = 0
* step lo -> hi at 0.5 us, final at 1.0 us; step hi -> lo at 1.0 us, final at 1.5 us
foreach e 0.5u 1.0u
  let t1 = $e + 0.499u
  let last = time ge ($e + 0.49u)
  let last = last * (time le t1)
  let win = time ge $e
  let win = win * (time le t1)
  foreach nd pv xl2.vz
    let fv = mean(v($nd) * last) / mean(last)
    let v0 = v($nd)[0]
    let st0 = mean(v($nd) * (time le $e) * (time ge ($e - 0.01u))) / mean((time le $e) * (time ge ($e - 0.01u)))
    let tol = abs(fv - st0) * 0.01
    let bad = win * (abs(v($nd) - fv) gt tol)
    let tl = vecmax(time * bad) - $e
    if tl gt ps
      let ps = tl
    end
  end
end
let psu = ps * 1e6
echo "preset_us = $&psu"
* preset levels as fractions of vdd: vctrl at the end of each select
let w = (time ge 0.99u) * (time le 0.999u)
let fhi = mean(v(pv) * w) / mean(w) / $vd
let w = (time ge 1.49u) * (time le 1.499u)
let flo = mean(v(pv) * w) / mean(w) / $vd
let w = (time ge 1.99u) * (time le 1.999u)
let fmid = mean(v(pv) * w) / mean(w) / $vd
let fvr = mean(v(vr2)) / $vd
echo "preset_lo_frac = $&flo"
echo "preset_mid_frac = $&fmid"
echo "preset_hi_frac = $&fhi"
echo "vr_frac = $&fvr"
.endc
.end
