// Start-up sequencer. After reset the bias and regulator come up with the filter preset at the
// mid tap, the band search runs, and the loop is released with the pump enabled. We then wait for
// the lock detector, and after a loss of lock (or no lock in time) we search again when relock is
// set. A failed search holds the preset until run is cleared.
module safiq_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       force_mode,
  input  logic       relock,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock_detected,
  output logic [3:0] state_code,
  output logic       search_active,
  output logic       lock_enable,
  output logic       forced,
  output logic       en,
  output logic       cp_en,
  output logic       preset,
  output logic       locked,
  output logic       cal_fail
);

  localparam int START_CYCLES   = 50;
  localparam int RELEASE_CYCLES = 200;
  localparam int ACQUIRE_LIMIT  = 1024;

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    START   = 4'd1,
    SEARCH  = 4'd2,
    RELEASE = 4'd3,
    ACQUIRE = 4'd4,
    LOCKED  = 4'd5,
    FAIL    = 4'd6
  } state_t;

  state_t     state;
  state_t     state_next;
  logic [9:0] timer;
  logic       search_again;

  assign search_again = relock && !forced;
  assign state_code   = state;

  always_comb begin
    state_next = state;

    case (state)
      OFF:
        if (run) state_next = START;

      START:
        if (timer == 10'(START_CYCLES - 1)) begin
          if (force_mode) state_next = RELEASE;
          else            state_next = SEARCH;
        end

      SEARCH:
        if (search_done) begin
          if (search_fail) state_next = FAIL;
          else             state_next = RELEASE;
        end

      RELEASE:
        if (timer == 10'(RELEASE_CYCLES - 1)) state_next = ACQUIRE;

      ACQUIRE:
        if (lock_detected) state_next = LOCKED;
        else if (timer == 10'(ACQUIRE_LIMIT - 1)) begin
          if (search_again) state_next = START;
          else              state_next = RELEASE;
        end

      LOCKED:
        if (!lock_detected) begin
          if (search_again) state_next = START;
          else              state_next = ACQUIRE;
        end

      FAIL: ;

      default: state_next = OFF;
    endcase

    if (!run) state_next = OFF;
  end

  // outputs registered from the next state, so the analog controls do not glitch
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= OFF;
      timer         <= '0;
      forced        <= 1'b0;
      search_active <= 1'b0;
      lock_enable   <= 1'b0;
      en            <= 1'b0;
      cp_en         <= 1'b0;
      preset        <= 1'b0;
      locked        <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      state <= state_next;
      timer <= state_next == state ? timer + 1'b1 : '0;

      if (state == START && state_next != START) forced <= force_mode;

      search_active <= state_next == SEARCH;
      lock_enable   <= state_next == ACQUIRE || state_next == LOCKED;
      en            <= state_next != OFF;
      cp_en         <= state_next == RELEASE || state_next == ACQUIRE || state_next == LOCKED;
      preset        <= state_next == START || state_next == SEARCH || state_next == FAIL;
      locked        <= state_next == LOCKED;
      cal_fail      <= state_next == FAIL;
    end

endmodule
