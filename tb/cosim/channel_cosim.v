// Channel logic for d_cosim: the sequencer, ten test columns and the bright column of the lumped bank.
module channel_cosim (
  input  wire [13:0] in,         // clk rst_n ms_en cmp[9:0] bank_cmp
  output wire [21:0] controls,   // ramp_rst[3:0] ramp_run[3:0] az1 az2 pixrst tx rs bank_sel[3:0] bank_dum[3:0] bank_eq
  output wire [26:0] columns_a,  // columns 0 to 2, each sel[3:0] dum[3:0] eq
  output wire [26:0] columns_b,  // columns 3 to 5
  output wire [26:0] columns_c,  // columns 6 to 8
  output wire [8:0]  columns_d   // column 9
);

  // The ngspice shim handles ports of up to 32 bits and one d_cosim instance a run, so the
  // outputs are split into words and the bench reads their order from the built header.

  wire clk   = in[13];
  wire rst_n = in[12];
  wire ms_en = in[11];
  wire [9:0] cmp = in[10:1];
  wire bank_cmp = in[0];

  wire [3:0] ramp_rst, ramp_closing, ramp_run, window, equalise;
  wire az1, az2, pixrst, tx, rs, line_start, preset, sig_phase, decide, line_end;

  sequencer u_sequencer (
    .clk(clk), .rst_n(rst_n), .ramp_rst(ramp_rst), .ramp_closing(ramp_closing), .ramp_run(ramp_run), .window(window), .equalise(equalise),
    .az1(az1), .az2(az2), .pixrst(pixrst), .tx(tx), .rs(rs), .line_start(line_start), .preset(preset), .sig_phase(sig_phase),
    .decide(decide), .line_end(line_end)
  );

  // TEST COLUMNS
  wire [8:0] column_out [0:9];
  wire signed [12:0] code [0:9];
  wire [1:0] ramp_id [0:9];
  wire [9:0] ovf;

  genvar i;
  generate
    for (i = 0; i < 10; i = i + 1) begin : g_column
      wire [3:0] sel, dum;
      wire eq;
      column_logic u_column (
        .clk(clk), .rst_n(rst_n), .cmp(cmp[9 - i]), .ms_en(ms_en), .ramp_closing(ramp_closing), .window(window), .equalise(equalise),
        .line_start(line_start), .preset(preset), .sig_phase(sig_phase), .decide(decide), .sel(sel), .dum(dum),
        .code(code[i]), .ramp_id(ramp_id[i]), .ovf(ovf[i]), .eq(eq)
      );
      assign column_out[i] = {sel, dum, eq};
    end
  endgenerate

  // BRIGHT COLUMN
  // The lumped bank is one bright column 310-fold, with its own comparator and logic.
  wire [3:0] bank_sel, bank_dum;
  wire bank_eq;
  wire signed [12:0] bank_code;
  wire [1:0] bank_ramp;
  wire bank_ovf;

  column_logic u_bright (
    .clk(clk), .rst_n(rst_n), .cmp(bank_cmp), .ms_en(ms_en), .ramp_closing(ramp_closing), .window(window), .equalise(equalise),
    .line_start(line_start), .preset(preset), .sig_phase(sig_phase), .decide(decide), .sel(bank_sel), .dum(bank_dum),
    .code(bank_code), .ramp_id(bank_ramp), .ovf(bank_ovf), .eq(bank_eq)
  );

  // CODES
  integer k;
  always @(posedge clk)
    if (line_end) begin
      for (k = 0; k < 10; k = k + 1)
        $display("column %0d code %0d ramp %0d ovf %0d", k, code[k], ramp_id[k] + 1, ovf[k]);
      $display("bank code %0d ramp %0d ovf %0d", bank_code, bank_ramp + 1, bank_ovf);
      $fflush;
    end

  assign controls  = {ramp_rst, ramp_run, az1, az2, pixrst, tx, rs, bank_sel, bank_dum, bank_eq};
  assign columns_a = {column_out[0], column_out[1], column_out[2]};
  assign columns_b = {column_out[3], column_out[4], column_out[5]};
  assign columns_c = {column_out[6], column_out[7], column_out[8]};
  assign columns_d = column_out[9];

endmodule
