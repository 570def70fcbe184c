* lagoon-txclk div ratio-change check (no row of its own; figures for the datasheet).
* One div2 + div456 at 600 MHz in (60 ps edges); r1 r0 go 00 -> 01 -> 11 -> 10 at 41.3,
* 70.1 and 97.9 ns (times that fall anywhere in the count). Each fb period is counted in
* input cycles; the expected sequence is 8 until the first change, then 10, then 12.
* Figures: bad_periods, the fb periods (from the second on) that are neither the old nor the
* new ratio around a change, or not the ratio in force away from one; periods, how many fb
* periods were checked.
.include ../analog/div2.spice
.include ../analog/div456.spice

vsup vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0 60p 60p 773.3p 1666.7p)
vr0 r0 0 pwl(0 0 41.3n 0 41.35n {vdd} 97.9n {vdd} 97.95n 0)
vr1 r1 0 pwl(0 0 70.1n 0 70.15n {vdd})
xd2 vdd vss ck q div2
xd4 vdd vss q r0 r1 fb div456
cfb fb 0 10f
.option method=trap
.control
tran 100p 140n
let vh = 0.5*v(vdd)[0]
let bad = 0
let nper = 0
let k = 2
while k < 12
  let ta = -1
  let tb = -1
  meas tran ta when v(fb)=$&vh rise=$&k
  let k1 = k + 1
  meas tran tb when v(fb)=$&vh rise=$&k1
  if tb > 0
    let n = floor((tb - ta)/1.6667n + 0.5)
    * the ratio in force at the start and at the end of this period
    let na = 8
    if ta > 41.3n
      let na = 10
    end
    if ta > 70.1n
      let na = 12
    end
    let nb = 8
    if tb > 41.3n
      let nb = 10
    end
    if tb > 70.1n
      let nb = 12
    end
    let ok = 0
    if n = na
      let ok = 1
    end
    if n = nb
      let ok = 1
    end
    if ok = 0
      let bad = bad + 1
    end
    echo "div_ratio: period from $&ta s: $&n input cycles"
    let nper = nper + 1
  end
  let k = k + 1
end
echo "bad_periods = $&bad"
echo "periods = $&nper"
.endc
.end
