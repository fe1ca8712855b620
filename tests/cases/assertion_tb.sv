// Model assertions, each provoked once

`timescale 1ps/1fs

module assertion_tb;

  logic       clk_sys = 1'b0, refclk = 1'b0, rst_n = 1'b0;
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

  always #10000 clk_sys = ~clk_sys;
  always #5000 refclk = ~refclk;

  initial begin
    // Hold the macro's inputs: ring on band 3 at vmid, far from 1.0 GHz, pump off
    force ip.en_bias = 1'b1;
    force ip.en_ldo = 1'b1;
    force ip.en_buf = 1'b1;
    force ip.rstb = 1'b1;
    force ip.preset = 1'b1;
    force ip.en_cp = 1'b0;
    force ip.en_inj = 1'b0;
    force ip.n = 4'd10;
    force ip.rsel = 4'd10;
    force ip.icp = 4'd10;
    force ip.band = 3'd3;
    force ip.lock = 1'b0;
    #2e6;

    // Lock claimed with the ring far off frequency
    $display("STEP lock off frequency");
    force ip.lock = 1'b1;
    #1e6;

    // Preset and pump on together
    $display("STEP preset with the pump");
    force ip.en_cp = 1'b1;
    #50000;

    // vctrl under the window in lock
    $display("STEP vctrl low in lock");
    force ip.preset = 1'b0;
    ip.core.v1 = 0.4;
    ip.core.v2 = 0.4;
    #50000;

    // Band changed with the pump on
    $display("STEP band with the pump");
    force ip.band = 3'd2;
    #50000;
    $display("END assertions=%0d", ip.assertion_failures + ip.core.assertion_failures);
    $finish;
  end

endmodule
