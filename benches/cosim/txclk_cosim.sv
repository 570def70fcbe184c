`timescale 1ns / 1ps

// d_cosim test wrapper around txclk_ctrl: one input vector and one output vector, because
// the code model maps its nodes to the ports in declaration order, most significant bit first
module txclk_cosim (
  input  logic [29:0] d_in,
  output logic [29:0] d_out
);

  logic        refo;
  logic        fb;
  logic        dn;
  logic        sel_pll;
  logic        pclk;
  logic        presetn;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [4:0]  paddr;
  logic [15:0] pwdata;

  assign {refo, fb, dn, sel_pll, pclk, presetn, psel, penable, pwrite, paddr, pwdata} = d_in;

  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [3:0]  band;
  logic [3:0]  trim;
  logic        r0;
  logic        r1;
  logic        plo;
  logic        pmid;
  logic        phi;
  logic        pfd_en;
  logic        dlim;
  logic        bias_en;
  logic        vco_en;
  logic        fs;
  logic        bypass;
  logic        pll_dead;
  logic        ref_dead;
  logic        rstb;
  logic        lock;
  logic        lol;
  logic        lor;
  logic        band_err;

  txclk_ctrl u_ctrl (
    .refo(refo), .fb(fb), .dn(dn), .sel_pll(sel_pll),
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .band(band), .trim(trim), .r0(r0), .r1(r1), .plo(plo), .pmid(pmid), .phi(phi),
    .pfd_en(pfd_en), .dlim(dlim), .bias_en(bias_en), .vco_en(vco_en), .fs(fs),
    .bypass(bypass), .pll_dead(pll_dead), .ref_dead(ref_dead), .rstb(rstb),
    .lock(lock), .lol(lol), .lor(lor), .band_err(band_err));

  // the sequencer's state is read inside the block so that the bench sees the sequence
  assign d_out = {band, trim, r0, r1, plo, pmid, phi, pfd_en, dlim, bias_en, vco_en, fs,
                  bypass, pll_dead, ref_dead, rstb, lock, lol, lor, band_err, pslverr,
                  u_ctrl.state_r};

endmodule
