// Self-checking bench and reset test of ft_wake_counter, clocked by the oscillator model.
`timescale 1ns / 1ps

module ft_wake_counter_tb;

  localparam int unsigned DRIVER_SEED = 32'd20417;
  localparam int unsigned READER_SEED = 32'd90511;

  localparam real PERIOD_TARGET_NS    = 125.0e3;
  localparam real PERIOD_TOLERANCE    = 0.01;
  localparam real READER_PERIOD_NS    = 30.3e3;   // 33 kHz
  localparam real READER_DRIFT        = 0.03;     // the reader period wanders within this share
  localparam real BUS_SKEW_NS         = 4.0e3;
  localparam int  HANDSHAKE_EDGES     = 4;
  localparam int  RESTART_EDGES       = 6;        // reset release, then the en synchroniser
  localparam int  LONG_INTERVAL_EDGES = 30000;
  localparam int  SHORT_PULSES        = 40;
  localparam int  RANDOM_STEPS        = 400;
  localparam int  REPORTED_MISSES     = 20;
  localparam real TIMEOUT_NS          = 20.0e9;

  typedef enum {RUNNING, IRQ_ACK} handshake_t;

  // MODEL AND COUNTER
  real        vdd = 1.8;
  real        temp = 27.0;
  logic [5:0] trim = 'x;     // the model's own code once its fit has run
  logic       clk;
  int         code;

  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic        irq_clr = 1'b0;
  logic [15:0] interval = 16'd0;
  logic        running, irq, irq_ack, overrun;
  logic [15:0] count_gray;

  ft_osc_model oscillator (.vdd(vdd), .temp(temp), .trim(trim), .clk(clk), .code(code));

  // The code is set once, so that the model starts settled at it rather than stepping to it.
  initial #1 trim = 6'(code);

  ft_wake_counter dut (
    .clk(clk), .rst_n(rst_n), .en(en), .interval(interval), .irq_clr(irq_clr),
    .running(running), .irq(irq), .irq_ack(irq_ack), .overrun(overrun), .count_gray(count_gray)
  );

  // RESULTS
  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;
  int edge_number = 0;
  int unsigned driver_seed = DRIVER_SEED;
  int unsigned reader_seed = READER_SEED;

  always @(posedge clk) edge_number++;

  task automatic check_value(input string name, input logic [15:0] actual, input logic [15:0] expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= REPORTED_MISSES)
        $display("%0.3f us: %s is %0h, expected %0h", $realtime / 1.0e3, name, actual, expected);
    end
  endtask

  task automatic check_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= REPORTED_MISSES) $display("%0.3f us: %s", $realtime / 1.0e3, what);
    end
  endtask

  function automatic logic [15:0] gray(input int value);
    logic [15:0] binary;
    binary = 16'(value);
    return binary ^ (binary >> 1);
  endfunction

  function automatic int binary_of(input logic [15:0] code_word);
    logic [15:0] binary;
    binary[15] = code_word[15];
    for (int index = 14; index >= 0; index--) binary[index] = binary[index + 1] ^ code_word[index];
    return int'(binary);
  endfunction

  // REFERENCE
  // Written from the handshake rules. An input acts on the third clk edge that samples it: two
  // synchroniser stages, then the edge that sees the new level. The logic leaves reset on the
  // second edge after rst_n rises. A clear acts before a wake-up on the same edge, so the new
  // wake-up keeps irq set and finds no irq left to overrun.
  int       edges_released;
  bit [2:0] en_samples, clear_samples;   // [0] from the latest edge
  bit       model_running, model_irq, model_ack, model_overrun;
  int       model_count, model_interval;
  bit       reset_seen = 0;

  int wakeups = 0;
  int clears = 0;
  int clears_on_wakeup = 0;
  int clears_on_wakeup_with_overrun = 0;
  int overruns_set = 0;

  always @(posedge clk or negedge rst_n) begin : reference
    bit en_level, en_rise, clear_level, clear_rise, wakeup;
    if (!rst_n) begin
      reset_seen     = 1'b1;
      edges_released = 0;
      en_samples     = '0;
      clear_samples  = '0;
      model_running  = 1'b0;
      model_irq      = 1'b0;
      model_ack      = 1'b0;
      model_overrun  = 1'b0;
      model_count    = 0;
      model_interval = 0;
    end else if (edges_released < 2) begin
      edges_released++;
    end else begin
      en_level    = en_samples[1];
      en_rise     = en_samples[1] && !en_samples[2];
      clear_level = clear_samples[1];
      clear_rise  = clear_samples[1] && !clear_samples[2];
      wakeup      = 1'b0;

      if (!en_level) begin
        model_running = 1'b0;
        model_count   = 0;
      end else if (en_rise) begin
        model_running  = 1'b1;
        model_interval = int'(interval);
        model_count    = 0;
      end else if (model_count == model_interval) begin
        wakeup      = 1'b1;
        model_count = 0;
      end else begin
        model_count++;
      end

      model_ack = clear_level;
      if (clear_rise) begin
        clears++;
        if (wakeup && model_irq && !model_overrun) clears_on_wakeup++;
        if (wakeup && model_overrun) clears_on_wakeup_with_overrun++;
        model_irq     = 1'b0;
        model_overrun = 1'b0;
      end
      if (wakeup) begin
        wakeups++;
        if (model_irq && !model_overrun) overruns_set++;
        model_overrun = model_overrun || model_irq;
        model_irq     = 1'b1;
      end

      en_samples    = {en_samples[1:0], en};
      clear_samples = {clear_samples[1:0], irq_clr};
    end
  end

  // OUTPUT CHECKS
  // Outputs are compared half a period after each edge, and 100 ns after rst_n falls.
  task automatic compare_outputs();
    check_value("running", 16'(running), 16'(model_running));
    check_value("irq", 16'(irq), 16'(model_irq));
    check_value("irq_ack", 16'(irq_ack), 16'(model_ack));
    check_value("overrun", 16'(overrun), 16'(model_overrun));
    check_value("count_gray", count_gray, gray(model_count));
  endtask

  always @(negedge clk) if (reset_seen) compare_outputs();

  function automatic logic [19:0] unknown_mask();
    logic [19:0] outputs;
    logic [19:0] mask;
    outputs = {running, irq, irq_ack, overrun, count_gray};
    for (int index = 0; index < 20; index++) mask[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
    return mask;
  endfunction

  // GRAY READER
  // The reader runs on an unrelated 33 kHz clock whose period wanders. A bit read within the bus skew
  // of a change of count_gray may still hold its old value, so a read across a reload or a disable
  // can be torn. The reader reads until two reads agree.
  logic [15:0] gray_old, gray_new;
  realtime     gray_changed = -1.0e15;
  int          reads_torn = 0;
  int          reads_accepted = 0;
  int          reloads_unread = 0;

  always @(count_gray) begin
    gray_old     = gray_new;
    gray_new     = count_gray;
    gray_changed = $realtime;
  end

  function automatic logic [15:0] read_bus();
    logic [15:0] value;
    value = count_gray;
    if ($realtime - gray_changed < BUS_SKEW_NS)
      for (int index = 0; index < 16; index++)
        if ($urandom(reader_seed) % 2) value[index] = gray_old[index];
    if (value !== gray_old && value !== gray_new) reads_torn++;
    return value;
  endfunction

  real reader_period_ns = READER_PERIOD_NS;

  task automatic reader_tick();
    real step;
    step = (real'($urandom(reader_seed) % 2001) / 1000.0 - 1.0) * 0.1 * READER_DRIFT;
    reader_period_ns = reader_period_ns * (1.0 + step);
    if (reader_period_ns > READER_PERIOD_NS * (1.0 + READER_DRIFT)) reader_period_ns = READER_PERIOD_NS * (1.0 + READER_DRIFT);
    if (reader_period_ns < READER_PERIOD_NS * (1.0 - READER_DRIFT)) reader_period_ns = READER_PERIOD_NS * (1.0 - READER_DRIFT);
    #(reader_period_ns);
  endtask

  initial begin : reader
    logic [15:0] first, second, expected_first, expected_second;
    int          interval_first, interval_second, wakeups_read;
    wait (reset_seen);
    wakeups_read = wakeups;
    forever begin
      reader_tick();
      first          = read_bus();
      expected_first = gray(model_count);
      interval_first = model_interval;
      forever begin
        reader_tick();
        second          = read_bus();
        expected_second = gray(model_count);
        interval_second = model_interval;
        if (second === first) break;
        first          = second;
        expected_first = expected_second;
        interval_first = interval_second;
      end

      reads_accepted++;
      check_true(second === expected_first || second === expected_second,
                 $sformatf("reader accepted count_gray %h, expected %h or %h", second, expected_first, expected_second));
      check_true(binary_of(second) <= (interval_first > interval_second ? interval_first : interval_second),
                 $sformatf("reader accepted count %0d above the interval", binary_of(second)));
      if (wakeups - wakeups_read > 1) reloads_unread++;
      wakeups_read = wakeups;
    end
  end

  // SOFTWARE SIDE
  // Inputs are written with nonblocking assignments, so an input that changes on a clk edge is taken
  // by the counter and the reference alike on the next edge.
  function automatic int random_range(input int low, input int high);
    return low + int'($urandom(driver_seed) % (high - low + 1));
  endfunction

  task automatic pause(input int low_us, input int high_us);
    #(random_range(low_us * 1000, high_us * 1000));
  endtask

  function automatic logic handshake_output(input handshake_t which);
    case (which)
      RUNNING: return running;
      default: return irq_ack;
    endcase
  endfunction

  // A handshake that never completes is a failure, and the sequence goes on.
  task automatic await(input handshake_t which, input logic level, input int edges);
    int waited;
    waited = 0;
    while (handshake_output(which) !== level && waited < edges) begin
      @(posedge clk);
      #1;
      waited++;
    end
    check_true(handshake_output(which) === level,
               $sformatf("%s did not reach %b within %0d edges", which.name(), level, edges));
  endtask

  task automatic start(input logic [15:0] value);
    interval <= value;
    pause(1, 40);
    en <= 1'b1;
    await(RUNNING, 1'b1, HANDSHAKE_EDGES);
    pause(1, 40);
  endtask

  task automatic stop();
    en <= 1'b0;
    await(RUNNING, 1'b0, HANDSHAKE_EDGES);
    pause(1, 40);
  endtask

  task automatic clear_irq();
    irq_clr <= 1'b1;
    await(IRQ_ACK, 1'b1, HANDSHAKE_EDGES);
    pause(1, 40);
    irq_clr <= 1'b0;
    await(IRQ_ACK, 1'b0, HANDSHAKE_EDGES);
    pause(1, 40);
  endtask

  task automatic wait_wakeups(input int number);
    int target;
    target = wakeups + number;
    wait (wakeups >= target);
    #1;
  endtask

  // Raises irq_clr so that its synchronised rise lands offset edges after a wake-up edge: the
  // request is taken by the next edge, and acts two edges after that. The edge is found from the
  // reference, whose interval may still change while a capture is on its way.
  function automatic int count_before(input int offset);
    int period;
    period = model_interval + 1;
    return ((model_interval - 2 + offset) % period + period) % period;
  endfunction

  task automatic clear_near_wakeup(input int offset);
    int waited;
    waited = 0;
    do begin
      @(posedge clk);
      #1;
      waited++;
    end while (!(model_running && model_count == count_before(offset)) && waited <= 2 * (model_interval + 1) + HANDSHAKE_EDGES);
    check_true(model_running && model_count == count_before(offset), "no wake-up edge to clear on");
    pause(1, 100);
    clear_irq();
  endtask

  // Inverts an input for under one clk period; returns whether a clk edge fell inside the pulse.
  task automatic pulse_en(output bit sampled);
    int edges_before;
    edges_before = edge_number;
    en <= !en;
    pause(2, 110);
    en <= !en;
    sampled = edge_number != edges_before;
  endtask

  task automatic pulse_clear(output bit sampled);
    int edges_before;
    edges_before = edge_number;
    irq_clr <= !irq_clr;
    pause(2, 110);
    irq_clr <= !irq_clr;
    sampled = edge_number != edges_before;
  endtask

  // 32.768 KHZ
  // A second counter on a model of foyertimer_32k runs its longest interval twice: 65536 periods,
  // 2 s at 32.768 kHz. Its model has the 8 kHz model's characterisation scaled to the target.
  localparam real WAKE_32K_NS    = 2.0e9;
  localparam real WAKE_TOLERANCE = 0.01;       // search_freq's 1 % after trim

  logic [5:0]  trim_32k = 'x;
  logic        clk_32k;
  int          code_32k;
  logic        rst_32k_n = 1'b1;
  logic        en_32k = 1'b0;
  logic        irq_clr_32k = 1'b0;
  logic        running_32k, irq_32k, irq_ack_32k, overrun_32k;
  logic [15:0] count_gray_32k, gray_before_32k;
  int          edges_32k = 0;
  bit          done_32k = 1'b0;

  ft_osc_model #(.TARGET_PERIOD_US(ft_trim_fit::TARGET_PERIOD_32K_US)) oscillator_32k (
    .vdd(vdd), .temp(temp), .trim(trim_32k), .clk(clk_32k), .code(code_32k)
  );

  initial #1 trim_32k = 6'(code_32k);

  ft_wake_counter counter_32k (
    .clk(clk_32k), .rst_n(rst_32k_n), .en(en_32k), .interval(16'd65535), .irq_clr(irq_clr_32k),
    .running(running_32k), .irq(irq_32k), .irq_ack(irq_ack_32k), .overrun(overrun_32k), .count_gray(count_gray_32k)
  );

  always @(posedge clk_32k) edges_32k++;
  always @(negedge clk_32k) gray_before_32k = count_gray_32k;

  initial begin : wake_32k
    int      edge_from;
    realtime time_from;
    repeat (3) @(posedge clk_32k);
    rst_32k_n = 1'b0;
    #100;
    check_true({running_32k, irq_32k, irq_ack_32k, overrun_32k, count_gray_32k} === '0,
               "32.768 kHz counter: outputs after reset are not all low");
    rst_32k_n = 1'b1;
    repeat (3) @(posedge clk_32k);
    #1000;
    en_32k = 1'b1;
    wait (running_32k === 1'b1);
    edge_from = edges_32k;
    time_from = $realtime;
    repeat (2) begin
      wait (irq_32k === 1'b1);
      check_true(edges_32k - edge_from == 65536,
                 $sformatf("32.768 kHz counter: wake-up %0d periods after the last, not 65536", edges_32k - edge_from));
      check_true(($realtime - time_from) / WAKE_32K_NS - 1.0 <= WAKE_TOLERANCE
                 && 1.0 - ($realtime - time_from) / WAKE_32K_NS <= WAKE_TOLERANCE,
                 $sformatf("32.768 kHz counter: wake-up %0.4f s after the last at code %0d", ($realtime - time_from) / 1.0e9,
                           code_32k));
      check_value("32.768 kHz counter: count_gray before the wake-up", gray_before_32k, gray(65535));
      check_true(overrun_32k === 1'b0, "32.768 kHz counter: overrun at a wake-up");
      edge_from = edges_32k;
      time_from = $realtime;
      #1000;
      irq_clr_32k = 1'b1;
      wait (irq_ack_32k === 1'b1);
      check_true(irq_32k === 1'b0, "32.768 kHz counter: irq still set at irq_ack");
      #1000;
      irq_clr_32k = 1'b0;
      wait (irq_ack_32k === 1'b0);
    end
    $display("32.768 kHz counter: model code %0d, %0d periods in all", code_32k, edges_32k);
    done_32k = 1'b1;
  end

  // SEQUENCE
  realtime period_start;
  logic [19:0] unknown_seen;
  int  start_edge, en_pulses_sampled, en_pulses_missed, clear_pulses_sampled, clear_pulses_missed;
  bit  sampled;

  initial begin : stimulus
    // Reset test
    repeat (2) @(posedge clk);
    period_start = $realtime;
    @(posedge clk);
    check_true($realtime - period_start > PERIOD_TARGET_NS * (1.0 - PERIOD_TOLERANCE)
               && $realtime - period_start < PERIOD_TARGET_NS * (1.0 + PERIOD_TOLERANCE),
               $sformatf("clk period %0.3f us at code %0d", ($realtime - period_start) / 1.0e3, code));
    pause(1, 100);
    rst_n <= 1'b0;
    #100;
    compare_outputs();
    repeat (3) @(posedge clk);
    #1;
    unknown_seen = unknown_mask();
    pause(1, 100);
    rst_n <= 1'b1;
    repeat (3) @(posedge clk);
    #1;
    unknown_seen |= unknown_mask();
    for (int index = 0; index < 20; index++) unknown_outputs += unknown_seen[index];

    // Wake-ups and clears
    start(16'd9);
    repeat (3) begin
      wait_wakeups(1);
      pause(1, 300);
      clear_irq();
    end
    stop();

    // Interval written while running
    start(16'd5);
    interval <= 16'd2;
    wait_wakeups(1);
    clear_irq();
    interval <= 16'd11;
    wait_wakeups(2);
    clear_irq();
    stop();
    start(16'd2);
    wait_wakeups(2);
    clear_irq();

    // irq_clr held across later wake-ups
    irq_clr <= 1'b1;
    await(IRQ_ACK, 1'b1, HANDSHAKE_EDGES);
    wait_wakeups(3);
    pause(1, 100);
    irq_clr <= 1'b0;
    await(IRQ_ACK, 1'b0, HANDSHAKE_EDGES);
    clear_irq();
    stop();

    // Overrun set and cleared
    start(16'd3);
    wait_wakeups(3);
    pause(1, 100);
    clear_irq();
    wait_wakeups(1);
    clear_irq();
    stop();

    // Clear on, before and after a wake-up edge
    start(16'd9);
    wait_wakeups(1);
    clear_irq();
    wait_wakeups(1);
    clear_near_wakeup(0);
    wait_wakeups(1);
    clear_near_wakeup(0);
    clear_near_wakeup(-1);
    clear_near_wakeup(1);
    stop();
    start(16'd1);
    clear_near_wakeup(0);
    clear_near_wakeup(0);
    stop();

    // Interval 0
    start(16'd0);
    repeat (20) @(posedge clk);
    clear_irq();
    repeat (5) begin
      pulse_clear(sampled);
      pause(100, 400);
    end
    irq_clr <= 1'b1;
    repeat (10) @(posedge clk);
    irq_clr <= 1'b0;
    pause(200, 400);
    stop();
    clear_irq();

    // Short pulses
    start(16'd2);
    clear_pulses_sampled = 0;
    clear_pulses_missed = 0;
    repeat (SHORT_PULSES) begin
      pulse_clear(sampled);
      if (sampled) clear_pulses_sampled++;
      else         clear_pulses_missed++;
      pause(300, 600);
    end
    en_pulses_sampled = 0;
    en_pulses_missed = 0;
    repeat (SHORT_PULSES / 2) begin
      pulse_en(sampled);
      if (sampled) en_pulses_sampled++;
      else         en_pulses_missed++;
      pause(300, 600);
    end
    stop();
    clear_irq();
    repeat (SHORT_PULSES / 2) begin
      interval <= 16'(random_range(0, 3));
      pulse_en(sampled);
      if (sampled) en_pulses_sampled++;
      else         en_pulses_missed++;
      pause(300, 600);
    end
    check_true(clear_pulses_sampled > 0 && clear_pulses_missed > 0,
               $sformatf("short irq_clr pulses: %0d sampled, %0d missed", clear_pulses_sampled, clear_pulses_missed));
    check_true(en_pulses_sampled > 0 && en_pulses_missed > 0,
               $sformatf("short en pulses: %0d sampled, %0d missed", en_pulses_sampled, en_pulses_missed));
    clear_irq();

    // Interval 65535, then rst_n in the middle of an interval
    start(16'd65535);
    start_edge = edge_number;
    wait (irq === 1'b1 || edge_number - start_edge > 65540);
    check_true(edge_number - start_edge == 65536,
               $sformatf("first wake-up at interval 65535 came %0d periods after running rose", edge_number - start_edge));
    pause(1, 100);
    clear_irq();
    repeat (LONG_INTERVAL_EDGES) @(posedge clk);
    pause(1, 100);
    rst_n <= 1'b0;
    #100;
    compare_outputs();
    interval <= 16'd7;
    repeat (2) @(posedge clk);
    pause(1, 100);
    rst_n <= 1'b1;
    await(RUNNING, 1'b1, RESTART_EDGES);
    wait_wakeups(2);
    clear_irq();
    stop();

    // Random traffic
    repeat (RANDOM_STEPS) begin
      case (random_range(0, 9))
        0, 1: en <= !en;
        2:    pulse_en(sampled);
        3:    interval <= 16'(random_range(0, 6));
        4, 5: irq_clr <= !irq_clr;
        6:    pulse_clear(sampled);
        7:    repeat (random_range(1, 12)) @(posedge clk);
        8:    pause(100, 900);
        default:
          if (random_range(0, 3) == 0) begin
            rst_n <= 1'b0;
            pause(1, 200);
            rst_n <= 1'b1;
          end
      endcase
      pause(1, 80);
    end
    en <= 1'b0;
    irq_clr <= 1'b0;
    repeat (6) @(posedge clk);

    // Coverage of the bench
    wait (done_32k);
    check_true(clears_on_wakeup >= 1, $sformatf("%0d clears of a set irq on a wake-up edge", clears_on_wakeup));
    check_true(clears_on_wakeup_with_overrun >= 1,
               $sformatf("%0d clears of an overrun on a wake-up edge", clears_on_wakeup_with_overrun));
    check_true(overruns_set >= 2, $sformatf("%0d overruns set", overruns_set));
    check_true(reads_torn > 0, "no torn read of count_gray");
    check_true(reloads_unread == 0, $sformatf("%0d reloads passed without a read", reloads_unread));
    $display("wake-ups %0d, overruns %0d, clears %0d, on a wake-up edge %0d of irq alone and %0d with an overrun",
             wakeups, overruns_set, clears, clears_on_wakeup, clears_on_wakeup_with_overrun);
    $display("irq_clr pulses %0d sampled, %0d missed; en pulses %0d sampled, %0d missed",
             clear_pulses_sampled, clear_pulses_missed, en_pulses_sampled, en_pulses_missed);
    $display("gray reads %0d accepted, %0d torn", reads_accepted, reads_torn);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(TIMEOUT_NS);
    $fatal(1, "bench did not finish in %0.1f s of simulated time", TIMEOUT_NS / 1.0e9);
  end

endmodule
