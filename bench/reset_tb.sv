// Reset test of slitx_ctrl

`timescale 1ns/1ps

module reset_tb;

  logic       clk_sys = 1'b0;
  logic       refclk  = 1'b0;
  logic       rst_n   = 1'b0;
  logic       div     = 1'b0;
  logic       lead    = 1'b0;
  logic [2:0] cfg_addr  = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic       cfg_we    = 1'b0;

  wire [7:0] cfg_rdata;
  wire       en_bias, en_ldo, en_cp, preset, en_inj, en_buf, bypass, rstb, dnx;
  wire [3:0] n, rsel, icp;
  wire [2:0] band, trim;
  wire       lock, lol, cal_fail;

  slitx_ctrl dut (.*);

  // 50 MHz chip clock and 100 MHz reference, with unrelated phases
  always #10.0 clk_sys = ~clk_sys;
  always #5.0 refclk = ~refclk;

  localparam int OUTPUTS = 17;
  localparam int ADDRESSES = 8;

  logic [OUTPUTS-1:0]   bad_output = '0;
  logic [ADDRESSES-1:0] bad_read = '0;

  // Record one output, printing it the first time that it is unknown
  task automatic flag(input int index, input string name, input logic unknown, input string when);
    if (unknown && !bad_output[index])
      $display("unknown output %s %s", name, when);
    if (unknown)
      bad_output[index] = 1'b1;
  endtask

  // Flag every output that holds an x or z bit now, and cfg_rdata at every address
  task automatic check(input string when);
    flag(0, "en_bias", $isunknown(en_bias), when);
    flag(1, "en_ldo", $isunknown(en_ldo), when);
    flag(2, "en_cp", $isunknown(en_cp), when);
    flag(3, "preset", $isunknown(preset), when);
    flag(4, "en_inj", $isunknown(en_inj), when);
    flag(5, "en_buf", $isunknown(en_buf), when);
    flag(6, "bypass", $isunknown(bypass), when);
    flag(7, "rstb", $isunknown(rstb), when);
    flag(8, "dnx", $isunknown(dnx), when);
    flag(9, "n", $isunknown(n), when);
    flag(10, "rsel", $isunknown(rsel), when);
    flag(11, "icp", $isunknown(icp), when);
    flag(12, "band", $isunknown(band), when);
    flag(13, "trim", $isunknown(trim), when);
    flag(14, "lock", $isunknown(lock), when);
    flag(15, "lol", $isunknown(lol), when);
    flag(16, "cal_fail", $isunknown(cal_fail), when);
    for (int address = 0; address < ADDRESSES; address++) begin
      cfg_addr = 3'(address);
      #1;
      if ($isunknown(cfg_rdata) && !bad_read[address])
        $display("unknown output cfg_rdata at address %0d %s: %b", address, when, cfg_rdata);
      if ($isunknown(cfg_rdata))
        bad_read[address] = 1'b1;
    end
    cfg_addr = 3'd0;
  endtask

  initial begin
    // Hold reset with both clocks running
    $display("reset applied");
    repeat (8) @(posedge clk_sys);
    @(negedge clk_sys);
    check("in reset");

    // Release it away from either clock edge and let every synchroniser settle
    #3.3 rst_n = 1'b1;
    $display("reset released at %0.1f ns", $realtime);
    repeat (40) @(posedge clk_sys);
    @(negedge clk_sys);
    check("after release");

    $display("checked_outputs = %0d", OUTPUTS + ADDRESSES);
    $display("unknown_outputs = %0d", $countones(bad_output) + $countones(bad_read));
    $finish;
  end

endmodule
