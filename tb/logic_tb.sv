// Self-checking bench of the sequencer and column logic against the ideal channel.
`timescale 1ns/1ps
module logic_tb;

  localparam int COLUMNS = 14;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ms_en;

  logic [3:0] ramp_rst, ramp_closing, ramp_run, window, equalise;
  logic az1, az2, pixrst, tx, rs, line_start, preset, sig_phase, decide, line_end;

  always #5 clk = ~clk;

  sequencer u_seq (.*);

  // COLUMNS
  // Each column crosses at a fixed drop of its ramp, in clocks: c0 in the reset phase, c0 + signal after transfer.
  real  c0     [COLUMNS];
  real  signal [COLUMNS];
  int   sticky [COLUMNS];   // clocks that CMP stays high after its ramp is released
  logic [COLUMNS-1:0] cmp;
  logic [3:0]  sel [COLUMNS];
  logic [3:0]  dum [COLUMNS];
  logic [COLUMNS-1:0] eq;
  logic signed [12:0] code [COLUMNS];
  logic [1:0]  ramp_id [COLUMNS];
  logic [COLUMNS-1:0] ovf;

  for (genvar i = 0; i < COLUMNS; i++) begin : g_col
    column_logic u_col (
      .clk, .rst_n, .cmp(cmp[i]), .ms_en, .ramp_closing, .window, .equalise, .line_start, .preset, .sig_phase, .decide,
      .sel(sel[i]), .dum(dum[i]), .code(code[i]), .ramp_id(ramp_id[i]), .ovf(ovf[i]), .eq(eq[i])
    );
  end

  // RAMP DROPS
  // Drop in clocks of each ramp, advanced in 0.1-clock steps while the ramp runs.
  real drop [4];
  always begin
    #1;
    for (int k = 0; k < 4; k++) begin
      if (ramp_rst[k]) drop[k] = 0.0;
      else if (ramp_run[k]) drop[k] += 0.1;
    end
  end

  // COMPARATOR MODEL
  logic transferred;
  always @(posedge tx) transferred = 1'b1;

  // A sticky comparator that enters a ramp reset tripped stays tripped through it and for some clocks
  // after the release.
  for (genvar i = 0; i < COLUMNS; i++) begin : g_cmp
    int   after;
    logic stuck = 1'b0;
    real  level;
    int   k;
    always @(posedge clk) begin
      k = 0;
      for (int j = 0; j < 4; j++) if (sel[i][j]) k = j;
      level = transferred ? c0[i] + signal[i] : c0[i];
      after = ramp_rst[k] ? 0 : after + 1;
      if (stuck && !ramp_rst[k] && after > sticky[i]) stuck = 1'b0;
    end
    always #0.5 begin
      if (ramp_rst[k] && cmp[i] && sticky[i] > 0) stuck = 1'b1;
      cmp[i] = stuck || drop[k] > level;
    end
  end

  // IDEAL CHANNEL
  function automatic int ceil_clk(input real x);
    int n;
    n = int'(x);
    if (real'(n) < x) n++;
    if (real'(n) > x + 1.0) n--;
    return n;
  endfunction

  int failures = 0;
  int reconnections = 0;

  task automatic check(input int i, input int expect_code, input int expect_ramp, input logic expect_ovf);
    if (code[i] !== expect_code || ramp_id[i] !== expect_ramp || ovf[i] !== expect_ovf) begin
      failures++;
      $display("FAIL column %0d: code %0d ramp %0d ovf %0b, expected %0d %0d %0b",
               i, code[i], ramp_id[i] + 1, ovf[i], expect_code, expect_ramp + 1, expect_ovf);
    end
  endtask

  task automatic run_line();
    transferred = 1'b0;
    @(posedge line_start);
    @(posedge line_end);
    @(negedge clk);
  endtask

  int expect_ramp;
  int counts;

  initial begin
    cmp = '0;
    for (int k = 0; k < 4; k++) drop[k] = 0.0;
    transferred = 1'b0;

    // MULTIPLE SAMPLING
    // Middle of each range and 2 clocks either side of each boundary, then a late and an overflowing column.
    ms_en = 1'b1;
    for (int i = 0; i < COLUMNS; i++) begin
      c0[i] = 5.4;
      sticky[i] = 0;
    end
    signal[0] = 12.5 - 5.4;  signal[1] = 21.5 - 5.4;  signal[2] = 26.5 - 5.4;
    signal[3] = 36.5 - 5.4;  signal[4] = 45.5 - 5.4;  signal[5] = 50.5 - 5.4;
    signal[6] = 72.5 - 5.4;  signal[7] = 93.5 - 5.4;  signal[8] = 98.5 - 5.4;
    signal[9] = 168.5 - 5.4; signal[10] = 240.3 - 5.4; signal[11] = 0.0;
    signal[12] = 30.0 - 5.4; signal[13] = 260.0;
    c0[12] = 7.7;
    sticky[12] = 3;   // CMP still high across each reset gap
    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    run_line();
    run_line();
    for (int i = 0; i < 13; i++) begin
      counts = ceil_clk(c0[i] + signal[i]);
      expect_ramp = counts <= 24 ? 3 : counts <= 48 ? 2 : counts <= 96 ? 1 : 0;
      check(i, 8 * (counts - ceil_clk(c0[i])), expect_ramp, 1'b0);
    end
    check(13, 8 * 252 - 8 * ceil_clk(c0[13]), 0, 1'b1);

    // SINGLE SAMPLE
    ms_en = 1'b0;
    run_line();
    run_line();
    for (int i = 0; i < 13; i++)
      check(i, 8 * (ceil_clk(c0[i] + signal[i]) - ceil_clk(c0[i])), 0, 1'b0);
    if (reconnections == 0) begin
      failures++;
      $display("FAIL no dummy returned to a ramp");
    end

    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #60000;
    $display("FAIL watchdog: the bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

  // EQUALISER
  // EQ never overlaps a fall of the column's ramp, and comes twice before each of its releases.
  int eq_clocks [COLUMNS];
  always @(posedge clk)
    for (int i = 0; i < COLUMNS; i++) begin
      if (eq[i] && (ramp_run & sel[i]) != 0) begin
        failures++;
        $display("FAIL column %0d: EQ during a fall", i);
      end
      if (eq[i]) eq_clocks[i]++;
      if ((ramp_run & sel[i]) != 0 && eq_clocks[i] != 0 && eq_clocks[i] != 2) begin
        failures++;
        $display("FAIL column %0d: %0d EQ clocks before a release", i, eq_clocks[i]);
      end
      if ((ramp_run & sel[i]) != 0) eq_clocks[i] = 0;
    end

  // DUMMIES
  // No ramp carries both a column's path and its dummy, except while the preset sets the dummy gates.
  always @(posedge clk)
    for (int i = 0; i < COLUMNS; i++)
      if ((sel[i] & dum[i]) != 0 && !(sel[i] == 4'b1111 && dum[i] == 4'b1111 && ramp_rst == 4'b1111)) begin
        failures++;
        $display("FAIL column %0d: path and dummy both on, sel %b dum %b", i, sel[i], dum[i]);
      end

  // DUMMY RECONNECTION
  // A dummy returns to its ramp only on the edge on which RST closes on that ramp, or at the line start,
  // or in the preset, while the ramp is held.
  logic [3:0] dum_before [COLUMNS];
  logic [3:0] rst_before;
  logic       preset_before, start_before;

  always @(posedge clk) begin
    #1;
    for (int i = 0; i < COLUMNS; i++)
      for (int k = 0; k < 4; k++)
        if (dum[i][k] === 1'b1 && dum_before[i][k] === 1'b0 && !preset_before && !start_before) begin
          reconnections++;
          if (!(ramp_rst[k] === 1'b1 && rst_before[k] === 1'b0)) begin
            failures++;
            $display("FAIL column %0d: dummy %0d returned at %0t, RST %b before and %b after",
                     i, k + 1, $time, rst_before[k], ramp_rst[k]);
          end
        end
    for (int i = 0; i < COLUMNS; i++) dum_before[i] = dum[i];
    rst_before    = ramp_rst;
    preset_before = preset;
    start_before  = line_start;
  end

endmodule
