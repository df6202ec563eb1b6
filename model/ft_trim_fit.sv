// Two-point fit of the period law T = T0 + K/r and the trim code that puts T on target.
package ft_trim_fit;

  localparam int  CODE_MIN   = 0;
  localparam int  CODE_MAX   = 63;
  localparam real RATIO_BASE = 0.70;     // mirror ratio at code 0
  localparam real RATIO_STEP = 0.01;     // ratio per code
  localparam int  REFIT_HALF = 4;        // second fit at code -/+ 4
  localparam real TARGET_PERIOD_US = 125.0;              // foyertimer, 8 kHz
  localparam real TARGET_PERIOD_32K_US = 1.0e3 / 32.768;   // foyertimer_32k, 30.5176 us

  function automatic real ratio(input int code);
    return RATIO_BASE + RATIO_STEP * code;
  endfunction

  function automatic bit code_valid(input int code);
    return code >= CODE_MIN && code <= CODE_MAX;
  endfunction

  // FIT
  function automatic real fit_k(input int code_a, input real period_a,
                                input int code_b, input real period_b);
    return (period_a - period_b) / (1.0 / ratio(code_a) - 1.0 / ratio(code_b));
  endfunction

  function automatic real fit_t0(input int code_a, input real period_a,
                                 input int code_b, input real period_b);
    return period_a - fit_k(code_a, period_a, code_b, period_b) / ratio(code_a);
  endfunction

  // CODE CHOICE
  // A target at or below T0 is out of reach of any ratio, so the fastest code is taken.
  function automatic int choose_code(input real t0, input real k, input real target);
    real best_ratio;
    real steps;
    if (target <= t0) return CODE_MAX;
    best_ratio = k / (target - t0);
    steps = (best_ratio - RATIO_BASE) / RATIO_STEP;
    if (steps <= CODE_MIN) return CODE_MIN;
    if (steps >= CODE_MAX) return CODE_MAX;
    return int'(steps);
  endfunction

  // REFIT CODES
  // The pair stays 2 x REFIT_HALF codes apart, so it is shifted inward near either end.
  function automatic int refit_low(input int code);
    int low;
    low = code - REFIT_HALF;
    if (low < CODE_MIN) low = CODE_MIN;
    if (low + 2 * REFIT_HALF > CODE_MAX) low = CODE_MAX - 2 * REFIT_HALF;
    return low;
  endfunction

  function automatic int refit_high(input int code);
    return refit_low(code) + 2 * REFIT_HALF;
  endfunction

  // PLUSARGS
  // A value written with trailing text, or outside its range, stops the run.
  function automatic int arg_code(input string name, input bit required, input int fallback);
    string text, rest;
    int value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (!required) return fallback;
      $fatal(1, "missing +%s", name);
    end
    if ($sscanf(text, "%d%s", value, rest) != 1) $fatal(1, "+%s is not an integer: '%s'", name, text);
    if (!code_valid(value)) $fatal(1, "+%s out of range: %0d", name, value);
    return value;
  endfunction

  function automatic real arg_real(input string name, input bit required, input real fallback,
                                   input real low, input real high);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (!required) return fallback;
      $fatal(1, "missing +%s", name);
    end
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "+%s is not a number: '%s'", name, text);
    if (value != value || value < low || value > high) $fatal(1, "+%s out of range: '%s'", name, text);
    return value;
  endfunction

endpackage
