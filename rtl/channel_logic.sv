// One sequencer and a row of column logic, the logic of a column block as the flow places it.
module channel_logic #(
  parameter int COLUMNS = 8
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    ms_en,
  input  logic [COLUMNS-1:0]      cmp,      // comparators, asynchronous
  output logic [3:0]              ramp_rst,
  output logic [3:0]              ramp_run,
  output logic                    az1,
  output logic                    az2,
  output logic                    pixrst,
  output logic                    tx,
  output logic                    rs,
  output logic                    line_end,
  output logic [4*COLUMNS-1:0]    sel,
  output logic [4*COLUMNS-1:0]    dum,
  output logic [COLUMNS-1:0]      eq,
  output logic [13*COLUMNS-1:0]   code,
  output logic [2*COLUMNS-1:0]    ramp_id,
  output logic [COLUMNS-1:0]      ovf,
  output logic [3:0]              ramp_closing, // strobes, also to the columns that are not placed
  output logic [3:0]              window,
  output logic [3:0]              equalise,
  output logic                    line_start,
  output logic                    preset,
  output logic                    sig_phase,
  output logic                    decide
);

  sequencer u_sequencer (
    .clk, .rst_n, .ramp_rst, .ramp_closing, .ramp_run, .window, .equalise, .az1, .az2, .pixrst, .tx, .rs,
    .line_start, .preset, .sig_phase, .decide, .line_end
  );

  // COLUMNS
  for (genvar i = 0; i < COLUMNS; i++) begin : g_column
    column_logic u_column (
      .clk, .rst_n, .cmp(cmp[i]), .ms_en, .ramp_closing, .window, .equalise, .line_start, .preset,
      .sig_phase, .decide,
      .sel(sel[4*i +: 4]), .dum(dum[4*i +: 4]), .code(code[13*i +: 13]), .ramp_id(ramp_id[2*i +: 2]),
      .ovf(ovf[i]), .eq(eq[i])
    );
  end

endmodule
