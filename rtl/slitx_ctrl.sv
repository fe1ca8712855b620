// Slitx start-up sequencer

module slitx_ctrl (
  input  logic       clk_sys,
  input  logic       rst_n,
  input  logic       refclk,
  input  logic       div,
  input  logic       lead,
  input  logic [2:0] cfg_addr,
  // Bits 6:4 of the data carry no register field
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] cfg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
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

  // Register addresses
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_DIV    = 3'd1;
  localparam logic [2:0] ADDR_ICP    = 3'd2;
  localparam logic [2:0] ADDR_BAND   = 3'd3;
  localparam logic [2:0] ADDR_TRIM   = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;
  localparam logic [2:0] ADDR_RESULT = 3'd6;
  localparam logic [2:0] ADDR_COUNT  = 3'd7;

  localparam logic [1:0] MODE_INJECTION = 2'd0;
  localparam logic [1:0] MODE_PLL       = 2'd1;

  // Window kinds of slitx_counter
  localparam logic [1:0] KIND_BAND = 2'd0;
  localparam logic [1:0] KIND_LOCK = 2'd1;
  localparam logic [1:0] KIND_TRIM = 2'd2;

  // Timing, in clk_sys cycles or window counts
  localparam int PRESET_CYCLES  = 70;   // 1.4 us, C1 to vmid at the slow corner once the bias runs
  localparam int KICK_CYCLES    = 4;
  localparam int STEP_WINDOWS   = 8;
  localparam int SETTLE_WINDOWS = 5;    // with the acquire window, 6.8 R1 C1 of rsel 10 at slow
  localparam int SETTLE_LIMIT   = STEP_WINDOWS + SETTLE_WINDOWS;
  localparam int WINDOW_LIMIT   = 255;

  // Counts of one window at the target frequency, and the tolerances on them
  localparam int BAND_TARGET  = 32;
  // An end band may miss by 12 of 32 counts: the drawn ring's band 0 at vmid runs 28 % under
  // 1.0 GHz at the slow corner, and acquisition pulls vctrl up to its lock point at 1.02 V
  localparam int BAND_END_MISS = 12;
  localparam int LOCK_TARGET  = 64;
  localparam int LEAD_HALF    = 16;    // half of the 32 lead samples of a trim window

  localparam logic [3:0] ACQUIRE_CODE = 4'd10;

  typedef enum logic [3:0] {
    OFF      = 4'd0,
    PRESET   = 4'd1,
    BAND     = 4'd2,
    ACQUIRE  = 4'd3,
    SETTLE   = 4'd4,
    KICK     = 4'd5,
    TRIM     = 4'd6,
    LOCKING  = 4'd7,
    LOCKED   = 4'd8,
    REF_WAIT = 4'd9,
    FAILED   = 4'd10,
    BYPASS   = 4'd11
  } state_t;

  // Reset synchronisers for the three clock domains
  logic rst_sys_n, rst_ref_n, rst_div_n;

  slitx_reset_sync sys_reset (.clk(clk_sys), .rst_n(rst_n), .rst_sync_n(rst_sys_n));
  slitx_reset_sync ref_reset (.clk(refclk),  .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  slitx_reset_sync div_reset (.clk(div),     .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // Reference monitor
  logic ref_missing;

  slitx_refmon monitor (
    .refclk, .rst_ref_n, .clk_sys, .rst_sys_n, .missing(ref_missing)
  );

  // Frequency counter
  logic       window_start, window_busy, window_done;
  logic [1:0] window_kind;
  logic [8:0] window_count;
  logic [6:0] window_lead;

  slitx_counter counter (
    .clk_sys, .rst_sys_n, .refclk, .rst_ref_n, .div, .rst_div_n, .lead,
    .start(window_start), .kind(window_kind), .busy(window_busy), .done(window_done),
    .count(window_count), .lead_count(window_lead)
  );

  // Configuration registers
  logic       enable;
  logic [1:0] mode;
  logic [3:0] divide;
  logic [3:0] icp_code;
  logic       icp_override;
  logic [2:0] band_code;
  logic       band_override;
  logic [2:0] trim_code;
  logic       trim_override;
  logic       restart, lol_clear;
  state_t     state;

  logic keep_lock;

  // Leaving injection-assisted mode for PLL-only while locked only drops injection
  assign keep_lock = state == LOCKED && mode == MODE_INJECTION && cfg_wdata[2:1] == MODE_PLL
                     && !cfg_wdata[3] && enable;

  always_ff @(posedge clk_sys or negedge rst_sys_n) begin
    if (!rst_sys_n) begin
      enable        <= 1'b0;
      mode          <= MODE_INJECTION;
      divide        <= 4'd10;
      icp_code      <= 4'd10;
      icp_override  <= 1'b0;
      band_code     <= 3'd4;
      band_override <= 1'b0;
      trim_code     <= 3'd4;
      trim_override <= 1'b0;
      restart       <= 1'b0;
      lol_clear     <= 1'b0;
    end else begin
      restart   <= 1'b0;
      lol_clear <= 1'b0;
      if (cfg_we) begin
        case (cfg_addr)
          ADDR_CTRL: begin
            enable  <= cfg_wdata[0];
            mode    <= cfg_wdata[2:1];
            restart <= cfg_wdata[0] && !keep_lock;
          end
          ADDR_DIV: begin
            divide  <= cfg_wdata[3:0];
            restart <= enable;
          end
          ADDR_ICP: begin
            icp_code     <= cfg_wdata[3:0];
            icp_override <= cfg_wdata[7];
            restart      <= enable;
          end
          ADDR_BAND: begin
            band_code     <= cfg_wdata[2:0];
            band_override <= cfg_wdata[7];
            restart       <= enable;
          end
          ADDR_TRIM: begin
            trim_code     <= cfg_wdata[2:0];
            trim_override <= cfg_wdata[7];
            restart       <= enable;
          end
          ADDR_STATUS: lol_clear <= 1'b1;
          default: ;
        endcase
      end
    end
  end

  // Distance of a count from its target
  function automatic logic [8:0] distance(input logic [8:0] value, input logic [8:0] target);
    distance = value > target ? value - target : target - value;
  endfunction

  function automatic logic [6:0] lead_distance(input logic [6:0] value);
    lead_distance = value > 7'(LEAD_HALF) ? value - 7'(LEAD_HALF) : 7'(LEAD_HALF) - value;
  endfunction

  // Sequencer state
  logic [6:0] timer;
  logic [3:0] step_windows;
  logic [2:0] settle_run;
  logic       acquire_values;
  logic [7:0] window_age;
  logic       window_pending;
  logic [3:0] n_active, icp_active;
  logic [2:0] band_out, trim_out;
  logic [2:0] search_code, search_bit;
  logic [8:0] last_count;
  logic [6:0] last_lead;
  logic       last_good;
  logic [2:0] band_found, trim_found;
  logic       band_found_valid, trim_found_valid;
  logic       lol_sticky;
  logic [7:0] count_seen;

  logic       measuring, n_valid, count_good, count_lost, fast, late, trim_next;
  logic [8:0] lock_distance;

  assign n_valid       = divide >= 4'd5 && divide <= 4'd10;
  assign lock_distance = distance(window_count, 9'(LOCK_TARGET));
  assign count_good    = lock_distance <= 9'd1;
  assign count_lost    = lock_distance >= 9'd2;
  assign fast          = window_count >= 9'(BAND_TARGET);
  assign late          = window_lead > 7'(LEAD_HALF);
  assign trim_next     = mode == MODE_INJECTION && !trim_override;

  assign measuring = state == BAND || state == ACQUIRE || state == SETTLE || state == TRIM
                     || state == LOCKING || state == LOCKED;

  // Band search end: keep the nearer of the last code and its neighbour, the faster on a tie
  logic [2:0] band_kept;
  logic [8:0] band_kept_count;
  logic       neighbour_nearer;

  always_comb begin
    neighbour_nearer = distance(window_count, 9'(BAND_TARGET)) < distance(last_count, 9'(BAND_TARGET))
                       || (distance(window_count, 9'(BAND_TARGET)) == distance(last_count, 9'(BAND_TARGET))
                           && !last_good);
    band_kept       = neighbour_nearer ? band_out : (last_good ? band_out - 3'd1 : band_out + 3'd1);
    band_kept_count = neighbour_nearer ? window_count : last_count;
  end

  // An end band fails only when it misses on the far side of the range
  logic band_end_miss;

  assign band_end_miss = (band_kept == 3'd0 && band_kept_count + 9'(BAND_END_MISS) < 9'(BAND_TARGET))
                         || (band_kept == 3'd7 && band_kept_count > 9'(BAND_TARGET + BAND_END_MISS));

  // Trim search end: pair the neighbour with the last searched code, lower code first
  logic [2:0] low_code, high_code, trim_kept;
  logic [6:0] low_lead, high_lead;
  logic       low_late, high_late, trim_no_change;

  always_comb begin
    if (last_good) begin
      low_code  = trim_out;
      low_lead  = window_lead;
      low_late  = late;
      high_code = trim_out + 3'd1;
      high_lead = last_lead;
      high_late = 1'b1;
    end else begin
      low_code  = trim_out - 3'd1;
      low_lead  = last_lead;
      low_late  = 1'b0;
      high_code = trim_out;
      high_lead = window_lead;
      high_late = late;
    end
    trim_no_change = (low_code == 3'd0 && low_late && high_late)
                     || (high_code == 3'd7 && !low_late && !high_late);
    // Keep the code whose lead is nearer half. A noiseless lead ties at 0 and 32 samples, and the
    // tie goes to the code nearer the end of the range, so that codes 0 and 7 can both be kept.
    if (lead_distance(high_lead) != lead_distance(low_lead))
      trim_kept = lead_distance(high_lead) < lead_distance(low_lead) ? high_code : low_code;
    else
      trim_kept = 4'(low_code) + 4'(high_code) > 4'd7 ? high_code : low_code;
  end

  // Start a window when the step needs one and the counter is free
  always_comb begin
    case (state)
      BAND:    window_kind = KIND_BAND;
      TRIM:    window_kind = KIND_TRIM;
      default: window_kind = KIND_LOCK;
    endcase
  end

  assign window_start = measuring && !window_pending && !window_busy;

  always_ff @(posedge clk_sys or negedge rst_sys_n) begin
    if (!rst_sys_n) begin
      state            <= OFF;
      timer            <= '0;
      step_windows     <= '0;
      settle_run       <= '0;
      acquire_values   <= 1'b0;
      window_age       <= '0;
      window_pending   <= 1'b0;
      n_active         <= 4'd10;
      icp_active       <= 4'd10;
      band_out         <= 3'd4;
      trim_out         <= 3'd4;
      search_code      <= '0;
      search_bit       <= '0;
      last_count       <= '0;
      last_lead        <= '0;
      last_good        <= 1'b0;
      band_found       <= '0;
      trim_found       <= '0;
      band_found_valid <= 1'b0;
      trim_found_valid <= 1'b0;
      lol_sticky       <= 1'b0;
      count_seen       <= '0;
    end else begin
      if (lol_clear)
        lol_sticky <= 1'b0;

      // Track the window in flight
      if (window_start) begin
        window_pending <= 1'b1;
        window_age     <= '0;
      end else if (window_pending && window_age != 8'(WINDOW_LIMIT))
        window_age <= window_age + 8'd1;

      if (window_done)
        count_seen <= window_count > 9'd255 ? 8'd255 : window_count[7:0];

      if (!enable) begin
        state          <= OFF;
        window_pending <= 1'b0;

      // Begin again after a register write
      end else if (restart || state == OFF) begin
        window_pending   <= 1'b0;
        band_found_valid <= 1'b0;
        trim_found_valid <= 1'b0;
        timer            <= '0;
        if (mode[1])
          state <= BYPASS;
        else if (!n_valid)
          state <= FAILED;
        else begin
          n_active   <= divide;
          icp_active <= icp_override ? icp_code : divide;
          state      <= PRESET;
        end

      // Hold while the reference is missing
      end else if (ref_missing && (measuring || state == PRESET || state == KICK)) begin
        if (state == LOCKED)
          lol_sticky <= 1'b1;
        window_pending <= 1'b0;
        state          <= REF_WAIT;

      // Give up on a window that never ends
      end else if (measuring && window_pending && window_age == 8'(WINDOW_LIMIT)) begin
        window_pending <= 1'b0;
        state          <= FAILED;

      end else begin
        case (state)
          PRESET: begin
            timer <= timer + 7'd1;
            if (timer == 7'(PRESET_CYCLES - 1)) begin
              step_windows <= '0;
              last_good    <= 1'b0;
              if (band_override) begin
                band_out <= band_code;
                state    <= ACQUIRE;
              end else begin
                band_out    <= 3'd4;
                search_code <= 3'd0;
                search_bit  <= 3'd4;
                state       <= BAND;
              end
            end
          end

          // Binary search from the top bit, then the neighbour of the last code
          BAND: if (window_done && window_pending) begin
            window_pending <= 1'b0;
            if (search_bit != 3'd0) begin
              last_count <= window_count;
              last_good  <= fast;
              if (fast)
                search_code <= band_out;
              if (search_bit != 3'd1) begin
                band_out   <= (fast ? band_out : search_code) | (search_bit >> 1);
                search_bit <= search_bit >> 1;
              end else if (!fast) begin
                band_out   <= band_out - 3'd1;
                search_bit <= 3'd0;
              end else if (band_out != 3'd7) begin
                band_out   <= band_out + 3'd1;
                search_bit <= 3'd0;
              end else begin
                band_found       <= 3'd7;
                band_found_valid <= 1'b1;
                if (window_count > 9'(BAND_TARGET + BAND_END_MISS))
                  state <= FAILED;
                else
                  state <= ACQUIRE;
              end
            end else begin
              band_out         <= band_kept;
              band_found       <= band_kept;
              band_found_valid <= 1'b1;
              last_good        <= 1'b0;
              if (band_end_miss)
                state <= FAILED;
              else
                state <= ACQUIRE;
            end
          end

          // Acquire with the N = 10 pump and filter values until a window is within one count
          ACQUIRE: if (window_done && window_pending) begin
            window_pending <= 1'b0;
            step_windows   <= step_windows + 4'd1;
            if (count_good) begin
              step_windows   <= '0;
              settle_run     <= '0;
              acquire_values <= trim_next;
              state          <= SETTLE;
            end else if (step_windows == 4'(STEP_WINDOWS - 1))
              state <= FAILED;
          end

          // Keep the acquisition values while C1 settles, then take one window on the programmed
          // N's values. Neither count nor lead shows C1's error once the loop is frequency-locked,
          // so the step waits a fixed run of windows, and a window that misses starts it again.
          // Without a trim to follow, only the last window is taken.
          SETTLE: if (window_done && window_pending) begin
            window_pending <= 1'b0;
            step_windows   <= step_windows + 4'd1;
            if (!count_good) begin
              settle_run     <= '0;
              acquire_values <= trim_next;
            end else if (acquire_values) begin
              settle_run <= settle_run + 3'd1;
              if (settle_run == 3'(SETTLE_WINDOWS - 1))
                acquire_values <= 1'b0;
            end

            if (count_good && !acquire_values) begin
              step_windows <= '0;
              last_good    <= 1'b0;
              if (mode != MODE_INJECTION)
                state <= LOCKING;
              else if (trim_override) begin
                trim_out <= trim_code;
                state    <= LOCKING;
              end else begin
                trim_out <= 3'd4;
                timer    <= '0;
                state    <= KICK;
              end
            end else if (step_windows == 4'(SETTLE_LIMIT - 1))
              state <= FAILED;
          end

          // One extra down pulse with the pump still on, then hold the pump
          KICK: begin
            timer <= timer + 7'd1;
            if (timer == 7'(KICK_CYCLES - 1)) begin
              search_code <= 3'd0;
              search_bit  <= 3'd4;
              state       <= TRIM;
            end
          end

          // Binary search for the code where lead changes sign, then its neighbour
          TRIM: if (window_done && window_pending) begin
            window_pending <= 1'b0;
            if (search_bit != 3'd0) begin
              last_lead <= window_lead;
              last_good <= late;
              if (!late)
                search_code <= trim_out;
              if (search_bit != 3'd1) begin
                trim_out   <= (late ? search_code : trim_out) | (search_bit >> 1);
                search_bit <= search_bit >> 1;
              end else if (late) begin
                trim_out   <= trim_out - 3'd1;
                search_bit <= 3'd0;
              end else if (trim_out != 3'd7) begin
                trim_out   <= trim_out + 3'd1;
                search_bit <= 3'd0;
              end else
                state <= FAILED;
            end else begin
              last_good <= 1'b0;
              if (trim_no_change)
                state <= FAILED;
              else begin
                trim_out         <= trim_kept;
                trim_found       <= trim_kept;
                trim_found_valid <= 1'b1;
                step_windows     <= '0;
                state            <= LOCKING;
              end
            end
          end

          // Two windows within one count raise lock
          LOCKING: if (window_done && window_pending) begin
            window_pending <= 1'b0;
            step_windows   <= step_windows + 4'd1;
            last_good      <= count_good;
            if (count_good && last_good)
              state <= LOCKED;
            else if (step_windows == 4'(STEP_WINDOWS - 1))
              state <= FAILED;
          end

          // A window that misses by two counts is loss of lock
          LOCKED: if (window_done && window_pending) begin
            window_pending <= 1'b0;
            if (count_lost) begin
              lol_sticky <= 1'b1;
              timer      <= '0;
              state      <= PRESET;
            end
          end

          REF_WAIT: if (!ref_missing) begin
            timer <= '0;
            state <= PRESET;
          end

          default: ;
        endcase
      end
    end
  end

  // Drive the macro from registers
  logic injection;

  assign injection = mode == MODE_INJECTION;

  always_ff @(posedge clk_sys or negedge rst_sys_n) begin
    if (!rst_sys_n) begin
      en_bias  <= 1'b0;
      en_ldo   <= 1'b0;
      en_cp    <= 1'b0;
      preset   <= 1'b0;
      en_inj   <= 1'b0;
      en_buf   <= 1'b0;
      bypass   <= 1'b0;
      rstb     <= 1'b0;
      dnx      <= 1'b0;
      n        <= 4'd10;
      rsel     <= 4'd10;
      icp      <= 4'd10;
      band     <= 3'd4;
      trim     <= 3'd4;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      en_bias  <= state != OFF && state != BYPASS;
      en_ldo   <= state != OFF && state != BYPASS;
      en_buf   <= state != OFF;
      bypass   <= state == BYPASS;
      preset   <= state == PRESET || state == BAND || state == REF_WAIT || state == FAILED;
      en_cp    <= state == ACQUIRE || state == SETTLE || state == KICK || state == LOCKING
                  || state == LOCKED;
      en_inj   <= state == TRIM || ((state == LOCKING || state == LOCKED) && injection);
      rstb     <= state != OFF && state != PRESET && state != BYPASS;
      dnx      <= state == KICK && timer == '0;
      n        <= n_active;
      rsel     <= state == ACQUIRE || (state == SETTLE && acquire_values) ? ACQUIRE_CODE : n_active;
      icp      <= state == ACQUIRE || (state == SETTLE && acquire_values) ? ACQUIRE_CODE : icp_active;
      band     <= band_out;
      trim     <= trim_out;
      lock     <= state == LOCKED;
      cal_fail <= state == FAILED;
    end
  end

  assign lol = lol_sticky;

  // Register read
  always_comb begin
    case (cfg_addr)
      ADDR_CTRL:   cfg_rdata = {5'd0, mode, enable};
      ADDR_DIV:    cfg_rdata = {4'd0, divide};
      ADDR_ICP:    cfg_rdata = {icp_override, 3'd0, icp_code};
      ADDR_BAND:   cfg_rdata = {band_override, 4'd0, band_code};
      ADDR_TRIM:   cfg_rdata = {trim_override, 4'd0, trim_code};
      ADDR_STATUS: cfg_rdata = {state, ref_missing, cal_fail, lol, lock};
      ADDR_RESULT: cfg_rdata = {trim_found_valid, trim_found, band_found_valid, band_found};
      ADDR_COUNT:  cfg_rdata = count_seen;
      default:     cfg_rdata = 8'd0;
    endcase
  end

endmodule
