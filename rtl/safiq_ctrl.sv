// SAFIQ control logic top
module safiq_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        div2,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic        locked,
  output logic        cal_fail,
  output logic        en,
  output logic        cp_en,
  output logic        preset,
  output logic [1:0]  psel,
  output logic [2:0]  band,
  output logic [1:0]  icp,
  output logic [1:0]  msel,
  output logic [11:0] t,
  output logic [5:0]  sel_p,
  output logic [5:0]  sel_n
);

  localparam int FB_WIDTH   = 10;
  localparam int GAIN_WIDTH = 12;

  logic                  run;
  logic                  force_mode;
  logic                  relock;
  logic [1:0]            m_code;
  logic [2:0]            forced_band;
  logic [1:0]            forced_icp;
  logic [6:0]            phase_code;
  logic [3:0]            state_code;
  logic                  search_active;
  logic                  search_done;
  logic                  search_fail;
  logic                  lock_enable;
  logic                  lock_detected;
  logic                  forced;
  logic [2:0]            search_band;
  logic [1:0]            search_icp;
  logic [7:0]            mid_count;
  logic [7:0]            low_count;
  logic [7:0]            high_count;
  logic [7:0]            gain_difference;
  logic [FB_WIDTH-1:0]   fb_count;
  logic [GAIN_WIDTH-1:0] gain_count;
  logic                  gain_enable;
  logic                  gain_clear;
  logic [5:0]            sel;

  // clock-domain crossings
  safiq_fb_counter #(.WIDTH(FB_WIDTH)) fb_counter (
    .fb      (fb),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .count   (fb_count)
  );

  safiq_div2_counter #(.WIDTH(GAIN_WIDTH)) div2_counter (
    .div2   (div2),
    .rst_n  (rst_n),
    .enable (gain_enable),
    .clear  (gain_clear),
    .count  (gain_count)
  );

  // registers
  safiq_regs regs (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .addr            (reg_addr),
    .wdata           (reg_wdata),
    .we              (reg_we),
    .rdata           (reg_rdata),
    .locked          (locked),
    .cal_fail        (cal_fail),
    .state_code      (state_code),
    .band            (band),
    .icp             (icp),
    .mid_count       (mid_count),
    .gain_difference (gain_difference),
    .low_count       (low_count),
    .high_count      (high_count),
    .run             (run),
    .force_mode      (force_mode),
    .relock          (relock),
    .m_code          (m_code),
    .forced_band     (forced_band),
    .forced_icp      (forced_icp),
    .phase_code      (phase_code)
  );

  // sequencer
  safiq_seq seq (
    .clk           (ref_clk),
    .rst_n         (rst_n),
    .run           (run),
    .force_mode    (force_mode),
    .relock        (relock),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .lock_detected (lock_detected),
    .state_code    (state_code),
    .search_active (search_active),
    .lock_enable   (lock_enable),
    .forced        (forced),
    .en            (en),
    .cp_en         (cp_en),
    .preset        (preset),
    .locked        (locked),
    .cal_fail      (cal_fail)
  );

  safiq_band_search #(.FB_WIDTH(FB_WIDTH), .GAIN_WIDTH(GAIN_WIDTH)) band_search (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .active          (search_active),
    .m_code          (m_code),
    .fb_count        (fb_count),
    .gain_count      (gain_count),
    .gain_enable     (gain_enable),
    .gain_clear      (gain_clear),
    .band            (search_band),
    .icp             (search_icp),
    .psel            (psel),
    .done            (search_done),
    .fail            (search_fail),
    .mid_count       (mid_count),
    .low_count       (low_count),
    .high_count      (high_count),
    .gain_difference (gain_difference)
  );

  safiq_lock_detect #(.WIDTH(FB_WIDTH)) lock_detect (
    .clk      (ref_clk),
    .rst_n    (rst_n),
    .enable   (lock_enable),
    .fb_count (fb_count),
    .locked   (lock_detected)
  );

  // phase
  safiq_phase_dec phase_dec (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .code  (phase_code),
    .t     (t),
    .sel   (sel)
  );

  // analog controls
  assign band  = forced ? forced_band : search_band;
  assign icp   = forced ? forced_icp : search_icp;
  assign msel  = m_code;
  assign sel_p = sel;

  // The data-N mux is wired rotated by three inputs, so the same select gives 180 degrees
  assign sel_n = sel;

endmodule
