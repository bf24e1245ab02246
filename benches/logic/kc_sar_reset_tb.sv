`timescale 1ns / 1ps

module kc_sar_reset_run #(
  parameter bit RELEASE_HIGH = 1'b1
) (
  input  logic clk,
  output int   unknowns,
  output bit   done
);

  localparam realtime FALL_NS    = 100.0;
  localparam realtime RELEASE_NS = 10.0;
  localparam int      OUTPUTS    = 40;

  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic [7:0] pattern = 8'h5a;

  logic gpr, gps, g1p, g1n, top2, join_, base1i, base1ii, base2, mid, six;
  logic phir, phis, dacrst, mca, mcb, mcstep, cmpclk, drdy, dec;
  logic [9:0] b, d;

  kc_sar dut (
    .clk(clk), .rst_n(rst_n), .gain(3'b100), .test(1'b0), .tcode(10'd341), .cmp(cmp),
    .gpr(gpr), .gps(gps), .g1p(g1p), .g1n(g1n), .top2(top2), .\join (join_),
    .base1i(base1i), .base1ii(base1ii), .base2(base2), .mid(mid), .six(six),
    .phir(phir), .phis(phis), .dacrst(dacrst), .mca(mca), .mcb(mcb), .mcstep(mcstep),
    .cmpclk(cmpclk), .b(b), .d(d), .drdy(drdy), .dec(dec)
  );

  // a known decision pattern, so that only the logic can bring in unknowns
  always @(posedge cmpclk) begin
    #2;
    pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    cmp = pattern[0];
  end

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] seen = '0;
  bit                 watching = 1'b0;

  assign outputs = {gpr, gps, g1p, g1n, top2, join_, base1i, base1ii, base2, mid, six,
                    phir, phis, dacrst, mca, mcb, mcstep, cmpclk, drdy, dec, b, d};

  function automatic string phase;
    if (RELEASE_HIGH)
      return "high";
    return "low";
  endfunction

  function automatic string name_of(input int index);
    string singles [0:19];
    singles = '{"dec", "drdy", "cmpclk", "mcstep", "mcb", "mca", "dacrst", "phis", "phir", "six",
                "mid", "base2", "base1ii", "base1i", "join", "top2", "g1n", "g1p", "gps", "gpr"};
    if (index < 10)
      return $sformatf("d[%0d]", index);
    if (index < 20)
      return $sformatf("b[%0d]", index - 10);
    return singles[index - 20];
  endfunction

  always @(outputs or watching)
    if (watching)
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          seen[i] = 1'b1;

  int unknown_at_start;

  initial begin
    done = 1'b0;
    unknowns = 0;

    #(FALL_NS);
    unknown_at_start = 0;
    for (int i = 0; i < OUTPUTS; i++)
      unknown_at_start += outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    rst_n = 1'b0;
    #0.001;
    watching = 1'b1;

    repeat (3) @(posedge clk);
    if (RELEASE_HIGH)
      @(posedge clk);
    else
      @(negedge clk);
    #(RELEASE_NS);
    rst_n = 1'b1;

    // frame 0 starts at the next rising edge, and the window closes at its first strobe or its end
    @(posedge clk);
    for (int edges = 0; edges < 16; edges++) begin
      @(posedge clk);
      #1;
      if (drdy === 1'b1)
        break;
    end
    watching = 1'b0;

    $display("release with CLK %s: %0d of %0d outputs unknown before RST_N fell", phase(), unknown_at_start, OUTPUTS);
    for (int i = 0; i < OUTPUTS; i++)
      if (seen[i]) begin
        unknowns++;
        $display("release with CLK %s: %s unknown", phase(), name_of(i));
      end
    done = 1'b1;
  end

endmodule


module kc_sar_reset_tb;

  localparam realtime HALF_NS = 31.25;

  logic clk = 1'b0;
  int   unknowns_high, unknowns_low;
  bit   done_high, done_low;

  always #(HALF_NS) clk = ~clk;

  kc_sar_reset_run #(.RELEASE_HIGH(1'b1)) high (.clk(clk), .unknowns(unknowns_high), .done(done_high));
  kc_sar_reset_run #(.RELEASE_HIGH(1'b0)) low (.clk(clk), .unknowns(unknowns_low), .done(done_low));

  initial begin
    wait (done_high && done_low);
    $display("outputs unknown: %0d with RST_N released while CLK is high, %0d while it is low", unknowns_high, unknowns_low);
    $display("reset_unknowns = %0d", unknowns_high + unknowns_low);
    $finish;
  end

  initial begin
    #5000;
    $display("reset test did not finish");
    $fatal(1);
  end

endmodule
