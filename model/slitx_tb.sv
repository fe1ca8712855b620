// Slitx IP model from reset to lock

`timescale 1ps/1fs

module slitx_tb;

  localparam real CLK_PERIOD_PS = 20000.0;
  localparam real REF_PERIOD_PS = 10000.0;
  localparam real ENABLE_PS = 400000.0;
  localparam real OFF_WATCH_PS = 2000000.0;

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

  integer n, mode, limit_us, settle_us, trace, wave, out_cycles;
  real    t_lock;
  logic   enabled = 1'b0;

  // Rising edges of out while counting, and every change of out while watching the off state
  logic   counting = 1'b0, watching = 1'b0, div_waiting = 1'b0;
  integer out_rises = 0, off_changes = 0, div_rises = 0;
  real    out_first = 0.0, out_last = 0.0, out_error = 0.0, low_error = 0.0, high_error = 0.0;
  real    div_last = 0.0, div_offset = 0.0, low_offset = 0.0, high_offset = 0.0;

  always @(posedge ip.div)
    if (counting && out_rises > 0) begin
      div_last = $realtime;
      div_waiting = 1'b1;
    end

  // Each rise's error against a grid of N times the reference from the first rise, and div's time
  // from the nearer of the two rises of out around it, negative when out rises after div. The
  // nearer rise comes from the same fall of p1, because the paths differ by far less than half a
  // period, while the rise one ring cycle away carries the pulse's correction.
  always @(posedge out)
    if (counting) begin
      if (out_rises == 0) out_first = $realtime;
      out_error = $realtime - out_first - out_rises * REF_PERIOD_PS / n;
      if (out_error < low_error) low_error = out_error;
      if (out_error > high_error) high_error = out_error;
      if (div_waiting) begin
        div_offset = (div_last - out_last < $realtime - div_last) ? div_last - out_last : div_last - $realtime;
        if (div_rises == 0 || div_offset < low_offset) low_offset = div_offset;
        if (div_rises == 0 || div_offset > high_offset) high_offset = div_offset;
        div_rises = div_rises + 1;
        div_waiting = 1'b0;
      end
      out_last = $realtime;
      out_rises = out_rises + 1;
    end

  always @(out) if (watching) off_changes = off_changes + 1;

  always #(CLK_PERIOD_PS / 2.0) clk_sys = ~clk_sys;
  always #(REF_PERIOD_PS / 2.0) refclk = ~refclk;

  task automatic write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk_sys);
    cfg_addr = addr;
    cfg_wdata = data;
    cfg_we = 1'b1;
    @(negedge clk_sys);
    cfg_we = 1'b0;
  endtask

  task automatic wait_until(input real t);
    if (t < $realtime) $display("ERROR bench timing: %0.1f ns is past", t / 1e3);
    else #(t - $realtime);
  endtask

  task automatic finish(input string why);
    $display("END %s assertions=%0d", why, ip.assertion_failures + ip.core.assertion_failures);
    $finish;
  endtask

  // Enable with the programmed N and mode, then wait for lock
  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "missing +n");
    if (!$value$plusargs("mode=%d", mode)) $fatal(1, "missing +mode");
    if (!$value$plusargs("limit_us=%d", limit_us)) $fatal(1, "missing +limit_us");
    if (!$value$plusargs("settle_us=%d", settle_us)) settle_us = 0;
    if (!$value$plusargs("trace=%d", trace)) trace = 0;
    if (!$value$plusargs("wave=%d", wave)) wave = 0;
    if (!$value$plusargs("out_cycles=%d", out_cycles)) out_cycles = 0;

    #1 rst_n = 1'b0;
    #(CLK_PERIOD_PS * 3.25) rst_n = 1'b1;

    // Write DIV once the reset synchronisers have let go, and read it back
    #(CLK_PERIOD_PS * 5);
    write(3'd1, 8'(n));
    @(negedge clk_sys) cfg_addr = 3'd1;
    #1 if (cfg_rdata != 8'(n)) $display("ERROR DIV reads %0d after writing %0d", cfg_rdata, n);
    wait_until(ENABLE_PS - CLK_PERIOD_PS);
    @(negedge clk_sys);
    cfg_addr = 3'd0;
    cfg_wdata = 8'(mode << 1) | 8'd1;
    cfg_we = 1'b1;
    @(posedge clk_sys);
    $display("ENABLE %0.4f", $realtime / 1e6);
    enabled = 1'b1;
    @(negedge clk_sys) cfg_we = 1'b0;

    fork
      begin
        wait (lock);
        t_lock = $realtime;
        $display("LOCK %0.4f", t_lock / 1e6);
        #(settle_us * 1e6);
        $display("STATE %0d %0d %0.6f %0.6f %0.4f %0.4f %0.4f %0.6f %0d %0d %0d %0d", ip.band, ip.trim,
                 ip.core.v2, ip.core.v1, ip.core.last_skew_ps, ip.core.last_theta_ps,
                 ip.core.last_correction_ps, ip.core.freq_hz / 1e6, ip.n, ip.icp, ip.rsel, lock);
        if (out_cycles > 0) begin
          // Count out's rising edges over whole reference cycles
          @(posedge refclk) counting = 1'b1;
          repeat (out_cycles) @(posedge refclk);
          counting = 1'b0;
          $display("OUT %0d %0.3f %0.3f %0d", out_rises, out_first, out_last, out_cycles);
          $display("OUTPHASE %0.3f %0.3f", low_error, high_error);
          $display("OUTDIV %0d %0.3f %0.3f", div_rises, low_offset, high_offset);

          // Disable, then watch out from the fall of en_buf, where it may fall once more
          write(3'd0, 8'(mode << 1));
          wait (ip.en_buf === 1'b0) watching = 1'b1;
          #(OFF_WATCH_PS) watching = 1'b0;
          $display("OFF %0d %0d %0d", off_changes, out === 1'b0, ip.en_buf === 1'b0);
        end
        finish("locked");
      end
      begin
        wait (cal_fail);
        $display("CAL_FAIL %0.4f", $realtime / 1e6);
        finish("cal_fail");
      end
      begin
        wait_until(ENABLE_PS + limit_us * 1e6);
        finish("timeout");
      end
    join_any
  end

  // Trace once a reference cycle after lock
  always @(ip.core.pfd_reset_event)
    if (trace && lock)
      $display("TRACE %0.3f %0.4f %0.4f %0.4f %0.6f %0.6f", $realtime / 1e3, ip.core.last_skew_ps,
               ip.core.last_theta_ps, ip.core.last_correction_ps, ip.core.v2, ip.core.v1);

  // Dump vctrl, codes and sequencer state at every reference edge from enable, for the datasheet's plot
  always @(posedge refclk)
    if (wave && enabled)
      $display("WAVE %0.3f %0.6f %0d %0d %0d %0d", $realtime / 1e3, vctrl, ip.band, ip.trim, ip.ctrl.state, lock);

endmodule
