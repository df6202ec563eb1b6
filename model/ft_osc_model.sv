// Timed real-number model of the foyertimer oscillator.
`timescale 1ns / 1ps

module ft_osc_model (
  input  real        vdd,       // V
  input  real        temp,      // C
  input  logic [5:0] trim,
  output logic       clk,
  output int         code       // the code that puts the period on 125 us
);
  import ft_trim_fit::*;

  localparam real VDD_NOMINAL  = 1.8;
  localparam real TEMP_NOMINAL = 27.0;

  // CHARACTERISATION
  // The defaults are char's tt figures on the extracted ft_ring, from the clean-clone CI run of
  // commit f55d677. char passes its own corner's figures as plusargs of the same names.
  int  code_low       = 23;
  real period_low_us  = 130.776361;   // T at code_low, 1.8 V, 27 C
  int  code_high      = 31;
  real period_high_us = 121.374902;   // T at code_high, 1.8 V, 27 C
  real supply_per_v   = -5.118506e-3; // (T(1.98 V) - T(1.62 V)) / 0.36 V / T(1.8 V), 27 C
  real cold_per_k     = -3.716470e-5; // (T(0 C) / T(27 C) - 1) / -27 K, 1.8 V
  real hot_per_k      =  6.877848e-4; // (T(70 C) / T(27 C) - 1) / 43 K, 1.8 V

  real t0_us, k_us;

  // PERIOD LAW
  // T = (T0 + K / r) (1 + s_v (VDD - 1.8 V)) (1 + s_t (temp - 27 C)), with s_t taken from the side
  // of 27 C that temp lies on.
  function automatic real period_us(input int trim_code, input real supply, input real celsius);
    real slope_per_k;
    slope_per_k = celsius < TEMP_NOMINAL ? cold_per_k : hot_per_k;
    return (t0_us + k_us / ratio(trim_code))
           * (1.0 + supply_per_v * (supply - VDD_NOMINAL))
           * (1.0 + slope_per_k * (celsius - TEMP_NOMINAL));
  endfunction

  task automatic read_characterisation;
    code_low       = arg_code("code_low", 0, code_low);
    period_low_us  = arg_real("period_low_us", 0, period_low_us, 1.0, 1.0e4);
    code_high      = arg_code("code_high", 0, code_high);
    period_high_us = arg_real("period_high_us", 0, period_high_us, 1.0, 1.0e4);
    supply_per_v   = arg_real("supply_per_v", 0, supply_per_v, -0.5, 0.5);
    cold_per_k     = arg_real("cold_per_k", 0, cold_per_k, -0.01, 0.01);
    hot_per_k      = arg_real("hot_per_k", 0, hot_per_k, -0.01, 0.01);
    if (code_low >= code_high) $fatal(1, "code_low %0d is not below code_high %0d", code_low, code_high);
  endtask

  // FIT, CODE AND CLOCK
  // Supply, temperature and trim are read at every edge, so a change acts within half a period.
  // An unknown trim bit leaves no period, so clk goes unknown until the trim is known again.
  initial begin
    clk = 1'b0;
    read_characterisation();
    t0_us = fit_t0(code_low, period_low_us, code_high, period_high_us);
    k_us  = fit_k(code_low, period_low_us, code_high, period_high_us);
    if (k_us <= 0.0) $fatal(1, "period does not fall with the ratio: K = %g us", k_us);
    code = choose_code(t0_us, k_us, TARGET_PERIOD_US);

    forever begin
      if ($isunknown(trim)) begin
        clk = 1'bx;
        wait (!$isunknown(trim));
        clk = 1'b0;
      end
      #(500.0 * period_us(trim, vdd, temp)) clk = ~clk;
    end
  end

endmodule
