// Deliberate reset fault for the reset test's own test

// Two outputs are left unknown on purpose: lock comes from a flop with no reset, and cfg_rdata
// floats at address 7. The reset test must count exactly these two.
module reset_unknown_outputs (
  input  logic       clk_sys,
  input  logic       rst_n,
  input  logic       refclk,
  input  logic       div,
  input  logic       lead,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  input  logic       cfg_we,
  output logic [7:0] cfg_rdata,
  output logic       en_bias, en_ldo, en_cp, preset, en_inj, en_buf, bypass,
  output logic       rstb,
  output logic       dnx,
  output logic [3:0] n,
  output logic [3:0] rsel,
  output logic [3:0] icp,
  output logic [2:0] band,
  output logic [2:0] trim,
  output logic       lock, lol, cal_fail
);

  logic held;

  // Hold lock without a reset
  always_ff @(posedge clk_sys)
    held <= held ^ lead;

  assign lock = held;
  assign cfg_rdata = cfg_addr == 3'd7 ? 8'bz : {cfg_wdata[7:1], cfg_we ^ div ^ refclk ^ rst_n};
  assign {en_bias, en_ldo, en_cp, preset, en_inj, en_buf, bypass, rstb, dnx} = '0;
  assign n = 4'd10;
  assign rsel = 4'd10;
  assign icp = 4'd10;
  assign band = 3'd4;
  assign trim = 3'd4;
  assign {lol, cal_fail} = '0;

endmodule
