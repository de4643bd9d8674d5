`timescale 1ps / 1ps

module dpc_watchdog #(
  parameter int LIMIT = 6
) (
  input  logic fb,
  input  logic hold,
  input  logic tog,
  output logic lost
);

  // After a hold the toggle phase is unknown, so the first edge can take four periods plus the
  // synchroniser to arrive. Until it has, four more cycles are allowed to avoid a false flag on wake.
  localparam int START_LIMIT = LIMIT + 4;
  localparam int WIDTH       = $clog2(START_LIMIT + 1);

  logic             tog_sync;
  logic             tog_last;
  logic             armed;
  logic [WIDTH-1:0] cycles;
  logic [WIDTH-1:0] limit;

  dpc_sync toggle_sync (.clk(fb), .rst(hold), .d(tog), .q(tog_sync));

  assign limit = armed ? WIDTH'(LIMIT) : WIDTH'(START_LIMIT);

  // cycles since the synchronised toggle last changed
  always_ff @(posedge fb or posedge hold) begin
    if (hold) begin
      tog_last <= 1'b0;
      armed    <= 1'b0;
      cycles   <= '0;
      lost     <= 1'b0;
    end else begin
      tog_last <= tog_sync;
      if (tog_sync != tog_last) begin
        armed  <= 1'b1;
        cycles <= WIDTH'(1);
      end else if (cycles != limit) begin
        cycles <= cycles + 1'b1;
      end
      if (tog_sync == tog_last && cycles == limit - 1'b1)
        lost <= 1'b1;
    end
  end

endmodule
