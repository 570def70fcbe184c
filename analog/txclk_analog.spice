* lagoon-txclk txclk_analog: the analog top, the leaf blocks joined
.subckt txclk_analog vdd vss ref_in clk_p clk_n refo fb up dn b0 b1 b2 b3 t0 t1 t2 t3 r0 r1
+ pfd_en plo pmid phi bypass pll_dead ref_dead sel_pll rstb bias_en vco_en vctrl fs dlim
xbias  vdd vss bias_en ib_cp ib_vtoi ib_out bias
xvtoi  vdd vss vctrl ib_vtoi vn2 vp1 fs vtoi
xvco   vdd vss vn2 vp1 vco_en b0 b1 b2 b3 op on vco_core
xdiv2  vdd vss op ck2 div2
* equal dummy on on: xdiv2's load on op
xdiv2d vdd vss on ck2d div2
xdiv   vdd vss ck2 r0 r1 fb div456
xpfd   vdd vss ref_in fb pfd_en dlim up upb dnp dnpb dn refo pfd
xcp    vdd vss up upb dnp dnpb vr t0 t1 t2 t3 vctrl cp
xlf    vdd vss vctrl plo pmid phi vr lf
xobuf  vdd vss op on ib_out pllck obuf
xomux  vdd vss pllck refo bypass pll_dead ref_dead rstb muxo sel_pll omux
xodrv  vdd vss muxo clk_p clk_n odrv
.ends txclk_analog
