`timescale 1ps / 1ps

module dpc_sequencer #(
  parameter int BIAS_PERIODS    = 1000,
  parameter int RESTART_PERIODS = 4,
  parameter int ALIGN_PERIODS   = 2,
  parameter int LOCK_PERIODS    = 2000,
  parameter int RELOCK_PERIODS  = 512,
  parameter int START_PERIODS   = 64,
  parameter int GATE_PERIODS    = 8,
  parameter int COUNT_PERIODS   = 64
) (
  input  logic        ref_clk,
  input  logic        rst,

  input  logic        enable,
  input  logic        standby,
  input  logic [4:0]  chan_int,
  input  logic [15:0] chan_frac,

  input  logic        search_done,
  input  logic        search_fail,
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic        lms_done,
  input  logic        lost,
  input  logic [2:0]  fb_edges,
  input  logic        fb_stopped,
  input  logic [4:0]  table_icp,

  output logic        int30,
  output logic [15:0] frac,
  output logic [15:0] frac_offset,
  output logic        swap,
  output logic        search_start,
  output logic        check_start,
  output logic        search_abort,
  output logic        trim_run,
  output logic        lms_run,
  output logic        lms_fine,
  output logic        fb_hold,

  output logic [4:0]  icp,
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
  output logic        ready
);

  typedef enum logic [4:0] {
    IDLE, BIAS, SEARCH, LOAD, ALIGN, LOCK, SWAP, COARSE, TRIM, LMS, UNSWAP, CHECK,
    RELEASE, RUN, CLOSE, STANDBY, WAKE, WAKE_ALIGN, WAKE_LOCK, HALT, FAIL
  } state_t;

  typedef struct packed {
    logic park;
    logic cp_hiz;
    logic iso;
    logic preset;
    logic mmd_restart;
    logic fb_hold;
    logic refdiv_rst;
    logic gate_en;
    logic gate_rst;
    logic locked;
    logic ready;
    logic cal_fail;
    logic trim_run;
    logic lms_run;
    logic lms_fine;
    logic swap;
  } controls_t;

  // host registers; the word is captured only in idle, after the host has set it, so its bits are stable
  logic        enable_sync;
  logic        standby_sync;
  logic [4:0]  chan_int_sync;
  logic [15:0] chan_frac_sync;

  dpc_sync #(.WIDTH(23)) host_sync (
    .clk(ref_clk), .rst(rst),
    .d({enable, standby, chan_int, chan_frac}),
    .q({enable_sync, standby_sync, chan_int_sync, chan_frac_sync})
  );

  // status from the fb domain
  logic trim_done_sync;
  logic trim_fail_sync;
  logic lms_done_sync;
  logic lost_sync;

  dpc_sync #(.WIDTH(4)) status_sync (
    .clk(ref_clk), .rst(rst),
    .d({trim_done, trim_fail, lms_done, lost}),
    .q({trim_done_sync, trim_fail_sync, lms_done_sync, lost_sync})
  );

  // channel word checks
  logic word_invalid;
  logic near_low;
  logic near_high;
  logic near_integer;

  assign word_invalid = !(chan_int_sync == 5'd29 || chan_int_sync == 5'd30)
                        || (chan_int_sync == 5'd29 && chan_frac_sync < 16'd18351)
                        || (chan_int_sync == 5'd30 && chan_frac_sync > 16'd47185);
  assign near_low     = frac <= 16'd1024;
  assign near_high    = frac >= 16'd64512;
  assign near_integer = near_low || near_high;

  // state and timer
  state_t      state;
  state_t      state_next;
  logic [10:0] timer;

  // half the offset up to the lock wait, while swap is low or the search uses it
  logic [15:0] offset_step;

  assign offset_step = (state_next == IDLE || state_next == BIAS || state_next == SEARCH || state_next == LOAD
                        || state_next == ALIGN || state_next == LOCK) ? 16'd512 : 16'd1024;

  function automatic logic elapsed(input logic [10:0] count, input int periods);
    return count == 11'(periods - 1);
  endfunction

  // fb edges over the last periods of the relock, which must match the reference
  logic [7:0] fb_count;
  logic [7:0] fb_count_next;
  logic       fb_counting;
  logic       fb_present;

  assign fb_counting   = state == WAKE_LOCK && timer >= 11'(RELOCK_PERIODS - COUNT_PERIODS);
  assign fb_count_next = fb_counting ? fb_count + 8'(fb_edges) : '0;
  assign fb_present    = fb_count_next >= 8'(COUNT_PERIODS - 1) && fb_count_next <= 8'(COUNT_PERIODS + 1);

  logic calibrating;
  logic closing;

  assign calibrating = state == SEARCH || state == LOAD || state == ALIGN || state == LOCK
                       || state == SWAP || state == COARSE || state == TRIM || state == LMS
                       || state == UNSWAP || state == CHECK;
  assign closing     = !enable_sync || standby_sync;

  always_comb begin
    state_next = state;
    case (state)
      IDLE:
        if (enable_sync) begin
          if (word_invalid) state_next = FAIL;
          else state_next = BIAS;
        end
      BIAS:
        if (elapsed(timer, BIAS_PERIODS)) state_next = SEARCH;
      SEARCH:
        if (timer != '0 && search_done) begin
          if (search_fail) state_next = FAIL;
          else state_next = LOAD;
        end
      LOAD:
        if (elapsed(timer, RESTART_PERIODS)) state_next = ALIGN;
      ALIGN:
        if (elapsed(timer, ALIGN_PERIODS)) state_next = LOCK;
      LOCK:
        if (elapsed(timer, LOCK_PERIODS)) begin
          if (near_integer) state_next = SWAP;
          else state_next = COARSE;
        end
      SWAP:
        if (elapsed(timer, RELOCK_PERIODS)) state_next = COARSE;
      COARSE:
        if (lms_done_sync) state_next = TRIM;
      TRIM:
        if (trim_done_sync) begin
          if (trim_fail_sync) state_next = FAIL;
          else state_next = LMS;
        end
      LMS:
        if (lms_done_sync) begin
          if (near_integer) state_next = UNSWAP;
          else state_next = CHECK;
        end
      UNSWAP:
        if (elapsed(timer, RELOCK_PERIODS)) state_next = CHECK;
      CHECK:
        if (timer != '0 && search_done) begin
          if (search_fail) state_next = FAIL;
          else if (closing) state_next = CLOSE;
          else state_next = RELEASE;
        end
      RELEASE:
        if (elapsed(timer, GATE_PERIODS)) state_next = RUN;
      RUN:
        if (closing) state_next = CLOSE;
      CLOSE:
        if (elapsed(timer, GATE_PERIODS)) begin
          if (!enable_sync) state_next = IDLE;
          else if (standby_sync) state_next = STANDBY;
          else state_next = RELEASE;
        end
      STANDBY:
        if (!enable_sync) state_next = IDLE;
        else if (!standby_sync) state_next = WAKE;
      WAKE:
        if (elapsed(timer, START_PERIODS)) state_next = WAKE_ALIGN;
      WAKE_ALIGN:
        if (elapsed(timer, ALIGN_PERIODS)) state_next = WAKE_LOCK;
      WAKE_LOCK:
        if (elapsed(timer, RELOCK_PERIODS)) begin
          if (!fb_present) state_next = FAIL;
          else if (closing) state_next = CLOSE;
          else state_next = RELEASE;
        end
      HALT:
        if (elapsed(timer, GATE_PERIODS)) state_next = FAIL;
      FAIL:
        if (!enable_sync) state_next = IDLE;
      default:   state_next = IDLE;
    endcase

    // a lost reference restarts calibration, or relocks with the held codes
    if (lost_sync) begin
      if (calibrating)
        state_next = BIAS;
      else if (state == RELEASE || state == RUN || state == CLOSE || state == WAKE_ALIGN
               || state == WAKE_LOCK)
        state_next = WAKE;
    end

    // The fb-clocked watchdog cannot see fb stop, so the reference side checks it. The gate is
    // closed before the oscillator is parked, to avoid cutting an output pulse short.
    if (fb_stopped && state != HALT && state != FAIL) begin
      if (state == RELEASE || state == RUN || state == CLOSE) state_next = HALT;
      else state_next = FAIL;
    end
  end

  function automatic controls_t controls_of(input state_t value, input logic near);
    controls_t c;
    c = '0;
    case (value)
      IDLE:      begin c.park = 1'b1; c.cp_hiz = 1'b1; c.preset = 1'b1; c.mmd_restart = 1'b1;
                       c.fb_hold = 1'b1; c.refdiv_rst = 1'b1; c.gate_rst = 1'b1; end
      BIAS:      begin c.cp_hiz = 1'b1; c.preset = 1'b1; c.mmd_restart = 1'b1; c.fb_hold = 1'b1; end
      // near an integer the search runs halfway to the word of trim and LMS, so both lock
      // points stay near mid-window
      SEARCH:    begin c.cp_hiz = 1'b1; c.preset = 1'b1; c.swap = near; end
      LOAD:      begin c.cp_hiz = 1'b1; c.preset = 1'b1; c.mmd_restart = 1'b1; c.fb_hold = 1'b1; end
      // the PFD holds UP from the edge that released the restart, so the pump waits for fb
      ALIGN:     begin c.cp_hiz = 1'b1; c.preset = 1'b1; end
      LOCK:      ;
      // trim runs on the word that LMS will use, at the same lock point, and after a coarse
      // LMS pass because a large gain error skews the sampler's early share against the mean
      SWAP:      begin c.locked = 1'b1; c.swap = 1'b1; end
      COARSE:    begin c.locked = 1'b1; c.lms_run = 1'b1; c.swap = near; end
      TRIM:      begin c.locked = 1'b1; c.trim_run = 1'b1; c.swap = near; end
      LMS:       begin c.locked = 1'b1; c.lms_run = 1'b1; c.lms_fine = 1'b1; c.swap = near; end
      UNSWAP:    c.locked = 1'b1;
      CHECK:     c.locked = 1'b1;
      RELEASE:   begin c.locked = 1'b1; c.gate_en = 1'b1; end
      RUN:       begin c.locked = 1'b1; c.gate_en = 1'b1; c.ready = 1'b1; end
      CLOSE:     c.locked = 1'b1;
      STANDBY:   begin c.park = 1'b1; c.cp_hiz = 1'b1; c.iso = 1'b1; c.mmd_restart = 1'b1;
                       c.fb_hold = 1'b1; end
      WAKE:      begin c.cp_hiz = 1'b1; c.iso = 1'b1; c.mmd_restart = 1'b1; c.fb_hold = 1'b1; end
      WAKE_ALIGN: begin c.cp_hiz = 1'b1; c.iso = 1'b1; end
      WAKE_LOCK: ;
      HALT:      begin c.cp_hiz = 1'b1; c.cal_fail = 1'b1; end
      FAIL:      begin c.park = 1'b1; c.cp_hiz = 1'b1; c.preset = 1'b1; c.mmd_restart = 1'b1;
                       c.fb_hold = 1'b1; c.refdiv_rst = 1'b1; c.gate_rst = 1'b1; c.cal_fail = 1'b1; end
      default:   begin c.park = 1'b1; c.cp_hiz = 1'b1; c.mmd_restart = 1'b1; c.fb_hold = 1'b1;
                       c.refdiv_rst = 1'b1; c.gate_rst = 1'b1; end
    endcase
    return c;
  endfunction

  // every control leaves a flop, so none of them glitches on a state change
  controls_t controls;

  assign park        = controls.park;
  assign cp_hiz      = controls.cp_hiz;
  assign iso         = controls.iso;
  assign preset      = controls.preset;
  assign mmd_restart = controls.mmd_restart;
  assign fb_hold     = controls.fb_hold;
  assign refdiv_rst  = controls.refdiv_rst;
  assign gate_en     = controls.gate_en;
  assign gate_rst    = controls.gate_rst;
  assign locked      = controls.locked;
  assign ready       = controls.ready;
  assign cal_fail    = controls.cal_fail;
  assign trim_run    = controls.trim_run;
  assign lms_run     = controls.lms_run;
  assign lms_fine    = controls.lms_fine;
  assign swap        = controls.swap;

  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst) begin
      state        <= IDLE;
      timer        <= '0;
      fb_count     <= '0;
      controls     <= controls_of(IDLE, 1'b0);
      search_start <= 1'b0;
      check_start  <= 1'b0;
      search_abort <= 1'b0;
      int30        <= 1'b0;
      frac         <= '0;
      frac_offset  <= '0;
      icp          <= 5'd14;
    end else begin
      state        <= state_next;
      timer        <= (state_next != state) ? '0 : timer + 11'd1;
      fb_count     <= fb_count_next;
      controls     <= controls_of(state_next, near_integer);
      search_start <= state_next == SEARCH && state != SEARCH;
      check_start  <= state_next == CHECK && state != CHECK;
      search_abort <= state_next == BIAS;

      if (state == IDLE && enable_sync) begin
        int30 <= chan_int_sync == 5'd30;
        frac  <= chan_frac_sync;
      end
      frac_offset <= near_low ? frac + offset_step : frac - offset_step;

      if (state == LOAD)
        icp <= table_icp;
    end
  end

endmodule
