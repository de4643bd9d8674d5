`timescale 1ps / 1ps

module dpc_logic (
  input  logic        ref_clk,
  input  logic        fb,
  input  logic        por,

  input  logic        enable,
  input  logic        standby,
  input  logic [4:0]  chan_int,
  input  logic [15:0] chan_frac,

  input  logic        bbpd_q,
  input  logic        tog,

  output logic [5:0]  band,
  output logic [4:0]  icp,
  output logic [3:0]  trim,
  output logic [1:0]  ratio_sel,
  output logic [6:0]  dtc_code,
  output logic        park,
  output logic        cp_hiz,
  output logic        iso,
  output logic        preset,
  output logic        mmd_restart,
  output logic        refdiv_rst,
  output logic        gate_en,
  output logic        gate_rst,

  output logic        locked,
  output logic        cal_fail,
  output logic        ref_lost,
  output logic        ready
);

  // fb reset, released on fb
  logic fb_rst;

  dpc_sync #(.RESET_VALUE(1'b1)) fb_reset_sync (.clk(fb), .rst(por), .d(1'b0), .q(fb_rst));

  // sequencer
  logic        int30;
  logic [15:0] frac;
  logic [15:0] frac_offset;
  logic        swap;
  logic        search_start;
  logic        check_start;
  logic        search_abort;
  logic        search_done;
  logic        search_fail;
  logic        trim_run;
  logic        lms_run;
  logic        lms_fine;
  logic        trim_done;
  logic        trim_fail;
  logic        lms_done;
  logic        fb_hold;
  logic        lost;
  logic [2:0]  fb_edges;
  logic        fb_stopped;
  logic [4:0]  table_icp;
  logic        seq_cp_hiz;
  logic        seq_gate_en;
  logic        seq_locked;
  logic        seq_ready;

  dpc_sequencer sequencer (
    .ref_clk(ref_clk), .rst(por),
    .enable(enable), .standby(standby), .chan_int(chan_int), .chan_frac(chan_frac),
    .search_done(search_done), .search_fail(search_fail),
    .trim_done(trim_done), .trim_fail(trim_fail), .lms_done(lms_done),
    .lost(lost), .fb_edges(fb_edges), .fb_stopped(fb_stopped), .table_icp(table_icp),
    .int30(int30), .frac(frac), .frac_offset(frac_offset), .swap(swap),
    .search_start(search_start), .check_start(check_start), .search_abort(search_abort),
    .trim_run(trim_run), .lms_run(lms_run), .lms_fine(lms_fine), .fb_hold(fb_hold),
    .icp(icp), .park(park), .cp_hiz(seq_cp_hiz), .iso(iso), .preset(preset),
    .mmd_restart(mmd_restart), .refdiv_rst(refdiv_rst), .gate_en(seq_gate_en),
    .gate_rst(gate_rst), .locked(seq_locked), .cal_fail(cal_fail), .ready(seq_ready)
  );

  dpc_band_search band_search (
    .ref_clk(ref_clk), .rst(por), .fb(fb), .fb_rst(fb_rst),
    .abort(search_abort), .search(search_start), .check(check_start),
    .band(band), .done(search_done), .fail(search_fail)
  );

  // fb checked from the reference side wherever the MMD runs
  dpc_fb_monitor fb_monitor (
    .ref_clk(ref_clk), .rst(por), .fb(fb), .fb_rst(fb_rst), .hold(mmd_restart),
    .edges(fb_edges), .stopped(fb_stopped)
  );

  dpc_pump_table pump_table (.band(band), .icp(table_icp));

  // modulator word, 1/64 further from an integer while trim and LMS run there
  logic        swap_fb;
  logic [15:0] word;
  logic [11:0] gain;
  logic [15:0] residue;
  logic        trim_active;

  dpc_sync swap_sync (.clk(fb), .rst(fb_rst), .d(swap), .q(swap_fb));

  assign word = swap_fb ? frac_offset : frac;

  dpc_modulator modulator (
    .fb(fb), .rst(fb_rst), .int30(int30), .frac(word), .gain(gain), .dither(trim_active),
    .ratio_sel(ratio_sel), .dtc_code(dtc_code), .residue(residue)
  );

  dpc_lms lms (
    .fb(fb), .rst(fb_rst), .trim_run(trim_run), .lms_run(lms_run), .lms_fine(lms_fine),
    .bbpd_q(bbpd_q), .residue(residue),
    .trim(trim), .gain(gain),
    .trim_done(trim_done), .trim_fail(trim_fail), .lms_done(lms_done), .trim_active(trim_active)
  );

  // reference loss acts from the fb side at once
  logic watchdog_hold;

  assign watchdog_hold = fb_rst || fb_hold;

  dpc_watchdog watchdog (.fb(fb), .hold(watchdog_hold), .tog(tog), .lost(lost));

  assign cp_hiz   = seq_cp_hiz || lost;
  assign gate_en  = seq_gate_en && !lost;
  assign locked   = seq_locked && !lost;
  assign ready    = seq_ready && !lost;
  assign ref_lost = lost;

endmodule
