* lagoon-txclk pfd bench: dead zone of the PFD and pump, reset pulse, PFD power
* (limits: dead_zone, figure pfd.dead_zone_ps).
*
* The PFD drives the pump (analog/cp.spice, trim 3, vr = 0.085 vdd), whose output is held at
* mid window (0.575 V) by a voltage source; the source's current is the pump's charge.
* ref is the project's reference stimulus (40 MHz, 1 ns 10-90% edges behind 200 ohm); fb is
* the same wave from its own 200 ohm source, shifted by the phase error dt (dt > 0: fb late,
* ref leads, up wins). The PFD gives ref and fb identical input chains, so dt = 0 is the
* PFD's own zero. One run a phase error, each from the same operating point: the charge Q(dt)
* is the integral of the held node's current from 0 to 6 ns, around the rising edges at
* 2 ns and 2 ns + dt (the pulses ended by 3.6 ns at every corner; the falling edges come at
* 14.5 ns).
* The pump's currents Iup and Idn come from a second, identical pump whose switches are held
* by static levels (up on, then dn on, in two operating points) into its own held node at
* 0.575 V, so a broken PFD cannot shrink the linear value it is judged against.
* Linear value of a phase error: Iup dt for dt > 0, Idn |dt| for dt < 0. The charge of the
* phase error is Q(dt) - Q(0) (Q(0), the charge at zero phase error, is printed as offset_ps,
* Q(0) / Icp: the static phase offset the loop settles at).
* dead_zone_ps: the edge of the dead zone, the largest |dt| in the search (0.5 to 50 ps, both
* signs) whose charge is under half its linear value, 0 if there is none.
* gain_ratio: the mean of charge / linear value over |dt| <= 5 ps, both signs: the detector
* and pump's gain at lock against Icp / 2 pi (for the loop model).
* reset_ps: the wider of the up and dn pulses at dt = 0 (vdd/2 to vdd/2).
* pfd_power_mw: the PFD's own supply at 40 MHz, refo into 50 fF (the output mux's reference
* input, the logic's clock pin and their wire), over one whole period (1 to 26 ns) of the
* a dt = 0 run of its own to 27 ns.
.include stimuli.spice
.include ../analog/pfd.spice
.include ../analog/cp.spice

vsup vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vr vr 0 {0.085*vdd}
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0
* held control node, mid window
vhold vctrl 0 0.575

xref ref vss txclk_ref td=2n
* fb: the same wave as txclk_ref, its delay set by the .control loop
vfbs fbs 0 pulse(0 {vdd} 2n 1.25n 1.25n 11.25n 25n)
rfbs fbs fb 200

xpfd vddp vss ref fb en up upb dn dnb refo pfd
crefo refo 0 50f
xcp vdd vss up upb dn dnb vr t0 t1 t2 vctrl cp
* the reference pump: static switch levels (changed by alter), its own held node
vsu su 0 0
vsub sub 0 {vdd}
vsd sd 0 0
vsdb sdb 0 {vdd}
vholdi vctrli 0 0.575
xcpi vdd vss su sub sd sdb vr t0 t1 t2 vctrli cp

.option method=trap reltol=1e-5 abstol=1e-14 chgtol=1e-18
.control
* results live in the const plot, which every analysis's plot can see
setplot const
* phase errors (magnitudes; each runs with both signs)
compose dts values 0.5p 1p 2p 3p 5p 10p 20p 50p
let nd = length(dts)
let qp = vector(nd)
let qn = vector(nd)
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
alter vsd dc = 0
alter vsdb dc = $&vd
* ---- dt = 0: power over one whole period
tran 50p 27n
meas tran ipfd integ i(vddp) from=1n to=26n
let pfd_power_mw = -1e3*ipfd*vd/25n
* ---- dt = 0: reference charge and reset pulse, on the same time grid as the other runs
tran 50p 6n
meas tran qz integ i(vhold) from=0 to=6n
let q0 = qz
meas tran tur when v(up)=$&vmid rise=1
meas tran tuf when v(up)=$&vmid fall=1
meas tran tdr when v(dn)=$&vmid rise=1
meas tran tdf when v(dn)=$&vmid fall=1
let wup = tuf - tur
let wdn = tdf - tdr
let reset_ps = 1e12*wup
if wdn > wup
  let reset_ps = 1e12*wdn
end
let skew_ps = 1e12*(tdr - tur)
* ---- the phase errors, both signs
let i = 0
while i < nd
  let tf = 2n + dts[i]
  alter @vfbs[pulse] = [ 0 $&vd $&tf 1.25n 1.25n 11.25n 25n ]
  tran 50p 6n
  meas tran qq integ i(vhold) from=0 to=6n
  let qp[i] = qq
  let tf = 2n - dts[i]
  alter @vfbs[pulse] = [ 0 $&vd $&tf 1.25n 1.25n 11.25n 25n ]
  tran 50p 6n
  meas tran qq integ i(vhold) from=0 to=6n
  let qn[i] = qq
  let i = i + 1
end
setplot const
let icp = 0.5*(iup + idn)
let dz = 0
let gsum = 0
let gn = 0
let i = 0
while i < nd
  let dqp = qp[i] - q0
  let dqn = q0 - qn[i]
  let lp = iup*dts[i]
  let ln = idn*dts[i]
  let rp = dqp/lp
  let rn = dqn/ln
  let dtps = 1e12*dts[i]
  echo "pfd: dt +$&dtps ps charge/linear $&rp, dt -$&dtps ps charge/linear $&rn"
  if dts[i] < 5.5p
    let gsum = gsum + rp + rn
    let gn = gn + 2
  end
  if rp < 0.5
    if dts[i] > dz
      let dz = dts[i]
    end
  end
  if rn < 0.5
    if dts[i] > dz
      let dz = dts[i]
    end
  end
  let i = i + 1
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
let gain_ratio = gsum/gn
echo "dead_zone_ps = $&dead_zone_ps"
echo "gain_ratio = $&gain_ratio"
echo "reset_ps = $&reset_ps"
echo "pfd_power_mw = $&pfd_power_mw"
echo "icp_up_ua = $&iup_ua"
echo "icp_dn_ua = $&idn_ua"
echo "offset_ps = $&offset_ps"
echo "up_dn_skew_ps = $&skew_ps"
rusage time accept
.endc
.end
