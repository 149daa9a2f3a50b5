`timescale 1ns / 1ps

module loop_model (
    output logic       ref_clk,
    output logic       div,
    output logic       hold,
    output logic       wide,
    input  logic [2:0] band,
    input  logic [2:0] icp,
    input  logic [2:0] s,
    input  logic       preset,
    input  logic       off,
    input  logic       arm,
    input  logic       clr,
    input  logic       align
);

  localparam real SLOT = 8.0;
  localparam real RISE_AT = 2.0;
  localparam real VMID = 1.4977;
  localparam real R = 3.8e3;
  localparam real C1 = 54e-12;
  localparam real C2 = 3.4e-12;
  localparam real GAIN_CODE4 = 46.6e-6;
  localparam real RESET_DELAY = 0.2;
  localparam real TRIP = 2.0;
  localparam real WIDE_LAG = 0.7;
  localparam real VCTRL_MIN = 0.2;
  localparam real VCTRL_MAX = 2.3;

  // swallow cell's align hold: the counter stops at its next terminal count after align rises
  // and a reference edge that finds it stopped, or its own counter on pre after about 1.5
  // reference periods, releases it; the latency from the release to the divided edge is a
  // setting of this bench, not a measured figure
  localparam real ALIGN_TIMEOUT = 12.0;
  localparam real ALIGN_LATENCY = 1.0;

  // Td per band, first loop's osc bench at tt (schematic)
  real td_ps[8] = '{73.33, 61.83, 53.50, 46.80, 41.86, 37.51, 34.00, 31.04};

  // converter C against vctrl - vmid, from the band 4 slopes at C = 0.1 to 0.9
  localparam int POINTS = 9;
  real conv_dv[POINTS] = '{-0.400, -0.270, -0.210, -0.112, 0.000, 0.147, 0.311, 0.400, 0.550};
  real conv_c[POINTS] = '{1.000, 0.980, 0.900, 0.700, 0.500, 0.300, 0.100, 0.020, 0.000};

  // case settings
  real td_scale = 1.0;
  real drift_per_slot = 0.0;
  real drift_limit = 1.0;
  real ref_delay = 0.0;
  real ratio = 0.0;  // divided clock at this share of 125 MHz whatever the loop does, when set
  bit  ref_stopped = 1'b0;
  int  stop_request = 0;  // 1 stop after the next rising edge, 2 after the next falling edge
  int  stop_countdown = 0;  // stop after this many more edges, when set

  // state
  real v1 = VMID;
  real v2 = VMID;
  real v2_average = VMID;
  real slot_end = SLOT;
  real sum_mean = 0.0;
  real sum_diff = 0.0;
  real current = 0.0;
  real t_last = 0.0;
  real t_up = 0.0;
  real t_dn = 0.0;
  int  dn_id = 0;
  bit  up = 1'b0;
  bit  dn = 1'b0;
  real charge_total = 0.0;

  // records
  real last_ref_edge = 0.0;
  real first_return_edge = -1.0;
  bit  waiting_return = 1'b0;
  real hold_time = -1.0;
  int  hold_count = 0;
  int  wide_count = 0;
  real f_ring = 0.0;
  real c_now = 0.5;
  int  div_edges = 0;
  real last_div_edge = 0.0;
  int  align_holds = 0;
  int  align_rises = 0;
  real align_release = -1.0;
  real align_engage = -1.0;

  // divider: phase in divided cycles at phase_time, advancing at f_div per ns; an edge that was
  // planned runs only while its generation is current
  real phase = 0.0;
  real phase_time = 0.0;
  real f_div = 0.125;
  int  generation = 0;
  int  align_state = 0;  // 0 free, 1 armed until the terminal count, 2 held there
  real align_time = 0.0;

  function automatic real converter(input real vctrl);
    real dv;
    dv = vctrl - VMID;
    if (dv <= conv_dv[0]) return conv_c[0];
    for (int index = 1; index < POINTS; index++)
      if (dv <= conv_dv[index])
        return conv_c[index-1] + (conv_c[index] - conv_c[index-1]) *
               (dv - conv_dv[index-1]) / (conv_dv[index] - conv_dv[index-1]);
    return conv_c[POINTS-1];
  endfunction

  function automatic real ring_hz(input real c, input int code);
    return 1.0e12 / ((6.0 + 4.0 * c) * td_ps[code] * td_scale);
  endfunction

  function automatic real tau_pair();
    return R * C1 * C2 / (C1 + C2) * 1e9;
  endfunction

  // pump charge, integrated piecewise between detector events
  // each piece lands on C2 and is carried to the slot's end with the R-C1-C2 pair's own time
  // constant, so the filter is exact between slots
  task automatic pump_update();
    real now;
    real charge;
    real middle;
    now = $realtime;
    charge = current * (now - t_last) * 1e-9;
    if (charge != 0.0) begin
      middle = 0.5 * (now + t_last);
      sum_mean += charge / (C1 + C2);
      sum_diff += charge / C2 * $exp(-(slot_end - middle) / tau_pair());
      charge_total += charge;
    end
    t_last = now;
    if (off || hold || clr) current = 0.0;
    else current = GAIN_CODE4 * (4.0 + real'(icp)) / 8.0 * (real'(up) - real'(dn));
  endtask

  initial begin
    ref_clk = 1'b0;
    div = 1'b0;
    hold = 1'b0;
    wide = 1'b0;
  end

  // detector; the long-pulse report is taken at each reset, from the time for which the first
  // edge's pulse ran alone, and holds until the next reset or clr
  task automatic detector_reset_later();
    fork
      begin
        #(RESET_DELAY);
        if (up && dn) begin
          wide = (t_up > t_dn ? t_up - t_dn : t_dn - t_up) > WIDE_LAG;
          if (wide) wide_count++;
          up = 1'b0;
          dn = 1'b0;
          pump_update();
        end
      end
    join_none
  endtask

  always @(posedge ref_clk)
    if (!clr && !up) begin
      up = 1'b1;
      t_up = $realtime;
      pump_update();
      if (dn) detector_reset_later();
    end

  always @(posedge div) begin
    automatic int id;
    if (!clr && !dn) begin
      dn = 1'b1;
      t_dn = $realtime;
      dn_id++;
      id = dn_id;
      pump_update();
      if (up) detector_reset_later();
      fork
        begin
          #(TRIP);
          if (dn && dn_id == id && arm && !clr && !hold) begin
            hold = 1'b1;
            hold_time = $realtime;
            hold_count++;
            pump_update();
          end
        end
      join_none
    end
  end

  // clr is the only clear of the hold besides power-up
  always @(posedge clr) begin
    up = 1'b0;
    dn = 1'b0;
    hold = 1'b0;
    wide = 1'b0;
    pump_update();
  end

  always @(off or icp or arm) pump_update();

  // reference edges on the slot grid
  task automatic reference_edge(input bit level);
    if (ref_stopped) return;
    if (ref_clk != level) begin
      ref_clk = level;
      last_ref_edge = $realtime;
      if (waiting_return) begin
        first_return_edge = $realtime;
        waiting_return = 1'b0;
      end
      if (level && align_state == 2 && $realtime > align_time) release_align();
      if (stop_countdown > 0) begin
        stop_countdown--;
        if (stop_countdown == 0) ref_stopped = 1'b1;
      end
    end
    if ((stop_request == 1 && level) || (stop_request == 2 && !level)) begin
      ref_stopped = 1'b1;
      stop_request = 0;
    end
  endtask

  task automatic resume();
    first_return_edge = -1.0;
    ref_stopped = 1'b0;
    waiting_return = 1'b1;
  endtask

  // divider
  function automatic real phase_at(input real when);
    return align_state == 2 ? phase : phase + f_div * (when - phase_time);
  endfunction

  task automatic divided_edge(input real delay, input bit level);
    int planned;
    planned = generation;
    fork
      begin
        #(delay);
        if (planned == generation) begin
          div = level;
          if (level) begin
            div_edges++;
            last_div_edge = $realtime;
          end
        end
      end
    join_none
  endtask

  task automatic release_later(input real delay);
    int planned;
    planned = generation;
    fork
      begin
        #(delay);
        if (planned == generation && align_state == 2) release_align();
      end
    join_none
  endtask

  // the counter stops at its terminal count, before the rising divided edge
  task automatic engage_later(input real delay);
    int planned;
    planned = generation;
    fork
      begin
        #(delay);
        if (planned == generation && align_state == 1) begin
          align_state = 2;
          phase_time = $realtime;
          align_engage = $realtime;
          align_holds++;
          release_later(ALIGN_TIMEOUT);
        end
      end
    join_none
  endtask

  task automatic plan(input real horizon);
    int  next_half;
    real crossing;
    next_half = int'($floor(2.0 * phase)) + 1;
    forever begin
      crossing = phase_time + (real'(next_half) / 2.0 - phase) / f_div;
      if (crossing > horizon) break;
      if (align_state == 1 && next_half % 2 == 0) begin
        engage_later(crossing - $realtime);
        phase = real'(next_half) / 2.0 - 1e-9;
        phase_time = crossing;
        return;
      end
      divided_edge(crossing - $realtime, next_half % 2 == 0);
      next_half++;
    end
    phase = phase + f_div * (horizon - phase_time);
    phase_time = horizon;
  endtask

  task automatic replan();
    phase = phase_at($realtime);
    phase_time = $realtime;
    generation++;
    plan(slot_end);
  endtask

  task automatic release_align();
    align_state = 0;
    align_release = $realtime;
    phase = $ceil(phase) - f_div * ALIGN_LATENCY;
    phase_time = $realtime;
    generation++;
    plan(slot_end);
  endtask

  always @(posedge align) begin
    align_rises++;
    align_time = $realtime;
    if (align_state == 0) begin
      align_state = 1;
      replan();
    end
  end

  // one slot of the loop
  task automatic slot();
    real decay;
    real mean;
    real diff;
    int  modulus;
    if (clr) begin
      up = 1'b0;
      dn = 1'b0;
      hold = 1'b0;
      pump_update();
    end

    // filter
    decay = $exp(-SLOT / tau_pair());
    mean = (C1 * v1 + C2 * v2) / (C1 + C2) + sum_mean;
    diff = (v2 - v1) * decay + sum_diff;
    sum_mean = 0.0;
    sum_diff = 0.0;
    v2 = mean + C1 / (C1 + C2) * diff;
    v1 = mean - C2 / (C1 + C2) * diff;
    if (preset) begin
      v1 = v1 + (VMID - v1) * (1.0 - $exp(-SLOT / (R * C1 * 1e9)));
      v2 = VMID;
    end
    if (v2 < VCTRL_MIN) v2 = VCTRL_MIN;
    if (v2 > VCTRL_MAX) v2 = VCTRL_MAX;
    mean = (C1 * v1 + C2 * v2) / (C1 + C2);
    diff = v2 - v1;
    v2_average = preset ? VMID :
        mean + C1 / (C1 + C2) * diff * tau_pair() / SLOT * (1.0 - decay);

    // ring drift
    if (drift_per_slot != 0.0) begin
      td_scale += drift_per_slot;
      if ((drift_per_slot > 0.0 && td_scale >= drift_limit) ||
          (drift_per_slot < 0.0 && td_scale <= drift_limit)) begin
        td_scale = drift_limit;
        drift_per_slot = 0.0;
      end
    end

    // ring and divider
    c_now = converter(v2_average);
    f_ring = ring_hz(c_now, int'(band));
    modulus = 2 * (10 + int'(s));
    if (align_state != 2) begin
      phase = phase_at($realtime);
      if (align_state == 0 && phase > 1.0e6) phase -= 1.0e6;
    end
    phase_time = $realtime;
    f_div = ratio > 0.0 ? ratio / SLOT : f_ring / real'(modulus) * 1e-9;
    if (align_state != 2) plan(slot_end);

    // reference
    fork
      begin
        #(RISE_AT + ref_delay);
        reference_edge(1'b1);
        #(SLOT / 2.0);
        reference_edge(1'b0);
      end
    join_none
  endtask

  initial begin
    t_last = 0.0;
    forever begin
      pump_update();
      slot_end = $realtime + SLOT;
      slot();
      #(SLOT);
    end
  end

endmodule
