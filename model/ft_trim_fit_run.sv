// Runs the trim fit on two measured periods given as plusargs and prints the fit and the code.
module ft_trim_fit_run;
  import ft_trim_fit::*;

  int  code_a, code_b, code;
  real period_a, period_b, target, t0, k;

  function automatic int read_code(input string name);
    string text, rest;
    int value;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "missing +%s", name);
    if ($sscanf(text, "%d%s", value, rest) != 1) $fatal(1, "+%s is not an integer: '%s'", name, text);
    if (!code_valid(value)) $fatal(1, "+%s out of range: %0d", name, value);
    return value;
  endfunction

  // Reads a positive, finite real; a value written with trailing text is refused.
  function automatic real read_period(input string name, input bit optional, input real fallback);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (optional) return fallback;
      $fatal(1, "missing +%s", name);
    end
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "+%s is not a number: '%s'", name, text);
    if (value != value || value <= 0.0 || value > 1.0e12) $fatal(1, "+%s out of range: '%s'", name, text);
    return value;
  endfunction

  initial begin
    code_a   = read_code("code_a");
    period_a = read_period("period_a_us", 0, 0.0);
    code_b   = read_code("code_b");
    period_b = read_period("period_b_us", 0, 0.0);
    target   = read_period("target_us", 1, TARGET_PERIOD_US);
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
