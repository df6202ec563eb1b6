// Runs the trim fit on two measured periods given as plusargs and prints the fit and the code.
module ft_trim_fit_run;
  import ft_trim_fit::*;

  int  code_a, code_b, code;
  real period_a, period_b, target, t0, k;

  localparam real PERIOD_MAX_US = 1.0e12;

  initial begin
    code_a   = arg_code("code_a", 1, 0);
    period_a = arg_real("period_a_us", 1, 0.0, 1.0e-9, PERIOD_MAX_US);
    code_b   = arg_code("code_b", 1, 0);
    period_b = arg_real("period_b_us", 1, 0.0, 1.0e-9, PERIOD_MAX_US);
    target   = arg_real("target_us", 0, TARGET_PERIOD_US, 1.0e-9, PERIOD_MAX_US);
    if (code_a == code_b) $fatal(1, "both periods are at code %0d", code_a);

    t0 = fit_t0(code_a, period_a, code_b, period_b);
    k  = fit_k(code_a, period_a, code_b, period_b);

    // A period that does not fall as the ratio rises has no trim law.
    if (k <= 0.0) $fatal(1, "period does not fall with the ratio: K = %g us", k);

    code = choose_code(t0, k, target);
    $display("t0_us = %.9g", t0);
    $display("k_us = %.9g", k);
    $display("code = %0d", code);
    $display("refit_low = %0d", refit_low(code));
    $display("refit_high = %0d", refit_high(code));
    $finish;
  end
endmodule
