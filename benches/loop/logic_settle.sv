`timescale 1ps / 1ps

// modulator and behavioural dividers for the settling run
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
  integer     log_file;

  divider_behav #(.DELAY_PS(DELAY_PS), .HIGH_CYCLES(HIGH_CYCLES)) divider (
    .clock(clock), .restart(rst), .ratio_sel(ratio_sel), .fb(fb)
  );

  dpc_modulator modulator (
    .fb(fb), .rst(rst), .int30(INT30), .frac(FRAC), .gain(GAIN),
    .ratio_sel(ratio_sel), .dtc_code(dtc_code)
  );

  initial log_file = $fopen("modulator.log", "w");

  always @(posedge fb) #1 begin
    $fwrite(log_file, "%0t %0d %0d\n", $time, 28 + ratio_sel, dtc_code);
    $fflush(log_file);
  end

endmodule
