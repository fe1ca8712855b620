// Preset drive of the core model from a given vctrl

`timescale 1ps/1fs

module preset_tb;

  logic       refclk = 1'b0, rstb = 1'b0, en_bias = 1'b1, en_ldo = 1'b0, en_cp = 1'b0, preset = 1'b1;
  logic       en_inj = 1'b0, en_buf = 1'b0, bypass = 1'b0, dnx = 1'b0;
  logic [3:0] n = 4'd10, rsel = 4'd10, icp = 4'd10;
  logic [2:0] band = 3'd0, trim = 3'd0;
  logic       out, div, lead;
  real        vctrl, start;
  integer     step;

  slitx_core_model core (
    .refclk, .rstb, .en_bias, .en_ldo, .en_cp, .preset, .en_inj, .en_buf, .bypass, .dnx,
    .n, .rsel, .icp, .band, .trim, .out, .div, .lead, .vctrl
  );

  // Start from the given vctrl and print it every 100 ns for 2 us
  initial begin
    if (!$value$plusargs("start=%f", start)) $fatal(1, "missing +start");
    #0;
    core.v1 = start;
    core.v2 = start;
    for (step = 1; step <= 20; step++) begin
      #100000;
      core.advance($realtime);
      $display("PRESET %0.1f %0.6f", $realtime / 1e3, core.v2);
    end
    $display("END assertions=%0d", core.assertion_failures);
    $finish;
  end

endmodule
