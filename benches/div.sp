* lagoon-txclk div bench: the highest input frequency without a slip at N = 8, 10, 12
.include ../analog/div2.spice
.include ../analog/div456.spice

.param tedge = 60p

vsup vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}

* the clock staircase (segment k: pulse(0 vdd start tedge tedge width period cycles))
vs0  cs1  0    pulse(0 {vdd} 0.0000n {tedge} {tedge} 1190.00p 2500.00p 16) $  400 MHz
vs1  cs2  cs1  pulse(0 {vdd} 40.0000n {tedge} {tedge} 1051.11p 2222.22p 12) $  450 MHz
vs2  cs3  cs2  pulse(0 {vdd} 66.6667n {tedge} {tedge} 906.18p 1932.37p 12) $  517 MHz
vs3  cs4  cs3  pulse(0 {vdd} 89.8551n {tedge} {tedge} 780.16p 1680.32p 12) $  595 MHz
vs4  cs5  cs4  pulse(0 {vdd} 110.0189n {tedge} {tedge} 670.57p 1461.15p 12) $  684 MHz
vs5  cs6  cs5  pulse(0 {vdd} 127.5527n {tedge} {tedge} 575.28p 1270.56p 12) $  787 MHz
vs6  cs7  cs6  pulse(0 {vdd} 142.7994n {tedge} {tedge} 492.42p 1104.84p 12) $  905 MHz
vs7  cs8  cs7  pulse(0 {vdd} 156.0575n {tedge} {tedge} 420.36p 960.73p 12) $ 1041 MHz
vs8  cs9  cs8  pulse(0 {vdd} 167.5862n {tedge} {tedge} 357.71p 835.42p 12) $ 1197 MHz
vs9  cs10 cs9  pulse(0 {vdd} 177.6112n {tedge} {tedge} 303.22p 726.45p 12) $ 1377 MHz
vs10 cs11 cs10 pulse(0 {vdd} 186.3286n {tedge} {tedge} 255.85p 631.69p 12) $ 1583 MHz
vs11 cs12 cs11 pulse(0 {vdd} 193.9089n {tedge} {tedge} 214.65p 549.30p 12) $ 1821 MHz
vs12 cs13 cs12 pulse(0 {vdd} 200.5005n {tedge} {tedge} 178.83p 477.65p 12) $ 2094 MHz
vs13 cs14 cs13 pulse(0 {vdd} 206.2323n {tedge} {tedge} 147.67p 415.35p 12) $ 2408 MHz
vs14 cs15 cs14 pulse(0 {vdd} 211.2165n {tedge} {tedge} 120.59p 361.17p 12) $ 2769 MHz
vs15 cs16 cs15 pulse(0 {vdd} 215.5506n {tedge} {tedge} 97.03p 314.06p 12) $ 3184 MHz
vs16 cs17 cs16 pulse(0 {vdd} 219.3193n {tedge} {tedge} 76.55p 273.10p 12) $ 3662 MHz
vs17 ck   cs17 pulse(0 {vdd} 222.5965n {tedge} {tedge} 58.74p 237.48p 12) $ 4211 MHz
vphi phi 0 pwl(0.0000n 0 40.0000n 16 66.6667n 28 89.8551n 40 110.0189n 52 127.5527n 64 142.7994n 76 156.0575n 88 167.5862n 100 177.6112n 112 186.3286n 124 193.9089n 136 200.5005n 148 206.2323n 160 211.2165n 172 215.5506n 184 219.3193n 196 222.5965n 208 225.4463n 220)

* N = 8: r1 r0 = 00
xd2a vdd vss ck qa div2
xd4a vdd vss qa lo lo fb8 div456
cfa fb8 0 10f
* N = 10: r1 r0 = 01
xd2b vdd vss ck qb div2
xd4b vdd vss qb hi lo fb10 div456
cfb fb10 0 10f
* N = 12: r1 r0 = 10
xd2c vdd vss ck qc div2
xd4c vdd vss qc lo hi fb12 div456
cfc fb12 0 10f

.option method=trap
.control
* step starts (the last entry is the end) and frequencies
compose tseg values 0.0000n 40.0000n 66.6667n 89.8551n 110.0189n 127.5527n 142.7994n 156.0575n 167.5862n 177.6112n 186.3286n 193.9089n 200.5005n 206.2323n 211.2165n 215.5506n 219.3193n 222.5965n 225.4463n
compose fseg values 400e6 450e6 517e6 595e6 684e6 787e6 905e6 1041e6 1197e6 1377e6 1583e6 1821e6 2094e6 2408e6 2769e6 3184e6 3662e6 4211e6
let nseg = length(fseg)
let tend = tseg[nseg]
* max step 100 ps: the clock's edges are breakpoints, the adaptive step does the rest
tran 100p 225.4463n
let vmid = 0.5*v(vdd)[0]
let vtop = 0.9*v(vdd)[0]
let vbot = 0.1*v(vdd)[0]
let tsettle = tseg[1]
let fmax = fseg[nseg - 1]
foreach nn 8 10 12
  let tprev = -1
  let pprev = -1
  let tfail = -1
  let k = 1
  while k < 80
    let tk = -1
    meas tran tk when v(fb$nn)=$&vmid rise=$&k
    if tk < 0
      * no further edge: a failure unless the run ended within 1.5 ratio periods of the top
      * step; no edge at all after the settle time fails the first step
      if tprev < tsettle
        let tfail = tsettle
      else
        if tend - tprev > 1.5*$nn/fseg[nseg - 1]
          let tfail = tprev
        end
      end
      break
    end
    if tk > tsettle
      meas tran pk find v(phi) at=$&tk
      if pprev > 0
        let ncyc = floor(pk - pprev + 0.5)
        if ncyc <> $nn
          let tfail = tprev
          break
        end
      end
      let pprev = pk
    end
    let tprev = tk
    let k = k + 1
  end
  let fr = fseg[nseg - 1]
  let tpass = tend
  if tfail > 0
    * the step in which the bad interval starts fails; the one below is the last passing
    let jf = 0
    let j = 1
    while j < nseg
      if tseg[j] <= tfail
        let jf = j
      end
      let j = j + 1
    end
    let fr = 0
    let tpass = tsettle
    if jf > 1
      let fr = fseg[jf - 1]
      let tpass = tseg[jf]
    end
  end
  if tpass > tsettle
    meas tran vmx max v(fb$nn) from=$&tsettle to=$&tpass
    meas tran vmn min v(fb$nn) from=$&tsettle to=$&tpass
    if vmx < vtop
      let fr = 0
    end
    if vmn > vbot
      let fr = 0
    end
  end
  let frm = fr/1e6
  echo "div: ratio $nn passes up to $&frm MHz"
  if fr < fmax
    let fmax = fr
  end
end
let fmax_mhz = fmax/1e6
echo "fmax_mhz = $&fmax_mhz"
rusage time accept
.endc
.end
