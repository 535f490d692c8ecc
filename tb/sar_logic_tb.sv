`timescale 1ns / 1ps

// Self-checking testbench of the SAR logic around a behavioural converter.
module sar_logic_tb;

  localparam real PERIOD = 30517.578;  // 32.768 kHz
  localparam real VREF_WIDE = 0.5;
  localparam real VREF_NARROW = 0.125;
  localparam int  MIN_FRAMES = 2450;    // frames the sequence below must check
  localparam int  WATCHDOG_FRAMES = 3000;  // frames before the bench gives up

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       narrow = 1'b1;
  logic       auto_range = 1'b0;
  logic [1:0] release_sel = 2'd0;
  logic       cmp = 1'b0;
  logic       smp, smp_top, conv, clkc, narrow_q, eoc, dout_narrow;
  logic [9:0] dp, dn, dout;

  sar_logic dut (
    .clk, .rst_n, .narrow, .auto_range, .release_sel, .cmp,
    .smp, .smp_top, .conv, .dp, .dn, .clkc,
    .narrow_q, .dout, .eoc, .dout_narrow
  );

  always #(PERIOD / 2) clk = ~clk;

  sar_logic_reset_test reset_test ();
  sar_logic_reset_test #(.AUTO(1'b1)) reset_test_auto ();

  // CONVERTER MODEL
  real vdiff = 0.0;  // differential input
  real vheld = 0.0;  // input held on the top plates

  function automatic real lsb(input logic range_narrow);
    return 2.0 * (range_narrow ? VREF_NARROW : VREF_WIDE) / 1024.0;
  endfunction

  function automatic int ideal_code(input real v, input logic range_narrow);
    real x;
    x = $floor(v / lsb(range_narrow)) + 512.0;
    if (x < 0.0) return 0;
    if (x > 1023.0) return 1023;
    return int'(x);
  endfunction

  function automatic logic [9:0] trial_code(input int code, input int cycle);
    int bit_index;
    logic [9:0] above;
    if (cycle >= 31) return code[9:0];
    bit_index = (cycle <= 21) ? 9 : 30 - cycle;
    above = ~((10'd2 << bit_index) - 10'd1);
    return (code[9:0] & above) | (10'd1 << bit_index);
  endfunction

  always @(negedge smp_top) vheld = vdiff;

  // The comparator decides while clkc is high and its SR latch holds q.
  always @(posedge clkc) begin
    #200;
    cmp = vheld > (real'(dp) - 512.0) * lsb(narrow_q);
  end

  // FAILURE LOG
  int failures = 0;
  int phase = -3;  // expected cycle, see below
  int frame = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("FAIL %0t ns, frame %0d, cycle %0d: %s", $realtime, frame, phase, what);
  endtask

  task automatic expect_bit(input logic value, input logic wanted, input string name);
    if (value !== wanted) fail($sformatf("%s is %b, expected %b", name, value, wanted));
  endtask

  task automatic expect_word(input logic [9:0] value, input logic [9:0] wanted, input string name);
    if (value !== wanted) fail($sformatf("%s is %b, expected %b", name, value, wanted));
  endtask

  // EXPECTED CYCLE
  // The phase is -3 in reset, -2 and -1 while the reset synchroniser
  // releases, and 0 to 31 in a frame. The range and mode pins are taken on
  // the edge that starts cycle 30, or on the first edge after reset.
  logic       range_pin = 1'b0;
  logic       auto_pin = 1'b0;
  logic [1:0] release_pin = 2'd0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= -3;
    end else begin
      phase <= (phase == 31) ? 0 : phase + 1;
      if (phase == 29 || phase == -3) begin
        range_pin   <= narrow;
        auto_pin    <= auto_range;
        release_pin <= release_sel;
      end
    end

  // RANGE RULE
  // The range of each frame: the pin in manual mode, and in automatic mode
  // the rule on the code and range of the frame just ended, as dout and
  // dout_narrow gave them in cycle 31. quiet_run counts the quiet wide frames
  // in a row up to that frame.
  int quiet_run = 0;

  function automatic int release_frames(input logic [1:0] setting);
    case (setting)
      2'd0:    return 2;
      2'd1:    return 16;
      2'd2:    return 128;
      default: return 1024;
    endcase
  endfunction

  function automatic logic attack_code(input logic [9:0] code);
    return code < 10'd128 || code > 10'd895;
  endfunction

  function automatic logic quiet_code(input logic [9:0] code);
    return code >= 10'd448 && code <= 10'd575;
  endfunction

  task automatic rule_range(input logic [9:0] code, input logic code_narrow,
                            output logic range_narrow);
    range_narrow = 1'b0;
    if (!auto_pin) begin
      quiet_run = 0;
      range_narrow = range_pin;
    end else if (code_narrow) begin
      quiet_run = 0;
      range_narrow = !attack_code(code);
    end else if (quiet_code(code)) begin
      quiet_run++;
      if (quiet_run >= release_frames(release_pin)) begin
        quiet_run = 0;
        range_narrow = 1'b1;
      end
    end else begin
      quiet_run = 0;
    end
  endtask

  // CYCLE CHECKS
  event       frame_start, frame_end;
  int         frames_checked = 0;
  int         skip_frame = -1;
  int         expected_code = 0;
  logic       frame_range = 1'b0;
  logic       range_of_frame [0:WATCHDOG_FRAMES];
  logic [9:0] last_dp = '0, last_dout = '0;
  logic       last_dout_narrow = 1'b0;

  function automatic logic in_cycles(input int p, input int first, input int last);
    return p >= first && p <= last;
  endfunction

  task automatic check_high_half();
    int p;
    logic rule_narrow;
    p = phase;
    expect_bit(smp, in_cycles(p, 1, 19), "smp");
    expect_bit(smp_top, in_cycles(p, 1, 19), "smp_top");
    expect_bit(conv, in_cycles(p, 21, 31), "conv");
    expect_bit(clkc, 1'b0, "clkc");
    expect_bit(eoc, p == 31, "eoc");
    if (!in_cycles(p, 21, 31)) expect_word(dn, '0, "dn");

    if (p < 0) begin
      expect_word(dp, '0, "dp in reset");
      expect_word(dout, '0, "dout in reset");
      expect_bit(narrow_q, 1'b0, "narrow_q in reset");
      expect_bit(dout_narrow, 1'b0, "dout_narrow in reset");
      last_dp = '0;
      last_dout = '0;
      last_dout_narrow = 1'b0;
      quiet_run = 0;
      return;
    end

    if (p == 0) begin
      frame++;
      frame_range = narrow_q;
      range_of_frame[frame] = narrow_q;
      rule_range(last_dout, last_dout_narrow, rule_narrow);
      expect_bit(narrow_q, rule_narrow, "narrow_q against the range rule");
      -> frame_start;
    end
    expect_bit(narrow_q, frame_range, "narrow_q held through the frame");

    if (p <= 19) expect_word(dp, last_dp, "dp outside conversion");
    last_dp = dp;

    if (p == 20) expected_code = ideal_code(vheld, frame_range);
    if (p >= 20 && frame != skip_frame)
      expect_word(dp, trial_code(expected_code, p), "trial code dp");
    if (p >= 21) expect_word(dn, ~dp, "dn");

    if (p == 31) begin
      if (frame != skip_frame) begin
        expect_word(dout, expected_code[9:0], "dout");
        expect_bit(dout_narrow, frame_range, "dout_narrow");
        frames_checked++;
      end
      last_dout = dout;
      last_dout_narrow = dout_narrow;
      -> frame_end;
    end else begin
      expect_word(dout, last_dout, "dout held");
      expect_bit(dout_narrow, last_dout_narrow, "dout_narrow held");
    end
  endtask

  task automatic check_low_half();
    int p;
    p = phase;
    expect_bit(smp, in_cycles(p, 1, 19), "smp");
    expect_bit(smp_top, in_cycles(p, 1, 18), "smp_top");
    expect_bit(conv, in_cycles(p, 21, 31), "conv");
    expect_bit(clkc, in_cycles(p, 21, 30), "clkc");
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4);
    check_high_half();
    #(PERIOD / 2);
    check_low_half();
  end

  // Sampling and reference switches must never be on together.
  always @(smp or smp_top or conv or clkc)
    if ((smp === 1'b1 || smp_top === 1'b1) && (conv === 1'b1 || clkc === 1'b1))
      fail("sampling overlaps conversion");

  // SEQUENCE HELPERS
  task automatic wait_cycle(input int k);
    do begin
      @(posedge clk);
      #1;
    end while (phase != k);
  endtask

  task automatic convert(input real v);
    @(frame_start);
    vdiff = v;
    @(frame_end);
  endtask

  task automatic levels(input logic range_narrow);
    int codes [14] = '{0, 1, 2, 255, 256, 510, 511, 512, 513, 514, 767, 1021, 1022, 1023};
    real fractions [3] = '{0.001, 0.5, 0.999};
    real full_scale;
    full_scale = 2.0 * (range_narrow ? VREF_NARROW : VREF_WIDE);
    foreach (codes[i])
      foreach (fractions[j])
        convert((codes[i] - 512 + fractions[j]) * lsb(range_narrow));
    convert(-full_scale / 2.0);           // code 0
    convert(full_scale / 2.0);            // clips to 1023
    convert(-0.6 * full_scale);
    convert(0.6 * full_scale);
    convert(-1.2);
    convert(1.2);
  endtask

  task automatic random_levels(input logic range_narrow, inout int seed);
    real full_scale, u;
    full_scale = 2.0 * (range_narrow ? VREF_NARROW : VREF_WIDE);
    repeat (30) begin
      u = ($random(seed) & 32'hffff) / 65535.0;
      convert((u - 0.5) * 1.1 * full_scale);
    end
  endtask

  // AUTOMATIC RANGE HELPERS
  // An input is set 0.3 LSB into its code, which keeps it off the code edges
  // of the other range when a frame converts it there. Codes outside 0 to
  // 1023 stand for inputs a quarter of full scale beyond either end.
  localparam int MID = 512;        // quiet in the wide range, no attack
  localparam int NEAR_TOP = 1000;  // attack in the narrow range, 634 wide
  localparam int LOUD = 800;       // outside the quiet window
  localparam int CLIP_LOW = -256;
  localparam int CLIP_HIGH = 1279;

  function automatic real code_input(input int code, input logic range_narrow);
    return (code - 511.7) * lsb(range_narrow);
  endfunction

  // One frame at a code in the range that the frame starts in
  task automatic convert_code(input int code, output logic range_narrow);
    @(frame_start);
    range_narrow = frame_range;
    vdiff = code_input(code, frame_range);
    @(frame_end);
  endtask

  function automatic string range_name(input logic range_narrow);
    if (range_narrow === 1'b1) return "narrow";
    if (range_narrow === 1'b0) return "wide";
    return "unknown";
  endfunction

  task automatic expect_range(input logic value, input logic wanted, input string what);
    if (value !== wanted)
      fail($sformatf("%s is %s, expected %s", what, range_name(value), range_name(wanted)));
  endtask

  // Automatic mode at the shortest release until a frame converts narrow,
  // so the next frame is narrow too
  task automatic auto_narrow();
    logic range_narrow;
    auto_range = 1'b1;
    release_sel = 2'd0;
    repeat (6) begin
      convert_code(MID, range_narrow);
      if (range_narrow) return;
    end
    fail("automatic mode never released to the narrow range");
  endtask

  // An attack from a narrow frame, so the next frame is wide
  task automatic attack();
    logic range_narrow;
    convert_code(NEAR_TOP, range_narrow);
    expect_range(range_narrow, 1'b1, "attack frame");
  endtask

  // Quiet frames until one converts narrow, counting the wide ones before it
  task automatic count_to_release(input int limit, output int wide_frames);
    logic range_narrow;
    wide_frames = 0;
    forever begin
      convert_code(MID, range_narrow);
      if (range_narrow) return;
      wide_frames++;
      if (wide_frames > limit) begin
        fail($sformatf("no release after %0d quiet wide frames", wide_frames));
        return;
      end
    end
  endtask

  task automatic expect_release(input int wide_frames, input int wanted, input string what);
    if (wide_frames != wanted)
      fail($sformatf("%s released after %0d quiet wide frames, expected %0d",
                     what, wide_frames, wanted));
  endtask

  // Into cycle k of the next frame, 0.6 of a cycle after its rising edge,
  // or 0.75 of a cycle into cycle 0
  task automatic into_cycle(input int k);
    @(frame_start);
    if (k == 0) #(PERIOD / 2);
    else begin
      wait_cycle(k);
      #(0.6 * PERIOD);
    end
  endtask

  // Reset asserted 0.3 of a cycle into cycle k of the frame now starting
  task automatic reset_in_cycle(input int k);
    @(frame_start);
    if (k > 0) wait_cycle(k);
    #(0.3 * PERIOD);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  int seed = 1024;

  logic [10:0] ring_patterns [5] = '{
    11'b000_0000_0000, 11'b100_0000_0001, 11'b000_0011_0000,
    11'b111_1111_1111, 11'b001_0000_0000
  };
  logic [10:0] forced_ring;
  int force_cycles [8] = '{3, 18, 19, 20, 23, 27, 30, 31};
  int reset_cycles [6] = '{0, 10, 19, 20, 25, 31};
  int narrow_codes [8] = '{127, 128, 895, 896, 0, 1023, CLIP_LOW, CLIP_HIGH};
  bit narrow_attacks [8] = '{1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1};
  int wide_codes [4] = '{447, 448, 575, 576};
  bit wide_quiet [4] = '{1'b0, 1'b1, 1'b1, 1'b0};
  int release_counts [4] = '{2, 16, 128, 1024};
  int auto_reset_cycles [3] = '{5, 25, 31};

  initial begin : main
    int first;
    logic new_range;
    logic range_narrow;
    int wide_frames;

    // Range pin high from power-up
    vdiff = 0.0371;
    #(2.25 * PERIOD);
    rst_n = 1'b1;
    @(frame_end);
    if (frame != 1 || dout_narrow !== 1'b1 || range_of_frame[1] !== 1'b1)
      fail("first frame after reset is not in the range on the pin");

    // Levels in both ranges
    levels(1'b1);
    random_levels(1'b1, seed);
    @(frame_start);
    narrow = 1'b0;
    @(frame_end);
    @(frame_end);
    levels(1'b0);
    random_levels(1'b0, seed);

    // Range change in every cycle of a frame
    for (int k = 0; k < 32; k++) begin
      @(frame_start);
      first = frame;
      vdiff = 0.0623 - 0.003 * k;
      if (k == 0) #(PERIOD / 2);
      else begin
        wait_cycle(k);
        #(0.6 * PERIOD);
      end
      new_range = ~narrow;
      narrow = new_range;
      while (frame < first + 2) @(frame_end);
      if (k < 30 && range_of_frame[first + 1] !== new_range)
        fail($sformatf("range change in cycle %0d missed the next frame", k));
      if (range_of_frame[first + 2] !== new_range)
        fail($sformatf("range change in cycle %0d missed the frame after next", k));
    end

    // Illegal bit pointer states
    foreach (ring_patterns[i])
      foreach (force_cycles[j]) begin
        @(frame_start);
        first = frame;
        vdiff = -0.0417 + 0.0091 * i - 0.0013 * j;
        wait_cycle(force_cycles[j]);
        @(negedge clk);
        forced_ring = ring_patterns[i];
        force dut.ring = forced_ring;
        if (force_cycles[j] >= 19 && force_cycles[j] <= 30) skip_frame = first;
        @(negedge clk);
        release dut.ring;
        while (frame < first + 1) @(frame_end);
      end
    skip_frame = -1;

    // Reset at any cycle, range pin high for some
    foreach (reset_cycles[i]) begin
      @(frame_start);
      vdiff = 0.0089 * i - 0.021;
      wait_cycle(reset_cycles[i]);
      #(((i % 2) ? 0.75 : 0.3) * PERIOD);
      rst_n = 1'b0;
      #50;
      expect_bit(smp, 1'b0, "smp on reset");
      expect_bit(smp_top, 1'b0, "smp_top on reset");
      expect_bit(conv, 1'b0, "conv on reset");
      expect_bit(clkc, 1'b0, "clkc on reset");
      expect_word(dp, '0, "dp on reset");
      expect_word(dn, '0, "dn on reset");
      narrow = i % 2;
      repeat (2) @(negedge clk);
      #(PERIOD / 4);
      rst_n = 1'b1;
      @(frame_end);
      if (dout_narrow !== narrow)
        fail("first frame after reset is not in the range on the pin");
      convert(-vdiff);
    end

    // Attack thresholds, each narrow code followed by a quiet one
    foreach (narrow_codes[i]) begin
      auto_narrow();
      convert_code(narrow_codes[i], range_narrow);
      expect_range(range_narrow, 1'b1, $sformatf("frame of narrow code %0d", narrow_codes[i]));
      convert_code(MID, range_narrow);
      expect_range(range_narrow, !narrow_attacks[i],
                   $sformatf("frame after narrow code %0d", narrow_codes[i]));
    end

    // Release thresholds at the shortest release, each wide code as the
    // second of two. A code outside the window restarts the count.
    foreach (wide_codes[i]) begin
      auto_narrow();
      attack();
      convert_code(MID, range_narrow);
      expect_range(range_narrow, 1'b0, "first frame after the attack");
      convert_code(wide_codes[i], range_narrow);
      expect_range(range_narrow, 1'b0, $sformatf("frame of wide code %0d", wide_codes[i]));
      count_to_release(4, wide_frames);
      expect_release(wide_frames, wide_quiet[i] ? 0 : 2,
                     $sformatf("after wide code %0d the range", wide_codes[i]));
    end

    // Every release setting, from the first wide frame after an attack
    for (int s = 0; s < 4; s++) begin
      auto_narrow();
      release_sel = s;
      attack();
      count_to_release(release_counts[s] + 2, wide_frames);
      expect_release(wide_frames, release_counts[s], $sformatf("release setting %0d", s));
    end

    // A shorter setting chosen during a run at 1024 that is already longer
    // than it releases at the next quiet frame.
    for (int s = 0; s < 3; s++) begin
      auto_narrow();
      release_sel = 2'd3;
      attack();
      repeat (release_counts[s] + 2) convert_code(MID, range_narrow);
      release_sel = s;
      count_to_release(4, wide_frames);
      expect_release(wide_frames, 1, $sformatf("setting %0d chosen late", s));
    end

    // A run of 10 quiet wide frames at 16 interrupted by one loud wide code,
    // by one quiet wide frame in manual mode, and by one narrow frame in
    // manual mode with an attack code. A pin set at the end of a frame is
    // taken in the next frame and counts from the frame after it.
    for (int i = 0; i < 3; i++) begin
      auto_narrow();
      release_sel = 2'd1;
      attack();
      repeat (10) begin
        convert_code(MID, range_narrow);
        expect_range(range_narrow, 1'b0, "quiet frame before the interruption");
      end
      if (i == 0) begin
        convert_code(LOUD, range_narrow);
        expect_range(range_narrow, 1'b0, "loud wide frame");
        count_to_release(20, wide_frames);
        expect_release(wide_frames, 16, "after a loud wide code the range");
      end else begin
        auto_range = 1'b0;
        narrow = (i == 2);
        convert_code(MID, range_narrow);
        auto_range = 1'b1;
        if (i == 1) begin
          // The manual frame's quiet code is the first of the new run.
          convert_code(MID, range_narrow);
          expect_range(range_narrow, 1'b0, "manual wide frame");
          count_to_release(20, wide_frames);
          expect_release(wide_frames + 1, 16, "after a manual wide frame the range");
        end else begin
          convert_code(NEAR_TOP, range_narrow);
          expect_range(range_narrow, 1'b1, "manual narrow frame");
          count_to_release(20, wide_frames);
          expect_release(wide_frames, 16, "after a manual narrow frame the range");
        end
      end
    end

    // Reset in each automatic state: narrow, wide while counting, wide with
    // no count. The first frame after reset is wide with the pin narrow, and
    // its quiet code is the first of the run.
    narrow = 1'b1;
    foreach (auto_reset_cycles[i]) begin
      auto_narrow();
      release_sel = 2'd1;
      if (i == 0) begin
        convert_code(MID, range_narrow);
        expect_range(range_narrow, 1'b1, "frame before reset");
      end else begin
        attack();
        if (i == 1) repeat (10) convert_code(MID, range_narrow);
        else convert_code(LOUD, range_narrow);
        expect_range(range_narrow, 1'b0, "frame before reset");
      end
      reset_in_cycle(auto_reset_cycles[i]);
      convert_code(MID, range_narrow);
      expect_range(range_narrow, 1'b0, "first frame after reset in automatic mode");
      count_to_release(20, wide_frames);
      expect_release(wide_frames + 1, 16, $sformatf("after reset in state %0d the range", i));
    end

    // auto_range raised in every cycle of a manual narrow frame and lowered
    // in every cycle of an automatic wide frame, with the pin narrow. The
    // input attacks in the narrow range and is loud in the wide range.
    auto_range = 1'b0;
    narrow = 1'b1;
    repeat (2) convert_code(NEAR_TOP, range_narrow);
    for (int k = 0; k < 32; k++)
      for (int up = 1; up >= 0; up--) begin
        into_cycle(k);
        first = frame;
        auto_range = up;
        while (frame < first + 2) @(frame_end);
        expect_range(range_of_frame[first + 1], (k < 30) ? !up : up,
                     $sformatf("frame after auto_range %0d in cycle %0d", up, k));
        expect_range(range_of_frame[first + 2], !up,
                     $sformatf("second frame after auto_range %0d in cycle %0d", up, k));
      end

    // release_sel moved between 16 and 2 in every cycle of the second quiet
    // wide frame after an attack, each way. The first quiet frame sets a
    // count of one.
    for (int k = 0; k < 32; k++)
      for (int shorter = 1; shorter >= 0; shorter--) begin
        auto_narrow();
        release_sel = shorter ? 2'd1 : 2'd0;
        attack();
        convert_code(MID, range_narrow);
        expect_range(range_narrow, 1'b0, "first quiet frame");
        into_cycle(k);
        first = frame;
        release_sel = shorter ? 2'd0 : 2'd1;
        while (frame < first + 2) @(frame_end);
        expect_range(range_of_frame[first + 1], (k < 30) == shorter,
                     $sformatf("frame after release_sel %0d in cycle %0d", release_sel, k));
        expect_range(range_of_frame[first + 2], shorter || k >= 30,
                     $sformatf("second frame after release_sel %0d in cycle %0d", release_sel, k));
      end

    if (frames_checked < MIN_FRAMES)
      fail($sformatf("only %0d frames checked", frames_checked));
    wait (reset_test.done && reset_test_auto.done);
    $display("frames checked: %0d", frames_checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", reset_test.unknown + reset_test_auto.unknown);
    $finish;
  end

  initial begin : watchdog
    repeat (WATCHDOG_FRAMES * 32) @(posedge clk);
    $fatal(1, "testbench did not finish in %0d frames", WATCHDOG_FRAMES);
  end

endmodule

// RESET TEST
// Reset is asserted with clk low and never clocked, then released, and the
// outputs are sampled through start-up and a reset while clk runs. In the
// automatic pass every code is 512, so the third frame is narrow and the
// reset falls in it.
module sar_logic_reset_test #(parameter bit AUTO = 1'b0);

  localparam real PERIOD = 30517.578;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       narrow = 1'b1;
  logic       auto_range = AUTO;
  logic [1:0] release_sel = 2'd0;
  logic       cmp;
  logic       smp, smp_top, conv, clkc, narrow_q, eoc, dout_narrow;
  logic [9:0] dp, dn, dout;
  int         unknown = 0;
  bit         done = 1'b0;

  sar_logic dut (
    .clk, .rst_n, .narrow, .auto_range, .release_sel, .cmp,
    .smp, .smp_top, .conv, .dp, .dn, .clkc,
    .narrow_q, .dout, .eoc, .dout_narrow
  );

  assign cmp = AUTO ? ~|dp[8:0] : 1'b1;

  task automatic sample();
    logic [40:0] outputs;
    outputs = {smp, smp_top, conv, dp, dn, clkc, narrow_q, dout, eoc, dout_narrow};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  endtask

  task automatic cycles(input int n);
    repeat (n) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample();
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) sample();
    end
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #100 sample();
    #100 rst_n = 1'b1;
    #100 sample();
    cycles(70);

    #(PERIOD / 8) rst_n = 1'b0;
    #100 sample();
    cycles(3);
    rst_n = 1'b1;
    cycles(40);
    done = 1'b1;
  end

endmodule
