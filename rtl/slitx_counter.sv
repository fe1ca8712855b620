// Frequency counter and lead accumulator

module slitx_counter (
  input  logic       clk_sys,
  input  logic       rst_sys_n,
  input  logic       refclk,
  input  logic       rst_ref_n,
  input  logic       div,
  input  logic       rst_div_n,
  input  logic       lead,
  input  logic       start,
  input  logic [1:0] kind,
  output logic       busy,
  output logic       done,
  output logic [8:0] count,
  output logic [6:0] lead_count
);

  // Window kinds: settle cycles, then gate cycles, both in reference cycles
  localparam logic [1:0] KIND_BAND = 2'd0;
  localparam logic [1:0] KIND_LOCK = 2'd1;
  localparam logic [1:0] KIND_TRIM = 2'd2;
  localparam int TAIL_CYCLES = 4;

  function automatic logic [6:0] settle_cycles(input logic [1:0] window_kind);
    case (window_kind)
      KIND_BAND: settle_cycles = 7'd4;
      KIND_TRIM: settle_cycles = 7'd32;
      default:   settle_cycles = 7'd2;
    endcase
  endfunction

  function automatic logic [6:0] gate_cycles(input logic [1:0] window_kind);
    case (window_kind)
      KIND_LOCK: gate_cycles = 7'd64;
      default:   gate_cycles = 7'd32;
    endcase
  endfunction

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    CLEAR  = 3'd1,
    SETTLE = 3'd2,
    GATE   = 3'd3,
    TAIL   = 3'd4
  } phase_t;

  // clk_sys side: request toggle and window kind
  logic       request, acknowledge_sys, acknowledge_last;
  logic [1:0] kind_held;
  logic [8:0] gray_sys;

  always_ff @(posedge clk_sys or negedge rst_sys_n) begin
    if (!rst_sys_n) begin
      request   <= 1'b0;
      kind_held <= KIND_LOCK;
    end else if (start && !busy) begin
      request   <= ~request;
      kind_held <= kind;
    end
  end

  assign busy = request != acknowledge_sys;

  // Reference side: window sequence
  logic       request_ref, acknowledge;
  logic [1:0] kind_ref;
  phase_t     phase;
  logic [6:0] remaining;
  logic       gate, count_clear_n;
  logic       lead_meta, lead_ref;
  logic [6:0] lead_total;

  slitx_sync request_sync (.clk(refclk), .rst_n(rst_ref_n), .d(request), .q(request_ref));

  // Sample lead through two flops, since the arbiter can resolve at any time
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      lead_meta <= 1'b0;
      lead_ref  <= 1'b0;
    end else begin
      lead_meta <= lead;
      lead_ref  <= lead_meta;
    end
  end

  // kind_held settled at least one reference edge before request_ref changes, so it is
  // taken here without a synchroniser.
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase         <= IDLE;
      kind_ref      <= KIND_LOCK;
      remaining     <= '0;
      gate          <= 1'b0;
      count_clear_n <= 1'b0;
      lead_total    <= '0;
      acknowledge   <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          count_clear_n <= 1'b1;
          if (request_ref != acknowledge) begin
            kind_ref      <= kind_held;
            count_clear_n <= 1'b0;
            lead_total    <= '0;
            remaining     <= 7'd1;
            phase         <= CLEAR;
          end
        end
        CLEAR: begin
          if (remaining == '0) begin
            count_clear_n <= 1'b1;
            remaining     <= settle_cycles(kind_ref) - 7'd1;
            phase         <= SETTLE;
          end else
            remaining <= remaining - 7'd1;
        end
        SETTLE: begin
          if (remaining == '0) begin
            gate      <= 1'b1;
            remaining <= gate_cycles(kind_ref) - 7'd1;
            phase     <= GATE;
          end else
            remaining <= remaining - 7'd1;
        end
        GATE: begin
          lead_total <= lead_total + 7'(lead_ref);
          if (remaining == '0) begin
            gate      <= 1'b0;
            remaining <= 7'(TAIL_CYCLES - 1);
            phase     <= TAIL;
          end else
            remaining <= remaining - 7'd1;
        end
        TAIL: begin
          if (remaining == '0) begin
            acknowledge <= request_ref;
            phase       <= IDLE;
          end else
            remaining <= remaining - 7'd1;
        end
        default: phase <= IDLE;
      endcase
    end
  end

  // Divider side: count div edges while the gate is seen open
  logic       gate_div;
  logic [8:0] binary_div, gray_div;
  logic       low_full;

  slitx_sync gate_sync (.clk(div), .rst_n(rst_div_n), .d(gate), .q(gate_div));

  // The upper five bits step on a carry out of the low four that is registered one edge early
  // (low_full: the low bits hold 15). A single 9-bit carry chain misses the 2.5 ns div period at
  // the slow corner. count_clear_n clears the count without a div edge, so a stopped ring reads zero.
  always_ff @(posedge div or negedge count_clear_n) begin
    if (!count_clear_n) begin
      binary_div <= '0;
      gray_div   <= '0;
      low_full   <= 1'b0;
    end else begin
      if (gate_div) begin
        binary_div[3:0] <= binary_div[3:0] + 4'd1;
        if (low_full)
          binary_div[8:4] <= binary_div[8:4] + 5'd1;
      end
      low_full <= gate_div ? binary_div[3:0] == 4'he : binary_div[3:0] == 4'hf;
      gray_div <= binary_div ^ (binary_div >> 1);
    end
  end

  // Return the acknowledge and the Gray count to clk_sys
  slitx_sync acknowledge_sync (.clk(clk_sys), .rst_n(rst_sys_n), .d(acknowledge),
                               .q(acknowledge_sys));
  slitx_sync #(.WIDTH(9)) count_sync (.clk(clk_sys), .rst_n(rst_sys_n), .d(gray_div),
                                      .q(gray_sys));

  function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
    for (int bit_index = 0; bit_index < 9; bit_index++)
      gray_to_binary[bit_index] = ^(gray >> bit_index);
  endfunction

  // Take the results as the acknowledge arrives. lead_total stopped changing at the end of the
  // gate, a tail and two synchroniser stages earlier, so it is read here directly.
  always_ff @(posedge clk_sys or negedge rst_sys_n) begin
    if (!rst_sys_n) begin
      acknowledge_last <= 1'b0;
      done             <= 1'b0;
      count            <= '0;
      lead_count       <= '0;
    end else begin
      acknowledge_last <= acknowledge_sys;
      done             <= acknowledge_sys != acknowledge_last;
      if (acknowledge_sys != acknowledge_last) begin
        count      <= gray_to_binary(gray_sys);
        lead_count <= lead_total;
      end
    end
  end

endmodule
