`timescale 1ps / 1ps

// modulator as it runs in the loop decks, with a log of every commanded ratio and residue
module logic_tran #(
  parameter logic [15:0] FRAC  = 16'd8192,
  parameter logic        INT30 = 1'b1,
  parameter logic [11:0] GAIN  = 12'd1400
) (
  input  logic       fb,
  input  logic       rst,
  output logic [1:0] ratio_sel,
  output logic [6:0] dtc_code
);

  integer      log_file;
  logic [15:0] residue;

  dpc_modulator modulator (
    .fb(fb), .rst(rst), .int30(INT30), .frac(FRAC), .gain(GAIN), .dither(1'b0),
    .ratio_sel(ratio_sel), .dtc_code(dtc_code), .residue(residue)
  );

  initial log_file = $fopen("modulator.log", "w");

  always @(posedge fb) #1 begin
    $fwrite(log_file, "%0t %0d %0d %0d\n", $time, 28 + int'(ratio_sel), dtc_code, residue);
    $fflush(log_file);
  end

endmodule
