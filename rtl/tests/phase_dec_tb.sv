// Self-check of safiq_phase_dec: single-unit steps, coarse handovers both ways, the 71 to 0 wrap
`timescale 1ns / 1ps
module phase_dec_tb;

  logic        clk;
  logic        rst_n;
  logic [6:0]  code;
  logic [11:0] t;
  logic [5:0]  sel;

  int failures;
  int handovers_up;
  int handovers_down;

  safiq_phase_dec dut (.clk(clk), .rst_n(rst_n), .code(code), .t(t), .sel(sel));

  always #10 clk = ~clk;

  function automatic bit is_thermometer(input logic [11:0] value);
    return value <= 12'h7ff && ((value + 1'b1) & value) == '0;
  endfunction

  function automatic int tap_of(input logic [5:0] value);
    for (int i = 0; i < 6; i++) if (value == 6'd1 << i) return i;
    return -1;
  endfunction

  // code shown by a steady one-hot select and a thermometer t
  function automatic int shown_code();
    if (tap_of(sel) < 0 || !is_thermometer(t)) return -1;
    return 12 * tap_of(sel) + $countones(t);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s (sel %b, t %h)", $time, what, sel, t);
  endtask

  // One unit from the shown code in the given direction. A fine step must take exactly one cycle,
  // and a handover exactly three: both taps, then the new tap, then t at the opposite end.
  task automatic step(input bit upward);
    int from;
    int to;
    int tap_from;
    int tap_to;

    from = shown_code();
    if (from < 0) begin
      fail("no steady code before a step");
      return;
    end
    to = upward ? (from + 1) % 72 : (from + 71) % 72;
    tap_from = from / 12;
    tap_to   = to / 12;

    @(negedge clk);
    code = 7'(to);

    if (tap_from == tap_to) begin
      @(negedge clk);
      if (shown_code() != to) fail($sformatf("fine step %0d to %0d", from, to));
    end else begin
      @(negedge clk);
      if (sel !== (6'd1 << tap_from | 6'd1 << tap_to) || t !== (upward ? 12'h7ff : 12'h000))
        fail($sformatf("no overlap of taps %0d and %0d", tap_from, tap_to));
      @(negedge clk);
      if (sel !== 6'd1 << tap_to || t !== (upward ? 12'h7ff : 12'h000))
        fail($sformatf("old tap %0d not dropped after one cycle", tap_from));
      @(negedge clk);
      if (shown_code() != to) fail($sformatf("handover %0d to %0d ends at %0d", from, to, shown_code()));
      if (upward) handovers_up++;
      else        handovers_down++;
    end

    // nothing moves once the code is reached
    repeat (2) begin
      @(negedge clk);
      if (shown_code() != to) fail($sformatf("code %0d does not hold", to));
    end
  endtask

  // A jump must go the short way, one unit a cycle, and never leave sel empty
  task automatic jump(input int to);
    int previous;
    int now;
    int cycles;
    bit upward;
    bit dropped;

    previous = shown_code();
    upward   = ((to - previous + 72) % 72) <= 36;
    @(negedge clk);
    code = 7'(to);
    cycles  = 0;
    dropped = 1'b0;
    while (shown_code() != to && cycles < 200) begin
      @(negedge clk);
      cycles++;
      if (sel == '0) fail("empty select");

      // the cycle after the overlap shows the new tap with t still at the old end
      if ($countones(sel) == 2) dropped = 1'b1;
      else if (dropped) begin
        dropped = 1'b0;
        continue;
      end

      now = shown_code();
      if (now >= 0) begin
        if (now != previous && now != (upward ? (previous + 1) % 72 : (previous + 71) % 72))
          fail($sformatf("jump to %0d moved from %0d to %0d", to, previous, now));
        previous = now;
      end
    end
    if (shown_code() != to) fail($sformatf("jump to %0d never arrives", to));
  endtask

  initial begin
    failures       = 0;
    handovers_up   = 0;
    handovers_down = 0;
    clk            = 1'b0;
    code           = 7'd0;
    rst_n          = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // reset state
    @(negedge clk);
    if (shown_code() != 0 || t !== '0) fail("reset code is not 0");

    // up from 0 through 71 and round to 0
    repeat (72) step(1'b1);
    if (shown_code() != 0) fail("upward sweep does not end at 0");

    // down from 0 through the wrap to 71 and round to 0
    repeat (72) step(1'b0);
    if (shown_code() != 0) fail("downward sweep does not end at 0");

    if (handovers_up != 6)   fail($sformatf("%0d upward handovers, 6 expected", handovers_up));
    if (handovers_down != 6) fail($sformatf("%0d downward handovers, 6 expected", handovers_down));

    // jumps either way round, including through the wrap
    jump(40);
    jump(70);
    jump(5);
    jump(36);
    jump(0);

    // codes above 71 are held off
    @(negedge clk);
    code = 7'd100;
    repeat (10) @(negedge clk);
    if (shown_code() != 0) fail("code 100 moved the decoder");

    $display("phase_dec_failures = %0d", failures);
    $finish;
  end

endmodule
