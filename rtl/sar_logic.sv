// Frame timing, successive-approximation control and range selection of the converter.
module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       narrow,
  input  logic       auto_range,
  input  logic [1:0] release_sel,
  input  logic       cmp,
  output logic       smp,
  output logic       smp_top,
  output logic       conv,
  output logic [9:0] dp,
  output logic [9:0] dn,
  output logic       clkc,
  output logic       narrow_q,
  output logic [9:0] dout,
  output logic       eoc,
  output logic       dout_narrow
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;  // asserted asynchronously, released on a rising edge

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // RANGE SYNCHRONISER
  // It has no reset, so it samples the pin on the two edges that release the
  // reset synchroniser and holds the pin's range by the first cycle 0.
  logic [1:0] narrow_sync;

  always_ff @(posedge clk)
    narrow_sync <= {narrow_sync[0], narrow};

  // MODE SYNCHRONISERS
  // As the range synchroniser. A change of auto_range or release_sel takes
  // effect at the same cycle 0 as a change of narrow made with it.
  logic [1:0] auto_sync;
  logic [1:0] release_meta;
  logic [1:0] release_q;

  always_ff @(posedge clk) begin
    auto_sync    <= {auto_sync[0], auto_range};
    release_meta <= release_sel;
    release_q    <= release_meta;
  end

  // FRAME COUNTER
  // Reset puts the counter in cycle 31 with every output idle. The first
  // rising edge after release enters cycle 0 and loads the synchronised
  // range, so the first frame converts in the range on the pin, or in the
  // wide range with auto_range high.
  logic [4:0] cycle;
  logic [4:0] cycle_next;

  assign cycle_next = cycle + 5'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycle <= 5'd31;
    else          cycle <= cycle_next;

  // REGISTERED DECODES
  logic dec_en;
  logic load;

  assign load = (cycle_next == 5'd20);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      smp    <= 1'b0;
      conv   <= 1'b0;
      dec_en <= 1'b0;
      eoc    <= 1'b0;
    end else begin
      smp    <= (cycle_next >= 5'd1) && (cycle_next <= 5'd19);
      conv   <= (cycle_next >= 5'd21);
      dec_en <= (cycle_next >= 5'd21) && (cycle_next <= 5'd30);
      eoc    <= (cycle_next == 5'd31);
    end

  // TOP-PLATE SAMPLING
  // The top plates open on the falling edge of cycle 19, half a cycle
  // before the bottom plates.
  logic top_open;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) top_open <= 1'b0;
    else          top_open <= (cycle == 5'd19);

  assign smp_top = smp & ~top_open;

  // COMPARATOR CLOCK
  assign clkc = ~clk & dec_en;

  // BIT POINTER AND CODE REGISTER
  // ring[k + 1] points at bit k and ring[0] marks the end of the search.
  // Both are loaded when smp falls, so the trial code is settled before conv
  // rises and any upset is cleared within one frame.
  logic [10:0] ring;
  logic [9:0]  code;
  logic [9:0]  code_next;

  assign code_next[9] = ring[10] ? cmp : code[9];

  for (genvar k = 0; k < 9; k++) begin : g_code
    assign code_next[k] = ring[k + 1] ? cmp : (ring[k + 2] | code[k]);
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ring <= '0;
      code <= '0;
    end else if (load) begin
      ring <= 11'b100_0000_0000;
      code <= 10'b10_0000_0000;
    end else if (dec_en) begin
      ring <= {ring[0], ring[10:1]};
      code <= code_next;
    end

  assign dp = code;
  assign dn = ~code & {10{conv}};  // low outside conversion

  // AUTOMATIC RANGE RULE
  // Taken at cycle 0 from the code of the frame just ended. Attack: a narrow
  // code within 128 codes of either end, clipped included, sends the next
  // frame to the wide range. Release: the last of a run of consecutive wide
  // codes within 64 codes of mid-scale sends it to the narrow range.
  logic       near_end;     // code 0 to 127 or 896 to 1023
  logic       near_mid;     // code 448 to 575
  logic       release_due;
  logic       auto_narrow;
  logic       quiet_wide;
  logic [9:0] quiet_count;  // consecutive quiet wide frames before this one

  assign near_end   = (dout[9:7] == 3'b000) || (dout[9:7] == 3'b111);
  assign near_mid   = (dout[9:6] == 4'b0111) || (dout[9:6] == 4'b1000);
  assign quiet_wide = ~dout_narrow & near_mid;

  // Release after 2, 16, 128 or 1024 quiet frames. The compare is not an
  // equality, so a shorter setting chosen during a long count releases at the
  // next quiet frame.
  always_comb
    case (release_q)
      2'd0:    release_due = quiet_count >= 10'd1;
      2'd1:    release_due = quiet_count >= 10'd15;
      2'd2:    release_due = quiet_count >= 10'd127;
      default: release_due = quiet_count >= 10'd1023;
    endcase

  assign auto_narrow = dout_narrow ? ~near_end : (near_mid & release_due);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      quiet_count <= '0;
    else if (cycle_next == 5'd0)
      quiet_count <= (auto_sync[1] && quiet_wide && !release_due) ? quiet_count + 10'd1 : '0;

  // RANGE AND OUTPUT REGISTERS
  // Reset leaves the wide range, so the automatic mode starts there.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      narrow_q    <= 1'b0;
      dout        <= '0;
      dout_narrow <= 1'b0;
    end else begin
      if (cycle_next == 5'd0)
        narrow_q <= auto_sync[1] ? auto_narrow : narrow_sync[1];
      if (cycle_next == 5'd31) begin
        dout        <= code_next;
        dout_narrow <= narrow_q;
      end
    end

endmodule
