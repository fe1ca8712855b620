// Slitx logic bench: slitx_ctrl closed around the analog macro's model

`timescale 1ps/1fs

module logic_tb;

  localparam real LOCK_LIMIT_US = 20.0;

  // A hold error of d ps a cycle moves the trim's lock point by d / k, so 3 ps keeps it within
  // half a trim LSB at k = 0.29 (11 ps)
  localparam real HOLD_DRIFT_PS = 3.0;

  // Register map of slitx_ctrl
  localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, STATUS = 3'd5, RESULT = 3'd6;
  localparam int MODE_INJECTION = 0, MODE_PLL = 1, MODE_BYPASS = 2;
  localparam int STATE_TRIM = 6;

  // Clocks: clk_sys with its own period and first edge, the reference with stop and gap controls.
  // The options are read in the declarations so that the clock processes start with them.
  real  clk_period_ps = $test$plusargs("fast_clk") ? 20000.0 * (1.0 - 100e-6) : 20000.0;
  real  clk_first_ps = $test$plusargs("coincident") ? 0.0 : 3300.0;
  real  ref_period_ps = 10000.0;
  logic ref_running = !$test$plusargs("late_ref"), ref_stop_level = 1'b0;

  logic       clk_sys = 1'b0, refclk = 1'b0, rst_n = 1'b1;
  logic [2:0] cfg_addr = '0;
  logic [7:0] cfg_wdata = '0;
  logic       cfg_we = 1'b0;
  logic [7:0] cfg_rdata;
  logic       out, lock, lol, cal_fail;
  real        vctrl;

  slitx_model ip (
    .clk_sys, .rst_n, .refclk, .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata,
    .out, .lock, .lol, .cal_fail, .vctrl
  );

  initial begin
    #(clk_first_ps);
    forever begin
      clk_sys = 1'b1;
      #(clk_period_ps / 2.0) clk_sys = 1'b0;
      #(clk_period_ps / 2.0);
    end
  end

  always begin
    if (ref_running) begin
      refclk = 1'b1;
      #(ref_period_ps / 2.0) refclk = 1'b0;
      #(ref_period_ps / 2.0);
    end else begin
      refclk = ref_stop_level;
      @(ref_running);
    end
  end

  // Check bookkeeping
  string  name;
  integer checks = 0, failures = 0;
  real    t_enable = 0.0;

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (ok) $display("CHECK PASS %s", what);
    else begin
      failures = failures + 1;
      $display("CHECK FAIL %s at %0.3f us", what, $realtime / 1e6);
    end
  endtask

  // Bus access on clk_sys
  task automatic write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk_sys);
    cfg_addr = addr;
    cfg_wdata = data;
    cfg_we = 1'b1;
    @(negedge clk_sys);
    cfg_we = 1'b0;
  endtask

  task automatic read(input logic [2:0] addr, output logic [7:0] data);
    @(negedge clk_sys);
    cfg_addr = addr;
    #1 data = cfg_rdata;
  endtask

  task automatic enable(input integer n, input integer mode);
    write(DIV, 8'(n));
    write(CTRL, 8'(mode << 1) | 8'd1);
    t_enable = $realtime;
  endtask

  function automatic real since_us(input real t_ps);
    return ($realtime - t_ps) / 1e6;
  endfunction

  // Wait for lock, cal_fail or the time limit; true on lock
  task automatic wait_lock(input real limit_us, output logic locked);
    real t_start;
    t_start = $realtime;
    locked = 1'b0;
    while (!lock && !cal_fail && since_us(t_start) < limit_us) #(10000.0);
    locked = lock;
  endtask

  // How a wait ended, for check messages
  function automatic string outcome(input real t_start);
    string what;
    what = "neither";
    if (lock) what = "lock";
    else if (cal_fail) what = "cal_fail";
    return $sformatf("%s after %0.2f us", what, since_us(t_start));
  endfunction

  task automatic wait_state(input integer state, input real limit_us, output logic reached);
    logic [7:0] status;
    real t_start;
    t_start = $realtime;
    reached = 1'b0;
    while (!reached && since_us(t_start) < limit_us) begin
      read(STATUS, status);
      reached = status[7:4] == state;
    end
  endtask

  task automatic hold_us(input real us);
    #(us * 1e6);
  endtask

  // Stop the reference at a level, after its last full cycle
  task automatic stop_ref(input logic level);
    ref_stop_level = level;
    @(posedge refclk);
    if (!level) @(negedge refclk);
    ref_running = 1'b0;
  endtask

  task automatic start_ref();
    ref_running = 1'b1;
  endtask

  // Invariants watched in every case
  logic cal_fail_drive_seen = 1'b0, lol_seen = 1'b0, inj_seen = 1'b0;
  real  hold_drift_ps = 0.0, trim_drift_ps = 0.0, lock_range_ps;
  real  t_ref_edge = 0.0;
  integer trim_codes_wrong = 0, trim_cycles = 0;

  always @(posedge clk_sys) begin
    if (cal_fail && (ip.en_cp || ip.en_inj)) cal_fail_drive_seen = 1'b1;
    if (lol) lol_seen = 1'b1;
    if (ip.en_inj) inj_seen = 1'b1;
    if (ip.en_inj && !ip.en_cp) begin
      trim_cycles = trim_cycles + 1;
      if (ip.icp != ip.n || ip.rsel != ip.n) trim_codes_wrong = trim_codes_wrong + 1;
    end
  end

  always @(posedge refclk) t_ref_edge = $realtime;

  // Free-running drift of the ring, ps per reference cycle and positive when slow, when the extra
  // down pulse is requested and when injection first comes on
  task automatic ring_drift(output real drift_ps);
    ip.core.advance($realtime);
    drift_ps = ip.n * 1e12 / ip.core.ring_freq_hz(ip.band, ip.core.v1) - ref_period_ps;
  endtask

  always @(posedge ip.dnx) ring_drift(hold_drift_ps);

  always @(posedge ip.en_inj) begin
    real drift;
    ring_drift(drift);
    if (trim_drift_ps == 0.0) trim_drift_ps = drift;
  end

  // Cases
  logic       ok;
  logic [7:0] status, result;
  real        t_mark, first_lock_us;
  integer     expect_band, expect_trim;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "missing +case");
    if (!$value$plusargs("expect_band=%d", expect_band)) expect_band = -1;
    if (!$value$plusargs("expect_trim=%d", expect_trim)) expect_trim = -1;
    if (!$value$plusargs("lock_range=%f", lock_range_ps)) $fatal(1, "missing +lock_range");
    $display("CASE %s", name);

    // Assert the reset with an edge, because a reference that has not started yet cannot clock
    // the reference domain's reset synchroniser into reset
    #1 rst_n = 1'b0;
    #(clk_period_ps * 3.5) rst_n = 1'b1;
    #(clk_period_ps * 5);


    // Lock from enable at the programmed N, injection-assisted or PLL-only
    if (name == "lock_inj_n5" || name == "lock_inj_n10" || name == "lock_pll_n5" || name == "lock_pll_n10") begin
      enable(name.substr(name.len() - 2, name.len() - 1) == "10" ? 10 : 5,
             name.substr(5, 7) == "pll" ? MODE_PLL : MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("lock within %0.0f us of enable (%s)", LOCK_LIMIT_US, outcome(t_enable)));
      hold_us(5.0);
      check(lock && !lol_seen, "lock held for 5 us");
      read(RESULT, result);
      if (name.substr(5, 7) == "pll") begin
        check(!inj_seen, "injection never on in PLL-only mode");
        check(!result[7], "no trim result in PLL-only mode");
      end else begin
        check(result[7], "trim result valid");
        check(hold_drift_ps < HOLD_DRIFT_PS && hold_drift_ps > -HOLD_DRIFT_PS,
              $sformatf("loop settled before the extra down pulse (drift %0.2f ps/cycle)", hold_drift_ps));
        check(trim_drift_ps > HOLD_DRIFT_PS && trim_drift_ps < lock_range_ps,
              $sformatf("ring slow inside the locking range as the trim starts (drift %0.2f ps/cycle, range %0.1f ps)",
                        trim_drift_ps, lock_range_ps));
      end
      if (expect_band >= 0) check(result[2:0] == expect_band, $sformatf("band %0d, expected %0d", result[2:0], expect_band));
      if (expect_trim >= 0) check(result[6:4] == expect_trim, $sformatf("trim %0d, expected %0d", result[6:4], expect_trim));
    end

    // Reference bypass: the reference at out, ring and regulator off
    else if (name == "bypass") begin
      enable(10, MODE_BYPASS);
      hold_us(3.0);
      check(!ip.en_ldo && ip.bypass, "regulator off and bypass selected");
      check(ip.core.freq_hz < 1e6, "ring stopped");
      @(posedge refclk) #(ref_period_ps / 4.0);
      check(out === 1'b1, "out high a quarter period after a reference rise");
      @(negedge refclk) #(ref_period_ps / 4.0);
      check(out === 1'b0, "out low a quarter period after a reference fall");
      check(!lock && !cal_fail, "neither lock nor cal_fail in bypass");
    end

    // A ring too slow in every band, or a trim that cannot change sign, must end in cal_fail
    else if (name == "cal_fail_slow_ring" || name == "cal_fail_trim") begin
      enable(10, MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(!ok && cal_fail, $sformatf("cal_fail within %0.0f us of enable (%s)", LOCK_LIMIT_US, outcome(t_enable)));
      hold_us(1.0);
      check(cal_fail && !ip.en_cp && !ip.en_inj, "pump and injection off with cal_fail");
    end

    // clk_sys exactly half the reference with coincident edges, or 100 ppm fast
    else if (name == "clk_coincident" || name == "clk_100ppm") begin
      enable(10, MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("lock within %0.0f us of enable (%s)", LOCK_LIMIT_US, outcome(t_enable)));
      hold_us(name == "clk_100ppm" ? 200.0 : 50.0);
      check(lock && !lol_seen, "no loss of lock while the reference runs");
    end

    // Reference stopped high or low while locked: flagged, held, relocked when it returns
    else if (name == "ref_stop_high" || name == "ref_stop_low") begin
      enable(10, MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("lock before the stop (%s)", outcome(t_enable)));
      stop_ref(name == "ref_stop_high");
      wait (!lock);
      t_mark = t_ref_edge;

      // Four reference cycles for the monitor's toggle, eleven quiet cycles, three to register
      check(since_us(t_mark) <= (4 * ref_period_ps + 14 * clk_period_ps) / 1e6,
            $sformatf("lock dropped %0.3f us after the last reference edge", since_us(t_mark)));
      hold_us(0.1);
      read(STATUS, status);
      check(status[3] && lol, "reference flagged missing and lol set");
      hold_us(3.0);
      check(!cal_fail && ip.preset && !ip.en_cp && !ip.en_inj, "held with preset on, pump and injection off");
      start_ref();
      t_mark = $realtime;
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("relock within %0.0f us of the reference's return (%s)", LOCK_LIMIT_US, outcome(t_mark)));
    end

    // A 10 us pause of the reference while locked
    else if (name == "ref_pause") begin
      enable(10, MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("lock before the pause (%s)", outcome(t_enable)));
      stop_ref(1'b0);
      hold_us(10.0);
      check(!lock && !cal_fail, "lock dropped without cal_fail during the pause");
      start_ref();
      t_mark = $realtime;
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("relock within %0.0f us (%s)", LOCK_LIMIT_US, outcome(t_mark)));
      check(lol, "lol sticky after the pause");
    end

    // DIV written while locked: a new N, the same N, or one outside 5 to 10
    else if (name == "div_5_to_10" || name == "div_10_to_5" || name == "div_same") begin
      enable(name == "div_5_to_10" ? 5 : 10, MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("lock before the write (%s)", outcome(t_enable)));
      write(DIV, name == "div_10_to_5" ? 8'd5 : 8'd10);
      t_mark = $realtime;
      hold_us(0.2);
      check(!lock, "lock dropped by the write");
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok && ip.n == (name == "div_10_to_5" ? 5 : 10),
            $sformatf("relock at the new N within %0.0f us (%s)", LOCK_LIMIT_US, outcome(t_mark)));
    end

    else if (name == "div_11") begin
      enable(10, MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("lock before the write (%s)", outcome(t_enable)));
      write(DIV, 8'd11);
      hold_us(0.2);
      check(cal_fail && !lock && !ip.en_cp && !ip.en_inj, "DIV = 11 raises cal_fail with pump and injection off");
    end

    // PLL-only written after a failed trim, and during a trim
    else if (name == "pll_after_failed_trim") begin
      enable(10, MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(!ok && cal_fail, $sformatf("trim fails first (%s)", outcome(t_enable)));
      write(CTRL, 8'(MODE_PLL << 1) | 8'd1);
      t_mark = $realtime;
      hold_us(0.2);
      check(!cal_fail, "PLL-only clears cal_fail");
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("PLL-only locks within %0.0f us (%s)", LOCK_LIMIT_US, outcome(t_mark)));
      check(!ip.en_inj, "injection off");
    end

    else if (name == "pll_during_trim") begin
      enable(10, MODE_INJECTION);
      wait_state(STATE_TRIM, LOCK_LIMIT_US, ok);
      check(ok, "trim reached");
      write(CTRL, 8'(MODE_PLL << 1) | 8'd1);
      t_mark = $realtime;
      hold_us(0.2);
      check(!ip.en_inj && !lock, "sequence restarted without injection");
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("PLL-only locks within %0.0f us (%s)", LOCK_LIMIT_US, outcome(t_mark)));
    end

    // Trim at N = 5 uses the programmed N's pump current and R1
    else if (name == "trim_n5_codes") begin
      enable(5, MODE_INJECTION);
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("lock at N = 5 (%s)", outcome(t_enable)));
      check(trim_cycles > 0 && trim_codes_wrong == 0,
            $sformatf("icp and rsel at 5 through the trim (%0d of %0d cycles wrong)", trim_codes_wrong, trim_cycles));
    end

    // A reference that starts 20 us after enable, and a gap in it during the trim
    else if (name == "ref_late") begin
      enable(10, MODE_INJECTION);
      hold_us(20.0);
      check(!cal_fail && !lock, "waiting without cal_fail");
      start_ref();
      t_mark = $realtime;
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok, $sformatf("lock within %0.0f us of the reference's start (%s)", LOCK_LIMIT_US, outcome(t_mark)));
    end

    else if (name == "ref_gap_in_trim") begin
      enable(10, MODE_INJECTION);
      wait_state(STATE_TRIM, LOCK_LIMIT_US, ok);
      check(ok, "trim reached");
      stop_ref(1'b0);
      hold_us(2.0);
      start_ref();
      t_mark = $realtime;
      wait_lock(LOCK_LIMIT_US, ok);
      check(ok && !cal_fail, $sformatf("relock without cal_fail after the gap (%s)", outcome(t_mark)));
    end

    else $fatal(1, "unknown case %s", name);

    // Watched in every case
    check(!cal_fail_drive_seen, "pump and injection never on with cal_fail");
    $display("RESULT checks=%0d failures=%0d assertions=%0d late_edges=%0d", checks, failures,
             ip.assertion_failures + ip.core.assertion_failures, ip.core.late_edges);
    $display("END");
    $finish;
  end

  // Stop a case that hangs
  initial begin
    #(400e6);
    $display("CHECK FAIL case did not finish within 400 us");
    $display("END");
    $finish;
  end

endmodule
