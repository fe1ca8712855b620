// Frequency counter and reference monitor cases for the unit tests

`timescale 1ps/1fs

module counter_tb;

  logic clk_sys = 1'b0, refclk = 1'b0, div = 1'b0, lead = 1'b0, rst_n = 1'b0;
  logic start = 1'b0;
  logic [1:0] kind = 2'd0;
  logic busy, done, missing;
  logic [8:0] count;
  logic [6:0] lead_count;
  logic rst_sys_n, rst_ref_n, rst_div_n;

  real sys_half_ps = 10000.0;
  real div_half_ps = 0.0;
  logic ref_running = 1'b1, ref_level = 1'b0;
  logic lead_toggles = 1'b0;

  slitx_reset_sync sys_reset (.clk(clk_sys), .rst_n, .rst_sync_n(rst_sys_n));
  slitx_reset_sync ref_reset (.clk(refclk), .rst_n, .rst_sync_n(rst_ref_n));
  slitx_reset_sync div_reset (.clk(div), .rst_n, .rst_sync_n(rst_div_n));

  slitx_counter counter (
    .clk_sys, .rst_sys_n, .refclk, .rst_ref_n, .div, .rst_div_n, .lead,
    .start, .kind, .busy, .done, .count, .lead_count
  );

  slitx_refmon monitor (.refclk, .rst_ref_n, .clk_sys, .rst_sys_n, .missing);

  // Clocks: clk_sys and the reference with coincident rising edges, div when its period is set
  always #(sys_half_ps) clk_sys = ~clk_sys;

  always begin
    #5000;
    refclk = ref_running ? ~refclk : ref_level;
  end

  always begin
    if (div_half_ps > 0.0) begin
      #(div_half_ps);
      div = ~div;
    end else
      #1000;
  end

  always @(negedge refclk)
    if (lead_toggles)
      lead = ~lead;

  // Run one window and print its results
  task automatic window(input string name, input logic [1:0] window_kind);
    @(negedge clk_sys);
    while (busy) @(negedge clk_sys);
    kind  = window_kind;
    start = 1'b1;
    @(negedge clk_sys);
    start = 1'b0;
    while (!done) @(negedge clk_sys);
    $display("window %s count = %0d lead = %0d", name, count, lead_count);
  endtask

  // Count clk_sys cycles with missing high over a stretch of time
  task automatic watch(input string name, input real span_ps);
    integer flagged = 0;
    real stop_at;
    stop_at = $realtime + span_ps;
    while ($realtime < stop_at) begin
      @(posedge clk_sys);
      if (missing)
        flagged = flagged + 1;
    end
    $display("monitor %s flagged = %0d", name, flagged);
  endtask

  // Stop the reference at a given level and count clk_sys edges until it is flagged
  task automatic stop_reference(input string name, input logic level, input real phase_ps);
    integer edges = 0;
    @(posedge refclk);
    #(phase_ps);
    ref_level   = level;
    ref_running = 1'b0;
    refclk      = level;
    while (!missing && edges < 100) begin
      @(posedge clk_sys);
      #1;
      edges = edges + 1;
    end
    $display("stop %s edges = %0d", name, edges);
    ref_running = 1'b1;
    #2000000;
  endtask

  initial begin
    #50000 rst_n = 1'b1;
    #200000;

    // Known frequencies on each window kind
    div_half_ps = 4000.0;                   // 125 MHz
    window("band_125", 2'd0);
    div_half_ps = 1250.0;                   // 400 MHz
    window("band_400", 2'd0);
    div_half_ps = 5000.0 * (1.0 - 1e-4);    // 100 MHz, 100 ppm fast
    window("lock_100", 2'd1);
    div_half_ps = 6250.0;                   // 80 MHz
    window("lock_80", 2'd1);

    // A stopped ring must read zero, not the last count
    div_half_ps = 0.0;
    window("stopped", 2'd0);

    // Lead high, low and every other reference cycle
    div_half_ps = 5000.0;
    lead = 1'b1;
    window("lead_high", 2'd2);
    lead = 1'b0;
    window("lead_low", 2'd2);
    lead_toggles = 1'b1;
    window("lead_half", 2'd1);
    lead_toggles = 1'b0;

    // Monitor at exactly 2:1 with coincident edges, then 100 ppm either way
    watch("coincident", 50e6);
    sys_half_ps = 10000.0 * (1.0 - 1e-4);
    watch("sys_fast", 50e6);
    sys_half_ps = 10000.0 * (1.0 + 1e-4);
    watch("sys_slow", 50e6);
    sys_half_ps = 10000.0;

    // Reference stopped high and low at several phases of its cycle
    for (int step = 0; step < 4; step++) begin
      stop_reference($sformatf("high_%0d", step), 1'b1, step * 2500.0);
      stop_reference($sformatf("low_%0d", step), 1'b0, step * 2500.0);
    end

    $display("counter cases done");
    $finish;
  end

  initial begin
    #2000000000;
    $display("counter bench timed out");
    $finish;
  end

endmodule
