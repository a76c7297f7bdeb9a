// Decoder outputs at every clock edge of a walk through all 72 codes, replayed by the core bench
`timescale 1ns / 1ps
module phase_trace_tb;

  logic        clk;
  logic        rst_n;
  logic [6:0]  code;
  logic [11:0] t;
  logic [5:0]  sel;

  int edges;

  safiq_phase_dec dut (.clk(clk), .rst_n(rst_n), .code(code), .t(t), .sel(sel));

  always #10 clk = ~clk;

  // outputs just after every edge
  always @(posedge clk) begin
    #1;
    $display("edge %0d code %0d t %03h sel %06b", edges, code, t, sel);
    edges++;
  end

  // Four edges a write, room for the decoder to move and then hold
  task automatic write(input int value);
    @(negedge clk);
    code = 7'(value);
    repeat (4) @(posedge clk);
  endtask

  // Up one unit at a time through the wrap back to 0. Every boundary is also crossed downward and
  // then upward again once the code above it has been reached.
  initial begin
    edges = 0;
    clk   = 1'b0;
    code  = 7'd0;
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);

    for (int n = 1; n <= 72; n++) begin
      write(n % 72);
      if (n % 12 == 0) begin
        write(n - 1);
        write(n % 72);
      end
    end

    #2 $finish;
  end

endmodule
