`timescale 1ps / 1ps

// behavioural dividers around the logged modulator, for the settling run
module logic_settle #(
  parameter logic [15:0] FRAC        = 16'd8192,
  parameter logic        INT30       = 1'b1,
  parameter logic [11:0] GAIN        = 12'd1400,
  parameter integer      DELAY_PS    = 300,
  parameter integer      HIGH_CYCLES = 12
) (
  input  logic       clock,
  input  logic       rst,
  output logic       fb,
  output logic [6:0] dtc_code
);

  logic [1:0] ratio_sel;

  divider_behav #(.DELAY_PS(DELAY_PS), .HIGH_CYCLES(HIGH_CYCLES)) divider (
    .clock(clock), .restart(rst), .ratio_sel(ratio_sel), .fb(fb)
  );

  logic_tran #(.FRAC(FRAC), .INT30(INT30), .GAIN(GAIN)) modulator (
    .fb(fb), .rst(rst), .ratio_sel(ratio_sel), .dtc_code(dtc_code)
  );

endmodule
