// Line sequencer: ramp, auto-zero, pixel and sampling strobes for one 484-clock row.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] ramp_rst,   // RST1..RST4, ramp held at VSTART
  output logic [3:0] ramp_closing, // RST closes on the next edge
  output logic [3:0] ramp_run,   // RUN1..RUN4, ramp falling
  output logic [3:0] window,     // counting window per ramp, synchronised frame
  output logic [3:0] equalise,   // comparator equaliser before each release
  output logic       az1,        // preamp auto-zero
  output logic       az2,        // second stage and output auto-zero
  output logic       pixrst,
  output logic       tx,
  output logic       rs,
  output logic       line_start, // clears the columns
  output logic       preset,     // every path and dummy on, to set the dummy gates while the ramps are held
  output logic       sig_phase,
  output logic       decide,     // selection instants at phase counts 24, 48 and 96
  output logic       line_end
);

  localparam logic [8:0] LAST = 9'd483;
  localparam int PRESET_END = 6;
  localparam int AZ1_OPEN   = 26;
  localparam int PEDESTAL   = 28;   // the ramps fall six clocks between the two auto-zero openings
  localparam int HOLD       = 34;
  localparam int AZ2_OPEN   = 40;
  localparam int RAMP_RESET = 46;
  localparam int RESET_CONV = 50;
  localparam int TRANSFER   = 178;
  localparam int SIGNAL     = 228;
  localparam int LAST_RESET = 4;   // clocks of each ramp reset

  logic [8:0] count;
  logic [8:0] next;

  assign next = (count == LAST) ? '0 : count + 1'b1;

  // LINE COUNTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= LAST;
    else        count <= next;

  // RAMP PATTERN
  // Ramp k of the signal phase falls for its duration less four clocks, then resets for four.
  function automatic logic falling(input int n, input int ramp);
    int duration;
    int phase;
    duration = 256 >> ramp;
    if (n >= PEDESTAL && n < HOLD) return 1'b1;
    if (n >= RESET_CONV && n < TRANSFER) return ((n - RESET_CONV) % 32) < 28;
    if (n >= SIGNAL) begin
      phase = n - SIGNAL;
      return (phase % duration) < duration - LAST_RESET;
    end
    return 1'b0;
  endfunction

  function automatic logic released(input int n, input int ramp);
    return n >= RAMP_RESET && n <= int'(LAST) && falling(n, ramp) && !falling(n - 1, ramp);
  endfunction

  function automatic logic held(input int n, input int ramp);
    if (n < PEDESTAL) return 1'b1;
    if (n >= HOLD && n < RESET_CONV) return n >= RAMP_RESET;
    return !falling(n, ramp);
  endfunction

  // EQUALISER
  // EQ takes the fourth and third clocks before a release, inside the ramp reset. Before the first
  // signal release it comes 14 clocks early instead, because the comparator's ramp input differs from
  // its dummy while it recovers, and ramp 4 would then drift from ramps 1 to 3 before the first
  // selection instant.
  localparam int EQ_EARLY = 14;

  function automatic logic equalising(input int n, input int ramp);
    if (n == SIGNAL - EQ_EARLY || n == SIGNAL - EQ_EARLY + 1) return 1'b1;
    if (n + 4 == SIGNAL || n + 3 == SIGNAL) return 1'b0;
    return released(n + 4, ramp) || released(n + 3, ramp);
  endfunction

  // REGISTERED OUTPUTS
  // Each output takes the value of the cycle that the counter enters, so it is free of glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ramp_rst   <= '1;
      ramp_closing <= '0;
      ramp_run   <= '0;
      window     <= '0;
      equalise   <= '0;
      az1        <= 1'b1;
      az2        <= 1'b1;
      pixrst     <= 1'b1;
      tx         <= 1'b0;
      rs         <= 1'b1;
      line_start <= 1'b0;
      preset     <= 1'b0;
      sig_phase  <= 1'b0;
      decide     <= 1'b0;
      line_end   <= 1'b0;
    end else begin
      for (int k = 0; k < 4; k++) begin
        ramp_run[k] <= falling(int'(next), k);
        ramp_rst[k] <= held(int'(next), k);
        ramp_closing[k] <= held(int'(next) + 1, k) && !held(int'(next), k);
        window[k]   <= ramp_run[k] && int'(count) >= RESET_CONV;
        equalise[k] <= equalising(int'(next), k);
      end
      az1        <= int'(next) < AZ1_OPEN;
      az2        <= int'(next) < AZ2_OPEN;
      pixrst     <= int'(next) < 16;
      tx         <= int'(next) >= 180 && int'(next) < 190;
      rs         <= 1'b1;
      line_start <= next == '0;
      preset     <= int'(next) >= 2 && int'(next) < PRESET_END;
      sig_phase  <= int'(next) >= SIGNAL;
      decide     <= int'(next) == SIGNAL + 25 || int'(next) == SIGNAL + 49 || int'(next) == SIGNAL + 97;
      line_end   <= next == LAST;
    end
  end

endmodule
