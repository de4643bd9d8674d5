`timescale 1ps / 1ps

// behavioural MMD for the settling run, clocked by the behavioural oscillator's /2 output;
// the ratio is read on every edge, so a change right after fb acts on the division that has
// just begun
module divider_behav #(
  parameter integer DELAY_PS    = 300,
  parameter integer HIGH_CYCLES = 12
) (
  input  logic       clock,
  input  logic       restart,
  input  logic [1:0] ratio_sel,
  output logic       fb
);

  integer count;
  integer since_edge;
  logic   fb_next;

  always @(posedge clock or posedge restart) begin
    if (restart) begin
      count      <= 0;
      since_edge <= 1000;
      fb_next    <= 1'b0;
    end else if (count + 1 >= 28 + ratio_sel) begin
      count      <= 0;
      since_edge <= 0;
      fb_next    <= 1'b1;
    end else begin
      count      <= count + 1;
      since_edge <= since_edge + 1;
      if (since_edge + 1 >= HIGH_CYCLES)
        fb_next <= 1'b0;
    end
  end

  // retimer delay fitted from the transistor divider
  always @(fb_next) fb <= #(DELAY_PS) fb_next;

  initial fb = 1'b0;

endmodule
