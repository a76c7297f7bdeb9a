// Port list shaped like safiq_ctrl, for the wiring check's tests
module safiq_ctrl (
  input  logic        ref_clk,
  input  logic        fb,
  input  logic        div2,
  output logic        locked,
  output logic [1:0]  psel,
  output logic [2:0]  band
);
endmodule
