* lagoon-txclk pfd bench: dead zone, detector gain, reset pulse, power
.include stimuli.spice
.include ../analog/pfd.spice
.include ../analog/cp.spice

vsup vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
* Held start. en's edge leaves each flip-flop's stack node y at 0.82 V at 1.95 ns (tt), still
* charging, where a DC start with en high gives 1.03 V and a 3% higher gain_ratio. So the phase
* runs start from the power run's state at 1.95 ns: with hold=1, en is high and the operating
* point holds the nodes that only weak or no devices drive (y, the keeper-held states and their
* pass-gate outputs, the NOR's series node) at their values there; the edges come 1.95 ns early
* (tref). The 0 to 1.95 ns common to the 29 phase runs is then simulated once, not 29 times.
.param hold=0 tref=2n
.param hyu=0 hyd=0 hnu=0 hnd=0 htu=0 htd=0 ha1=0
.if (hold == 0)
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
.else
ven en 0 {vdd}
.ic v(xpfd.xffu.y)={hyu} v(xpfd.xffd.y)={hyd} v(xpfd.nu)={hnu} v(xpfd.nd)={hnd}
.ic v(xpfd.xoutu.t)={htu} v(xpfd.xoutd.t)={htd} v(xpfd.a1)={ha1}
.endif
vr vr 0 {0.085*vdd}
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0
vt3 t3 0 0
* held control node, mid window
vhold vctrl 0 0.575

xref ref vss txclk_ref td={tref}
* fb: the same wave as txclk_ref, its delay set by the .control loop
vfbs fbs 0 pulse(0 {vdd} {tref} 1.25n 1.25n 11.25n 25n)
rfbs fbs fb 200

.param dlim=1
vdlim dlim 0 {dlim*vdd}
xpfd vddp vss ref fb en dlim up upb dnp dnpb dn refo pfd
crefo refo 0 50f
cdn dn 0 5f
xcp vdd vss up upb dnp dnpb vr t0 t1 t2 t3 vctrl cp
* the reference pump: static switch levels (changed by alter), its own held node
.param refpump=1
.if (refpump == 1)
vsu su 0 0
vsub sub 0 {vdd}
vsd sd 0 0
vsdb sdb 0 {vdd}
vholdi vctrli 0 0.575
xcpi vdd vss su sub sd sdb vr t0 t1 t2 t3 vctrli cp
.endif

* The phase errors need these tolerances: a 0.5 ps error carries about 1e-17 C. noopiter: every
* operating point here ends in gmin stepping (all five corners), so it starts there; with
* gminfactor=100 the stepping takes about 120 Newton iterations instead of 310, to the same
* solution.
.option method=trap reltol=1e-5 abstol=1e-14 chgtol=1e-18 noopiter gminfactor=100
.control
* results live in the const plot, which every analysis's plot can see
setplot const
* phase errors (magnitudes; each runs with both signs)
compose dts values 0.5p 1p 2p 3p 4p 5p 6p 8p 10p 20p 50p 100p 150p 200p
let nd = length(dts)
let qp = vector(nd)
let qn = vector(nd)
let rps = vector(nd)
let rns = vector(nd)
let vd = 0
let vmid = 0
let iup = 0
let idn = 0
let iidle = 0
let q0 = 0
let reset_ps = 0
let pfd_power_mw = 0
let skew_ps = 0
let i = 0
let tf = 0
let tedge = 0
let tq = 0
op
let vd = v(vdd)
let vmid = 0.5*vd
let iidle = i(vholdi)
* reference pump, up on: current into its held node
alter vsu dc = $&vd
alter vsub dc = 0
op
let iup = i(vholdi) - iidle
* down on
alter vsu dc = 0
alter vsub dc = $&vd
alter vsd dc = $&vd
alter vsdb dc = 0
op
let idn = iidle - i(vholdi)
* The reference pump leaves the circuit before the transients: it is static there, and its
* devices took a third of every time step. reset rebuilds the circuit without it.
alterparam refpump=0
reset
* dt = 0 from en's edge: power over one whole period, reset pulse, the state at 1.95 ns
tran 50p 27n
meas tran ipfd integ i(vddp) from=1n to=26n
let pfd_power_mw = -1e3*ipfd*vd/25n
meas tran hyu find v(xpfd.xffu.y) at=1.95n
meas tran hyd find v(xpfd.xffd.y) at=1.95n
meas tran hnu find v(xpfd.nu) at=1.95n
meas tran hnd find v(xpfd.nd) at=1.95n
meas tran htu find v(xpfd.xoutu.t) at=1.95n
meas tran htd find v(xpfd.xoutd.t) at=1.95n
meas tran ha1 find v(xpfd.a1) at=1.95n
meas tran tur when v(up)=$&vmid rise=1
meas tran tuf when v(up)=$&vmid fall=1
meas tran tdr when v(dnp)=$&vmid rise=1
meas tran tdf when v(dnp)=$&vmid fall=1
let wup = tuf - tur
let wdn = tdf - tdr
let reset_ps = 1e12*wup
if wdn > wup
  let reset_ps = 1e12*wdn
end
let skew_ps = 1e12*(tdr - tur)
* held start: 1.95 to 6 ns of the power run, from 0 to 4.05 ns
alterparam hold=1
alterparam tref=0.05n
alterparam hyu=$&hyu
alterparam hyd=$&hyd
alterparam hnu=$&hnu
alterparam hnd=$&hnd
alterparam htu=$&htu
alterparam htd=$&htd
alterparam ha1=$&ha1
reset
let tedge = 0.05n
let tq = 4.05n
* dt = 0: the reference charge, on the phase runs' time grid up to the edges
tran 50p $&tq
meas tran qz integ i(vhold) from=0 to=$&tq
let q0 = qz
* the phase errors, both signs
let i = 0
while i < nd
  let tf = tedge + dts[i]
  alter @vfbs[pulse] = [ 0 $&vd $&tf 1.25n 1.25n 11.25n 25n ]
  tran 50p $&tq
  meas tran qq integ i(vhold) from=0 to=$&tq
  let qp[i] = qq
  let tf = tedge - dts[i]
  alter @vfbs[pulse] = [ 0 $&vd $&tf 1.25n 1.25n 11.25n 25n ]
  tran 50p $&tq
  meas tran qq integ i(vhold) from=0 to=$&tq
  let qn[i] = qq
  let i = i + 1
end
setplot const
let icp = 0.5*(iup + idn)
* charge over linear value
let gsum = 0
let gn = 0
let i = 0
while i < nd
  let rps[i] = (qp[i] - q0)/(iup*dts[i])
  let rns[i] = (q0 - qn[i])/(idn*dts[i])
  let dtps = 1e12*dts[i]
  let rp = rps[i]
  let rn = rns[i]
  echo "pfd: dt +$&dtps ps charge/linear $&rp, dt -$&dtps ps charge/linear $&rn"
  if dts[i] < 5.5p
    let gsum = gsum + (qp[i] - qn[i])/(icp*dts[i])
    let gn = gn + 2
  end
  let i = i + 1
end
let gain_ratio = gsum/gn
* wide gain: slope from 100 to 200 ps, both signs
let ia = nd - 3
let ib = nd - 1
let gain_wide = 0.5*((qp[ib] - qp[ia]) + (qn[ia] - qn[ib]))/(icp*(dts[ib] - dts[ia]))
let gain_step_pct = 100*abs(gain_ratio - gain_wide)/gain_wide
* dead zone: the 0.5 crossing above the last phase error under half charge, each sign
let dz = 0
let sg = 0
while sg < 2
  let rr = rps
  if sg > 0
    let rr = rns
  end
  let last = -1
  let i = 0
  while i < nd
    if rr[i] < 0.5
      let last = i
    end
    let i = i + 1
  end
  let edge = 0
  if last >= 0
    let edge = dts[nd - 1]
    if last < nd - 1
      let j = last + 1
      let edge = dts[last] + (0.5 - rr[last])*(dts[j] - dts[last])/(rr[j] - rr[last])
    end
  end
  if edge > dz
    let dz = edge
  end
  let sg = sg + 1
end
* a pump that gives (almost) no current has no linear value to be judged against: it fails
if iup < 1u
  let dz = dts[nd - 1]
end
if idn < 1u
  let dz = dts[nd - 1]
end
let dead_zone_ps = 1e12*dz
let icp_ua = 1e6*icp
let iup_ua = 1e6*iup
let idn_ua = 1e6*idn
let offset_ps = 1e12*q0/icp
echo "dead_zone_ps = $&dead_zone_ps"
echo "gain_ratio = $&gain_ratio"
echo "gain_wide = $&gain_wide"
echo "gain_step_pct = $&gain_step_pct"
echo "reset_ps = $&reset_ps"
echo "pfd_power_mw = $&pfd_power_mw"
echo "icp_up_ua = $&iup_ua"
echo "icp_dn_ua = $&idn_ua"
echo "offset_ps = $&offset_ps"
echo "up_dn_skew_ps = $&skew_ps"
rusage time accept
.endc
.end
