// Reset test: every output of the sequencer and the column logic is known after reset.
`timescale 1ns/1ps
module logic_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'bx;
  logic ms_en = 1'b1;

  logic [3:0] ramp_rst, ramp_closing, ramp_run, window, equalise;
  logic az1, az2, pixrst, tx, rs, line_start, preset, sig_phase, decide, line_end;
  logic [3:0] sel, dum;
  logic signed [12:0] code;
  logic [1:0] ramp_id;
  logic ovf, eq;

  always #5 clk = ~clk;

  sequencer u_seq (.*);

  column_logic u_col (
    .clk, .rst_n, .cmp, .ms_en, .ramp_closing, .window, .equalise, .line_start, .preset, .sig_phase, .decide,
    .sel, .dum, .code, .ramp_id, .ovf, .eq
  );

  int unknown = 0;

  task automatic count_unknown(input string name, input logic [31:0] value, input int width);
    for (int b = 0; b < width; b++)
      if (value[b] === 1'bx || value[b] === 1'bz) begin
        unknown++;
        $display("unknown output %s[%0d]", name, b);
      end
  endtask

  // The comparator input stays unknown through reset, as an analog output may be at power-up.
  initial begin
    #2 rst_n = 1'b0;
    #20;
    count_unknown("ramp_rst", ramp_rst, 4);
    count_unknown("ramp_closing", ramp_closing, 4);
    count_unknown("ramp_run", ramp_run, 4);
    count_unknown("window", window, 4);
    count_unknown("equalise", equalise, 4);
    count_unknown("flags", {az1, az2, pixrst, tx, rs, line_start, preset, sig_phase, decide, line_end}, 10);
    count_unknown("sel", sel, 4);
    count_unknown("dum", dum, 4);
    count_unknown("code", code, 13);
    count_unknown("ramp_id", ramp_id, 2);
    count_unknown("ovf_eq", {ovf, eq}, 2);
    #3 rst_n = 1'b1;
    cmp = 1'b0;
    repeat (600) @(posedge clk);
    count_unknown("sel", sel, 4);
    count_unknown("code", code, 13);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
