* lagoon-txclk div ratio-change check
.include ../analog/div2.spice
.include ../analog/div456.spice

vsup vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0 60p 60p 773.3p 1666.7p)
vr0 r0 0 pwl(0 0 90.1n 0 90.15n {vdd} 180.7n {vdd} 180.75n 0)
vr1 r1 0 pwl(0 0 41.3n 0 41.35n {vdd} 90.1n {vdd} 90.15n 0 131.9n 0 131.95n {vdd}
+ 180.7n {vdd} 180.75n 0)
xd2 vdd vss ck q div2
xd4 vdd vss q r0 r1 fb div456
cfb fb 0 10f
.option method=trap
.control
tran 100p 230n
let vh = 0.5*v(vdd)[0]
let tin = 1.6667n
let tend = 230n
let bad = 0
let nper = 0
let tlast = -1
let nlast = 8
* a divider that never starts: every period is missing
let ta = -1
meas tran ta when v(fb)=$&vh rise=1
if ta < 0
  let bad = floor(tend/(13*tin))
else
  let tlast = ta
end
let k = 2
while k < 40
  let ta = -1
  let tb = -1
  meas tran ta when v(fb)=$&vh rise=$&k
  let k1 = k + 1
  meas tran tb when v(fb)=$&vh rise=$&k1
  if tb < 0
    break
  end
  let n = floor((tb - ta)/tin + 0.5)
  * the ratio in force at the start and at the end of this period
  let na = 8
  if ta > 41.3n
    let na = 12
  end
  if ta > 90.1n
    let na = 10
  end
  if ta > 131.9n
    let na = 12
  end
  if ta > 180.7n
    let na = 8
  end
  let nb = 8
  if tb > 41.3n
    let nb = 12
  end
  if tb > 90.1n
    let nb = 10
  end
  if tb > 131.9n
    let nb = 12
  end
  if tb > 180.7n
    let nb = 8
  end
  * the ratio one longest count before the start: the divider loads a new ratio at its
  * next count, so the first period after a change may still be the old one
  let tp = ta - 13*tin
  let nc = 8
  if tp > 41.3n
    let nc = 12
  end
  if tp > 90.1n
    let nc = 10
  end
  if tp > 131.9n
    let nc = 12
  end
  if tp > 180.7n
    let nc = 8
  end
  let ok = 0
  if n = na
    let ok = 1
  end
  if n = nb
    let ok = 1
  end
  if n = nc
    let ok = 1
  end
  * a long period holds missing edges: each whole period of the longer ratio is one
  let nx = na
  if nb > na
    let nx = nb
  end
  let nmiss = floor(n/(nx + 1))
  if nmiss > 1
    let bad = bad + nmiss
  else
    if ok = 0
      let bad = bad + 1
    end
  end
  echo "div_ratio: period from $&ta s: $&n input cycles"
  let nper = nper + 1
  let tlast = tb
  let nlast = nb
  let k = k + 1
end
* missing periods after the last fb edge, counted at the longer of the last ratio and the
* ratio in force at the end (8)
if tlast > 0
  let miss = floor((tend - tlast)/((nlast + 1)*tin))
  echo "div_ratio: $&miss periods missing after $&tlast s"
  let bad = bad + miss
end
echo "bad_periods = $&bad"
echo "periods = $&nper"
.endc
.end
