* lagoon-txclk pfd frequency bench: frequency detection and the dn cut
.include stimuli.spice
.include ../analog/pfd.spice
.include ../analog/cp.spice

vsup vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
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
let vd = 0
let vmid = 0
let iup = 0
let idn = 0
let iidle = 0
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
alterparam dlim=0
reset
* frequency cases
* each averaged over one beat period from 26 ns (10 reference periods at 10%, 25 at 4%). The
* late case takes one reference period from 326 ns: its pump current rings for about 300 ns
* (period means up to 1% apart at ss), then repeats every reference period.
* Tolerances eased here, where the figure is a mean of whole pump pulses: these hold the fast and
* slow means within 0.2% of reltol 1e-4 with a 50 ps step (tt). Keep the 100 ps step: with a
* larger one trap's error control lets the start of a pump pulse slip (125 ps put the slow means
* 1.4% high, 200 ps the 4% fast mean 1.6% off).
setplot const
compose fper values 22.7272727n 24.0384615n 27.7777778n 26.0416667n 25n
compose fdel values 2n 2n 2n 2n 17n
compose fwin values 250n 625n 250n 625n 25n
compose fsta values 26n 26n 26n 26n 326n
* compose reads '-1 -1' as a difference: the signs come from 0/1
compose fsgn values 0 0 1 1 1
let fsgn = 2*fsgn - 1
let nf = length(fper)
let fmean = vector(nf)
let tp = 0
let tw = 0
let td = 0
let ts = 0
let te = 0
let k = 0
option reltol=2e-3 abstol=1e-10 chgtol=1e-15
while k < nf
  let tp = fper[k]
  let tw = 0.5*tp - 1.25n
  let td = fdel[k]
  let ts = fsta[k]
  let te = ts + fwin[k]
  alter @vfbs[pulse] = [ 0 $&vd $&td 1.25n 1.25n $&tw $&tp ]
  tran 100p $&te
  meas tran qf integ i(vhold) from=$&ts to=$&te
  let fmean[k] = qf/fwin[k]
  let k = k + 1
end
* dn cut: fb's edges 15 ns ahead of the reference's, the second pulse
alterparam dlim=1
alterparam tref=17n
reset
alter @vfbs[pulse] = [ 0 $&vd 2n 1.25n 1.25n 11.25n 25n ]
tran 50p 45n
meas tran tcr when v(dnp)=$&vmid rise=2
meas tran tcf when v(dnp)=$&vmid fall=2
meas tran thr when v(dn)=$&vmid rise=2
meas tran thf when v(dn)=$&vmid fall=2
let dn_cut_ns = 1e9*(tcf - tcr)
let dn_held_ns = 1e9*(thf - thr)
echo "dn_cut_ns = $&dn_cut_ns"
echo "dn_held_ns = $&dn_held_ns"
setplot const
let icp = 0.5*(iup + idn)
* frequency detection
let freq_ratio_min = 1e3
let k = 0
while k < nf
  let tr = 25n
  let tl = fper[k]
  if tl < tr
    let tr = fper[k]
    let tl = 25n
  end
  let duty = 1 - tr/(2*tl)
  if k = nf - 1
    let duty = (fdel[k] - 2n)/25n
  end
  let fr = fsgn[k]*fmean[k]/(icp*duty)
  if fr < freq_ratio_min
    let freq_ratio_min = fr
  end
  let k = k + 1
end
let fast10_ua = 1e6*fmean[0]
let fast4_ua = 1e6*fmean[1]
let slow10_ua = 1e6*fmean[2]
let slow4_ua = 1e6*fmean[3]
let late15_ua = 1e6*fmean[4]
echo "fb_fast10_mean_ua = $&fast10_ua"
echo "fb_fast4_mean_ua = $&fast4_ua"
echo "fb_slow10_mean_ua = $&slow10_ua"
echo "fb_slow4_mean_ua = $&slow4_ua"
echo "fb_late15_mean_ua = $&late15_ua"
echo "freq_ratio_min = $&freq_ratio_min"
rusage time accept
.endc
.end
