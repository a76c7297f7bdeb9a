// Lock and loss-of-lock detector. We track the running difference between the divided-clock count
// and the reference count, sampled every 32 reference cycles. Lock is declared when it has not moved
// over eight windows (256 cycles, so a frequency error of 0.4 % or more always slips a count in
// between), and lock is lost once it has moved by 2 from its value at lock.
module safiq_lock_detect #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic [WIDTH-1:0] fb_count,
  output logic             locked
);

  localparam int WINDOW_CYCLES   = 32;
  localparam int WINDOWS_TO_LOCK = 8;

  logic [WIDTH-1:0] ref_count;
  logic [WIDTH-1:0] difference;
  logic [WIDTH-1:0] anchor;
  logic [WIDTH-1:0] drift;
  logic [4:0]       window_timer;
  logic [3:0]       quiet_windows;
  logic             armed;
  logic             window_end;
  logic             slipped;

  assign difference = fb_count - ref_count;
  assign drift      = difference - anchor;
  assign window_end = window_timer == 5'(WINDOW_CYCLES - 1);

  // drift of -1, 0 or +1 is tolerated in lock
  assign slipped = !(drift == '0 || drift == WIDTH'(1) || drift == '1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ref_count <= '0;
    else        ref_count <= ref_count + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      anchor        <= '0;
      window_timer  <= '0;
      quiet_windows <= '0;
      armed         <= 1'b0;
      locked        <= 1'b0;
    end else if (!enable) begin
      window_timer  <= '0;
      quiet_windows <= '0;
      armed         <= 1'b0;
      locked        <= 1'b0;
    end else if (!armed) begin
      anchor       <= difference;
      window_timer <= '0;
      armed        <= 1'b1;
    end else begin
      window_timer <= window_timer + 1'b1;

      if (window_end) begin
        if (locked) begin
          if (slipped) begin
            locked        <= 1'b0;
            anchor        <= difference;
            quiet_windows <= '0;
          end
        end else if (drift == '0) begin
          quiet_windows <= quiet_windows + 1'b1;
          if (quiet_windows == 4'(WINDOWS_TO_LOCK - 1)) locked <= 1'b1;
        end else begin
          anchor        <= difference;
          quiet_windows <= '0;
        end
      end
    end

endmodule
