// Self-checking bench and reset test of ft_trim_search, trimming the oscillator model.
`timescale 1ns / 1ps

module ft_trim_search_tb;
  import ft_trim_fit::*;

  parameter int PERIODS = 4;

  localparam logic [5:0]  RESET_CODE        = 6'd28;
  localparam logic [19:0] COUNT_FULL        = '1;
  localparam int unsigned DEFAULT_SEED      = 32'd61843;
  localparam int          CODES             = 64;
  localparam int          FULL_MEASUREMENTS = 8;    // six approximation steps, then c and c + 1
  localparam int          START_CYCLES      = 6;    // start synchroniser, then the controller's edge
  localparam int          QUIET_CYCLES      = 4;    // start held low before a rise
  localparam int          HOLD_MEASUREMENTS = 2;
  localparam real         HOLD_HOT_C        = 70.0;
  localparam real         HOLD_COLD_C       = 0.0;
  localparam int          REPORTED_MISSES   = 20;
  localparam int          REPORTED_TIES     = 20;
  localparam real         SETTLE_US         = 1000.0;
  localparam real         RESULT_SHARE      = 0.01;   // search_freq's 1 %

  // A count is a whole number of ref_clk cycles between two synchronised osc_clk rises, so it lies
  // within one count of its ideal value. The distances of two codes from the target are then each
  // off by under one count, and their difference by under two.
  localparam real COUNT_SWING = 1.0;
  localparam real TIE_MARGIN  = 2.0 * COUNT_SWING;

  // What is left of a code step when its count starts may add 0.05 % (one count of 2,000), as the
  // search_settle row allows after the largest step.
  localparam real RESIDUE_SHARE = 5.0e-4;

  // SETTINGS
  real         ref_mhz;
  real         ref_half_ns = 0.0;
  real         ref_period_ns;
  real         settle_us = SETTLE_US;
  logic [15:0] settle = '0;
  int          held_code = -1;       // the model's code before the first search, or -1 for trim
  real         vdd = 1.8;
  real         temp = 27.0;
  int          track_steps = 3;
  string       reach = "inside";
  bit          stopped;
  int unsigned seed = DEFAULT_SEED;

  task automatic read_settings();
    string text;
    int    half_ps;
    ref_mhz     = arg_real("ref_mhz", 1, 0.0, 1.0, 32.0);
    vdd         = arg_real("vdd", 0, vdd, 1.0, 2.5);
    temp        = arg_real("temp", 0, temp, -60.0, 160.0);
    track_steps = arg_code("track_steps", 0, track_steps);
    settle_us   = arg_real("settle_us", 0, settle_us, 0.0, 2.0e3);
    held_code   = arg_code("held_code", 0, held_code);
    if (track_steps < 1) $fatal(1, "+track_steps must be at least 1");
    if ($value$plusargs("reach=%s", text)) reach = text;
    if (reach != "inside" && reach != "code0" && reach != "code63")
      $fatal(1, "+reach is inside, code0 or code63, not '%s'", reach);
    if ($value$plusargs("seed=%s", text) && $sscanf(text, "%d", seed) != 1) $fatal(1, "+seed is not a number: '%s'", text);
    stopped = $test$plusargs("stopped");

    // The clock runs on whole picoseconds, and every count below uses the period it really has.
    half_ps       = $rtoi(500.0e3 / ref_mhz + 0.5);
    ref_half_ns   = half_ps / 1.0e3;
    ref_period_ns = 2.0 * ref_half_ns;
    if ($ceil(settle_us * 1.0e3 / ref_period_ns) > 65535.0)
      $fatal(1, "+settle_us=%0.1f is more than 65535 cycles at %0.3f MHz", settle_us, ref_mhz);
    settle = 16'($rtoi($ceil(settle_us * 1.0e3 / ref_period_ns)));
  endtask

  // MODEL AND SEARCH
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        track = 1'b0;
  logic [19:0] target = '0;
  logic [5:0]  trim;
  logic        busy, done;
  logic [20:0] error;
  logic        model_clk, osc_clk;
  logic [5:0]  model_trim;
  int          model_code;
  bit          osc_running = 1'b1;
  bit          code_held = 1'b0;

  // A part that has sat at held_code sees the step to the search's first code once start rises.
  assign model_trim = code_held ? 6'(held_code) : trim;

  ft_osc_model oscillator (.vdd(vdd), .temp(temp), .trim(model_trim), .clk(model_clk), .code(model_code));

  assign osc_clk = model_clk && osc_running;

  ft_trim_search #(.PERIODS(PERIODS), .RESET_CODE(RESET_CODE)) dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .track(track), .osc_clk(osc_clk), .target(target),
    .settle(settle), .trim(trim), .busy(busy), .done(done), .error(error)
  );

  initial begin
    wait (ref_half_ns > 0.0);
    forever #(ref_half_ns) ref_clk = !ref_clk;
  end

  // RESULTS
  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;
  int ties = 0;
  int full_searches = 0;
  int tracking_searches = 0;
  int restarts_ignored = 0;
  int resets_in_search = 0;
  int out_of_reach = 0;
  int measurements = 0;
  real worst_count_share = 0.0;
  real worst_result_share = 0.0;

  task automatic check_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= REPORTED_MISSES) $display("miss at %0.3f us: %s", $realtime / 1.0e3, what);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // EXHAUSTIVE SCAN
  // Ideal counts from the model's own period law at the present supply and temperature.
  real ideal[CODES];
  int  nearest;

  task automatic scan(input logic [19:0] goal);
    nearest = 0;
    for (int code = 0; code < CODES; code++) begin
      ideal[code] = PERIODS * oscillator.period_us(code, vdd, temp) * 1.0e3 / ref_period_ns;
      if (magnitude(ideal[code] - goal) < magnitude(ideal[nearest] - goal)) nearest = code;
    end
  endtask

  // The period falls with the code.
  function automatic real slowest_period_ns();
    return oscillator.period_us(0, vdd, temp) * 1.0e3;
  endfunction

  function automatic real fastest_period_ns();
    return oscillator.period_us(CODES - 1, vdd, temp) * 1.0e3;
  endfunction

  function automatic logic [19:0] count_of(input int code);
    return 20'($rtoi(PERIODS * oscillator.period_us(code, vdd, temp) * 1.0e3 / ref_period_ns + 0.5));
  endfunction

  // OUTPUT MONITORS
  bit          reset_seen = 1'b0;
  logic [28:0] unknown_seen = '0;
  bit          holding = 1'b0;
  bit          moved = 1'b0;
  bit          tracking = 1'b0;
  int          direction;
  logic [5:0]  last_trim;

  function automatic logic [28:0] unknown_mask();
    logic [28:0] outputs;
    logic [28:0] mask;
    outputs = {trim, busy, done, error};
    for (int index = 0; index < 29; index++) mask[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
    return mask;
  endfunction

  // Unknown bits are looked for whenever an output changes after the first reset, and at every
  // reset. A sampled monitor on ref_clk would double the run time.
  always @(trim or busy or done or error) begin
    if (holding) moved = 1'b1;
    if (reset_seen) unknown_seen |= unknown_mask();
  end

  // MEASUREMENT MONITOR
  // Sampled on each ref_clk edge before it updates the logic. trim and launch rise on the same
  // edge, and a count of N cycles started N cycles before the edge that raises measured. Every
  // count must start settle cycles or more after its code change, and lie within a count and
  // RESIDUE_SHARE of the settled count at its code.
  int          cycle_number = 0;
  int          changed_cycle = 0;
  logic [19:0] counted;
  real         settled_count, count_share;

  always @(posedge ref_clk) begin : measurement_monitor
    int began;
    cycle_number++;
    if (rst_n !== 1'b1) begin
      changed_cycle = cycle_number;
    end else begin
      if (dut.launch === 1'b1) changed_cycle = cycle_number - 1;
      if (dut.measured === 1'b1 && osc_running) begin
        measurements++;
        counted = dut.count;
        began   = cycle_number - 1 - int'(counted);
        check_true(began - changed_cycle >= int'(settle),
                   $sformatf("count at code %0d began %0d cycles after the code change, settle is %0d",
                             trim, began - changed_cycle, settle));
        check_true(began - changed_cycle <= int'(settle) + START_CYCLES + $ceil(slowest_period_ns() / ref_period_ns),
                   $sformatf("count at code %0d began %0d cycles after the code change, more than a period after settle %0d",
                             trim, began - changed_cycle, settle));
        settled_count = PERIODS * oscillator.period_us(int'(trim), vdd, temp) * 1.0e3 / ref_period_ns;
        count_share   = (magnitude(counted - settled_count) - COUNT_SWING) / settled_count;
        if (count_share > worst_count_share) worst_count_share = count_share;
        check_true(magnitude(counted - settled_count) <= COUNT_SWING + RESIDUE_SHARE * settled_count,
                   $sformatf("count %0d at code %0d is %0.3f %% off its settled %0.2f", counted, trim,
                             100.0 * (counted - settled_count) / settled_count, settled_count));
      end
    end
  end

  // A tracking search moves one code at a time in one direction while busy. The return to the
  // previous code, when that one was nearer, comes on the edge that ends the search. Each step is
  // judged at the next falling ref_clk edge, when busy has settled.
  always @(trim) begin : step_monitor
    int step;
    if (tracking && !$isunknown(trim) && trim !== last_trim) begin
      @(negedge ref_clk);
      step = int'(trim) - int'(last_trim);
      check_true(step == 1 || step == -1, $sformatf("tracking moved trim from %0d to %0d", last_trim, trim));
      if (busy === 1'b1) begin
        if (direction == 0) direction = step;
        else check_true(step == direction, $sformatf("tracking turned back from %0d to %0d while busy", last_trim, trim));
      end else begin
        check_true(direction != 0 && step == -direction,
                   $sformatf("tracking ended with a step from %0d to %0d that is not a return", last_trim, trim));
      end
      last_trim = trim;
    end
  end

  // CHECKS OF A RESULT
  task automatic report_tie(input string mode, input logic [19:0] goal, input int kept);
    ties++;
    if (ties <= REPORTED_TIES)
      $display("tie: %s search at target %0d kept code %0d (ideal count %0.2f), nearest %0d (%0.2f)",
               mode, goal, kept, ideal[kept], nearest, ideal[nearest]);
  endtask

  task automatic check_result(input string mode, input logic [19:0] goal, output bit right);
    int  kept;
    real excess, measured_error, result_share;
    right = 1'b0;
    check_true(!$isunknown(trim) && !$isunknown(error), $sformatf("%s search left trim %b, error %b", mode, trim, error));
    if ($isunknown(trim) || $isunknown(error)) return;

    kept   = int'(trim);
    excess = magnitude(ideal[kept] - goal) - magnitude(ideal[nearest] - goal);
    if (kept != nearest && excess < TIE_MARGIN) report_tie(mode, goal, kept);
    check_true(kept == nearest || excess < TIE_MARGIN,
               $sformatf("%s search at target %0d kept code %0d (ideal count %0.2f), nearest is %0d (%0.2f)",
                         mode, goal, kept, ideal[kept], nearest, ideal[nearest]));

    measured_error = $signed(error);
    check_true(magnitude(measured_error - (ideal[kept] - goal)) <= COUNT_SWING,
               $sformatf("%s search at target %0d: error %0d at code %0d, ideal %0.2f",
                         mode, goal, $signed(error), kept, ideal[kept] - goal));

    if (goal > ideal[0] || goal < ideal[CODES - 1]) begin
      out_of_reach++;
      check_true(kept == (goal > ideal[0] ? 0 : CODES - 1),
                 $sformatf("%s search at target %0d, out of reach, ended at code %0d", mode, goal, kept));
    end else begin
      result_share = magnitude(ideal[kept] / goal - 1.0);
      if (result_share > worst_result_share) worst_result_share = result_share;
      check_true(result_share <= RESULT_SHARE,
                 $sformatf("%s search at target %0d kept code %0d, %0.3f %% off", mode, goal, kept,
                           100.0 * (ideal[kept] / goal - 1.0)));
    end
    right = (kept == nearest || excess < TIE_MARGIN) && magnitude(measured_error - (ideal[kept] - goal)) <= COUNT_SWING;
  endtask

  task automatic check_reset_values(input string when);
    check_true(trim === RESET_CODE && busy === 1'b0 && done === 1'b0 && error === '0,
               $sformatf("%s: trim %b, busy %b, done %b, error %b", when, trim, busy, done, error));
    unknown_seen |= unknown_mask();
  endtask

  // SEQUENCES
  task automatic ref_cycles(input int number);
    repeat (number) @(posedge ref_clk);
    @(negedge ref_clk);
  endtask

  task automatic set_inputs(input logic [19:0] goal, input logic mode);
    target = goal;
    track  = mode;
    ref_cycles(QUIET_CYCLES);
  endtask

  // Every output must stay as it is from done until the next start rise.
  task automatic end_hold(input string what);
    if (holding) check_true(!moved, $sformatf("an output moved after done, before %s", what));
    holding = 1'b0;
    moved   = 1'b0;
  endtask

  task automatic begin_search();
    if (start) begin
      start = 1'b0;
      ref_cycles(QUIET_CYCLES);
    end
    end_hold("a start");
    start = 1'b1;
    code_held = 1'b0;
    ref_cycles(START_CYCLES);
    check_true(busy === 1'b1 && done === 1'b0, $sformatf("start rise left busy %b, done %b", busy, done));
  endtask

  // A measurement can take up to two periods more than its settling and count, and a saturated
  // one 2^20 cycles.
  function automatic real measurement_ns();
    if (!osc_running) return (real'(COUNT_FULL) + 2.0 * START_CYCLES) * ref_period_ns;
    return (settle + 2.0 * START_CYCLES) * ref_period_ns + (PERIODS + 2) * slowest_period_ns();
  endfunction

  function automatic real shortest_measurement_ns();
    return settle * ref_period_ns + PERIODS * fastest_period_ns();
  endfunction

  task automatic wait_done(input int measurements, output bit finished);
    fork
      wait (done === 1'b1);
      #(measurements * measurement_ns());
    join_any
    disable fork;
    @(negedge ref_clk);
    finished = done === 1'b1 && busy === 1'b0;
    check_true(finished, $sformatf("search not done within %0d measurements: busy %b, done %b", measurements, busy, done));
    holding = finished;
    moved   = 1'b0;
  endtask

  // A full search measures the six approximation codes and then one or two more. A start rise while
  // busy, 2.5 to 4.5 of the shortest measurements in, must not start it again, which would add six
  // measurements or more.
  task automatic full_search(input logic [19:0] goal, input bit restart, output bit right);
    int      measurements_before, made;
    realtime pause;
    bit      finished;
    full_searches++;
    set_inputs(goal, 1'b0);
    scan(goal);
    measurements_before = measurements;
    begin_search();

    if (restart) begin
      pause = (2.5 + 2.0 * ($urandom(seed) % 1001) / 1000.0) * shortest_measurement_ns();
      #(pause);
      check_true(busy === 1'b1, "search ended before the second start rise");
      start = 1'b0;
      ref_cycles(QUIET_CYCLES);
      start = 1'b1;
      restarts_ignored++;
    end

    wait_done(FULL_MEASUREMENTS, finished);
    made = measurements - measurements_before;
    check_true(made == FULL_MEASUREMENTS - 1 || made == FULL_MEASUREMENTS,
               $sformatf("full search made %0d measurements", made));
    right = 1'b0;
    if (finished) check_result("full", goal, right);
  endtask

  task automatic tracking_search(input logic [19:0] goal);
    int from;
    bit finished, right;
    tracking_searches++;
    set_inputs(goal, 1'b1);
    scan(goal);
    from      = int'(trim);
    last_trim = trim;
    direction = 0;
    tracking  = 1'b1;
    begin_search();
    wait_done((from > nearest ? from - nearest : nearest - from) + 3, finished);
    tracking = 1'b0;

    // Where the first count is clearly off the target, the first step goes toward it.
    if (ideal[from] - goal > COUNT_SWING && from < CODES - 1)
      check_true(direction == 1, $sformatf("tracking from code %0d, count %0.2f above %0d, went %0d", from, ideal[from], goal, direction));
    if (goal - ideal[from] > COUNT_SWING && from > 0)
      check_true(direction == -1, $sformatf("tracking from code %0d, count %0.2f below %0d, went %0d", from, ideal[from], goal, direction));
    if (finished) check_result("tracking", goal, right);
  endtask

  // After done the temperature is moved, so a search still running would move trim.
  task automatic hold_test();
    real saved;
    saved = temp;
    temp  = temp < 0.5 * (HOLD_COLD_C + HOLD_HOT_C) ? HOLD_HOT_C : HOLD_COLD_C;
    #(HOLD_MEASUREMENTS * measurement_ns());
    check_true(busy === 1'b0 && done === 1'b1, $sformatf("after done and a held start: busy %b, done %b", busy, done));
    temp = saved;
  endtask

  task automatic reset_in_search(input logic [19:0] goal);
    realtime pause;
    resets_in_search++;
    set_inputs(goal, 1'b0);
    scan(goal);
    begin_search();
    pause = (FULL_MEASUREMENTS - 1) * shortest_measurement_ns() * ($urandom(seed) % 1001) / 1000.0;
    #(pause);
    check_true(busy === 1'b1, "search ended before the reset");
    rst_n = 1'b0;
    #(ref_half_ns / 2.0);
    check_reset_values("reset during a search");
    ref_cycles(2);
    start = 1'b0;
    #(ref_half_ns * ($urandom(seed) % 100) / 50.0);
    rst_n = 1'b1;
    ref_cycles(START_CYCLES);
    check_reset_values("after reset release");
  endtask

  // A tracking search starts where a full search has put trim. After a wrong full search it is
  // left out, and listed as a miss: from a wrong code it could take up to 63 measurements.
  task automatic tracking_after(input bit started, input logic [19:0] goal);
    if (started) tracking_search(goal);
    else check_true(1'b0, "tracking search left out, because the full search before it failed");
  endtask

  // STIMULUS
  logic [19:0] goal;
  bit          finished, right;
  int          from_code;

  initial begin : stimulus
    read_settings();
    code_held = held_code >= 0;
    #1;
    goal = 20'($rtoi(PERIODS * oscillator.target_us * 1.0e3 / ref_period_ns + 0.5));
    $display("ref_clk %0.6f MHz (period %0.3f ns), PERIODS %0d, settle %0d, target %0d, %0.3f V, %0.1f C, model code %0d",
             1.0e3 / ref_period_ns, ref_period_ns, PERIODS, settle, goal, vdd, temp, model_code);
    $display("model: target %0.4f us, step time constant %0.1f us, share %0.2f; held at code %0d before the first search",
             oscillator.target_us, oscillator.step_tau_us, oscillator.step_share, held_code);

    // Reset from power-up
    ref_cycles(2);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #(ref_half_ns / 2.0);
    check_reset_values("reset from power-up");
    ref_cycles(3);
    rst_n = 1'b1;
    ref_cycles(START_CYCLES);
    check_reset_values("after the first reset release");

    if (stopped) begin
      // A stopped oscillator saturates the count, and the search ends at once at code 63
      full_search(20'($rtoi(0.9 * count_of(CODES - 1))), 1'b0, right);
      osc_running = 1'b0;
      tracking_searches++;
      set_inputs(goal, 1'b1);
      begin_search();
      wait_done(1, finished);
      check_true(trim === 6'(CODES - 1) && $signed(error) === $signed({1'b0, COUNT_FULL}) - $signed({1'b0, goal}),
                 $sformatf("tracking on a stopped oscillator left trim %0d, error %0d", trim, $signed(error)));
      osc_running = 1'b1;
      tracking_after(right && finished, goal);
    end else begin
      scan(goal);
      check_true(reach == "inside" ? goal <= ideal[0] && goal >= ideal[CODES - 1]
                 : reach == "code0" ? goal > ideal[0] : goal < ideal[CODES - 1],
                 $sformatf("target %0d is not %s: ideal counts %0.2f at code 0 and %0.2f at code 63",
                           goal, reach, ideal[0], ideal[CODES - 1]));

      // Full search with a second start rise, then the hold with start still high
      full_search(goal, 1'b1, right);
      if (done === 1'b1) hold_test();

      // Tracking from the result
      tracking_after(right, goal);

      // Tracking from either side
      for (int side = -1; side <= 1; side += 2) begin
        scan(goal);
        from_code = nearest + side * track_steps;
        from_code = from_code < 0 ? 0 : from_code > CODES - 1 ? CODES - 1 : from_code;
        full_search(count_of(from_code), 1'b0, right);
        tracking_after(right, goal);
      end

      // Reset in the middle of a search, then a search from the reset state
      reset_in_search(goal);
      full_search(goal, 1'b0, right);
    end
    end_hold("the end of the run");

    for (int index = 0; index < 29; index++) unknown_outputs += unknown_seen[index];
    $display("searches %0d full, %0d tracking; ties %0d; out of reach %0d; start rises while busy %0d; resets in a search %0d",
             full_searches, tracking_searches, ties, out_of_reach, restarts_ignored, resets_in_search);
    $display("measurements %0d; worst count %0.4f %% off its settled value beyond a count; worst result %0.4f %% off the target",
             measurements, 100.0 * worst_count_share, 100.0 * worst_result_share);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
