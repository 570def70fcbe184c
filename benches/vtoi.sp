vtoi: I2 noise, control gain and bandwidth, cold-start settling with fast settle
.include ../analog/vtoi.spice
.include ../analog/bias.spice

* A: steady supply, for the DC, AC and noise analyses
VsA vdda 0 {vdd}
VfsA fsa 0 0
Vc vctrla 0 dc 0.575 ac 1
XbA vdda 0 vdda ibcpa ibva ibouta bias
XLcpA ibcpa ibcpa vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLoutA ibouta ibouta vdda vdda sg13_lv_pmos w=4u l=1u ng=1
* vtoi on its own supply, for its power
VsvA vddva 0 {vdd}
XvA vddva 0 vctrla ibva vn2a vp1a fsa vtoi
* ring loads: five more I2 sinks and six I1 sources, drains held
VdrA dra 0 0.8
XRA dra vn2a 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=5
VdpA dpa 0 0.4
XPA dpa vp1a vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=6
* the measured sink
VdmA dmsa 0 0.8
RdmA dmsa dma 100 noisy=0
XMA dma vn2a 0 0 sg13_lv_nmos w=16u l=0.5u ng=1
* gm probe: the same sink with its gate on vn2 through an ac source
VdgA dga 0 0.8
VggA gga vn2a dc 0 ac 0
XGA dga gga 0 0 sg13_lv_nmos w=16u l=0.5u ng=1

* B: cold start
VsB vddb 0 PWL(0 0 1u {vdd})
VfsB fsb 0 PWL(0 0 1u {vdd} 2.5u {vdd} 2.51u 0)
VcB vctrlb 0 0.575
XbB vddb 0 vddb ibcpb ibvb iboutb bias
XLcpB ibcpb ibcpb vddb vddb sg13_lv_pmos w=4u l=1u ng=1
XLoutB iboutb iboutb vddb vddb sg13_lv_pmos w=4u l=1u ng=1
XvB vddb 0 vctrlb ibvb vn2b vp1b fsb vtoi
VdrB drb 0 0.8
XRB drb vn2b 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=5
VdpB dpb 0 0.4
XPB dpb vp1b vddb vddb sg13_lv_pmos w=4u l=0.5u ng=1 m=6
* the measured sink's drain as in circuit A, so that the settled value compares alike
VdmB dmsb 0 0.8
RdmB dmsb dmb 100 noisy=0
XMB dmb vn2b 0 0 sg13_lv_nmos w=16u l=0.5u ng=1
.option method=trap

.control
* values are carried from plot to plot as strings (set x = "$&v")
* DC: gain over the window
alter Vc dc = 0.35
op
let i35 = -i(VdmA)
set s35 = "$&i35"
let pa = v(xva.o2) - v(xva.t2)
let pb = v(xva.d2) - v(xva.t2)
if pb < pa
  let pa = pb
end
set spv1 = "$&pa"
alter Vc dc = 0.8
op
let i80 = -i(VdmA)
set s80 = "$&i80"
let pw = -i(VsvA) * v(vddva) * 1e3
set spw = "$&pw"
let pa = v(xva.o2) - v(xva.t2)
let pb = v(xva.d2) - v(xva.t2)
if pb < pa
  let pa = pb
end
set spv2 = "$&pa"
alter Vc dc = 0.575
op
let i2set = -i(VdmA)
set sset = "$&i2set"
let pa = v(xva.o2) - v(xva.t2)
let pb = v(xva.d2) - v(xva.t2)
if pb < pa
  let pa = pb
end
set spv3 = "$&pa"
* gm of the sink at mid-window (ac on the gate probe only)
alter Vc ac = 0
alter VggA ac = 1
ac lin 1 1k 1k
let gm = mean(real(-i(VdgA)))
set sgm = "$&gm"
* vctrl -> I2 bandwidth
alter VggA ac = 0
alter Vc ac = 1
ac dec 100 100k 2g
let h = abs(i(VdmA))
let hh = h / mean(h[0,0])
* -3 dB point: the highest frequency still above 0.7071 (1% grid), no .meas (it would print)
let fbw = vecmax(real(frequency) * (hh ge 0.7071))
set sbw = "$&fbw"
* noise on vn2, input vctrl, one frequency a run
noise v(dma) Vc lin 1 100k 100k
let nz = mean(onoise_spectrum)
set sn1 = "$&nz"
noise v(dma) Vc lin 1 1meg 1meg
let nz = mean(onoise_spectrum)
set sn2 = "$&nz"
noise v(dma) Vc lin 1 10meg 10meg
let nz = mean(onoise_spectrum)
set sn3 = "$&nz"
* cold start (circuit B); settled value: circuit A at the same vctrl, which is the
* same circuit with a steady supply and fs low
tran 2n 3.5u 0 2n
let i2t = -i(VdmB)
let win = time ge 2.55u
let err = abs(i2t - $sset) / $sset * 100 * win
let settle_pct = vecmax(err)
let rin = 100 * $sset
let i2_noise_100k = $sn1 / rin
let i2_noise_1m = $sn2 / rin
let i2_noise_10m = $sn3 / rin
let pair_vds = $spv1
if $spv2 < pair_vds
  let pair_vds = $spv2
end
if $spv3 < pair_vds
  let pair_vds = $spv3
end
let i2_gain = $s80 / $s35
let i2_bw_mhz = $sbw / 1e6
let power_mw = $spw
echo "i2_noise_100k = $&i2_noise_100k"
echo "i2_noise_1m = $&i2_noise_1m"
echo "i2_noise_10m = $&i2_noise_10m"
echo "i2_gain = $&i2_gain"
echo "i2_bw_mhz = $&i2_bw_mhz"
echo "settle_pct = $&settle_pct"
echo "pair_vds = $&pair_vds"
echo "power_mw = $&power_mw"
.endc
.end
