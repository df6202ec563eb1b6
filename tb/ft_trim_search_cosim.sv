// Reference clock, reset and start around ft_trim_search for the mixed-signal run on the macro.
`timescale 1ns / 1ps

module ft_trim_search_cosim #(
  parameter real        REF_MHZ    = 4.0,
  parameter int         PERIODS    = 4,
  parameter int         SETTLE     = 4000,    // ref_clk cycles, 1 ms at 4 MHz
  parameter int         TARGET     = 2000,
  parameter bit         TRACK      = 1'b0,
  parameter logic [5:0] RESET_CODE = 6'd28,
  parameter real        START_US   = 10.0,
  parameter int         AFTER      = 15       // oscillator periods simulated after done
) (
  input  logic       osc_clk,
  output logic [5:0] trim,
  output logic       busy,
  output logic       done,
  output logic       finish    // ends the transient
);

  localparam real HALF_PERIOD_NS = 500.0 / REF_MHZ;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [20:0] error;

  ft_trim_search #(.PERIODS(PERIODS), .RESET_CODE(RESET_CODE)) search (
    .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .track(TRACK), .osc_clk(osc_clk),
    .target(20'(TARGET)), .settle(16'(SETTLE)), .trim(trim), .busy(busy), .done(done), .error(error)
  );

  always #(HALF_PERIOD_NS) ref_clk = ~ref_clk;

  // The reset is driven at time zero, so that its edge clears the search before the first clock.
  initial begin
    rst_n = 1'b0;
    $display("search: ref_mhz = %0.3f, periods = %0d, settle = %0d, target = %0d, track = %0d, reset_code = %0d",
             REF_MHZ, PERIODS, SETTLE, TARGET, TRACK, RESET_CODE);
    #(1000.0) rst_n = 1'b1;
    #(1000.0 * START_US - 1000.0) start = 1'b1;
  end

  // END OF RUN
  int after_done = 0;

  initial finish = 1'b0;

  always @(posedge osc_clk)
    if (done) begin
      after_done++;
      if (after_done == AFTER) finish = 1'b1;
    end

  always @(trim) $display("search: trim %0d at %0.3f us", trim, $realtime / 1000.0);

  always @(posedge done)
    $display("search: done at %0.3f us, code %0d, error %0d", $realtime / 1000.0, trim, $signed(error));

endmodule
