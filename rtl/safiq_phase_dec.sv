// Phase decoder. The code n = 12 c + k selects B/D tap c (one-hot sel) and k DAC units on the late
// group (thermometer t), and we walk one unit a reference cycle the short way round toward the
// register's code. A coarse boundary also takes one cycle: sel goes straight from the old tap to
// the new one and t to the opposite end on the same edge. The mux's retiming flops then enable the
// new tap before they drop the old one, a ring cycle apart, while the rings turn back over the span.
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

  logic [2:0] coarse;
  logic [3:0] fine;
  logic [6:0] position;
  logic [6:0] ahead;
  logic       move_up;
  logic       move_down;
  logic [2:0] coarse_up;
  logic [2:0] coarse_down;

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

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coarse <= '0;
      fine   <= '0;
      t      <= '0;
      sel    <= 6'b000001;
    end else if (move_up) begin
      if (fine == 4'(FINE_TOP)) begin
        coarse <= coarse_up;
        fine   <= '0;
        t      <= '0;
        sel    <= one_hot(coarse_up);
      end else begin
        fine <= fine + 1'b1;
        t    <= thermometer(fine + 1'b1);
      end
    end else if (move_down) begin
      if (fine == 4'd0) begin
        coarse <= coarse_down;
        fine   <= 4'(FINE_TOP);
        t      <= thermometer(4'(FINE_TOP));
        sel    <= one_hot(coarse_down);
      end else begin
        fine <= fine - 1'b1;
        t    <= thermometer(fine - 1'b1);
      end
    end

endmodule
