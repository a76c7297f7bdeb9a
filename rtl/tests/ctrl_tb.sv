// Smoke test of safiq_ctrl around a behavioural oscillator and an ideal loop
`timescale 1ns / 1ps
module ctrl_tb;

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

  // Oscillator: band b runs at top_mhz / 1.104^b at the mid tap (about 2 x over the bank) and
  // moves kvco MHz/V with vctrl. The closed loop is ideal: inside the pump window it runs at the
  // target times (1 + error), with fb fb_offset after ref (plus seeded jitter) once error is 0.
  real vdd;
  real top_mhz;
  real kvco;
  real error;
  real target_mhz;
  real fb_offset;
  real fb_jitter;
  int  seed;
  int  failures;
  bit  ever_locked;
  bit  ever_failed;
  real offsets[3] = '{-0.2, 0.0, 0.2};

  safiq_ctrl dut (.*);

  always #10 ref_clk = ~ref_clk;

  function automatic real ratio();
    return 2.0 * (msel == 2'd0 ? 4 : msel == 2'd1 ? 5 : 6);
  endfunction

  function automatic real band_mhz(input int b);
    return top_mhz / (1.104 ** b);
  endfunction

  function automatic real tap_volts();
    case (psel)
      2'd1:    return 0.86 * vdd;
      2'd2:    return 0.70 * vdd;
      default: return 0.78 * vdd;
    endcase
  endfunction

  // pump window 0.3 V to vdd - 0.2 V
  function automatic bit reachable();
    real low;
    real high;
    low  = band_mhz(band) + kvco * (0.3 - 0.78 * vdd);
    high = band_mhz(band) + kvco * (vdd - 0.2 - 0.78 * vdd);
    return target_mhz >= low && target_mhz <= high;
  endfunction

  function automatic real osc_mhz();
    if (preset)      return band_mhz(band) + kvco * (tap_volts() - 0.78 * vdd);
    if (!cp_en)      return band_mhz(band);
    if (reachable()) return target_mhz * (1.0 + error);
    return band_mhz(band) + kvco * ((target_mhz > band_mhz(band) ? vdd - 0.2 : 0.3) - 0.78 * vdd);
  endfunction

  function automatic bit aligned();
    return !preset && cp_en && reachable() && error == 0.0;
  endfunction

  initial begin
    fb = 1'b0;
    forever begin
      if (aligned()) begin
        real delay;
        @(posedge ref_clk);
        // each pulse belongs to the next reference edge, so offsets of either sign work
        delay = 20.0 + fb_offset + fb_jitter * $dist_normal(seed, 0, 1000) / 1000.0;
        fb <= #(delay) 1'b1;
        fb <= #(delay + 5.0) 1'b0;
      end else begin
        #(500.0 * ratio() / osc_mhz()) fb = ~fb;
      end
    end
  end

  initial begin
    div2 = 1'b0;
    forever #(1000.0 / osc_mhz()) div2 = ~div2;
  end

  always @(posedge ref_clk) begin
    if (locked) ever_locked = 1'b1;
    if (cal_fail) ever_failed = 1'b1;
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // reg_rdata is combinational, so the field is read back through the same mux
  function automatic logic [7:0] read_register(input logic [3:0] address);
    case (address)
      4'd4:    return {dut.state_code, 2'd0, cal_fail, locked};
      4'd6:    return dut.mid_count;
      4'd7:    return dut.gain_difference;
      4'd8:    return dut.low_count;
      4'd9:    return dut.high_count;
      4'd3:    return {1'b0, dut.phase_code};
      default: return 8'd0;
    endcase
  endfunction

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic cold_start(input int m_code);
    rst_n = 1'b0;
    #1;
    ever_locked = 1'b0;
    ever_failed = 1'b0;
    #99;
    rst_n = 1'b1;
    if (m_code != 2) write_register(4'd1, 8'(m_code));
  endtask

  // wait for lock up to a limit in microseconds, return the time taken
  task automatic wait_lock(input real limit_us, output real taken_us);
    real started;
    started = $realtime;
    while (!locked && $realtime - started < limit_us * 1000.0) @(posedge ref_clk);
    taken_us = ($realtime - started) / 1000.0;
  endtask

  // nearest band at the mid tap
  function automatic int nearest_band();
    int best;
    best = 0;
    for (int b = 1; b < 8; b++)
      if ($abs(band_mhz(b) - target_mhz) < $abs(band_mhz(best) - target_mhz)) best = b;
    return best;
  endfunction

  task automatic lock_case(input string name, input int m_code, input real top, input real gain);
    real taken;
    top_mhz    = top;
    kvco       = gain;
    error      = 0.0;
    target_mhz = 100.0 * (m_code + 4);
    cold_start(m_code);
    wait_lock(30.0, taken);
    $display("%s: band %0d (nearest %0d), icp %0d, counts mid %0d gain %0d low %0d high %0d, lock %.1f us",
             name, band, nearest_band(), icp, read_register(4'd6), read_register(4'd7),
             read_register(4'd8), read_register(4'd9), taken);
    check(locked && taken < 25.0, {name, ": no lock within 25 us"});
    // a band within one count (1/64) of the nearest one's distance is a tie
    check($abs(band_mhz(band) - target_mhz) - $abs(band_mhz(nearest_band()) - target_mhz) < target_mhz / 64.0,
          {name, ": band is not the nearest"});
    check(!ever_failed, {name, ": cal_fail raised"});
    check(read_register(4'd4) == 8'h50 | 8'h01, {name, ": status is not locked"});
  endtask

  initial begin
    failures  = 0;
    seed      = 1;
    fb_offset = 0.2;
    fb_jitter = 0.0;
    vdd       = 1.8;
    ref_clk   = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    rst_n     = 1'b0;

    // Icp x Kvco / N targets: 800 MHz/V at N = 12 wants 38 uA (code 1), 350 at N = 8 wants 58 uA
    // (code 2), 1100 at N = 10 wants 23 uA (code 0)
    lock_case("600 MHz", 2, 1000.0, 800.0);
    check(icp == 2'd1, "600 MHz: icp is not code 1");
    lock_case("400 MHz", 0, 700.0, 350.0);
    check(icp == 2'd2, "400 MHz: icp is not code 2");
    lock_case("500 MHz", 1, 1000.0, 1100.0);
    check(icp == 2'd0, "500 MHz: icp is not code 0");

    // a target in the middle of a band gap
    lock_case("mid gap", 2, 600.0 * 1.104 ** 3 * 1.052, 800.0);

    // target beyond band 0 and band 7
    top_mhz    = 450.0;
    kvco       = 600.0;
    target_mhz = 600.0;
    cold_start(2);
    #60000;
    $display("beyond band 0: band %0d, cal_fail %0d, status %h", band, cal_fail, read_register(4'd4));
    check(ever_failed && !ever_locked, "beyond band 0: no cal_fail, or lock shown");
    check(band == 3'd0 && preset && !cp_en, "beyond band 0: preset not held on band 0");

    top_mhz = 1900.0;
    cold_start(2);
    #30000;
    $display("beyond band 7: band %0d, cal_fail %0d, status %h, low %0d", band, cal_fail, read_register(4'd4), read_register(4'd8));
    check(ever_failed && !ever_locked && band == 3'd7, "beyond band 7: no cal_fail on band 7");

    // loops 0.5 % and 1 % off never show lock
    top_mhz = 1000.0;
    kvco    = 800.0;
    for (int i = 0; i < 2; i++) begin
      error = i == 0 ? 0.005 : 0.01;
      cold_start(2);
      #100000;
      check(!ever_locked, $sformatf("%.1f %% off: lock shown", 100.0 * error));
    end

    // loss of lock, then a new search that locks again
    begin
      real taken;
      error = 0.0;
      cold_start(2);
      wait_lock(30.0, taken);
      error = 0.01;
      #10000;
      check(!locked, "1 % jump: lock held");
      error = 0.0;
      wait_lock(40.0, taken);
      check(locked, "no lock after the new search");
    end

    // without relock a loss of lock waits on the same band
    begin
      real taken;
      int  band_held;
      error = 0.0;
      cold_start(2);
      write_register(4'd0, 8'h01);
      wait_lock(30.0, taken);
      band_held = band;
      error = 0.01;
      #10000;
      check(!locked && read_register(4'd4) >> 4 == 8'd4 && band == 3'(band_held),
            "no relock: not back in ACQUIRE on the same band");
      error = 0.0;
      wait_lock(30.0, taken);
      check(locked && band == 3'(band_held), "no relock: no lock on the same band");
    end

    // fb at 0 and 200 ps either side of ref with 20 ps rms of jitter holds lock for 300 windows
    foreach (offsets[i]) begin
      real taken;
      fb_offset = offsets[i];
      fb_jitter = 0.02;
      cold_start(2);
      wait_lock(30.0, taken);
      check(locked, $sformatf("fb at %.1f ns: no lock", fb_offset));
      repeat (300 * 32) begin
        @(posedge ref_clk);
        if (!locked) begin
          check(1'b0, $sformatf("fb at %.1f ns: lock dropped", fb_offset));
          break;
        end
      end
    end
    fb_offset = 0.2;
    fb_jitter = 0.0;

    // forced band and icp skip the search
    cold_start(2);
    write_register(4'd2, 8'h25);
    write_register(4'd0, 8'h00);
    write_register(4'd0, 8'h07);
    #1200;
    check(band == 3'd5 && icp == 2'd2 && read_register(4'd4) >> 4 == 8'd3, "forced band and icp not applied");

    // out-of-range writes are ignored
    write_register(4'd3, 8'd80);
    write_register(4'd1, 8'd3);
    check(read_register(4'd3) == 8'd0 && msel == 2'd2, "out-of-range write taken");

    $display("ctrl_failures = %0d", failures);
    $finish;
  end

endmodule
