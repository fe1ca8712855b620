// Slitx analog macro, real-number model

`timescale 1ps/1fs

module slitx_core_model (
  input  logic       refclk,
  input  logic       rstb,
  input  logic       en_bias, en_ldo, en_cp, preset, en_inj, en_buf, bypass,
  input  logic       dnx,
  input  logic [3:0] n,
  input  logic [3:0] rsel,
  input  logic [3:0] icp,
  input  logic [2:0] band,
  input  logic [2:0] trim,
  output logic       out,
  output logic       div,
  output logic       lead,
  output real        vctrl
);

  // Parameter set of one corner, written by model/run.py into the run folder
  `include "slitx_params.svh"

  // Fixed figures of the design that the parameter set does not carry.
  // The pump bench measures the dnx charge over a 20 ns pulse, one clk_sys cycle, and the circuit
  // moves it as a steady current while dnx is high
  localparam real DNX_WIDTH_PS = 20000.0;
  localparam real RING_OFF_TAU_PS = 60e3;
  localparam real REPLICA_MIN_V = 0.4;
  localparam real VCTRL_WINDOW_LOW = 0.6;
  localparam real VCTRL_WINDOW_HIGH = 1.3;
  localparam real TICK_PS = 1000.0;
  localparam real MIN_TICK_PS = 20.0;

  // Analog state: C1 and C2 voltages, ring supply, ring phase in cycles (p1 falls at integers),
  // and the share of a pulse's advance that waits for the fall it met
  real v1 = 0.0, v2 = 0.0, vring = 0.0, phase = 0.0, last_fall = 0.0, held_advance = 0.0;
  real t_state = 0.0;
  real freq_hz = 0.0;
  real c1 = 1.0, c2 = 1.0, tau_ldo_ps = 1.0;
  real wake_ps = 0.0;
  integer wake_count = 0, wake = 0;
  integer late_edges = 0;

  // Observed figures for benches
  real last_theta_ps = 0.0, last_correction_ps = 0.0, last_skew_ps = 0.0;
  real last_refd_ps = 0.0, last_div_ps = 0.0;
  integer assertion_failures = 0;

  // Divider and PFD state
  integer div_count = 0;
  logic up = 1'b0, dn = 1'b0;
  real t_up = 0.0, t_dn = 0.0;
  logic refd_event = 1'b0, pulse_event = 1'b0, pfd_reset_event = 1'b0;
  logic dnx_on = 1'b0, en_cp_on = 1'b0;
  logic pfd_reset_pending = 1'b0;
  real en_cp_rise_ps = 0.0;

  // Output events, counted so that each scheduled edge is a change
  integer out_rise = 0, out_fall = 0, out_rise_count = 0, out_fall_count = 0;
  logic out_off = 1'b0;

  initial begin
    div = 1'b0;
    lead = 1'b0;
    out = 1'b0;
    vctrl = 0.0;
    load_params();
    c1 = filter_c1_pf * 1e-12;
    c2 = filter_c2_pf * 1e-12;
    tau_ldo_ps = 1e12 / (2.0 * 3.141592653589793 * ldo_ugb_mhz * 1e6);
    out_off = $test$plusargs("slitx_no_out");
    update_codes();
    advance(0.0);
  end

  // Interpolation helpers
  function real lerp(input real x, input real x0, input real x1, input real y0, input real y1);
    return (x1 == x0) ? y0 : y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Segment searches start from the last segment used, because the argument moves little
  // between calls and a full search costs more than the rest of a step in Icarus
  integer vctrl_segment = 0, theta_segment = 0, ring_segment = 0, preset_segment = 0;

  // Preset current into vctrl at v, from the measured sweep and flat past its ends
  function real preset_current(input real v);
    if (v <= preset_vctrl_v[0]) return preset_current_ua[0] * 1e-6;
    if (v >= preset_vctrl_v[PRESET_POINTS-1]) return preset_current_ua[PRESET_POINTS-1] * 1e-6;
    while (preset_segment > 0 && v < preset_vctrl_v[preset_segment]) preset_segment--;
    while (preset_segment < PRESET_POINTS - 2 && v > preset_vctrl_v[preset_segment+1]) preset_segment++;
    return lerp(v, preset_vctrl_v[preset_segment], preset_vctrl_v[preset_segment+1],
                preset_current_ua[preset_segment], preset_current_ua[preset_segment+1]) * 1e-6;
  endfunction

  // f(band, vring): linear in the measured vctrl points, flat above the window, to zero at half
  // the lowest point, so that a ring being switched on or off starts and stops smoothly
  function real ring_freq_hz(input integer b, input real v);
    if (v >= band_vctrl_v[VCTRL_POINTS-1]) return band_freq_mhz[b][VCTRL_POINTS-1] * 1e6;
    if (v <= band_vctrl_v[0] / 2.0) return 0.0;
    if (v < band_vctrl_v[0]) return lerp(v, band_vctrl_v[0] / 2.0, band_vctrl_v[0], 0.0, band_freq_mhz[b][0]) * 1e6;
    while (vctrl_segment > 0 && v < band_vctrl_v[vctrl_segment]) vctrl_segment--;
    while (vctrl_segment < VCTRL_POINTS - 2 && v > band_vctrl_v[vctrl_segment+1]) vctrl_segment++;
    return lerp(v, band_vctrl_v[vctrl_segment], band_vctrl_v[vctrl_segment+1],
                band_freq_mhz[b][vctrl_segment], band_freq_mhz[b][vctrl_segment+1]) * 1e6;
  endfunction

  // One measured row against theta, flat outside the axis: c(theta) of the later edges (which 0)
  // or the met fall's own advance (which 1)
  function real injection_row(input integer r, input real theta, input integer which);
    real y0, y1;
    if (theta <= inj_theta_ps[0]) return which ? inj_met_ps[r][0] : inj_correction_ps[r][0];
    if (theta >= inj_theta_ps[THETA_POINTS-1])
      return which ? inj_met_ps[r][THETA_POINTS-1] : inj_correction_ps[r][THETA_POINTS-1];
    while (theta_segment > 0 && theta < inj_theta_ps[theta_segment]) theta_segment--;
    while (theta_segment < THETA_POINTS - 2 && theta > inj_theta_ps[theta_segment+1]) theta_segment++;
    y0 = which ? inj_met_ps[r][theta_segment] : inj_correction_ps[r][theta_segment];
    y1 = which ? inj_met_ps[r][theta_segment+1] : inj_correction_ps[r][theta_segment+1];
    return lerp(theta, inj_theta_ps[theta_segment], inj_theta_ps[theta_segment+1], y0, y1);
  endfunction

  // A row interpolated against ring frequency, flat outside the measured rows
  function real injection_ps(input real f_mhz, input real theta, input integer which);
    if (f_mhz <= inj_ring_mhz[0]) return injection_row(0, theta, which);
    if (f_mhz >= inj_ring_mhz[RING_POINTS-1]) return injection_row(RING_POINTS-1, theta, which);
    while (ring_segment > 0 && f_mhz < inj_ring_mhz[ring_segment]) ring_segment--;
    while (ring_segment < RING_POINTS - 2 && f_mhz > inj_ring_mhz[ring_segment+1]) ring_segment++;
    return lerp(f_mhz, inj_ring_mhz[ring_segment], inj_ring_mhz[ring_segment+1],
                injection_row(ring_segment, theta, which), injection_row(ring_segment + 1, theta, which));
  endfunction

  // Pump figures against the icp code, linear through the measured codes
  function real pump_interp(input real code, input integer which);
    integer i;
    real y0, y1;
    i = 0;
    while (i < ICP_POINTS - 2 && code > pump_icp[i+1]) i++;
    case (which)
      0: begin y0 = pump_up_ua[i]; y1 = pump_up_ua[i+1]; end
      1: begin y0 = pump_dn_ua[i]; y1 = pump_dn_ua[i+1]; end
      default: begin y0 = pump_offset_ps[i]; y1 = pump_offset_ps[i+1]; end
    endcase
    return lerp(code, pump_icp[i], pump_icp[i+1], y0, y1);
  endfunction

  // Pump currents and R1 for the present codes. The legs of R1 are binary multiples, so codes
  // outside 5 to 10 scale as 1/code.
  real i_up = 0.0, i_dn = 0.0, offset_ps = 0.0, r1 = 1.0, tau2 = 1.0;
  logic r1_open = 1'b1, band_known = 1'b0;

  task update_codes();
    if (!$isunknown(icp)) begin
      i_up = pump_interp(icp, 0) * 1e-6;
      i_dn = pump_interp(icp, 1) * 1e-6;
      offset_ps = pump_interp(icp, 2);
    end
    r1_open = rsel == 0 || $isunknown(rsel);
    if (rsel >= 5 && rsel <= 10) r1 = filter_r1_kohm[rsel] * 1e3;
    else if (!r1_open) r1 = filter_r1_kohm[10] * 1e3 * 10.0 / rsel;
    tau2 = r1 * c1 * c2 / (c1 + c2);
    band_known = !$isunknown(band);
  endtask

  always @(icp or rsel or band) begin
    advance($realtime);
    update_codes();
  end

  // The Johnson counter's ratio outside 5 to 10 is not characterised, so the model clamps it
  function integer ratio();
    return (n < 5) ? 5 : (n > 10) ? 10 : n;
  endfunction

  // Net pump current into vctrl. During the PFD's on-time both sources conduct, and the net
  // current there carries the measured charge offset of Icp x offset_ps per cycle. Held, the pump
  // leaks its measured hold current.
  function real pump_current();
    if (en_bias !== 1'b1) return 0.0;
    if (en_cp !== 1'b1) return pump_hold_na * 1e-9;
    if (up && dn) return 0.5 * (i_up + i_dn) * offset_ps / pfd_on_time_ps;
    return (up ? i_up : 0.0) - (dn ? i_dn : 0.0);
  endfunction

  // exp(-x) as the fourth power of a (2,2) Pade approximant of exp(-x/4), within 1e-5 up to
  // x = 1 (one tick over the fastest time constant). $exp is avoided because every system
  // function costs a VPI call in Icarus, and those calls dominated the run time. The model's
  // tasks and functions are static for the same reason, and none of them waits.
  function real decay(input real x);
    real h, p;
    h = 0.25 * x;
    p = (1.0 - 0.5 * h + h * h / 12.0) / (1.0 + 0.5 * h + h * h / 12.0);
    p = p * p;
    return p * p;
  endfunction

  // Advance the state to time t (the present time) in steps no longer than one tick, then plan
  // the next wake-up
  task advance(input real t);
    real dt;
    while (t_state < t) begin
      dt = (t - t_state < TICK_PS) ? t - t_state : TICK_PS;
      step(dt, t);
    end
    vctrl = v2;
    plan_wake(t);
  endtask

  task step(input real dt_ps, input real now);
    real dt, i, i_preset, q, d, e, target, tau, vring_next, phase_next, v2_before, i_c1;
    dt = dt_ps * 1e-12;
    i = pump_current();
    i_c1 = (dnx_on && en_bias === 1'b1) ? -pump_dnx_charge_fc * 1e-15 / (DNX_WIDTH_PS * 1e-12) : 0.0;
    v2_before = v2;

    // Filter: preset ties vctrl and C1 to the vmid buffer's measured drive, otherwise R1 C1
    // parallel to C2, with the pump current i into vctrl and the extra down charge i_c1 into C1's
    // top plate
    if (preset === 1'b1 && en_bias === 1'b1) begin
      i_preset = preset_current(v2);
      v2 = v2 + (i + i_c1 + i_preset) * dt / (c1 + c2);
      v1 = v2;
    end else begin
      q = c1 * v1 + c2 * v2 + (i + i_c1) * dt;
      d = v2 - v1;
      if (r1_open) d = d + i * dt / c2;
      else begin
        e = decay(dt / tau2);
        d = d * e + (i / c2 - i_c1 / c1) * tau2 * (1.0 - e);
      end
      v2 = (q + c1 * d) / (c1 + c2);
      v1 = (q - c2 * d) / (c1 + c2);
    end

    // LDO: first order at its unity-gain bandwidth, following the step's mean vctrl; off, the
    // bleeder discharges vring
    if (en_bias === 1'b1 && en_ldo === 1'b1) begin
      target = 0.5 * (v2_before + v2);
      tau = tau_ldo_ps;
    end else begin
      target = 0.0;
      tau = RING_OFF_TAU_PS;
    end
    vring_next = target + (vring - target) * decay(dt_ps / tau);

    // Ring phase: p1 falls at every whole cycle
    freq_hz = band_known ? ring_freq_hz(band, 0.5 * (vring + vring_next)) : 0.0;
    vring = vring_next;
    phase_next = phase + freq_hz * dt;
    while (last_fall + 1.0 <= phase_next) begin
      last_fall = last_fall + 1.0;
      p1_fall(t_state + (last_fall - phase) / freq_hz * 1e12, now);
      phase = phase + held_advance;
      phase_next = phase_next + held_advance;
      held_advance = 0.0;
    end
    phase = phase_next;
    t_state = t_state + dt_ps;
  endtask

  // out and divclk rise when p1 falls, and div follows the counter after the measured path
  task p1_fall(input real t_edge, input real now);
    real delay;
    if (en_buf === 1'b1 && bypass !== 1'b1 && !out_off && freq_hz > 1e6) place_out(t_edge, now);
    if (!(en_buf === 1'b1 && rstb === 1'b1)) return;
    delay = t_edge + paths_p1fall_to_div_ps - now;
    div_count = div_count + 1;
    if (div_count >= ratio()) begin
      div_count = 0;
      if (delay < 0.0) begin
        late_edges = late_edges + 1;
        delay = 0.0;
        if (en_cp) begin
          assertion_failures = assertion_failures + 1;
          $display("ASSERTION div edge placed late with the pump on at %0.1f ns", now / 1e3);
        end
      end
      div <= #(delay) 1'b1;
    end else if (div_count == ratio() / 2) div <= #(delay > 0.0 ? delay : 0.0) 1'b0;
  endtask

  // out rises after the measured path and falls half a ring period later. The edge events are
  // gated when they fire, because a disable must stop the edges already scheduled.
  task place_out(input real t_edge, input real now);
    real delay;
    delay = t_edge + paths_p1fall_to_out_ps - now;
    if (delay < 0.0) delay = 0.0;
    out_rise_count = out_rise_count + 1;
    out_rise <= #(delay) out_rise_count;
    out_fall_count = out_fall_count + 1;
    out_fall <= #(delay + 0.5e12 / freq_hz) out_fall_count;
  endtask

  always @(out_rise) if (en_buf === 1'b1 && bypass !== 1'b1) out = 1'b1;
  always @(out_fall) if (bypass !== 1'b1) out = 1'b0;

  // Wake up half the divider path ahead of the next div edge's ring edge, or just after that
  // ring edge when it is closer, so that div is always placed at its exact time. While out runs,
  // wake up half the output path after every ring edge as well. A wake-up already pending and
  // earlier is kept, and later ones simply find nothing to do.
  task plan_wake(input real now);
    real next, edge_ps;
    next = now + TICK_PS;
    if (freq_hz > 1e6 && en_buf === 1'b1 && rstb === 1'b1) begin
      edge_ps = (last_fall + ratio() - div_count - phase) / freq_hz * 1e12;
      if (edge_ps - 0.5 * paths_p1fall_to_div_ps > MIN_TICK_PS)
        next = now + edge_ps - 0.5 * paths_p1fall_to_div_ps;
      else
        next = now + edge_ps + MIN_TICK_PS;
    end
    if (freq_hz > 1e6 && en_buf === 1'b1 && bypass !== 1'b1 && !out_off) begin
      edge_ps = (last_fall + 1.0 - phase) / freq_hz * 1e12 + 0.5 * paths_p1fall_to_out_ps;
      if (now + edge_ps < next) next = now + edge_ps;
    end
    if (next > now + TICK_PS) next = now + TICK_PS;
    if (wake_ps > now + 0.01 && wake_ps <= next) return;
    wake_ps = next;
    wake_count = wake_count + 1;
    wake <= #(next - now) wake_count;
  endtask

  // Place the ring phase, for benches that start from a saved state
  task set_phase(input real value);
    phase = value;
    last_fall = $floor(value);
  endtask

  always @(wake) advance($realtime);

  // Reference edges: refd through the replica path, the pulse through the trimmed delay line
  always @(posedge refclk) begin
    advance($realtime);
    if (en_bias && v2 > REPLICA_MIN_V) refd_event <= #(paths_ref_to_refd_ps) ~refd_event;
    if (en_bias && en_inj) pulse_event <= #(paths_ref_to_pulse_ps[trim]) ~pulse_event;
  end

  // Output: low while disabled and the reference in bypass. Otherwise p1_fall places its edges,
  // and benches that do not read out turn it off with +slitx_no_out.
  always @(refclk or bypass or en_buf) begin
    if (!en_buf) out <= 1'b0;
    else if (bypass) out <= refclk;
  end

  // Divider reset: div low and the counter at its last state, so div rises on the first p1 fall
  always @(rstb or n) begin
    if (!rstb) begin
      div <= 1'b0;
      div_count = ratio() - 1;
    end
  end

  // Injection: theta is taken from the falling edge nearest the middle of the measured axis
  always @(pulse_event) begin
    real period_ps, theta, middle, c, own;
    integer fell;
    advance($realtime);
    if (freq_hz > 1e6) begin
      period_ps = 1e12 / freq_hz;
      middle = 0.5 * (inj_theta_ps[0] + inj_theta_ps[THETA_POINTS-1]);
      phase = phase + held_advance;
      held_advance = 0.0;
      theta = (phase - last_fall) * period_ps;
      while (theta >= middle + 0.5 * period_ps) theta = theta - period_ps;
      while (theta < middle - 0.5 * period_ps) theta = theta + period_ps;
      c = injection_ps(freq_hz * 1e-6, theta, 0);

      // A fall still to come moves by its own measured advance, at most to the pulse, and the
      // falls after it by c(theta). The divider retimes that fall in lock, so the first cycle
      // after a phase step follows the met fall, not c(theta).
      if (theta < 0.0) begin
        own = injection_ps(freq_hz * 1e-6, theta, 1);
        if (own >= -theta) begin
          own = -theta;
          phase = last_fall + 1.0;
        end else phase = phase + own / period_ps;
        held_advance = (c - own) / period_ps;
      end else phase = phase + c / period_ps;

      // An edge pulled in to the pulse falls now. An edge pushed back is counted again when it
      // falls, unless its div edge has already gone out.
      fell = 0;
      while (last_fall + 1.0 <= phase) begin
        last_fall = last_fall + 1.0;
        p1_fall($realtime, $realtime);
        fell = 1;
      end
      while (last_fall > phase) begin
        last_fall = last_fall - 1.0;
        if (div_count > 0) div_count = div_count - 1;
      end

      // The rest of the advance moves only the falls after the one that fell now, so it may leave
      // the phase short of that fall without counting it again
      if (fell) begin
        phase = phase + held_advance;
        held_advance = 0.0;
      end
      last_theta_ps = theta;
      last_correction_ps = c;
    end
  end

  // Tristate PFD with the arbiter; lead reads the skew against the measured threshold
  always @(refd_event) begin
    last_refd_ps = $realtime;
    advance(last_refd_ps);
    if (!up) begin
      up = 1'b1;
      t_up = last_refd_ps;
    end
    pfd_check();
  end

  always @(posedge div) begin
    last_div_ps = $realtime;
    advance(last_div_ps);
    if (!dn) begin
      dn = 1'b1;
      t_dn = last_div_ps;
    end
    pfd_check();
  end

  task pfd_check();
    if (up && dn && !pfd_reset_pending) begin
      pfd_reset_pending = 1'b1;
      last_skew_ps = t_dn - t_up;
      pfd_reset_event <= #(pfd_on_time_ps) ~pfd_reset_event;
    end
  endtask

  always @(pfd_reset_event) begin
    advance($realtime);
    up = 1'b0;
    dn = 1'b0;
    pfd_reset_pending = 1'b0;
    lead <= (last_skew_ps > pfd_lead_threshold_ps);
  end

  // Extra down charge, moved across C1 so that it detunes the ring without the phase kick of
  // Q x R1 x Kvco (about half a ring cycle at N = 10) that it would give through R1
  always @(dnx) begin
    advance($realtime);
    if ((dnx === 1'b1) != dnx_on) begin
      dnx_on = dnx === 1'b1;
      edge_charge(dnx_on ? pump_dnx_rise_fc : pump_dnx_fall_fc);
    end
  end

  // Put the measured charge of an en or dnx edge on vctrl. It lands on C2 and reaches C1 through R1.
  task edge_charge(input real q_fc);
    if (en_bias !== 1'b1) return;
    if (preset === 1'b1) begin
      v2 = v2 + q_fc * 1e-15 / (c1 + c2);
      v1 = v2;
    end else v2 = v2 + q_fc * 1e-15 / c2;
    vctrl = v2;
  endtask

  // Settle the state before any control input changes the equations
  always @(en_bias or en_ldo or preset) advance($realtime);

  always @(en_cp) begin
    advance($realtime);
    if ((en_cp === 1'b1) != en_cp_on) begin
      en_cp_on = en_cp === 1'b1;
      edge_charge(en_cp_on ? pump_en_rise_fc : pump_en_fall_fc);
    end
  end

  // Checks
  always @(posedge en_cp) en_cp_rise_ps = $realtime;

  always @(band) begin
    if (en_cp && en_cp_rise_ps < $realtime) begin
      assertion_failures = assertion_failures + 1;
      $display("ASSERTION band changed to %0d with the pump on at %0.1f ns", band, $realtime / 1e3);
    end
  end

  always @(posedge refclk) begin
    if (preset && en_cp) begin
      assertion_failures = assertion_failures + 1;
      $display("ASSERTION preset and pump on together at %0.1f ns", $realtime / 1e3);
    end
    if (en_cp && rsel == 0) begin
      assertion_failures = assertion_failures + 1;
      $display("ASSERTION pump on with R1 open at %0.1f ns", $realtime / 1e3);
    end
  end

endmodule
