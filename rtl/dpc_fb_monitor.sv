`timescale 1ps / 1ps

module dpc_fb_monitor #(
  parameter int STOP_PERIODS = 64
) (
  input  logic       ref_clk,
  input  logic       rst,
  input  logic       fb,
  input  logic       fb_rst,
  input  logic       hold,
  output logic [2:0] edges,
  output logic       stopped
);

  // fb side: Gray count of fb edges, so the reference side never samples a mixed code
  logic [2:0] count_fb;
  logic [2:0] gray_fb;

  always_ff @(posedge fb or posedge fb_rst) begin
    if (fb_rst) begin
      count_fb <= '0;
      gray_fb  <= '0;
    end else begin
      count_fb <= count_fb + 3'd1;
      gray_fb  <= (count_fb + 3'd1) ^ ((count_fb + 3'd1) >> 1);
    end
  end

  // reference side: fb edges since the last reference edge
  logic [2:0] gray_ref;
  logic [2:0] count_ref;
  logic [2:0] count_last;

  dpc_sync #(.WIDTH(3)) gray_sync (.clk(ref_clk), .rst(rst), .d(gray_fb), .q(gray_ref));

  assign count_ref = {gray_ref[2], gray_ref[2] ^ gray_ref[1], gray_ref[2] ^ gray_ref[1] ^ gray_ref[0]};
  assign edges     = count_ref - count_last;

  localparam int WIDTH = $clog2(STOP_PERIODS + 2);

  logic [WIDTH-1:0] quiet;

  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst) begin
      count_last <= '0;
      quiet      <= '0;
      stopped    <= 1'b0;
    end else begin
      count_last <= count_ref;
      if (hold || edges != 3'd0)
        quiet <= '0;
      else if (quiet != WIDTH'(STOP_PERIODS + 1))
        quiet <= quiet + 1'b1;
      stopped <= !hold && edges == 3'd0 && quiet >= WIDTH'(STOP_PERIODS);
    end
  end

endmodule
