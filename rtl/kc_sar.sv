module kc_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] gain,
  input  logic       test,
  input  logic [9:0] tcode,
  input  logic       cmp,
  output logic       gpr,
  output logic       gps,
  output logic       g1p,
  output logic       g1n,
  output logic       top2,
  output logic       \join ,
  output logic       base1i,
  output logic       base1ii,
  output logic       base2,
  output logic       mid,
  output logic       six,
  output logic       phir,
  output logic       phis,
  output logic       dacrst,
  output logic       mca,
  output logic       mcb,
  output logic       mcstep,
  output logic       cmpclk,
  output logic [9:0] b,
  output logic [9:0] d,
  output logic       drdy,
  output logic       dec
);

  // DAC codes, tuned from simulation
  // the reset code sets the dark code of each gain, and each range threshold
  // keeps its distance from the reset code of its gain
  localparam logic [9:0] RESET_MINUS6  = 10'd526;
  localparam logic [9:0] RESET_0DB     = 10'd494;
  localparam logic [9:0] RESET_PLUS6   = 10'd375;
  localparam logic [9:0] THRESHOLD_0DB = RESET_0DB + 10'd384;
  localparam logic [9:0] THRESHOLD_6DB = RESET_PLUS6 + 10'd282;
  localparam logic [9:0] MIDSCALE      = 10'd512;

  // cycle c holds half cycles 2c and 2c + 1, so a falling-edge register
  // decoding cycle c sets its value for half cycles 2c + 1 and 2c + 2.
  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic       running;
  logic       frame_end;

  logic       minus6, plus6, test_mode;
  logic [9:0] test_code;

  logic       phir_rise, phis_rise, join_rise, mid_rise;
  logic       join_fall, mid_fall, base2_fall, hold_fall, cmp_enable;
  logic       base1i_fall, base1ii_fall, sample_rise;

  logic       over, over_now, in_range, stack_edge, bit_edge, decision;
  logic [9:0] trial, sar_next, result, reset_code;
  logic [3:0] count, count_next;

  assign next_cycle = cycle + 4'd1;
  assign frame_end  = cycle == 4'd15;

  // rising-edge registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= 4'd15;
      running   <= 1'b0;
      minus6    <= 1'b0;
      plus6     <= 1'b0;
      test_mode <= 1'b0;
      test_code <= 10'd0;
      dacrst    <= 1'b1;
      phir_rise <= 1'b0;
      phis_rise <= 1'b0;
      join_rise <= 1'b0;
      mid_rise  <= 1'b1;
      sample_rise <= 1'b0;
      drdy      <= 1'b0;
      d         <= 10'd0;
    end else begin
      cycle     <= next_cycle;
      running   <= 1'b1;
      dacrst    <= (next_cycle <= 4'd3);
      phir_rise <= (next_cycle <= 4'd1);
      phis_rise <= next_cycle == 4'd2 || next_cycle == 4'd3;
      join_rise <= next_cycle >= 4'd4;
      mid_rise  <= next_cycle != 4'd0;
      sample_rise <= next_cycle <= 4'd3;
      drdy      <= frame_end && running;

      if (frame_end && running)
        d <= result;

      // frame settings
      if (frame_end) begin
        minus6    <= gain == 3'b001;
        plus6     <= gain == 3'b100;
        test_mode <= test;
        test_code <= tcode;
      end
    end
  end

  assign reset_code = minus6 ? RESET_MINUS6 : plus6 ? RESET_PLUS6 : RESET_0DB;

  // range check and decisions
  assign stack_edge = cycle >= 4'd5 && cycle <= 4'd14;
  assign bit_edge   = cycle >= 4'd6 && running;
  assign over_now   = cycle == 4'd5 ? !minus6 && cmp : over;
  assign in_range   = !over_now;

  // an over-range frame decides 1 in every bit cycle, so b walks up to 1023
  assign decision   = over || cmp;

  // SAR step
  assign trial      = 10'd1 << (4'd15 - cycle);
  assign sar_next   = (b & ~trial) | (decision ? trial : 10'd0) | (trial >> 1);
  assign count_next = count + {3'd0, decision};

  // falling-edge registers
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gpr        <= 1'b1;
      gps        <= 1'b1;
      top2       <= 1'b0;
      base1i_fall  <= 1'b1;
      base1ii_fall <= 1'b1;
      base2_fall <= 1'b1;
      hold_fall  <= 1'b0;
      join_fall  <= 1'b0;
      six        <= 1'b0;
      mid_fall   <= 1'b1;
      mcstep     <= 1'b0;
      cmp_enable <= 1'b0;
      b          <= RESET_0DB;
      over       <= 1'b0;
      count      <= 4'd0;
      dec        <= 1'b0;
      result     <= 10'd0;
    end else begin
      gpr        <= cycle == 4'd15 || cycle == 4'd0;
      gps        <= cycle == 4'd15 || cycle <= 4'd2;
      top2       <= cycle == 4'd3;
      base1ii_fall <= stack_edge || cycle == 4'd15;
      base1i_fall  <= (stack_edge && !(plus6 && in_range)) || cycle == 4'd15;
      hold_fall  <= cycle == 4'd3 || cycle == 4'd4;
      base2_fall <= cycle == 4'd4 || (stack_edge && (minus6 || over_now)) || cycle == 4'd15;
      join_fall  <= cycle == 4'd3 || cycle == 4'd4 || (stack_edge && (minus6 || over_now));
      six        <= stack_edge && plus6 && in_range;
      mid_fall   <= cycle == 4'd15 || (stack_edge && !minus6 && in_range);
      mcstep     <= !minus6 && cycle >= 4'd4 && cycle <= 4'd14;
      cmp_enable <= (cycle == 4'd4 && !minus6) || (stack_edge && in_range);

      if (cycle == 4'd5) begin
        over  <= over_now;
        count <= 4'd0;
      end

      // DAC code
      if (cycle == 4'd4)
        b <= minus6 ? RESET_MINUS6 : plus6 ? THRESHOLD_6DB : THRESHOLD_0DB;
      else if (cycle == 4'd5)
        b <= test_mode ? test_code : MIDSCALE;
      else if (bit_edge && !frame_end && !test_mode)
        b <= sar_next;
      else if (frame_end || cycle <= 4'd3)
        b <= reset_code;

      if (bit_edge) begin
        dec   <= decision;
        count <= count_next;
      end

      if (bit_edge && frame_end)
        result <= test_mode ? {6'd0, count_next} : sar_next;
    end
  end

  // each gate joins a rising-edge and a falling-edge register, so only one
  // input moves at a clock edge. a reset asserted in half cycle 3 or 7 still
  // moves both inputs of phir or phis at once.
  assign phir    = phir_rise & gpr;
  assign phis    = phis_rise & gps;
  assign \join   = join_rise & join_fall;
  assign mid     = mid_rise & mid_fall;
  assign base2   = mid_rise & base2_fall;
  assign base1i  = mid_rise & base1i_fall;
  assign base1ii = mid_rise & base1ii_fall;

  // the base plates of C1 stay at VSSA from the join to the range check and
  // move to BASE with the stack, so no plate floats while another one steps.
  // they stay at BASE through the equalize half, so g1n, which would short VREF
  // to VSSA on the n side, waits for the next frame.
  assign g1p     = gpr | (join_rise & hold_fall);
  assign g1n     = (gps & sample_rise) | (join_rise & hold_fall);
  assign mca     = !minus6;
  assign mcb     = plus6;

  // cmp_enable changes only while clk is low
  assign cmpclk  = clk & cmp_enable;

endmodule
