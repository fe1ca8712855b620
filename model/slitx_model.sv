// Slitx IP model: slitx_ctrl around the analog macro's model

`timescale 1ps/1fs

module slitx_model (
  input  logic       clk_sys,
  input  logic       rst_n,
  input  logic       refclk,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  input  logic       cfg_we,
  output logic [7:0] cfg_rdata,
  output logic       out,
  output logic       lock, lol, cal_fail,
  output real        vctrl
);

  localparam int LOCK_WINDOW = 64;

  logic       en_bias, en_ldo, en_cp, preset, en_inj, en_buf, bypass, rstb, dnx;
  logic [3:0] n, rsel, icp;
  logic [2:0] band, trim;
  logic       div, lead;

  slitx_ctrl ctrl (
    .clk_sys, .rst_n, .refclk, .div, .lead,
    .cfg_addr, .cfg_wdata, .cfg_we, .cfg_rdata,
    .en_bias, .en_ldo, .en_cp, .preset, .en_inj, .en_buf, .bypass, .rstb, .dnx,
    .n, .rsel, .icp, .band, .trim, .lock, .lol, .cal_fail
  );

  slitx_core_model core (
    .refclk, .rstb, .en_bias, .en_ldo, .en_cp, .preset, .en_inj, .en_buf, .bypass, .dnx,
    .n, .rsel, .icp, .band, .trim, .out, .div, .lead, .vctrl
  );

  // Ring phase at the last LOCK_WINDOW reference edges, restarted by any code change
  real    window_phase [0:LOCK_WINDOW-1];
  integer window_edges = 0;
  integer assertion_failures = 0;

  always @(n or band or trim or rsel or icp) window_edges = 0;

  // Checks on the closed loop, once a reference cycle
  always @(posedge refclk) begin
    real cycles;
    core.advance($realtime);
    if (lock && en_cp && (vctrl < core.VCTRL_WINDOW_LOW || vctrl > core.VCTRL_WINDOW_HIGH)) begin
      assertion_failures = assertion_failures + 1;
      $display("ASSERTION vctrl %0.4f V outside the window in lock at %0.1f ns", vctrl, $realtime / 1e3);
    end

    // Frequency error of the last window, in counts of a LOCK_WINDOW-cycle window
    if (window_edges >= LOCK_WINDOW && lock) begin
      cycles = (core.phase - window_phase[window_edges % LOCK_WINDOW]) / core.ratio();
      if (cycles - LOCK_WINDOW >= 1.0 || LOCK_WINDOW - cycles >= 1.0) begin
        assertion_failures = assertion_failures + 1;
        $display("ASSERTION lock with %0.2f div cycles in %0d reference cycles at %0.1f ns",
                 cycles, LOCK_WINDOW, $realtime / 1e3);
      end
    end
    window_phase[window_edges % LOCK_WINDOW] = core.phase;
    window_edges = window_edges + 1;
  end

endmodule
