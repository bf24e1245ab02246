`timescale 1ns / 1ps

package kc_column_levels;

  localparam int MINUS6 = 0;
  localparam int ZERO   = 1;
  localparam int PLUS6  = 2;

  // DeltaV = 0 sits at this code at every gain, the middle of the dark rows' band,
  // because kc_sar's reset codes were set from the ends bench to put it there
  localparam real DARK_CODE = 24.0;

  // the share state lies VREF/2 above the dark code, as B1 of the N side is still at VSSA
  localparam real SHARE_CODES = 256.0;

  function automatic int gain_of(input logic [2:0] setting);
    case (setting)
      3'b001:  return MINUS6;
      3'b100:  return PLUS6;
      default: return ZERO;
    endcase
  endfunction

  function automatic real full_scale(input int gain);
    case (gain)
      MINUS6:  return 1.0;
      PLUS6:   return 0.25;
      default: return 0.5;
    endcase
  endfunction

  function automatic real codes(input real delta_v, input int gain);
    return delta_v / full_scale(gain) * 1024.0;
  endfunction

  // kc_sar's reset codes (doc/design.md, Dark level), which must change here with the RTL
  function automatic int reset_code(input int gain);
    case (gain)
      MINUS6:  return 526;
      PLUS6:   return 375;
      default: return 494;
    endcase
  endfunction

  // Icarus 13 misreads $isunknown of some concatenations, so the bench reduces the bits itself
  function automatic bit unknown(input logic [63:0] bits);
    return (^bits) === 1'bx;
  endfunction

  function automatic string gain_name(input int gain);
    case (gain)
      MINUS6:  return "-6 dB";
      PLUS6:   return "+6 dB";
      default: return "0 dB";
    endcase
  endfunction

endpackage


module kc_column (
  input  logic       phir,
  input  logic       phis,
  input  logic       join_,
  input  logic       base1i,
  input  logic       base1ii,
  input  logic       mid,
  input  logic       six,
  input  logic       dacrst,
  input  logic       mca,
  input  logic       mcb,
  input  logic       cmpclk,
  input  logic [9:0] b,
  input  real        vin,
  output logic       cmp
);

  import kc_column_levels::*;

  localparam realtime DECIDE_NS = 2.0;

  real        offset;
  real        noise [0:10];
  bit         hold_checked;
  int         misses;
  int         bit_evaluations;
  real        held_rst, held_sig;
  logic [9:0] dac_zero;

  logic [9:0] evaluated_b;
  logic [5:0] evaluated_switches;

  initial begin
    offset = 0.0;
    hold_checked = 1'b1;
    misses = 0;
    bit_evaluations = 0;
    cmp = 1'b0;
    for (int k = 0; k <= 10; k++)
      noise[k] = 0.0;
  end

  // sampling and DAC reset
  always @(negedge phir) held_rst = vin;
  always @(negedge phis) held_sig = vin;

  always @(negedge dacrst) begin
    dac_zero = b;
    bit_evaluations = 0;
  end

  task automatic miss(input string text);
    misses++;
    if (misses <= 20)
      $display("miss at %.2f ns: comparator %s", $realtime, text);
  endtask

  // comparator
  always @(posedge cmpclk) begin
    #DECIDE_NS;
    evaluated_b = b;
    evaluated_switches = {join_, base1i, base1ii, mid, six, mcb};
    evaluate();
  end

  // a reset that cuts an evaluation short moves the switches at once, so the bench clears hold_checked then
  always @(negedge cmpclk)
    if (hold_checked && ({join_, base1i, base1ii, mid, six, mcb} !== evaluated_switches || b !== evaluated_b))
      miss("saw the stack or the DAC code move within an evaluation");

  task automatic evaluate;
    int  gain;
    real delta_v, level, spread;

    if (unknown({join_, base1i, base1ii, mid, six, mca, mcb, b, dac_zero})) begin
      miss($sformatf("clocked with an unknown switch or code (join base1i base1ii mid six mca mcb %b, b %b, DAC reset at %b)",
                     {join_, base1i, base1ii, mid, six, mca, mcb}, b, dac_zero));
      cmp = 1'bx;
      return;
    end

    gain = !mca ? MINUS6 : mcb ? PLUS6 : ZERO;
    if (!mca && mcb) begin
      miss("clocked with mcb but not mca");
      cmp = 1'bx;
      return;
    end

    // inputs relative to the DAC's reset point, with DeltaV = 0 at the dark code
    delta_v = held_rst - held_sig;
    level = DARK_CODE - reset_code(gain) + offset;

    if (join_ && !mid && !six && !base1i && !base1ii) begin
      level += SHARE_CODES + codes(delta_v, MINUS6);
      spread = noise[0];
    end else begin
      if (join_ && !mid && !six && base1i && base1ii && gain == MINUS6)
        level += codes(delta_v, MINUS6);
      else if (!join_ && mid && !six && base1i && base1ii && gain == ZERO)
        level += codes(delta_v, ZERO);
      else if (!join_ && mid && six && !base1i && base1ii && gain == PLUS6)
        level += codes(delta_v, PLUS6);
      else begin
        miss($sformatf("clocked in no stack state of %s (join %b base1i %b base1ii %b mid %b six %b)",
                       gain_name(gain), join_, base1i, base1ii, mid, six));
        cmp = 1'bx;
        return;
      end

      bit_evaluations++;
      if (bit_evaluations > 10) begin
        miss("clocked more than ten times after the range check");
        cmp = 1'bx;
        return;
      end
      spread = noise[bit_evaluations];
    end

    cmp = level + spread >= real'(b) - real'(dac_zero);
  endtask

endmodule
