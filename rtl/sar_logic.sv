// Frame timing and successive-approximation control of the converter.
module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       narrow,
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

  // FRAME COUNTER
  // Reset puts the counter in cycle 31 with every output idle. The first
  // rising edge after release enters cycle 0 and loads the synchronised
  // range, so the first frame converts in the range on the pin.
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

  // RANGE AND OUTPUT REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      narrow_q    <= 1'b0;
      dout        <= '0;
      dout_narrow <= 1'b0;
    end else begin
      if (cycle_next == 5'd0)
        narrow_q <= narrow_sync[1];
      if (cycle_next == 5'd31) begin
        dout        <= code_next;
        dout_narrow <= narrow_q;
      end
    end

endmodule
