`timescale 1ps / 1ps

// modulator of the settling run and a detector that ends the run. The detector pairs each
// reference edge with the nearest fb_dtc edge and raises settled a nanosecond after
// SETTLED_CYCLES pairs in a row lie within SETTLED_PS. Its edges are taken at the simulator's
// time points, so the bench judges the waveform, not this flag.
module logic_settle #(
  parameter logic [15:0] FRAC           = 16'd8192,
  parameter logic        INT30          = 1'b1,
  parameter logic [11:0] GAIN           = 12'd1400,
  parameter integer      SETTLED_PS     = 8,
  parameter integer      SETTLED_CYCLES = 20
) (
  input  logic       fb,
  input  logic       rst,
  input  logic       ref_clk,
  input  logic       fb_dtc,
  output logic [1:0] ratio_sel,
  output logic [6:0] dtc_code,
  output logic       settled
);

  logic_tran #(.FRAC(FRAC), .INT30(INT30), .GAIN(GAIN)) modulator (
    .fb(fb), .rst(rst), .ratio_sel(ratio_sel), .dtc_code(dtc_code)
  );

  localparam realtime HALF_PERIOD = 4000;

  realtime ref_time;
  realtime fb_time;
  logic    ref_waiting;
  logic    fb_waiting;
  integer  in_band;

  task automatic judge(input realtime error);
    if (error <= SETTLED_PS && error >= -SETTLED_PS)
      in_band = in_band + 1;
    else
      in_band = 0;
    if (in_band == SETTLED_CYCLES)
      settled <= #1000 1'b1;
  endtask

  initial begin
    ref_waiting = 1'b0;
    fb_waiting  = 1'b0;
    in_band     = 0;
    settled     = 1'b0;
  end

  always @(posedge ref_clk) begin
    if (fb_waiting && $realtime - fb_time < HALF_PERIOD) begin
      judge(fb_time - $realtime);
      fb_waiting = 1'b0;
    end else begin
      ref_time    = $realtime;
      ref_waiting = 1'b1;
    end
  end

  always @(posedge fb_dtc) begin
    if (ref_waiting && $realtime - ref_time < HALF_PERIOD) begin
      judge($realtime - ref_time);
      ref_waiting = 1'b0;
    end else begin
      fb_time    = $realtime;
      fb_waiting = 1'b1;
    end
  end

endmodule
