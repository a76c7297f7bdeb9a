// Register block on the reference clock
module safiq_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  // status
  input  logic       locked,
  input  logic       cal_fail,
  input  logic [3:0] state_code,
  input  logic [2:0] band,
  input  logic [1:0] icp,
  input  logic [7:0] mid_count,
  input  logic [7:0] gain_difference,
  input  logic [7:0] low_count,
  input  logic [7:0] high_count,

  // control
  output logic       run,
  output logic       force_mode,
  output logic       relock,
  output logic [1:0] m_code,
  output logic [2:0] forced_band,
  output logic [1:0] forced_icp,
  output logic [6:0] phase_code
);

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_DIVIDE  = 4'd1;
  localparam logic [3:0] ADDR_FORCED  = 4'd2;
  localparam logic [3:0] ADDR_PHASE   = 4'd3;
  localparam logic [3:0] ADDR_STATUS  = 4'd4;
  localparam logic [3:0] ADDR_CHOSEN  = 4'd5;
  localparam logic [3:0] ADDR_MID     = 4'd6;
  localparam logic [3:0] ADDR_GAIN    = 4'd7;
  localparam logic [3:0] ADDR_LOW     = 4'd8;
  localparam logic [3:0] ADDR_HIGH    = 4'd9;

  localparam int LAST_CODE = 71;

  // writes
  // M code 3 and phase codes above 71 have no meaning, so such writes leave the register as it was
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run         <= 1'b1;
      force_mode  <= 1'b0;
      relock      <= 1'b1;
      m_code      <= 2'd2;
      forced_band <= '0;
      forced_icp  <= '0;
      phase_code  <= '0;
    end else if (we) begin
      case (addr)
        ADDR_CTRL:   {relock, force_mode, run} <= wdata[2:0];
        ADDR_DIVIDE: if (wdata[1:0] != 2'd3) m_code <= wdata[1:0];
        ADDR_FORCED: {forced_icp, forced_band} <= {wdata[5:4], wdata[2:0]};
        ADDR_PHASE:  if (wdata <= 8'(LAST_CODE)) phase_code <= wdata[6:0];
        default: ;
      endcase
    end

  // reads
  always_comb
    case (addr)
      ADDR_CTRL:   rdata = {5'd0, relock, force_mode, run};
      ADDR_DIVIDE: rdata = {6'd0, m_code};
      ADDR_FORCED: rdata = {2'd0, forced_icp, 1'b0, forced_band};
      ADDR_PHASE:  rdata = {1'b0, phase_code};
      ADDR_STATUS: rdata = {state_code, 2'd0, cal_fail, locked};
      ADDR_CHOSEN: rdata = {2'd0, icp, 1'b0, band};
      ADDR_MID:    rdata = mid_count;
      ADDR_GAIN:   rdata = gain_difference;
      ADDR_LOW:    rdata = low_count;
      ADDR_HIGH:   rdata = high_count;
      default:     rdata = 8'd0;
    endcase

endmodule
