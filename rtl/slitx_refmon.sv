// Reference monitor

module slitx_refmon #(
  parameter int MISSING_CYCLES = 6
) (
  input  logic refclk,
  input  logic rst_ref_n,
  input  logic clk_sys,
  input  logic rst_sys_n,
  output logic missing
);

  logic [1:0] phase;
  logic       toggle;
  logic       toggle_sys, toggle_last;
  logic [3:0] quiet;

  // Toggle every four reference cycles
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase  <= '0;
      toggle <= 1'b0;
    end else begin
      phase <= phase + 2'd1;
      if (phase == 2'd3)
        toggle <= ~toggle;
    end
  end

  slitx_sync toggle_sync (.clk(clk_sys), .rst_n(rst_sys_n), .d(toggle), .q(toggle_sys));

  // Count clk_sys cycles since the last edge of the toggle. Sampling the toggle, not the
  // reference itself, keeps clk_sys from aliasing with a reference at twice its rate.
  always_ff @(posedge clk_sys or negedge rst_sys_n) begin
    if (!rst_sys_n) begin
      toggle_last <= 1'b0;
      quiet       <= 4'(MISSING_CYCLES);
      missing     <= 1'b1;
    end else begin
      toggle_last <= toggle_sys;
      if (toggle_sys != toggle_last) begin
        quiet   <= '0;
        missing <= 1'b0;
      end else if (quiet < 4'(MISSING_CYCLES)) begin
        quiet <= quiet + 4'd1;
        if (quiet == 4'(MISSING_CYCLES - 1))
          missing <= 1'b1;
      end
    end
  end

endmodule
