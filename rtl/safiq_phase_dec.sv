// Phase decoder. The code n = 12 c + k selects B/D tap c (one-hot sel) and k DAC units on the late
// group (thermometer t), and we walk one unit a reference cycle the short way round toward the
// register's code. At a coarse boundary the new tap is selected a cycle before the old one is
// dropped, so the mux ORs them and no edge is lost, and only then is t moved to the opposite end.
module safiq_phase_dec (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  code,
  output logic [11:0] t,
  output logic [5:0]  sel
);

  localparam int CODES    = 72;
  localparam int FINE_TOP = 11;
  localparam int TAP_TOP  = 5;

  typedef enum logic [1:0] {STEADY, OVERLAP, DROPPED} handover_t;

  handover_t  handover;
  logic [2:0] coarse;
  logic [3:0] fine;
  logic       upward;
  logic [6:0] position;
  logic [6:0] ahead;
  logic       move_up;
  logic       move_down;
  logic [2:0] coarse_up;
  logic [2:0] coarse_down;
  logic [2:0] coarse_next;

  function automatic logic [11:0] thermometer(input logic [3:0] units);
    return (12'd1 << units) - 1'b1;
  endfunction

  function automatic logic [5:0] one_hot(input logic [2:0] tap);
    return 6'd1 << tap;
  endfunction

  // short way round, codes above 71 are held off
  assign position  = 7'(coarse) * 7'd12 + 7'(fine);
  assign ahead     = code >= position ? code - position : code + 7'(CODES) - position;
  assign move_up   = code < 7'(CODES) && ahead != '0 && ahead <= 7'(CODES / 2);
  assign move_down = code < 7'(CODES) && ahead > 7'(CODES / 2);

  assign coarse_up   = coarse == 3'(TAP_TOP) ? 3'd0 : coarse + 1'b1;
  assign coarse_down = coarse == 3'd0 ? 3'(TAP_TOP) : coarse - 1'b1;
  assign coarse_next = upward ? coarse_up : coarse_down;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      handover <= STEADY;
      coarse   <= '0;
      fine     <= '0;
      upward   <= 1'b0;
      t        <= '0;
      sel      <= 6'b000001;
    end else begin
      case (handover)
        STEADY:
          if (move_up && fine != 4'(FINE_TOP)) begin
            fine <= fine + 1'b1;
            t    <= thermometer(fine + 1'b1);
          end else if (move_down && fine != 4'd0) begin
            fine <= fine - 1'b1;
            t    <= thermometer(fine - 1'b1);
          end else if (move_up) begin
            upward   <= 1'b1;
            sel      <= sel | one_hot(coarse_up);
            handover <= OVERLAP;
          end else if (move_down) begin
            upward   <= 1'b0;
            sel      <= sel | one_hot(coarse_down);
            handover <= OVERLAP;
          end

        OVERLAP: begin
          coarse   <= coarse_next;
          sel      <= one_hot(coarse_next);
          handover <= DROPPED;
        end

        DROPPED: begin
          fine     <= upward ? 4'd0 : 4'(FINE_TOP);
          t        <= upward ? '0 : thermometer(4'(FINE_TOP));
          handover <= STEADY;
        end

        default: handover <= STEADY;
      endcase
    end

endmodule
