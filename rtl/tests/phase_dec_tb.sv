// Self-check of safiq_phase_dec: single-unit steps, one-cycle boundaries both ways, the 71 to 0 wrap
`timescale 1ns / 1ps
module phase_dec_tb;

  logic        clk;
  logic        rst_n;
  logic [6:0]  code;
  logic [11:0] t;
  logic [5:0]  sel;

  int failures;
  int boundaries_up;
  int boundaries_down;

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

  // One unit from the shown code in the given direction. A fine step and a boundary both take
  // exactly one cycle, and at a boundary sel goes straight to the new tap with t at the far end.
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
    @(negedge clk);
    if (tap_from == tap_to) begin
      if (shown_code() != to) fail($sformatf("fine step %0d to %0d", from, to));
    end else begin
      if (sel !== 6'd1 << tap_to || t !== (upward ? 12'h000 : 12'h7ff))
        fail($sformatf("boundary %0d to %0d is not one cycle to tap %0d", from, to, tap_to));
      if (upward) boundaries_up++;
      else        boundaries_down++;
    end

    // nothing moves once the code is reached
    repeat (2) begin
      @(negedge clk);
      if (shown_code() != to) fail($sformatf("code %0d does not hold", to));
    end
  endtask

  // A jump must go the short way, one unit every cycle
  task automatic jump(input int to);
    int previous;
    int now;
    int distance;
    bit upward;

    previous = shown_code();
    distance = (to - previous + 72) % 72;
    upward   = distance <= 36;
    if (!upward) distance = 72 - distance;
    @(negedge clk);
    code = 7'(to);
    repeat (distance) begin
      @(negedge clk);
      now = shown_code();
      if (now != (upward ? (previous + 1) % 72 : (previous + 71) % 72))
        fail($sformatf("jump to %0d moved from %0d to %0d", to, previous, now));
      previous = now;
    end
    if (shown_code() != to) fail($sformatf("jump to %0d never arrives", to));
  endtask

  // sel one-hot and t a thermometer at every edge once out of reset
  always @(negedge clk)
    if (rst_n && shown_code() < 0) fail("sel not one-hot or t not a thermometer");

  initial begin
    failures        = 0;
    boundaries_up   = 0;
    boundaries_down = 0;
    clk             = 1'b0;
    code            = 7'd0;
    rst_n           = 1'b0;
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

    if (boundaries_up != 6)   fail($sformatf("%0d upward boundaries, 6 expected", boundaries_up));
    if (boundaries_down != 6) fail($sformatf("%0d downward boundaries, 6 expected", boundaries_down));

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
