// Steps the oscillator model's trim at a rising edge and prints the rising edges after the step.
`timescale 1ns / 1ps

module osc_model_step;
  import ft_trim_fit::*;

  localparam int EDGES = 12;

  real        vdd = 1.8;
  real        temp = 27.0;
  logic [5:0] trim = 'x;
  logic       clk;
  int         code;
  realtime    stepped;

  ft_osc_model model (.vdd(vdd), .temp(temp), .trim(trim), .clk(clk), .code(code));

  initial begin
    trim = 6'(arg_code("code_from", 1, 0));
    repeat (3) @(posedge clk);
    trim    = 6'(arg_code("code_to", 1, 0));
    stepped = $realtime;
    repeat (EDGES) begin
      @(posedge clk);
      $display("edge_us = %.6f", ($realtime - stepped) / 1.0e3);
    end
    $finish;
  end

endmodule
