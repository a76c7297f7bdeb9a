// Reset test of safiq_ctrl: every input unknown while reset is asserted, then clocks running
`timescale 1ns / 1ps
module reset_tb;

  logic        ref_clk;
  logic        rst_n;
  logic        fb;
  logic        div2;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        reg_we;
  logic [7:0]  reg_rdata;
  logic        locked;
  logic        cal_fail;
  logic        en;
  logic        cp_en;
  logic        preset;
  logic [1:0]  psel;
  logic [2:0]  band;
  logic [1:0]  icp;
  logic [1:0]  msel;
  logic [11:0] t;
  logic [5:0]  sel_p;
  logic [5:0]  sel_n;

  logic        clocks_on;
  logic [45:0] unknown;
  int          unknown_bits;

  safiq_ctrl dut (.*);

  // clocks, unrelated periods
  always #10.0  if (clocks_on) ref_clk = ~ref_clk;
  always #10.13 if (clocks_on) fb = ~fb;
  always #1.67  if (clocks_on) div2 = ~div2;

  function automatic logic [45:0] x_mask();
    logic [45:0] outputs;
    logic [45:0] mask;
    outputs = {reg_rdata, locked, cal_fail, en, cp_en, preset, psel, band, icp, msel, t, sel_p, sel_n};
    for (int i = 0; i < 46; i++) mask[i] = outputs[i] === 1'bx || outputs[i] === 1'bz;
    return mask;
  endfunction

  // every output, with the read port swept over all addresses
  task automatic check_outputs();
    logic [3:0] held_addr;
    unknown |= x_mask();
    held_addr = reg_addr;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1;
      unknown |= x_mask();
    end
    reg_addr = held_addr;
    #0.1;
  endtask

  initial begin
    unknown   = '0;
    clocks_on = 1'b0;
    ref_clk   = 1'bx;
    fb        = 1'bx;
    div2      = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_we    = 1'bx;
    rst_n     = 1'b0;

    // reset asserted, inputs unknown
    #50;
    unknown |= x_mask();
    check_outputs();

    // clocks start under reset, the register port idles
    ref_clk   = 1'b0;
    fb        = 1'b0;
    div2      = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 4'd0;
    clocks_on = 1'b1;
    #95;
    check_outputs();

    // release between clock edges, then a few cycles later
    rst_n = 1'b1;
    #1;
    check_outputs();
    repeat (8) @(posedge ref_clk);
    #1;
    check_outputs();

    unknown_bits = $countones(unknown);
    if (unknown_bits != 0) $display("unknown output bits (reg_rdata ... sel_n): %b", unknown);
    $display("reset_unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
