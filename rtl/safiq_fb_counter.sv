// Divided-clock counter, Gray coded in the fb domain
module safiq_fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic             fb,
  input  logic             ref_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] sync_first;
  logic [WIDTH-1:0] sync_second;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = value[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  assign binary_next = binary + 1'b1;

  // fb domain
  // The reset is released without a synchroniser because fb need not run during reset. A
  // corrupted first count only offsets the running count, and every user takes differences.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // The loop aligns fb with the rising edge of ref_clk, so we sample on the falling edge, 10 ns
  // away, to avoid reading a count that is still moving in lock.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= gray;
      sync_second <= sync_first;
    end

  // Rising-edge flops read this, so the decode has half a cycle (10 ns)
  assign count = gray_to_binary(sync_second);

endmodule
