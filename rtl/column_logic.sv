// Per-column ramp selection, sample arming and weighted up/down counter.
module column_logic (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              cmp,        // comparator, asynchronous
  input  logic              ms_en,
  input  logic [3:0]        ramp_closing, // RST closes on the next edge, for dummy reconnection
  input  logic [3:0]        window,
  input  logic [3:0]        equalise,
  input  logic              line_start,
  input  logic              preset,
  input  logic              sig_phase,
  input  logic              decide,
  output logic [3:0]        sel,        // SEL1..SEL4
  output logic [3:0]        dum,        // DUM1..DUM4
  output logic signed [12:0] code,
  output logic [1:0]        ramp_id,    // 0 for ramp 1 .. 3 for ramp 4
  output logic              ovf,
  output logic              eq          // comparator equaliser, from the column's own ramp
);

  // SYNCHRONISER
  logic cmp_meta, cmp_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {cmp_sync, cmp_meta} <= '0;
    else        {cmp_sync, cmp_meta} <= {cmp_meta, cmp};

  // EQUALISER
  assign eq = equalise[ramp_id];

  // SAMPLE STATE
  logic       in_sample;
  logic       armed;
  logic       stopped;
  logic       first;      // first signal sample, still raw
  logic       counted;    // this sample enters the code
  logic [2:0] reset_samples;
  logic [8:0] raw;

  logic       active;
  logic       begins;
  logic       armed_now;
  logic       crossed;
  logic       step;

  assign active    = window[ramp_id];
  assign begins    = active && !in_sample;
  assign armed_now = begins ? 1'b0 : armed;
  assign crossed   = armed_now && cmp_sync && !(stopped && !begins);
  assign step      = active && !(stopped && !begins) && !crossed;

  // Signal samples weigh 8/N, a shift by the ramp index; reset samples weigh 2, or 8 alone.
  logic [1:0] shift;
  assign shift = ms_en ? 2'd3 - ramp_id : 2'd3;

  logic counts_now;
  logic counting;
  logic raw_enters;
  assign counts_now = sig_phase || (ms_en ? 1'b1 : reset_samples == 0);
  assign counting   = step && (begins ? counts_now : counted);
  assign raw_enters = in_sample && sig_phase && first && (crossed || !active);

  // CODE SUMS
  // Every sum is formed from registers alone, so the sample terms, which pass through the window
  // multiplexer, only select among finished sums.
  logic signed [12:0] code_down;
  logic signed [12:0] code_up;
  logic signed [12:0] code_raw;

  column_sums u_sums (
    .code, .raw, .shift, .ms_en, .code_down, .code_up, .code_raw
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_sample     <= 1'b0;
      armed         <= 1'b0;
      stopped       <= 1'b0;
      first         <= 1'b0;
      counted       <= 1'b0;
      reset_samples <= '0;
      raw           <= '0;
      code          <= '0;
      ramp_id       <= 2'd3;
      ovf           <= 1'b0;
      sel           <= 4'b1111;   // as in the preset, so the dummy gates are set from power-up
      dum           <= 4'b1111;
    end else if (preset) begin
      sel <= 4'b1111;
      dum <= 4'b1111;
    end else if (line_start || sel == 4'b1111) begin
      in_sample     <= 1'b0;
      armed         <= 1'b0;
      stopped       <= 1'b0;
      first         <= 1'b1;
      counted       <= 1'b0;
      reset_samples <= '0;
      raw           <= '0;
      code          <= '0;
      ramp_id       <= ms_en ? 2'd3 : 2'd0;
      ovf           <= 1'b0;
      sel           <= ms_en ? 4'b1000 : 4'b0001;
      dum           <= ms_en ? 4'b0111 : 4'b1110;
    end else begin

      // ARMING AND STOP
      if (active) begin
        in_sample <= 1'b1;
        armed     <= armed_now || !cmp_sync;
        stopped   <= (stopped && !begins) || crossed;
        if (begins) counted <= counts_now;
      end

      // COUNT
      if (counting && sig_phase && first) raw <= raw + 1'b1;

      // SAMPLE END
      // A counted sample that never crossed ran its whole fall. The first signal sample enters the
      // code once its ramp is final, which is the case from its crossing or its last count on.
      if (in_sample && !active) begin
        if (!stopped && counted) ovf <= 1'b1;
        if (!sig_phase) reset_samples <= reset_samples + 1'b1;
        in_sample <= 1'b0;
      end
      if (raw_enters) first <= 1'b0;

      // CODE
      if (raw_enters)                    code <= code_raw;
      else if (counting && !sig_phase)   code <= code_down;
      else if (counting && !first)       code <= code_up;

      // RAMP SELECTION
      // An uncrossed column moves up one ramp; the new path connects and its dummy leaves together.
      if (decide && ms_en && first && in_sample && !stopped && !crossed && ramp_id != 0) begin
        ramp_id              <= ramp_id - 1'b1;
        sel                  <= 4'b0001 << (ramp_id - 1'b1);
        dum[ramp_id - 1'b1]  <= 1'b0;
      end

      // DUMMY RECONNECTION
      // A released dummy still holds the ramp level of its release, so it returns on the edge on which
      // RST closes on that ramp, and RST has the whole reset window to absorb it.
      for (int k = 0; k < 4; k++)
        if (ramp_closing[k] && !sel[k]) dum[k] <= 1'b1;
    end
  end

endmodule

// The three candidate codes of a column, kept as a module of their own through synthesis so that the
// sample terms are not folded back into the carry chains.
(* keep_hierarchy *)
module column_sums (
  input  logic signed [12:0] code,
  input  logic [8:0]         raw,
  input  logic [1:0]         shift,
  input  logic               ms_en,
  output logic signed [12:0] code_down,
  output logic signed [12:0] code_up,
  output logic signed [12:0] code_raw
);

  logic signed [12:0] reset_weight;
  logic signed [12:0] signal_weight;

  assign reset_weight  = ms_en ? 13'sd2 : 13'sd8;
  assign signal_weight = 13'sd1 <<< shift;

  assign code_down = code - reset_weight;
  assign code_up   = code + signal_weight;
  assign code_raw  = code + ($signed({4'd0, raw}) <<< shift);

endmodule
