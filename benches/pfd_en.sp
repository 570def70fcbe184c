* lagoon-txclk pfd enable and refo check
.include stimuli.spice
.include ../analog/pfd.spice

vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 60n 0 60.1n {vdd})
xref ref vss txclk_ref td=2n
xfb fb vss txclk_ref td=5n
vdlim dlim 0 pwl(0 0 30n 0 30.1n {vdd})
xpfd vdd vss ref fb en dlim up upb dnp dnpb dn refo pfd
crefo refo 0 50f
cu up 0 15f
cub upb 0 15f
cd dnp 0 6f
cdb dnpb 0 6f
cdl dn 0 5f
.option method=trap
.control
tran 50p 110n
let vh = 0.5*v(vdd)[0]
let v1 = 0.1*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
meas tran upmax max v(up) from=0 to=60n
meas tran dnmax max v(dn) from=0 to=60n
meas tran dnpmax max v(dnp) from=0 to=60n
meas tran wu trig v(up) val=$&vh rise=1 targ v(up) val=$&vh fall=1 from=60n
meas tran wd trig v(dnp) val=$&vh rise=1 targ v(dnp) val=$&vh fall=1 from=60n
meas tran rr trig v(ref) val=$&vh rise=3 targ v(refo) val=$&vh rise=3
meas tran rtr trig v(refo) val=$&v1 rise=3 targ v(refo) val=$&v9 rise=3
meas tran rtf trig v(refo) val=$&v9 fall=3 targ v(refo) val=$&v1 fall=3
let en_low_up_mv = 1e3*upmax
let en_low_dn_mv = 1e3*dnmax
if dnpmax > dnmax
  let en_low_dn_mv = 1e3*dnpmax
end
let first_up_ns = 1e9*wu
let first_dn_ps = 1e12*wd
let refo_delay_ps = 1e12*rr
let refo_rise_ps = 1e12*rtr
let refo_fall_ps = 1e12*rtf
echo "en_low_up_mv = $&en_low_up_mv"
echo "en_low_dn_mv = $&en_low_dn_mv"
echo "first_up_ns = $&first_up_ns"
echo "first_dn_ps = $&first_dn_ps"
echo "refo_delay_ps = $&refo_delay_ps"
echo "refo_rise_ps = $&refo_rise_ps"
echo "refo_fall_ps = $&refo_fall_ps"
.endc
.end
