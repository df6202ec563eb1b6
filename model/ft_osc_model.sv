// Timed real-number model of the foyertimer oscillator.
`timescale 1ns / 1ps

module ft_osc_model #(
  parameter real TARGET_PERIOD_US = ft_trim_fit::TARGET_PERIOD_US   // 125 us, or 30.5176 us for foyertimer_32k
) (
  input  real        vdd,       // V
  input  real        temp,      // C
  input  logic [5:0] trim,
  output logic       clk,
  output int         code       // the code that puts the period on the target
);
  import ft_trim_fit::*;

  localparam real VDD_NOMINAL  = 1.8;
  localparam real TEMP_NOMINAL = 27.0;

  real target_us = TARGET_PERIOD_US;

  // CHARACTERISATION
  // The defaults are char's tt figures on the extracted foyertimer, from the clean-clone CI run of
  // commit f55d677, and on the extracted foyertimer_32k at its target, from the sign-off run of
  // commit e39be56. At any other target the 8 kHz periods are scaled to it. char passes its own
  // corner's figures as plusargs of the same names.
  int  code_low       = 23;
  real period_low_us  = 130.776361;   // T at code_low, 1.8 V, 27 C
  int  code_high      = 31;
  real period_high_us = 121.374902;   // T at code_high, 1.8 V, 27 C
  real supply_per_v   = -5.118506e-3; // (T(1.98 V) - T(1.62 V)) / 0.36 V / T(1.8 V), 27 C
  real cold_per_k     = -3.716470e-5; // (T(0 C) / T(27 C) - 1) / -27 K, 1.8 V
  real hot_per_k      =  6.877848e-4; // (T(70 C) / T(27 C) - 1) / 43 K, 1.8 V

  // STEP RESPONSE
  // After a code step the leg current overshoots its new value and returns to it with one time
  // constant. The share is signed: -1 overshoots by the whole step, +1 lags behind it by the whole
  // step. The defaults bound the code_step bench on the extracted macro of commit 3f4d133 (steps
  // between codes 0 and 63): with the whole step as overshoot, 170.4 us is the shortest time
  // constant that is as far off as the transistors in every period after either step at ff_hot
  // (111.8 us at tt, 100.5 us at ss_cold). The transistors' periods decay at 85 to 125 us once the
  // first period after the step has passed.
  real step_tau_us = 170.4;
  real step_share  = -1.0;

  real t0_us, k_us;

  // PERIOD LAW
  // T = (T0 + K / r) (1 + s_v (VDD - 1.8 V)) (1 + s_t (temp - 27 C)), with s_t taken from the side
  // of 27 C that temp lies on.
  function automatic real period_at_ratio_us(input real mirror_ratio, input real supply, input real celsius);
    real slope_per_k;
    slope_per_k = celsius < TEMP_NOMINAL ? cold_per_k : hot_per_k;
    return (t0_us + k_us / mirror_ratio)
           * (1.0 + supply_per_v * (supply - VDD_NOMINAL))
           * (1.0 + slope_per_k * (celsius - TEMP_NOMINAL));
  endfunction

  // Settled period at a code.
  function automatic real period_us(input int trim_code, input real supply, input real celsius);
    return period_at_ratio_us(ratio(trim_code), supply, celsius);
  endfunction

  task automatic read_characterisation;
    real scale;
    target_us      = arg_real("target_us", 0, target_us, 1.0, 1.0e4);
    if (target_us > 30.5 && target_us < 30.53) begin
      code_low       = 24;
      period_low_us  = 31.695340;
      code_high      = 32;
      period_high_us = 29.447807;
      supply_per_v   = -4.629354e-3;
      cold_per_k     =  1.603996e-4;
      hot_per_k      =  9.623540e-4;
    end else begin
      scale          = target_us / ft_trim_fit::TARGET_PERIOD_US;
      period_low_us  = period_low_us * scale;
      period_high_us = period_high_us * scale;
    end

    code_low       = arg_code("code_low", 0, code_low);
    period_low_us  = arg_real("period_low_us", 0, period_low_us, 1.0, 1.0e4);
    code_high      = arg_code("code_high", 0, code_high);
    period_high_us = arg_real("period_high_us", 0, period_high_us, 1.0, 1.0e4);
    supply_per_v   = arg_real("supply_per_v", 0, supply_per_v, -0.5, 0.5);
    cold_per_k     = arg_real("cold_per_k", 0, cold_per_k, -0.01, 0.01);
    hot_per_k      = arg_real("hot_per_k", 0, hot_per_k, -0.01, 0.01);
    step_tau_us    = arg_real("step_tau_us", 0, step_tau_us, 0.0, 1.0e4);
    step_share     = arg_real("step_share", 0, step_share, -1.0, 1.0);
    if (code_low >= code_high) $fatal(1, "code_low %0d is not below code_high %0d", code_low, code_high);
  endtask

  // EFFECTIVE RATIO
  // The ratio is the present code's plus a deviation that decays from each step. A first known
  // code, or one after an unknown trim, starts settled. The clock loop notes the trim as well,
  // in case a code set at time zero came before this block was waiting.
  real        ratio_settled;
  real        deviation = 0.0;
  realtime    step_at = 0.0;
  bit         trim_known = 1'b0;
  logic [5:0] trim_noted = 'x;

  function automatic real decay(input realtime moment);
    if (step_tau_us <= 0.0) return 0.0;
    return $exp(-(moment - step_at) / (1.0e3 * step_tau_us));
  endfunction

  function automatic real ratio_at(input realtime moment);
    return ratio_settled + deviation * decay(moment);
  endfunction

  function automatic void note_trim();
    if (trim === trim_noted) return;
    if ($isunknown(trim)) begin
      trim_known = 1'b0;
    end else begin
      deviation     = trim_known ? deviation * decay($realtime) + step_share * (ratio_settled - ratio(trim)) : 0.0;
      ratio_settled = ratio(trim);
      step_at       = $realtime;
      trim_known    = 1'b1;
    end
    trim_noted = trim;
  endfunction

  always @(trim) note_trim();

  // HALF PERIOD
  // The phase is integrated in slices of a quarter time constant while a step is still decaying,
  // so a ratio that moves within the half period is followed. Each slice takes the period at its
  // middle. A trim change ends the slice at once, and supply and temperature are read at every
  // slice.
  localparam real SETTLED_SHARE = 1.0e-7;   // a deviation below this share of the ratio is settled

  task automatic half_period;
    real     phase, period, slice, limit, elapsed;
    realtime now;
    phase = 0.5;
    while (phase > 0.0) begin
      note_trim();
      if (!trim_known) return;
      now    = $realtime;
      period = 1.0e3 * period_at_ratio_us(ratio_at(now), vdd, temp);
      limit  = 250.0 * step_tau_us;
      if (step_tau_us <= 0.0 || (deviation < 0.0 ? -deviation : deviation) * decay(now) < SETTLED_SHARE * ratio_settled
          || phase * period <= limit) begin
        slice = phase * period;
      end else begin
        slice = limit;
      end
      period = 1.0e3 * period_at_ratio_us(ratio_at(now + 0.5 * slice), vdd, temp);
      if (slice > phase * period) slice = phase * period;

      fork
        #(slice);
        @(trim);
      join_any
      disable fork;

      // The delay runs on whole picoseconds, so a slice within one of its end is complete.
      elapsed = $realtime - now;
      phase   = elapsed >= slice - 1.0e-3 ? phase - slice / period : phase - elapsed / period;
      if (phase < 1.0e-12) phase = 0.0;
    end
  endtask

  // FIT, CODE AND CLOCK
  // An unknown trim bit leaves no period, so clk goes unknown until the trim is known again.
  initial begin
    clk = 1'b0;
    read_characterisation();
    t0_us = fit_t0(code_low, period_low_us, code_high, period_high_us);
    k_us  = fit_k(code_low, period_low_us, code_high, period_high_us);
    if (k_us <= 0.0) $fatal(1, "period does not fall with the ratio: K = %g us", k_us);
    code = choose_code(t0_us, k_us, target_us);

    forever begin
      note_trim();
      if (!trim_known) begin
        clk = 1'bx;
        wait (!$isunknown(trim));
        note_trim();
        clk = 1'b0;
      end
      half_period();
      if (trim_known) clk = ~clk;
    end
  end

endmodule
