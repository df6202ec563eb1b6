// Runs the oscillator model at one supply, temperature and trim code and prints its period.
`timescale 1ns / 1ps

module ft_osc_model_run;
  import ft_trim_fit::*;

  localparam int  SKIPPED_EDGES    = 2;
  localparam int  MEASURED_PERIODS = 4;
  localparam real TIMEOUT_NS       = 1.0e9;

  real        vdd, temp;
  logic [5:0] trim;
  logic       clk;
  int         code;
  realtime    start;

  ft_osc_model model (.vdd(vdd), .temp(temp), .trim(trim), .clk(clk), .code(code));

  initial begin
    vdd  = arg_real("vdd", 1, 0.0, 0.5, 3.0);
    temp = arg_real("temp", 1, 0.0, -60.0, 160.0);
    trim = 6'(arg_code("trim", 1, 0));

    repeat (SKIPPED_EDGES) @(posedge clk);
    start = $realtime;
    repeat (MEASURED_PERIODS) @(posedge clk);

    $display("period_us = %.9g", ($realtime - start) / MEASURED_PERIODS / 1000.0);
    $display("t0_us = %.9g", model.t0_us);
    $display("k_us = %.9g", model.k_us);
    $display("code = %0d", code);
    $finish;
  end

  initial begin
    #(TIMEOUT_NS);
    $fatal(1, "no clock edge in %g ns", TIMEOUT_NS);
  end

endmodule
