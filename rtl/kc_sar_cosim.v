// the outputs are split in two vectors because the Verilator shim of ngspice
// reads output bits with an int shift, which fails from bit 31 upward. keep
// the narrower vector first, since Verilator lists ports by width and d_cosim
// joins them in that order.
module kc_sar_cosim (
  input  [16:0] din,
  output [17:0] dout_switch,
  output [21:0] dout_code
);

  wire       clk, rst_n, test, cmp;
  wire [2:0] gain;
  wire [9:0] tcode;
  wire       gpr, gps, g1p, g1n, top2, join_switch, base1i, base1ii, base2, mid, six;
  wire       phir, phis, dacrst, mca, mcb, mcstep, cmpclk, drdy, dec;
  wire [9:0] b, d;

  assign {clk, rst_n, gain, test, tcode, cmp} = din;

  assign dout_switch = {gpr, gps, g1p, g1n, top2, join_switch, base1i, base1ii, base2, mid,
                        six, phir, phis, dacrst, mca, mcb, mcstep, cmpclk};
  assign dout_code   = {b, d, drdy, dec};

  kc_sar sar (
    .clk     (clk),
    .rst_n   (rst_n),
    .gain    (gain),
    .test    (test),
    .tcode   (tcode),
    .cmp     (cmp),
    .gpr     (gpr),
    .gps     (gps),
    .g1p     (g1p),
    .g1n     (g1n),
    .top2    (top2),
    .\join   (join_switch),
    .base1i  (base1i),
    .base1ii (base1ii),
    .base2   (base2),
    .mid     (mid),
    .six     (six),
    .phir    (phir),
    .phis    (phis),
    .dacrst  (dacrst),
    .mca     (mca),
    .mcb     (mcb),
    .mcstep  (mcstep),
    .cmpclk  (cmpclk),
    .b       (b),
    .d       (d),
    .drdy    (drdy),
    .dec     (dec)
  );

endmodule
