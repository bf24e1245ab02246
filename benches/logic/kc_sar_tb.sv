`timescale 1ns / 1ps

module kc_sar_tb;

  import kc_column_levels::*;

  localparam realtime HALF_NS   = 31.25;
  localparam realtime SAMPLE_NS = 2.0;
  localparam realtime VSIG_NS   = 10.0;
  localparam int      SEED      = 1;
  localparam int      MOST      = 2000;
  localparam int      SHOWN     = 30;

  // case kinds
  localparam int FIRST_DARK     = 0;
  localparam int RANDOM_MINUS6  = 1;
  localparam int RANDOM_ZERO    = 2;
  localparam int RANDOM_PLUS6   = 3;
  localparam int RANDOM_OTHER   = 4;
  localparam int ENDS           = 5;
  localparam int OVER_RANGE     = 6;
  localparam int REPEATED       = 7;
  localparam int TEST_MODE      = 8;
  localparam int CHANGES        = 9;
  localparam int AFTER_RESET    = 10;
  localparam int KINDS          = 11;

  localparam int NO_STACK = 0;
  localparam int MID      = 1;
  localparam int MID_SIX  = 2;

  function automatic string kind_name(input int kind);
    case (kind)
      FIRST_DARK:    return "dark first frame after power-up";
      RANDOM_MINUS6: return "random level at -6 dB";
      RANDOM_ZERO:   return "random level at 0 dB";
      RANDOM_PLUS6:  return "random level at +6 dB";
      RANDOM_OTHER:  return "random level, GAIN not one-hot";
      ENDS:          return "codes 0 and 1023";
      OVER_RANGE:    return "over range and the range threshold";
      REPEATED:      return "repeated codes";
      TEST_MODE:     return "test mode";
      CHANGES:       return "GAIN, TEST and TCODE changed within the frame before";
      AFTER_RESET:   return "first frame after RST_N mid-frame";
      default:       return "unknown";
    endcase
  endfunction

  // range thresholds at kc_sar's distances from the reset codes (doc/design.md, Range check)
  function automatic real threshold(input int gain);
    return reset_code(gain) + (gain == PLUS6 ? 282.0 : 384.0);
  endfunction

  // device under test and the behavioural converter
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] gain = 3'b010;
  logic       test = 1'b0;
  logic [9:0] tcode = 10'd0;
  real        vin = 1.35;

  logic gpr, gps, g1p, g1n, top2, join_, base1i, base1ii, base2, mid, six;
  logic phir, phis, dacrst, mca, mcb, mcstep, cmpclk, cmp, drdy, dec;
  logic [9:0] b, d;

  kc_sar dut (
    .clk(clk), .rst_n(rst_n), .gain(gain), .test(test), .tcode(tcode), .cmp(cmp),
    .gpr(gpr), .gps(gps), .g1p(g1p), .g1n(g1n), .top2(top2), .\join (join_),
    .base1i(base1i), .base1ii(base1ii), .base2(base2), .mid(mid), .six(six),
    .phir(phir), .phis(phis), .dacrst(dacrst), .mca(mca), .mcb(mcb), .mcstep(mcstep),
    .cmpclk(cmpclk), .b(b), .d(d), .drdy(drdy), .dec(dec)
  );

  kc_column column (
    .phir(phir), .phis(phis), .join_(join_), .base1i(base1i), .base1ii(base1ii), .mid(mid), .six(six),
    .dacrst(dacrst), .mca(mca), .mcb(mcb), .cmpclk(cmpclk), .b(b), .vin(vin), .cmp(cmp)
  );

  always #(HALF_NS) clk = ~clk;

  // frames
  int         frames;
  int         frame_kind [MOST];
  logic [2:0] frame_gain [MOST];
  logic       frame_test [MOST];
  logic [9:0] frame_tcode [MOST];
  real        frame_level [MOST];
  real        frame_vrst [MOST];
  real        frame_offset [MOST];
  real        frame_noise [MOST * 11];
  int         frame_change_half [MOST];
  int         frame_reset_half [MOST];
  real        frame_reset_ns [MOST];
  int         frame_reset_halves [MOST];
  bit         frame_release_high [MOST];

  int         expect_code [MOST];
  logic [9:0] expect_decisions [MOST];
  int         expect_stack [MOST];

  // random numbers
  integer seed = SEED;
  real    column_offset;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  function automatic int pick(input int low, input int high);
    return low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  function automatic real level_at_code(input real code, input logic [2:0] setting, input real offset);
    return (code - DARK_CODE - offset) * full_scale(gain_of(setting)) / 1024.0;
  endfunction

  function automatic real level_at_share(input real code, input real offset);
    return (code - DARK_CODE - SHARE_CODES - offset) * full_scale(MINUS6) / 1024.0;
  endfunction

  function automatic real random_level(input logic [2:0] setting);
    real scale;
    scale = full_scale(gain_of(setting));
    if (pick(1, 100) <= 15)
      return uniform(-0.1, 1.0);
    return uniform(-0.05 * scale, 1.05 * scale);
  endfunction

  function automatic logic [2:0] one_hot(input int index);
    return index == 0 ? 3'b001 : index == 1 ? 3'b010 : 3'b100;
  endfunction

  task automatic add(input int kind, input logic [2:0] setting, input real level, input logic test_mode, input logic [9:0] code);
    int n;
    n = frames++;
    frame_kind[n] = kind;
    frame_gain[n] = setting;
    frame_test[n] = test_mode;
    frame_tcode[n] = code;
    frame_level[n] = level;
    frame_vrst[n] = uniform(1.2, 1.5);
    frame_offset[n] = column_offset;
    for (int k = 0; k <= 10; k++)
      frame_noise[n * 11 + k] = 0.0;
    frame_change_half[n] = pick(1, 31);
    frame_reset_half[n] = -1;
    frame_reset_ns[n] = 0.0;
    frame_reset_halves[n] = 0;
    frame_release_high[n] = 1'b0;
  endtask

  // a count of 10 puts the level half a code above the held code and 0 half a code below,
  // and 5 puts it on the code with a comparator that alternates by 0.25 codes
  task automatic add_test(input int kind, input logic [2:0] setting, input logic [9:0] code, input int count);
    real x;
    x = count == 10 ? code + 0.5 : count == 0 ? code - 0.5 : code;
    add(kind, setting, level_at_code(x, setting, column_offset), 1'b1, code);
    if (count == 5)
      for (int k = 1; k <= 10; k++)
        frame_noise[(frames - 1) * 11 + k] = k % 2 ? 0.25 : -0.25;
  endtask

  task automatic cut_by_reset(input int n, input int half, input bit release_high);
    frame_reset_half[n] = half;
    frame_reset_ns[n] = uniform(5.0, 25.0);
    frame_reset_halves[n] = pick(2, 9);
    frame_release_high[n] = release_high;
  endtask

  task automatic build;
    logic [2:0] setting;
    real        level;
    int         kind, resets;

    frames = 0;
    column_offset = uniform(-15.6, 15.6);

    // dark frames from power-up, with a strobe each
    add(FIRST_DARK, 3'b010, 0.0, 1'b0, 10'd0);
    repeat (7)
      add(REPEATED, 3'b010, 0.0, 1'b0, 10'd0);

    // code range ends
    for (int g = 0; g < 3; g++) begin
      setting = one_hot(g);
      column_offset = uniform(-15.6, 15.6);
      add(ENDS, setting, -0.1, 1'b0, 10'd0);
      add(ENDS, setting, level_at_code(0.5, setting, column_offset), 1'b0, 10'd0);
      add(ENDS, setting, level_at_code(1.5, setting, column_offset), 1'b0, 10'd0);
      add(ENDS, setting, level_at_code(511.5, setting, column_offset), 1'b0, 10'd0);
      add(ENDS, setting, level_at_code(512.5, setting, column_offset), 1'b0, 10'd0);
      add(ENDS, setting, level_at_code(1022.5, setting, column_offset), 1'b0, 10'd0);
      add(ENDS, setting, level_at_code(1023.5, setting, column_offset), 1'b0, 10'd0);
      add(ENDS, setting, full_scale(g), 1'b0, 10'd0);
    end

    // over range at 0 and +6 dB, converted in range just below the threshold, and -6 dB at 1 V
    for (int g = 1; g < 3; g++) begin
      setting = one_hot(g);
      column_offset = uniform(-15.6, 15.6);
      add(OVER_RANGE, setting, 1.0, 1'b0, 10'd0);
      add(OVER_RANGE, setting, uniform(1.1, 2.0) * full_scale(g), 1'b0, 10'd0);
      add(OVER_RANGE, setting, level_at_share(threshold(g) + 0.5, column_offset), 1'b0, 10'd0);
      add(OVER_RANGE, setting, level_at_share(threshold(g) - 0.5, column_offset), 1'b0, 10'd0);
      add(OVER_RANGE, setting, 1.0, 1'b1, 10'd64);
      add(OVER_RANGE, setting, level_at_share(threshold(g) + 0.5, column_offset), 1'b1, 10'd341);
      add(OVER_RANGE, setting, level_at_share(threshold(g) - 0.5, column_offset), 1'b1, 10'd960);
    end
    add(OVER_RANGE, 3'b001, 1.0, 1'b0, 10'd0);
    add(OVER_RANGE, 3'b001, 1.0, 1'b1, 10'd960);

    // repeated codes
    for (int g = 0; g < 3; g++) begin
      setting = one_hot(g);
      level = random_level(setting);
      repeat (8)
        add(REPEATED, setting, level, 1'b0, 10'd0);
    end

    // test mode, entered from and left to normal frames, and repeated counts
    for (int g = 0; g < 3; g++) begin
      setting = one_hot(g);
      column_offset = uniform(-15.6, 15.6);
      add(TEST_MODE, setting, random_level(setting), 1'b0, 10'd0);
      for (int c = 0; c < 3; c++)
        for (int k = 0; k < 3; k++)
          add_test(TEST_MODE, setting, c == 0 ? 10'd64 : c == 1 ? 10'd341 : 10'd960, k * 5);
      repeat (3)
        add_test(REPEATED, setting, 10'd341, 10);
      repeat (3)
        add_test(REPEATED, setting, 10'd64, 0);
      repeat (3)
        add_test(REPEATED, setting, 10'd960, 5);
      add(TEST_MODE, setting, random_level(setting), 1'b0, 10'd0);
    end

    // every setting changes from one frame to the next
    for (int i = 0; i < 80; i++) begin
      setting = pick(0, 7);
      column_offset = uniform(-15.6, 15.6);
      add(CHANGES, setting, random_level(setting), pick(0, 2) == 0, pick(0, 1023));
    end

    // random levels, a new column every 25 frames, a noisy comparator in a quarter of them,
    // and RST_N cut into one frame in 25 at every half in turn
    resets = 0;
    for (int i = 0; i < 1200; i++) begin
      if (i % 25 == 0)
        column_offset = uniform(-15.6, 15.6);
      if (pick(1, 100) <= 5) begin
        setting = pick(0, 7);
        while (setting == 3'b001 || setting == 3'b010 || setting == 3'b100)
          setting = pick(0, 7);
        kind = RANDOM_OTHER;
      end else begin
        setting = one_hot(pick(0, 2));
        kind = setting == 3'b001 ? RANDOM_MINUS6 : setting == 3'b010 ? RANDOM_ZERO : RANDOM_PLUS6;
      end
      add(kind, setting, random_level(setting), 1'b0, 10'd0);
      if (pick(1, 4) == 1)
        for (int k = 0; k <= 10; k++)
          frame_noise[(frames - 1) * 11 + k] = uniform(-2.0, 2.0);
      if (i % 25 == 12) begin
        cut_by_reset(frames - 1, resets % 32, resets % 2);
        resets++;
      end
    end

    for (int n = 1; n < frames; n++)
      if (frame_reset_half[n - 1] >= 0)
        frame_kind[n] = AFTER_RESET;
  endtask

  // reference search and range rule
  task automatic reference(input int n);
    int         g, code, count, trial;
    real        x, share;
    logic [9:0] decisions;
    logic       decision;

    g = gain_of(frame_gain[n]);
    x = DARK_CODE + codes(frame_level[n], g) + frame_offset[n];
    share = DARK_CODE + SHARE_CODES + codes(frame_level[n], MINUS6) + frame_offset[n];

    if (g != MINUS6 && share + frame_noise[n * 11] >= threshold(g)) begin
      expect_code[n] = frame_test[n] ? 10 : 1023;
      expect_decisions[n] = 10'h3ff;
      expect_stack[n] = NO_STACK;
      return;
    end

    code = 0;
    count = 0;
    for (int k = 1; k <= 10; k++) begin
      trial = frame_test[n] ? frame_tcode[n] : code + (1 << (10 - k));
      decision = x + frame_noise[n * 11 + k] >= trial;
      decisions[10 - k] = decision;
      count += decision;
      if (decision && !frame_test[n])
        code = trial;
    end
    expect_code[n] = frame_test[n] ? count : code;
    expect_decisions[n] = decisions;
    expect_stack[n] = g == MINUS6 ? NO_STACK : g == ZERO ? MID : MID_SIX;
  endtask

  // results
  int failures = 0;
  int checked = 0;
  int kind_checked [KINDS];
  int kind_failed [KINDS];

  task automatic fail(input string text);
    failures++;
    if (failures <= SHOWN)
      $display("miss at %.2f ns: %s", $realtime, text);
  endtask

  // what the bench saw of the frame under way
  bit         previous_completed;
  int         previous;
  bit         d_known;
  logic [9:0] d_expected;
  logic [9:0] dec_seen;
  bit         mid_held, mid_seen, six_held, six_seen, join_held, join_seen;

  task automatic clear_records;
    dec_seen = 10'bx;
    mid_held = 1'b1;
    six_held = 1'b1;
    join_held = 1'b1;
    mid_seen = 1'b0;
    six_seen = 1'b0;
    join_seen = 1'b0;
  endtask

  function automatic bit stack_as_expected(input int stack);
    case (stack)
      NO_STACK: return !mid_seen && !six_seen && join_held;
      MID:      return mid_held && !six_seen && !join_seen;
      default:  return mid_held && six_held && !join_seen;
    endcase
  endfunction

  function automatic string stack_seen;
    if (!mid_seen && !six_seen && join_held)
      return "no stack";
    if (mid_held && !six_seen && !join_seen)
      return "the 0 dB stack";
    if (mid_held && six_held && !join_seen)
      return "the +6 dB stack";
    return "a broken stack";
  endfunction

  task automatic judge(input int p);
    bit         ok;
    logic [9:0] code;
    code = expect_code[p];
    ok = drdy === 1'b1 && d === code && dec_seen === expect_decisions[p] && stack_as_expected(expect_stack[p]);
    checked++;
    kind_checked[frame_kind[p]]++;
    if (!ok) begin
      kind_failed[frame_kind[p]]++;
      fail($sformatf("frame %0d (%s, GAIN %b, TEST %b, TCODE %0d, DeltaV %.6f V, offset %.2f codes): DRDY %b, D %0d for %0d, DEC %b for %b, %s",
                     p, kind_name(frame_kind[p]), frame_gain[p], frame_test[p], frame_tcode[p], frame_level[p], frame_offset[p],
                     drdy, d, expect_code[p], dec_seen, expect_decisions[p], stack_seen()));
    end
    d_expected = d;
    d_known = 1'b1;
  endtask

  // sampled 2 ns after the edge that starts half h of frame n
  task automatic sample(input int n, input int h);
    logic expect_drdy;

    if (unknown({gpr, gps, g1p, g1n, top2, join_, base1i, base1ii, base2, mid, six,
                    phir, phis, dacrst, mca, mcb, mcstep, cmpclk, b, d, drdy, dec}))
      fail($sformatf("an output is unknown in half %0d of frame %0d", h, n));

    // strobe and code
    expect_drdy = h <= 1 && previous_completed;
    if (h == 0 && previous_completed)
      judge(previous);
    else if (drdy !== expect_drdy)
      fail($sformatf("DRDY %b in half %0d of frame %0d", drdy, h, n));
    if (d_known && d !== d_expected)
      fail($sformatf("D moved to %0d from %0d in half %0d of frame %0d", d, d_expected, h, n));

    // decisions and the stack
    if (h >= 13 && h % 2)
      dec_seen[(31 - h) / 2] = dec;
    if (h >= 11 && h <= 30) begin
      mid_held &= mid === 1'b1;
      six_held &= six === 1'b1;
      join_held &= join_ === 1'b1;
      mid_seen |= mid !== 1'b0;
      six_seen |= six !== 1'b0;
      join_seen |= join_ !== 1'b0;
    end

    // switch pairs that must never close together
    if ((top2 & base2) === 1'b1)
      fail($sformatf("top2 and base2 in half %0d of frame %0d", h, n));
    if ((g1n & (base1i | base1ii)) === 1'b1)
      fail($sformatf("g1n and base1 in half %0d of frame %0d", h, n));
    if ((base1i & six) === 1'b1)
      fail($sformatf("base1i and six in half %0d of frame %0d", h, n));
    if ((join_ & mid) === 1'b1)
      fail($sformatf("join and mid in half %0d of frame %0d", h, n));
    if ((base2 & mid) === 1'b1 && h != 31)
      fail($sformatf("base2 and mid in half %0d of frame %0d", h, n));
  endtask

  // in reset every output holds its half 31 state, with b at the 0 dB reset code and dacrst high
  task automatic sample_reset(input int n);
    logic [16:0] seen;
    seen = {gpr, gps, g1p, g1n, top2, join_, base1i, base1ii, base2, mid, six, phir, phis, dacrst, mcstep, cmpclk, drdy};
    if (seen !== 17'b1110_0011_1100_0100_0 || b !== reset_code(ZERO))
      fail($sformatf("in reset after frame %0d, gpr gps g1p g1n top2 join base1i base1ii base2 mid six phir phis dacrst mcstep cmpclk drdy %b and b %0d",
                     n, seen, b));
  endtask

  task automatic drive_settings(input int n);
    gain = frame_gain[n];
    test = frame_test[n];
    tcode = frame_tcode[n];
  endtask

  task automatic drive_column(input int n);
    vin = frame_vrst[n];
    column.offset = frame_offset[n];
    for (int k = 0; k <= 10; k++)
      column.noise[k] = frame_noise[n * 11 + k];
  endtask

  task automatic run_frame(input int n);
    bit next;
    next = n + 1 < frames;

    @(posedge clk);
    #(SAMPLE_NS);
    sample(n, 0);
    clear_records();

    for (int h = 0; h < 32; h++) begin
      if (h > 0) begin
        if (h % 2)
          @(negedge clk);
        else
          @(posedge clk);
        #(SAMPLE_NS);
        sample(n, h);
      end

      if (frame_reset_half[n] == h) begin
        #(frame_reset_ns[n] - SAMPLE_NS);
        column.hold_checked = 1'b0;
        rst_n = 1'b0;
        previous_completed = 1'b0;
        d_known = 1'b0;
        #1;
        sample_reset(n);
        repeat (frame_reset_halves[n]) begin
          @(clk);
          #(SAMPLE_NS);
          sample_reset(n);
        end
        if (next) begin
          drive_settings(n + 1);
          drive_column(n + 1);
        end
        if (frame_release_high[n])
          @(posedge clk);
        else
          @(negedge clk);
        #(uniform(5.0, 25.0));
        rst_n = 1'b1;
        column.hold_checked = 1'b1;
        return;
      end

      if (h == 3) begin
        #(VSIG_NS - SAMPLE_NS);
        vin = frame_vrst[n] - frame_level[n];
      end
      if (next && h == frame_change_half[n + 1])
        drive_settings(n + 1);
      if (next && h == 31)
        drive_column(n + 1);
    end

    previous_completed = 1'b1;
    previous = n;
  endtask

  initial begin
    build();
    for (int n = 0; n < frames; n++)
      reference(n);
    foreach (kind_checked[k]) begin
      kind_checked[k] = 0;
      kind_failed[k] = 0;
    end

    // a reset edge, since kc_sar's registers start unknown
    #1;
    rst_n = 1'b0;
    drive_settings(0);
    drive_column(0);
    previous_completed = 1'b0;
    d_known = 1'b0;
    repeat (3) @(posedge clk);
    #(HALF_NS + 10.0);
    rst_n = 1'b1;

    for (int n = 0; n < frames; n++)
      run_frame(n);
    @(posedge clk);
    #(SAMPLE_NS);
    sample(frames, 0);

    failures += column.misses;
    for (int k = 0; k < KINDS; k++)
      $display("case %-55s checked %4d  missed %4d", kind_name(k), kind_checked[k], kind_failed[k]);
    $display("comparator misses %0d", column.misses);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
