`timescale 1ps / 1ps

module test_reset;

  logic        ref_clk = 1'b0;
  logic        fb;
  logic        fb_clock = 1'b0;
  logic        por;
  logic        enable = 1'b1;
  logic        standby = 1'b0;
  logic [4:0]  chan_int = 5'd30;
  logic [15:0] chan_frac = 16'd8192;
  logic        bbpd_q = 1'b0;
  logic        tog = 1'b0;

  logic [5:0]  band;
  logic [4:0]  icp;
  logic [3:0]  trim;
  logic [1:0]  ratio_sel;
  logic [6:0]  dtc_code;
  logic        park, cp_hiz, iso, preset, mmd_restart, refdiv_rst, gate_en, gate_rst;
  logic        locked, cal_fail, ref_lost, ready;

  dpc_logic dut (.*);

  // reference, a free-running fb that the MMD restart stops, and the refdiv4 toggle
  always #4000 ref_clk = !ref_clk;
  always #4020 fb_clock = !fb_clock;
  assign fb = fb_clock && !mmd_restart;

  integer ref_count = 0;
  always @(posedge ref_clk or posedge refdiv_rst) begin
    if (refdiv_rst) begin
      ref_count = 0;
      tog <= 1'b0;
    end else begin
      ref_count = (ref_count + 1) % 4;
      if (ref_count == 0) tog <= !tog;
    end
  end

  // every output bit, sampled on both clocks from 1 ns after reset is asserted
  logic [35:0] outputs;
  assign outputs = {band, icp, trim, ratio_sel, dtc_code, park, cp_hiz, iso, preset, mmd_restart,
                    refdiv_rst, gate_en, gate_rst, locked, cal_fail, ref_lost, ready};

  logic [35:0] unknown = '0;
  logic        sampling = 1'b0;

  always @(ref_clk or fb_clock)
    if (sampling)
      for (int i = 0; i < 36; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  integer count;

  initial begin
    por = 1'b1;
    #1000 sampling = 1'b1;
    #99000 por = 1'b0;
    #20_000_000;

    // reset again while the search runs
    por = 1'b1;
    #100_000 por = 1'b0;
    #2_000_000;

    count = 0;
    for (int i = 0; i < 36; i++) count += unknown[i];
    if (count != 0) $display("unknown output bits %b", unknown);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
