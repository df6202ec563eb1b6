// Trim search of the foyertimer oscillator against a reference clock, by successive approximation or by tracking.
module ft_trim_search #(
  parameter int         PERIODS    = 4,      // oscillator periods in one count
  parameter logic [5:0] RESET_CODE = 6'd28   // untrimmed centre of the range
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        track,
  input  logic        osc_clk,
  input  logic [19:0] target,
  input  logic [15:0] settle,    // ref_clk cycles at a new code before its count
  output logic [5:0]  trim,
  output logic        busy,
  output logic        done,
  output logic [20:0] error
);

  localparam int EDGE_WIDTH = $clog2(PERIODS + 1);
  localparam logic [19:0] COUNT_FULL = '1;

  if (PERIODS < 1) begin : bad_parameters
    $error("PERIODS must be at least 1");
  end

  // RESET SYNCHRONISER
  // Asserted at once, released on the second ref_clk edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // The third stage of osc and start only marks their rising edges.
  logic [2:0] osc_sync, start_sync;
  logic [1:0] track_sync;
  logic       osc_rise, start_rise;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      osc_sync   <= '0;
      start_sync <= '0;
      track_sync <= '0;
    end else begin
      osc_sync   <= {osc_sync[1:0], osc_clk};
      start_sync <= {start_sync[1:0], start};
      track_sync <= {track_sync[0], track};
    end

  assign osc_rise   = osc_sync[1] && !osc_sync[2];
  assign start_rise = start_sync[1] && !start_sync[2];

  // MEASUREMENT
  // Waits settle ref_clk cycles from the code change, then counts ref_clk cycles from the next
  // rising edge to the PERIODS-th after it. The settling is timed by the reference, because the
  // mirror gate lines take the same time to settle whatever the oscillator's frequency. The timer
  // saturates, so a stopped oscillator ends the measurement with a full count instead of hanging
  // the search.
  typedef enum logic [1:0] {M_IDLE, M_SETTLE, M_COUNT} measure_t;

  measure_t              measure;
  logic [EDGE_WIDTH-1:0] edges;
  logic [19:0]           cycles;
  logic                  launch;       // from the controller: a new code is on trim
  logic                  measured;     // one cycle, with count valid
  logic [19:0]           count;
  logic                  timer_full;

  assign timer_full = cycles == COUNT_FULL;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      measure  <= M_IDLE;
      edges    <= '0;
      cycles   <= '0;
      measured <= 1'b0;
      count    <= '0;
    end else begin
      measured <= 1'b0;
      if (launch) begin
        measure <= M_SETTLE;
        edges   <= '0;
        cycles  <= '0;
      end else begin
        case (measure)
          M_SETTLE:
            if (timer_full) begin
              measure  <= M_IDLE;
              measured <= 1'b1;
              count    <= COUNT_FULL;
            end else if (osc_rise && cycles >= {4'd0, settle}) begin
              measure <= M_COUNT;
              cycles  <= 20'd1;
            end else begin
              cycles <= cycles + 1'b1;
            end
          M_COUNT:
            if ((osc_rise && edges == EDGE_WIDTH'(PERIODS - 1)) || timer_full) begin
              measure  <= M_IDLE;
              measured <= 1'b1;
              count    <= cycles;
            end else begin
              if (osc_rise) edges <= edges + 1'b1;
              cycles <= cycles + 1'b1;
            end
          default: ;
        endcase
      end
    end

  // DISTANCE FROM TARGET
  function automatic logic [20:0] magnitude(input logic signed [20:0] value);
    return value < 0 ? 21'(-value) : 21'(value);
  endfunction

  logic signed [20:0] difference;
  logic        [20:0] distance;
  logic               slow;          // the period is longer than the target's

  assign difference = $signed({1'b0, count}) - $signed({1'b0, target});
  assign distance   = magnitude(difference);
  assign slow       = count > target;

  // SEARCH
  // Frequency rises with the code, so a slow count keeps a successive-approximation bit set,
  // and a tracking step goes up. Both end on the nearer of two neighbouring codes, the lower on a tie.
  typedef enum logic [2:0] {S_IDLE, S_APPROXIMATE, S_LOWER, S_UPPER, S_TRACK_FIRST, S_TRACK} search_t;

  search_t            search;
  logic [2:0]         bit_index;
  logic               going_up;
  logic [5:0]         best_code;
  logic signed [20:0] best_difference;
  logic        [20:0] best_distance;

  assign best_distance = magnitude(best_difference);

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      search          <= S_IDLE;
      trim            <= RESET_CODE;
      busy            <= 1'b0;
      done            <= 1'b0;
      error           <= '0;
      launch          <= 1'b0;
      bit_index       <= '0;
      going_up        <= 1'b0;
      best_code       <= '0;
      best_difference <= '0;
    end else begin
      launch <= 1'b0;
      case (search)
        S_IDLE:
          if (start_rise) begin
            busy   <= 1'b1;
            done   <= 1'b0;
            launch <= 1'b1;
            if (track_sync[1]) begin
              search <= S_TRACK_FIRST;
            end else begin
              search    <= S_APPROXIMATE;
              bit_index <= 3'd5;
              trim      <= 6'b100000;
            end
          end

        S_APPROXIMATE:
          if (measured) begin
            launch <= 1'b1;
            if (bit_index == 3'd0) begin
              search <= S_LOWER;
              trim   <= slow ? trim : {trim[5:1], 1'b0};
            end else begin
              bit_index <= bit_index - 1'b1;
              trim      <= (slow ? trim : trim & ~(6'd1 << bit_index)) | 6'd1 << (bit_index - 1'b1);
            end
          end

        S_LOWER:
          if (measured) begin
            best_code       <= trim;
            best_difference <= difference;
            if (trim == 6'd63) begin
              search <= S_IDLE;
              busy   <= 1'b0;
              done   <= 1'b1;
              error  <= difference;
            end else begin
              search <= S_UPPER;
              trim   <= trim + 1'b1;
              launch <= 1'b1;
            end
          end

        S_UPPER:
          if (measured) begin
            search <= S_IDLE;
            busy   <= 1'b0;
            done   <= 1'b1;
            if (distance < best_distance) begin
              error <= difference;
            end else begin
              trim  <= best_code;
              error <= best_difference;
            end
          end

        S_TRACK_FIRST:
          if (measured) begin
            best_code       <= trim;
            best_difference <= difference;
            going_up        <= slow;
            if (difference == 0 || (slow && trim == 6'd63) || (!slow && trim == 6'd0)) begin
              search <= S_IDLE;
              busy   <= 1'b0;
              done   <= 1'b1;
              error  <= difference;
            end else begin
              search <= S_TRACK;
              trim   <= slow ? trim + 1'b1 : trim - 1'b1;
              launch <= 1'b1;
            end
          end

        // The count has crossed the target once it is no longer on the side it started from.
        S_TRACK:
          if (measured) begin
            if (going_up != slow || difference == 0) begin
              search <= S_IDLE;
              busy   <= 1'b0;
              done   <= 1'b1;
              if (distance < best_distance || (distance == best_distance && !going_up)) begin
                error <= difference;
              end else begin
                trim  <= best_code;
                error <= best_difference;
              end
            end else if ((going_up && trim == 6'd63) || (!going_up && trim == 6'd0)) begin
              search <= S_IDLE;
              busy   <= 1'b0;
              done   <= 1'b1;
              error  <= difference;
            end else begin
              best_code       <= trim;
              best_difference <= difference;
              trim            <= going_up ? trim + 1'b1 : trim - 1'b1;
              launch          <= 1'b1;
            end
          end

        default: search <= S_IDLE;
      endcase
    end

endmodule
