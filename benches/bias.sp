bias start-up: sinks within 1% after a 1 us supply ramp, and after en rises at steady supply
.include ../analog/bias.spice
* Integrate with gear, not trap: trap leaves an undamped point-to-point ringing in the sink
* currents after the 50 ps en edge, which is no settling of the block.
.option method=gear

* (a) supply ramp
Vsa vdda 0 PWL(0 0 1u {vdd})
Xa vdda 0 vdda ia1 ia2 ia3 bias
Vma1 la1 ia1 0
Vma2 la2 ia2 0
Vma3 la3 ia3 0
XLa1 la1 la1 vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLa2 la2 la2 vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLa3 la3 la3 vdda vdda sg13_lv_pmos w=4u l=1u ng=1

* (b) en step at steady supply
Vsb vddb 0 {vdd}
Veb enb 0 PWL(0 0 1u 0 1.00005u {vdd})
Xb vddb 0 enb ib1 ib2 ib3 bias
Vmb1 lb1 ib1 0
Vmb2 lb2 ib2 0
Vmb3 lb3 ib3 0
XLb1 lb1 lb1 vddb vddb sg13_lv_pmos w=4u l=1u ng=1
XLb2 lb2 lb2 vddb vddb sg13_lv_pmos w=4u l=1u ng=1
XLb3 lb3 lb3 vddb vddb sg13_lv_pmos w=4u l=1u ng=1

.control
tran 2n 6u 0 2n
let worst = 0
let ifmin = 1
let isink = 0
* final values: means over 5.5 .. 6 us (window vector win; no .meas, so only figures print)
let win = time ge 5.5u
foreach s a1 a2 a3 b1 b2 b3
  let fin = mean(i(vm$s) * win) / mean(win)
  let e = abs(i(vm$s) - fin) / abs(fin)
  let bad = e gt 0.01
  let tl = vecmax(time * bad) - 1u
  if abs(fin) lt 5u
    let tl = 5u
  end
  if tl gt worst
    let worst = tl
  end
  if abs(fin) lt ifmin
    let ifmin = abs(fin)
  end
end
foreach s b1 b2 b3
  let isink = isink + abs(mean(i(vm$s) * win) / mean(win))
end
* the block's own power: supply current less the three sink currents (those come from the
* consumers' PMOS), at steady supply, case (b)
let itot = mean(i(vsb) * win) / mean(win)
let vdv = mean(v(vddb) * win) / mean(win)
let woff = (time ge 0.8u) * (time le 0.99u)
let ioff = 0
foreach s b1 b2 b3
  let io = vecmax(abs(i(vm$s)) * woff)
  if io gt ioff
    let ioff = io
  end
end
* the block's own supply current, en low: the supply's less the three loads' (sink leakage)
let isup = vecmax(abs(i(vsb) + i(vmb1) + i(vmb2) + i(vmb3)) * woff)
let offna = ioff * 1e9
let offsup = isup * 1e9
let st = worst * 1e6
let imin = ifmin * 1e6
let pw = (abs(itot) - isink) * vdv * 1e3
echo "start_us = $&st"
echo "sink_min_ua = $&imin"
echo "power_mw = $&pw"
echo "off_na = $&offna"
echo "off_supply_na = $&offsup"
.endc
.end
