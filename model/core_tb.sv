// Analog macro model from a locked state, with a reference phase step

`timescale 1ps/1fs

module core_tb;

  localparam real REF_PERIOD_PS = 10000.0;
  localparam real FIRST_EDGE_PS = 5000.0;

  logic       refclk = 1'b0;
  logic       rstb = 1'b1, en_bias = 1'b1, en_ldo = 1'b1, en_cp = 1'b1, preset = 1'b0;
  logic       en_inj = 1'b0, en_buf = 1'b1, bypass = 1'b0, dnx = 1'b0;
  logic [3:0] n = 4'd10, rsel = 4'd10, icp = 4'd10;
  logic [2:0] band = 3'd0, trim = 3'd0;
  logic       out, div, lead;
  real        vctrl;

  slitx_core_model core (
    .refclk, .rstb, .en_bias, .en_ldo, .en_cp, .preset, .en_inj, .en_buf, .bypass, .dnx,
    .n, .rsel, .icp, .band, .trim, .out, .div, .lead, .vctrl
  );

  integer value, cycles, step_cycle, cycle;
  real    v2, v1, skew, step_ps, t_fall;

  // Read the state and the run from plusargs
  initial begin
    if (!$value$plusargs("n=%d", value)) $fatal(1, "missing +n");
    n = value;
    if (!$value$plusargs("rsel=%d", value)) $fatal(1, "missing +rsel");
    rsel = value;
    if (!$value$plusargs("icp=%d", value)) $fatal(1, "missing +icp");
    icp = value;
    if (!$value$plusargs("band=%d", value)) $fatal(1, "missing +band");
    band = value;
    if (!$value$plusargs("trim=%d", value)) $fatal(1, "missing +trim");
    trim = value;
    if (!$value$plusargs("inj=%d", value)) $fatal(1, "missing +inj");
    en_inj = value;
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "missing +cycles");
    if (!$value$plusargs("step_cycle=%d", step_cycle)) $fatal(1, "missing +step_cycle");
    if (!$value$plusargs("vctrl=%f", v2)) $fatal(1, "missing +vctrl");
    if (!$value$plusargs("vc1=%f", v1)) $fatal(1, "missing +vc1");
    if (!$value$plusargs("skew=%f", skew)) $fatal(1, "missing +skew");
    if (!$value$plusargs("step=%f", step_ps)) $fatal(1, "missing +step");

    // Place the state: LDO settled, and the ring phase such that the first div edge lands
    // skew after the first refd edge
    #0;
    core.v2 = v2;
    core.v1 = v1;
    core.vring = v2;
    core.freq_hz = core.ring_freq_hz(band, v2);
    t_fall = FIRST_EDGE_PS + core.paths_ref_to_refd_ps + skew - core.paths_p1fall_to_div_ps;
    core.set_phase(-t_fall * 1e-12 * core.freq_hz);
    core.div_count = (core.ratio() - 1 - $rtoi(t_fall * 1e-12 * core.freq_hz)) % core.ratio();
    core.advance($realtime);
  end

  // Reference with one phase step
  initial begin
    #(FIRST_EDGE_PS);
    for (cycle = 0; cycle < cycles; cycle++) begin
      refclk = 1'b1;
      #(REF_PERIOD_PS / 2.0) refclk = 1'b0;
      #(REF_PERIOD_PS / 2.0 + (cycle + 1 == step_cycle ? step_ps : 0.0));
    end
    #(REF_PERIOD_PS / 2.0);
    $display("END assertions=%0d", core.assertion_failures);
    $finish;
  end

  // Report each PFD comparison: div minus the refd of its own reference edge
  always @(core.pfd_reset_event)
    $display("CYCLE %0.3f %0.4f %0.4f %0.4f %0.4f %0.6f %0.6f", $realtime / 1e3, core.last_skew_ps,
             core.last_theta_ps, core.last_correction_ps, core.last_div_ps, core.v2, core.v1);

endmodule
