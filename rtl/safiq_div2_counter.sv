// Ripple counter of the divide-by-2 output for the loop-gain counts
module safiq_div2_counter #(
  parameter int WIDTH = 12
) (
  input  logic             div2,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             clear,
  output logic [WIDTH-1:0] count
);

  logic enable_first;
  logic enable_sync;
  logic clear_n;

  // clear comes from a ref_clk flop and is only changed while the counter is stopped
  assign clear_n = rst_n & ~clear;

  // enable into the div2 domain
  always_ff @(posedge div2 or negedge rst_n)
    if (!rst_n) begin
      enable_first <= 1'b0;
      enable_sync  <= 1'b0;
    end else begin
      enable_first <= enable;
      enable_sync  <= enable_first;
    end

  // first stage
  logic first_stage;

  always_ff @(posedge div2 or negedge clear_n)
    if (!clear_n)         first_stage <= 1'b0;
    else if (enable_sync) first_stage <= ~first_stage;

  assign count[0] = first_stage;

  // ripple stages
  for (genvar i = 1; i < WIDTH; i++) begin : gen_stage
    logic stage;

    always_ff @(negedge count[i-1] or negedge clear_n)
      if (!clear_n) stage <= 1'b0;
      else          stage <= ~stage;

    assign count[i] = stage;
  end

endmodule
