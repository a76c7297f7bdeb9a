// Band search and loop-gain calibration. A 3-bit successive approximation counts fb over 64
// reference cycles a band at the mid preset, and we keep whichever of the two bands around the
// target is nearer. The chosen band is then counted at the low and high presets, and the search
// fails only if the target lies outside that measured reach. The div2 counts at the high and mid
// presets give the oscillator gain, from which icp is chosen.
module safiq_band_search #(
  parameter int FB_WIDTH   = 10,
  parameter int GAIN_WIDTH = 12
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  active,
  input  logic [1:0]            m_code,
  input  logic [FB_WIDTH-1:0]   fb_count,
  input  logic [GAIN_WIDTH-1:0] gain_count,
  output logic                  gain_enable,
  output logic                  gain_clear,
  output logic [2:0]            band,
  output logic [1:0]            icp,
  output logic [1:0]            psel,
  output logic                  done,
  output logic                  fail,
  output logic [7:0]            mid_count,
  output logic [7:0]            low_count,
  output logic [7:0]            high_count,
  output logic [7:0]            gain_difference
);

  // Counting
  localparam int COUNT_CYCLES = 64;
  localparam int TARGET       = 64;
  localparam int BAND_SETTLE  = 8;
  localparam int TAP_SETTLE   = 48;
  localparam int DRAIN_CYCLES = 4;

  localparam logic [1:0] TAP_MID  = 2'd0;
  localparam logic [1:0] TAP_HIGH = 2'd1;
  localparam logic [1:0] TAP_LOW  = 2'd2;

  // Gain count thresholds
  // The high tap sits 0.08 vdd above the mid tap, so the div2 count difference over a window is
  // 64 x Kvco x 0.144 V / 2 / 50 MHz, 55.3 counts at 600 MHz/V. A threshold is where Icp x Kvco / N
  // is at the geometric mean of two neighbouring codes, taking 50.8 uA x 600 MHz/V at N = 12 as
  // nominal. The difference scales with vdd, so at 1.71 V (1.89 V) Kvco reads 5 % low (high) and the
  // product chosen near a threshold can land up to 5 % off.
  localparam real REF_MHZ       = 50.0;
  localparam real VDD           = 1.8;
  localparam real TAP_STEP      = 0.08;
  localparam real KVCO_NOMINAL  = 600.0;
  localparam real ICP_NOMINAL   = 50.8;
  localparam real ICP_UNIT      = 31.7;
  localparam real COUNT_NOMINAL = COUNT_CYCLES * KVCO_NOMINAL * TAP_STEP * VDD / (2.0 * REF_MHZ);

  // geometric means of the code ratios 1, 1.4, 2 and 2.8
  localparam real EDGE_01 = 1.1832;
  localparam real EDGE_12 = 1.6733;
  localparam real EDGE_23 = 2.3664;

  function automatic int threshold(input int n, input real edge_ratio);
    return $rtoi(COUNT_NOMINAL * ICP_NOMINAL / (ICP_UNIT * edge_ratio) * n / 12.0 + 0.5);
  endfunction

  localparam logic [GAIN_WIDTH-1:0] M4_01 = GAIN_WIDTH'(threshold(8, EDGE_01));
  localparam logic [GAIN_WIDTH-1:0] M4_12 = GAIN_WIDTH'(threshold(8, EDGE_12));
  localparam logic [GAIN_WIDTH-1:0] M4_23 = GAIN_WIDTH'(threshold(8, EDGE_23));
  localparam logic [GAIN_WIDTH-1:0] M5_01 = GAIN_WIDTH'(threshold(10, EDGE_01));
  localparam logic [GAIN_WIDTH-1:0] M5_12 = GAIN_WIDTH'(threshold(10, EDGE_12));
  localparam logic [GAIN_WIDTH-1:0] M5_23 = GAIN_WIDTH'(threshold(10, EDGE_23));
  localparam logic [GAIN_WIDTH-1:0] M6_01 = GAIN_WIDTH'(threshold(12, EDGE_01));
  localparam logic [GAIN_WIDTH-1:0] M6_12 = GAIN_WIDTH'(threshold(12, EDGE_12));
  localparam logic [GAIN_WIDTH-1:0] M6_23 = GAIN_WIDTH'(threshold(12, EDGE_23));

  typedef enum logic [2:0] {
    IDLE, TRIAL, RESOLVE, NEIGHBOUR, REACH_LOW, REACH_HIGH, GAIN_MID, DECIDE
  } step_t;

  typedef enum logic [1:0] {SETTLE, COUNT, DRAIN, RESULT} phase_t;

  step_t                 step;
  phase_t                phase;
  logic [6:0]            timer;
  logic [6:0]            settle_cycles;
  logic [1:0]            bit_index;
  logic [FB_WIDTH-1:0]   fb_start;
  logic [FB_WIDTH-1:0]   window_count;
  logic [FB_WIDTH-1:0]   result;
  logic [GAIN_WIDTH-1:0] gain_result;
  logic [GAIN_WIDTH-1:0] gain_high;
  logic [GAIN_WIDTH-1:0] gain_span;
  logic [FB_WIDTH-1:0]   fast_count;
  logic [FB_WIDTH-1:0]   slow_count;
  logic [2:0]            fast_band;
  logic [2:0]            slow_band;
  logic                  fast_valid;
  logic                  slow_valid;
  logic [FB_WIDTH-1:0]   low_full;
  logic [FB_WIDTH-1:0]   high_full;
  logic [FB_WIDTH-1:0]   mid_full;
  logic                  gain_step;
  logic                  at_or_above;
  logic                  fast_nearer;
  logic [1:0]            icp_choice;

  function automatic logic [FB_WIDTH-1:0] distance(input logic [FB_WIDTH-1:0] value);
    return value >= FB_WIDTH'(TARGET) ? value - FB_WIDTH'(TARGET) : FB_WIDTH'(TARGET) - value;
  endfunction

  function automatic logic [7:0] saturate(input logic [FB_WIDTH-1:0] value);
    return value > FB_WIDTH'(255) ? 8'hff : value[7:0];
  endfunction

  assign window_count = fb_count - fb_start;
  assign gain_step    = step == REACH_HIGH || step == GAIN_MID;

  // SAR decision, a band at or above the target is kept
  assign at_or_above = result >= FB_WIDTH'(TARGET);

  assign fast_nearer = !slow_valid || distance(fast_count) <= distance(slow_count);

  always_comb begin
    logic [GAIN_WIDTH-1:0] edge_01, edge_12, edge_23;

    case (m_code)
      2'd0:    {edge_01, edge_12, edge_23} = {M4_01, M4_12, M4_23};
      2'd1:    {edge_01, edge_12, edge_23} = {M5_01, M5_12, M5_23};
      default: {edge_01, edge_12, edge_23} = {M6_01, M6_12, M6_23};
    endcase

    if (gain_span >= edge_01)      icp_choice = 2'd0;
    else if (gain_span >= edge_12) icp_choice = 2'd1;
    else if (gain_span >= edge_23) icp_choice = 2'd2;
    else                           icp_choice = 2'd3;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step          <= IDLE;
      phase         <= SETTLE;
      timer         <= '0;
      settle_cycles <= '0;
      bit_index     <= '0;
      fb_start      <= '0;
      result        <= '0;
      gain_result   <= '0;
      gain_high     <= '0;
      gain_span     <= '0;
      fast_count    <= '0;
      slow_count    <= '0;
      fast_band     <= '0;
      slow_band     <= '0;
      fast_valid    <= 1'b0;
      slow_valid    <= 1'b0;
      low_full      <= '0;
      high_full     <= '0;
      mid_full      <= '0;
      gain_enable   <= 1'b0;
      gain_clear    <= 1'b1;
      band          <= '0;
      icp           <= '0;
      psel          <= TAP_MID;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else if (!active) begin
      step        <= IDLE;
      gain_enable <= 1'b0;
      gain_clear  <= 1'b1;
      psel        <= TAP_MID;
      done        <= 1'b0;
    end else begin
      case (step)
        IDLE:
          if (!done) begin
            step          <= TRIAL;
            phase         <= SETTLE;
            timer         <= '0;
            settle_cycles <= 7'(BAND_SETTLE);
            band          <= 3'b100;
            bit_index     <= 2'd2;
            psel          <= TAP_MID;
            fast_valid    <= 1'b0;
            slow_valid    <= 1'b0;
            fail          <= 1'b0;
          end

        // both bands around the target known, or band 0 still to count
        RESOLVE: begin
          phase <= SETTLE;
          timer <= '0;

          if (!fast_valid) begin
            band          <= 3'd0;
            step          <= NEIGHBOUR;
            settle_cycles <= 7'(BAND_SETTLE);
          end else begin
            band          <= fast_nearer ? fast_band : slow_band;
            step          <= REACH_LOW;
            psel          <= TAP_LOW;
            settle_cycles <= 7'(TAP_SETTLE);
          end
        end

        // reach check and icp
        DECIDE: begin
          icp  <= icp_choice;
          fail <= low_full > FB_WIDTH'(TARGET) || high_full < FB_WIDTH'(TARGET);
          done <= 1'b1;
          step <= IDLE;
        end

        default:
          case (phase)
            SETTLE: begin
              timer <= timer + 1'b1;
              if (timer == settle_cycles - 1'b1) begin
                timer    <= '0;
                fb_start <= fb_count;
                phase    <= COUNT;
                if (gain_step) begin
                  gain_clear  <= 1'b0;
                  gain_enable <= 1'b1;
                end
              end
            end

            COUNT: begin
              timer <= timer + 1'b1;
              if (timer == 7'(COUNT_CYCLES - 1)) begin
                timer       <= '0;
                result      <= window_count;
                gain_enable <= 1'b0;
                if (gain_step) phase <= DRAIN;
                else           phase <= RESULT;
              end
            end

            // The ripple counter stops a few div2 cycles after its enable falls, so we wait a
            // few reference cycles before reading it as a static value.
            DRAIN: begin
              timer <= timer + 1'b1;
              if (timer == 7'(DRAIN_CYCLES - 1)) begin
                timer       <= '0;
                gain_result <= gain_count;
                gain_clear  <= 1'b1;
                phase       <= RESULT;
              end
            end

            RESULT: begin
              phase <= SETTLE;

              case (step)
                TRIAL: begin
                  if (at_or_above) begin
                    fast_count <= result;
                    fast_band  <= band;
                    fast_valid <= 1'b1;
                  end else begin
                    slow_count <= result;
                    slow_band  <= band;
                    slow_valid <= 1'b1;
                  end

                  if (bit_index == 2'd0) begin
                    step <= RESOLVE;
                  end else begin
                    bit_index     <= bit_index - 1'b1;
                    settle_cycles <= 7'(BAND_SETTLE);
                    band          <= (at_or_above ? band : band & ~(3'b001 << bit_index))
                                     | (3'b001 << (bit_index - 1'b1));
                  end
                end

                NEIGHBOUR: begin
                  fast_count <= result;
                  fast_band  <= band;
                  fast_valid <= 1'b1;
                  step       <= RESOLVE;
                end

                REACH_LOW: begin
                  low_full      <= result;
                  step          <= REACH_HIGH;
                  psel          <= TAP_HIGH;
                  settle_cycles <= 7'(TAP_SETTLE);
                end

                REACH_HIGH: begin
                  high_full     <= result;
                  gain_high     <= gain_result;
                  step          <= GAIN_MID;
                  psel          <= TAP_MID;
                  settle_cycles <= 7'(TAP_SETTLE);
                end

                GAIN_MID: begin
                  mid_full  <= result;
                  gain_span <= gain_high >= gain_result ? gain_high - gain_result : '0;
                  step      <= DECIDE;
                end

                default: step <= IDLE;
              endcase
            end
          endcase
      endcase
    end

  assign mid_count       = saturate(mid_full);
  assign low_count       = saturate(low_full);
  assign high_count      = saturate(high_full);
  assign gain_difference = gain_span > GAIN_WIDTH'(255) ? 8'hff : gain_span[7:0];

endmodule
