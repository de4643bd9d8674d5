`timescale 1ps / 1ps

module dpc_modulator (
  input  logic        fb,
  input  logic        rst,
  input  logic        int30,
  input  logic [15:0] frac,
  input  logic [11:0] gain,
  input  logic        dither = 1'b0,
  output logic [1:0]  ratio_sel,
  output logic [6:0]  dtc_code,
  output logic [15:0] residue
);

  logic        carry;
  logic [7:0]  requant_error;

  // next residue and carry
  logic [16:0] sum;
  assign sum = {1'b0, residue} + {1'b0, frac};

  // The residue of the next edge is also formed an edge ahead, so the gain product starts from
  // a register and fits in the shortest fb period at the slow corner. The code therefore lags a
  // new word by one edge, on the first edge after reset and after a swap, while the residue and
  // carry follow the word at once.
  logic [15:0] ahead;
  logic [15:0] ahead_next;
  assign ahead_next = sum[15:0] + frac;

  // gain times residue, 8 fractional bits of a DTC step
  // gain is in 1/16 steps per output period, so the product is shifted by 16 + 4 - 8
  logic [27:0] product;
  assign product = gain * ahead;

  logic [19:0] scaled;
  assign scaled = 20'(product >> 12) + 20'(requant_error);

  // first-order error feedback pushes the requantisation error out of band
  logic [6:0] code_next;
  assign code_next = (scaled[19:8] > 12'd127) ? 7'd127 : scaled[14:8];

  // While the trim runs, a pseudo-random offset of 0 to 7 codes dithers the sampler. The DTC's
  // residual nonlinearity skews the locked error, and without the dither the sign's mean would
  // find the median of that error rather than its mean.
  logic [15:0] lfsr;
  logic [2:0]  offset;
  logic [7:0]  code_dithered;

  assign offset        = dither ? {lfsr[15], lfsr[10], lfsr[5]} : 3'd0;
  assign code_dithered = {1'b0, code_next} + {5'd0, offset};

  always_ff @(posedge fb or posedge rst) begin
    if (rst)
      lfsr <= 16'hace1;
    else
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  end

  always_ff @(posedge fb or posedge rst) begin
    if (rst) begin
      ahead         <= '0;
      residue       <= '0;
      carry         <= 1'b0;
      requant_error <= '0;
      dtc_code      <= '0;
    end else begin
      ahead         <= ahead_next;
      residue       <= sum[15:0];
      carry         <= sum[16];
      requant_error <= (scaled[19:8] > 12'd127) ? 8'd0 : scaled[7:0];
      dtc_code      <= code_dithered > 8'd127 ? 7'd127 : code_dithered[6:0];
    end
  end

  // divide by int + carry, coded as N - 28 on P1 and P0
  assign ratio_sel = int30 ? (2'd2 + {1'b0, carry}) : (2'd1 + {1'b0, carry});

endmodule
