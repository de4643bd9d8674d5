`timescale 1ps / 1ps

module dpc_lms #(
  parameter logic [11:0] GAIN_RESET   = 12'd1280,
  parameter logic [3:0]  TRIM_RESET   = 4'd8,
  parameter int          TRIM_SETTLE  = 128,
  parameter int          TRIM_COUNT   = 1024,
  parameter int          LMS_STEPS    = 4096
) (
  input  logic        fb,
  input  logic        rst,
  input  logic        trim_run,
  input  logic        lms_run,
  input  logic        lms_fine,
  input  logic        bbpd_q,
  input  logic [15:0] residue,
  output logic [3:0]  trim,
  output logic [11:0] gain,
  output logic        trim_done,
  output logic        trim_fail,
  output logic        lms_done,
  output logic        trim_active
);

  logic trim_enable;
  logic lms_enable;
  logic fine;

  dpc_sync #(.WIDTH(3)) run_sync (
    .clk(fb), .rst(rst), .d({trim_run, lms_run, lms_fine}), .q({trim_enable, lms_enable, fine})
  );

  assign trim_active = trim_enable;

  // decision of the previous edge, paired with the residue that set that edge's delay
  logic        early;
  logic [15:0] residue_delayed;
  logic [15:0] residue_paired;

  always_ff @(posedge fb or posedge rst) begin
    if (rst) begin
      early           <= 1'b0;
      residue_delayed <= '0;
      residue_paired  <= '0;
    end else begin
      early           <= bbpd_q;
      residue_delayed <= residue;
      residue_paired  <= residue_delayed;
    end
  end

  // one-shot sink trim
  localparam int TRIM_WINDOW = TRIM_SETTLE + TRIM_COUNT;
  localparam int HALF        = TRIM_COUNT / 2;

  logic [11:0] trim_cycle;
  logic [10:0] early_count;
  logic        trim_first;
  logic        first_early;
  logic        trim_result;
  logic [10:0] previous_distance;

  logic        window_end;
  logic        majority_early;
  logic        majority_late;
  logic [10:0] distance;

  assign window_end     = trim_cycle == 12'(TRIM_WINDOW - 1);
  assign majority_early = early_count > 11'(HALF);
  assign majority_late  = early_count < 11'(HALF);
  assign distance       = majority_early ? early_count - 11'(HALF) : 11'(HALF) - early_count;

  always_ff @(posedge fb or posedge rst) begin
    if (rst) begin
      trim              <= TRIM_RESET;
      trim_cycle        <= '0;
      early_count       <= '0;
      trim_first        <= 1'b1;
      first_early       <= 1'b0;
      trim_result       <= 1'b0;
      previous_distance <= '0;
      trim_done         <= 1'b0;
      trim_fail         <= 1'b0;
    end else if (!trim_enable) begin
      trim_cycle  <= '0;
      early_count <= '0;
      trim_first  <= 1'b1;
      trim_result <= 1'b0;
      trim_done   <= 1'b0;
      trim_fail   <= 1'b0;
    end else if (trim_result) begin
      // fail settles a cycle ahead of done, so the two may cross separately
      trim_done <= 1'b1;
    end else begin
      trim_cycle <= window_end ? '0 : trim_cycle + 12'd1;
      if (trim_cycle >= 12'(TRIM_SETTLE - 1) && !window_end)
        early_count <= early_count + {10'd0, early};

      if (window_end) begin
        early_count       <= '0;
        previous_distance <= distance;
        if (!majority_early && !majority_late) begin
          trim_result <= 1'b1;
        end else if (!trim_first && majority_early != first_early) begin
          // the reversal lies between this code and the one before, so keep the nearer
          trim_result <= 1'b1;
          if (previous_distance < distance)
            trim <= first_early ? trim + 4'd1 : trim - 4'd1;
        end else if (majority_early) begin
          trim_first  <= 1'b0;
          first_early <= 1'b1;
          if (trim == 4'd0) begin
            trim_fail   <= 1'b1;
            trim_result <= 1'b1;
          end else begin
            trim <= trim - 4'd1;
          end
        end else begin
          trim_first  <= 1'b0;
          first_early <= 1'b0;
          if (trim == 4'd15) begin
            trim_fail   <= 1'b1;
            trim_result <= 1'b1;
          end else begin
            trim <= trim + 4'd1;
          end
        end
      end
    end
  end

  // sign LMS on the gain, 16 fractional bits
  logic [27:0]        gain_acc;
  logic [11:0]        lms_step;
  logic signed [16:0] centred;
  logic signed [28:0] delta;
  logic signed [29:0] gain_next;

  assign centred   = $signed({1'b0, residue_paired}) - 17'sd32768;
  assign delta     = fine ? 29'(centred) >>> 1 : 29'(centred) <<< 1;
  assign gain_next = $signed({2'b00, gain_acc}) + (early ? 30'(delta) : -30'(delta));
  assign gain      = gain_acc[27:16];

  always_ff @(posedge fb or posedge rst) begin
    if (rst) begin
      gain_acc <= {GAIN_RESET, 16'd0};
      lms_step <= '0;
      lms_done <= 1'b0;
    end else if (!lms_enable) begin
      lms_step <= '0;
      lms_done <= 1'b0;
    end else if (!lms_done) begin
      lms_step <= lms_step + 12'd1;
      if (lms_step == 12'(LMS_STEPS - 1))
        lms_done <= 1'b1;
      if (gain_next < 0)
        gain_acc <= '0;
      else if (gain_next > 30'sd268435455)
        gain_acc <= 28'hfff_ffff;
      else
        gain_acc <= gain_next[27:0];
    end
  end

endmodule
