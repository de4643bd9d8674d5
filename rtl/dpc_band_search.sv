`timescale 1ps / 1ps

module dpc_band_search #(
  parameter int SETTLE       = 64,
  parameter int WINDOW       = 2048,
  parameter int FINE_WINDOW  = 8192,
  parameter int CHECK_WINDOW = 1024,
  parameter int READ_WAIT    = 8,
  parameter int FINE_LIMIT   = 24,
  parameter int CHECK_LIMIT  = 1
) (
  input  logic       ref_clk,
  input  logic       rst,
  input  logic       fb,
  input  logic       fb_rst,
  input  logic       abort,
  input  logic       search,
  input  logic       check,
  output logic [5:0] band,
  output logic       done,
  output logic       fail
);

  // on target fb runs at the reference rate, so each window's target is its length
  localparam int FINE_TARGET = FINE_WINDOW;

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, READING, DECIDE} phase_t;
  typedef enum logic [1:0] {TRIAL_SAR, TRIAL_OTHER, TRIAL_CHECK} trial_t;

  phase_t      phase;
  trial_t      trial;
  logic [12:0] timer;
  logic [2:0]  bit_index;
  logic        window;
  logic        lower_first;
  logic [14:0] count_first;
  logic [14:0] count_read;

  // fb side: count fb edges while the synchronised window is open
  logic        window_fb;
  logic        window_fb_last;
  logic [14:0] count;

  dpc_sync window_sync (.clk(fb), .rst(fb_rst), .d(window), .q(window_fb));

  always_ff @(posedge fb or posedge fb_rst) begin
    if (fb_rst) begin
      window_fb_last <= 1'b0;
      count          <= '0;
    end else begin
      window_fb_last <= window_fb;
      if (window_fb && !window_fb_last)
        count <= 15'd1;
      else if (window_fb && count != 15'h7fff)
        count <= count + 15'd1;
    end
  end

  function automatic logic [14:0] distance(input logic [14:0] value, input logic [14:0] target);
    return (value > target) ? value - target : target - value;
  endfunction

  // a full counter means fb ran at least four times too fast, so the trial fails
  logic saturated;

  assign saturated = count_read == 15'h7fff;

  // the last SAR bit and the trial after it count over the fine window
  logic        fine;
  logic [12:0] window_last;
  logic [14:0] target_now;

  assign fine        = trial == TRIAL_OTHER || (trial == TRIAL_SAR && bit_index == 3'd0);
  assign window_last = trial == TRIAL_CHECK ? 13'(CHECK_WINDOW - 1)
                     : fine ? 13'(FINE_WINDOW - 1) : 13'(WINDOW - 1);
  assign target_now  = fine ? 15'(FINE_TARGET) : 15'(WINDOW);

  // k (count above target) and k + 1 over the fine window, in the order they were counted
  logic [14:0] lower_count;
  logic [14:0] upper_count;
  logic [5:0]  lower_code;
  logic        take_upper;
  logic [5:0]  final_code;
  logic [14:0] final_count;

  assign lower_count = lower_first ? count_first : count_read;
  assign upper_count = lower_first ? count_read : count_first;
  assign lower_code  = lower_first ? band - 6'd1 : band;

  // an exact tie goes to k + 1, whose lock point lies below mid-window where the oscillator
  // gain is higher and the same frequency offset costs less vctrl
  assign take_upper  = 16'(lower_count) + 16'(upper_count) >= 16'(2 * FINE_TARGET);
  assign final_code  = take_upper ? lower_code + 6'd1 : lower_code;
  assign final_count = take_upper ? upper_count : lower_count;

  // ref side: trials, MSB first
  always_ff @(posedge ref_clk or posedge rst) begin
    if (rst) begin
      phase       <= IDLE;
      trial       <= TRIAL_SAR;
      timer       <= '0;
      bit_index   <= '0;
      window      <= 1'b0;
      band        <= 6'd32;
      lower_first <= 1'b0;
      count_first <= '0;
      count_read  <= '0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else if (abort) begin
      phase  <= IDLE;
      timer  <= '0;
      window <= 1'b0;
      done   <= 1'b0;
      fail   <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          if (search) begin
            trial     <= TRIAL_SAR;
            bit_index <= 3'd5;
            band      <= 6'b100000;
            done      <= 1'b0;
            fail      <= 1'b0;
            timer     <= '0;
            phase     <= SETTLING;
          end else if (check) begin
            trial <= TRIAL_CHECK;
            done  <= 1'b0;
            fail  <= 1'b0;
            timer <= '0;
            phase <= SETTLING;
          end
        end

        SETTLING: begin
          timer <= timer + 13'd1;
          if (timer == 13'(SETTLE - 1)) begin
            timer  <= '0;
            window <= 1'b1;
            phase  <= COUNTING;
          end
        end

        COUNTING: begin
          timer <= timer + 13'd1;
          if (timer == window_last) begin
            timer  <= '0;
            window <= 1'b0;
            phase  <= READING;
          end
        end

        // the count has frozen once the closed window has crossed the synchroniser
        READING: begin
          timer <= timer + 13'd1;
          if (timer == 13'(READ_WAIT - 1)) begin
            timer      <= '0;
            count_read <= count;
            phase      <= DECIDE;
          end
        end

        DECIDE: begin
          phase <= SETTLING;
          if (saturated) begin
            phase <= IDLE;
            done  <= 1'b1;
            fail  <= 1'b1;
          end else case (trial)
            TRIAL_SAR: begin
              if (count_read <= target_now)
                band[bit_index] <= 1'b0;
              if (bit_index != 3'd0) begin
                bit_index           <= bit_index - 3'd1;
                band[bit_index - 1] <= 1'b1;
              end else begin
                // count the other code of the pair, k + 1 after k or k after k + 1
                trial       <= TRIAL_OTHER;
                lower_first <= count_read > target_now;
                count_first <= count_read;
                if (count_read > target_now) begin
                  if (band == 6'd63) begin
                    phase <= IDLE;
                    done  <= 1'b1;
                    fail  <= distance(count_read, 15'(FINE_TARGET)) > 15'(FINE_LIMIT);
                  end else begin
                    band <= band + 6'd1;
                  end
                end else begin
                  band <= band - 6'd1;
                end
              end
            end

            TRIAL_OTHER: begin
              band  <= final_code;
              phase <= IDLE;
              done  <= 1'b1;
              fail  <= (final_code == 6'd0 || final_code == 6'd63)
                       && distance(final_count, 15'(FINE_TARGET)) > 15'(FINE_LIMIT);
            end

            default: begin
              phase <= IDLE;
              done  <= 1'b1;
              fail  <= distance(count_read, 15'(CHECK_WINDOW)) > 15'(CHECK_LIMIT);
            end
          endcase
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
