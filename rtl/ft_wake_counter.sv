// Wake-interval counter clocked by the foyertimer oscillator, with level handshakes to the always-on domain.
module ft_wake_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [15:0] interval,
  input  logic        irq_clr,
  output logic        running,
  output logic        irq,
  output logic        irq_ack,
  output logic        overrun,
  output logic [15:0] count_gray
);

  // RESET SYNCHRONISER
  // Asserted at once, released on the second clk edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  logic [1:0] en_sync, clr_sync;
  logic       en_level, clr_level;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      en_sync  <= 2'b00;
      clr_sync <= 2'b00;
    end else begin
      en_sync  <= {en_sync[0], en};
      clr_sync <= {clr_sync[0], irq_clr};
    end

  assign en_level  = en_sync[1];
  assign clr_level = clr_sync[1];

  // COUNT AND COMPARE
  // irq_ack is the synchronised irq_clr one edge later, so it rises on the edge that clears irq.
  logic [15:0] count, count_next, interval_held;
  logic        match, clear;

  assign match = en_level && running && count == interval_held;
  assign clear = clr_level && !irq_ack;

  always_comb begin
    if (!en_level || !running || match) count_next = '0;
    else                                count_next = count + 16'd1;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running       <= 1'b0;
      interval_held <= '0;
      count         <= '0;
      count_gray    <= '0;
      irq           <= 1'b0;
      overrun       <= 1'b0;
      irq_ack       <= 1'b0;
    end else begin
      running <= en_level;
      if (en_level && !running) interval_held <= interval;
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
      irq_ack    <= clr_level;

      // A match on the clearing edge is a new wake-up, so it keeps irq set and sets no overrun.
      if (match) begin
        irq     <= 1'b1;
        overrun <= irq && !clear;
      end else if (clear) begin
        irq     <= 1'b0;
        overrun <= 1'b0;
      end
    end

endmodule
