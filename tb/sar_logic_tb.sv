`timescale 1ns / 1ps

// Self-checking testbench of the SAR logic around a behavioural converter.
module sar_logic_tb;

  localparam real PERIOD = 30517.578;  // 32.768 kHz
  localparam real VREF_WIDE = 0.5;
  localparam real VREF_NARROW = 0.125;
  localparam int  MIN_FRAMES = 250;     // frames the sequence below must check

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
  // releases, and 0 to 31 in a frame. The range pin is taken on the edge
  // that starts cycle 30, or on the first edge after reset.
  logic range_pin = 1'b0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= -3;
    end else begin
      phase <= (phase == 31) ? 0 : phase + 1;
      if (phase == 29 || phase == -3) range_pin <= narrow;
    end

  // CYCLE CHECKS
  event       frame_start, frame_end;
  int         frames_checked = 0;
  int         skip_frame = -1;
  int         expected_code = 0;
  logic       frame_range = 1'b0;
  logic       range_of_frame [0:1023];
  logic [9:0] last_dp = '0, last_dout = '0;
  logic       last_dout_narrow = 1'b0;

  function automatic logic in_cycles(input int p, input int first, input int last);
    return p >= first && p <= last;
  endfunction

  task automatic check_high_half();
    int p;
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
      return;
    end

    if (p == 0) begin
      frame++;
      frame_range = narrow_q;
      range_of_frame[frame] = narrow_q;
      expect_bit(narrow_q, range_pin, "narrow_q against the pin");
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

  // SEQUENCE
  int seed = 1024;

  logic [10:0] ring_patterns [5] = '{
    11'b000_0000_0000, 11'b100_0000_0001, 11'b000_0011_0000,
    11'b111_1111_1111, 11'b001_0000_0000
  };
  logic [10:0] forced_ring;
  int force_cycles [8] = '{3, 18, 19, 20, 23, 27, 30, 31};
  int reset_cycles [6] = '{0, 10, 19, 20, 25, 31};

  initial begin : main
    int first;
    logic new_range;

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

    if (frames_checked < MIN_FRAMES)
      fail($sformatf("only %0d frames checked", frames_checked));
    wait (reset_test.done);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", reset_test.unknown);
    $finish;
  end

  initial begin : watchdog
    #(2000 * 32 * PERIOD);
    $fatal(1, "testbench did not finish");
  end

endmodule

// RESET TEST
// Reset is asserted with clk low and never clocked, then released, and the
// outputs are sampled through start-up and a reset while clk runs.
module sar_logic_reset_test;

  localparam real PERIOD = 30517.578;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       narrow = 1'b1;
  logic       auto_range = 1'b0;
  logic [1:0] release_sel = 2'd0;
  logic       cmp = 1'b1;
  logic       smp, smp_top, conv, clkc, narrow_q, eoc, dout_narrow;
  logic [9:0] dp, dn, dout;
  int         unknown = 0;
  bit         done = 1'b0;

  sar_logic dut (
    .clk, .rst_n, .narrow, .auto_range, .release_sel, .cmp,
    .smp, .smp_top, .conv, .dp, .dn, .clkc,
    .narrow_q, .dout, .eoc, .dout_narrow
  );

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
