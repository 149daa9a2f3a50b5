`timescale 1ns / 1ps

// a wait that gives up after a time, so that a broken case fails its check instead of hanging
`define WAIT_FOR(condition, limit) \
  begin \
    automatic real wait_start = $realtime; \
    while (!(condition) && $realtime - wait_start < (limit)) #(0.5); \
  end

module bogvco_tb;

  localparam real PERIOD = 8.0;
  localparam real WINDOW = 256.0;
  localparam real SPI_HALF = 33.4;
  localparam real VMID = 1.4977;
  localparam real F_REF = 125.0e6;
  localparam real TRIP = 2.0;

  // startup states as the RTL encodes them
  localparam int STATE_CLOSE = 1;
  localparam int STATE_SETTLE = 2;
  localparam int STATE_WAIT = 3;
  localparam int STATE_COUNT = 4;
  localparam int STATE_GUARD = 5;
  localparam int STATE_RUN = 7;

  logic       rst_n = 1'b0;
  logic       sclk = 1'b0;
  logic       csn = 1'b1;
  logic       mosi = 1'b0;
  logic       miso;
  logic       lock;
  logic       lor;
  logic [2:0] band;
  logic [2:0] icp;
  logic [2:0] s;
  logic       preset;
  logic       off;
  logic       arm;
  logic       clr;
  logic       en;
  logic       align;
  logic       ref_clk;
  logic       div;
  logic       hold;
  logic       wide;

  // reference and divided clock as the logic sees them, each through its own delay
  logic ref_logic = 1'b0;
  logic div_logic = 1'b0;
  real  ref_skew = 0.0;
  real  div_skew = 0.0;
  real  div_jitter = 0.0;
  int unsigned jitter_state = 32'd20261222;

  function automatic real uniform();
    jitter_state = jitter_state * 32'd1103515245 + 32'd12345;
    return real'((jitter_state >> 8) & 32'hffff) / 65536.0;
  endfunction

  always @(ref_clk) begin
    automatic logic level = ref_clk;
    if (ref_skew <= 0.0) ref_logic = level;
    else
      fork
        begin
          #(ref_skew);
          ref_logic = level;
        end
      join_none
  end

  always @(div) begin
    automatic logic level = div;
    automatic real delay = div_skew + div_jitter * (2.0 * uniform() - 1.0);
    if (delay <= 0.0) div_logic = level;
    else
      fork
        begin
          #(delay);
          div_logic = level;
        end
      join_none
  end

  bogvco_logic dut (
      .\ref  (ref_logic),
      .rst_n (rst_n),
      .div   (div_logic),
      .hold  (hold),
      .wide  (wide),
      .sclk  (sclk),
      .csn   (csn),
      .mosi  (mosi),
      .miso  (miso),
      .lock  (lock),
      .lor   (lor),
      .band  (band),
      .icp   (icp),
      .s     (s),
      .preset(preset),
      .off   (off),
      .arm   (arm),
      .clr   (clr),
      .en    (en),
      .align (align)
  );

  loop_model model (
      .ref_clk(ref_clk),
      .div    (div),
      .hold   (hold),
      .wide   (wide),
      .band   (band),
      .icp    (icp),
      .s      (s),
      .preset (preset),
      .off    (off),
      .arm    (arm),
      .clr    (clr),
      .align  (align)
  );

  // records
  real t_release = 0.0;
  real t_lock_rise = -1.0;
  real t_lock_fall = -1.0;
  real t_en_rise = -1.0;
  real t_en_fall = -1.0;
  real t_lor_rise = -1.0;
  real t_lor_fall = -1.0;
  real t_watch_clr = -1.0;
  real t_watch_preset = -1.0;
  real t_s_change = -1.0;
  real t_band_change = -1.0;
  real t_off_fall = -1.0;
  real t_off_rise = -1.0;
  real t_preset_rise = -1.0;
  real t_clr_rise = -1.0;
  real t_arm_fall = -1.0;
  real t_hold_clear = -1.0;
  real t_align_rise = -1.0;
  real t_align_fall = -1.0;
  real t_watch_rise = -1.0;
  real t_watch_rise_before = -1.0;
  real longest_lock = 0.0;
  real longest_align = 0.0;
  int  lock_rises = 0;
  int  lock_falls = 0;
  int  en_rises = 0;
  int  en_falls = 0;
  int  lor_rises = 0;
  int  watch_clrs = 0;
  int  align_rises = 0;
  int  drops_by_accumulator = 0;
  int  drops_by_storm = 0;
  int  checks = 0;
  int  failures = 0;

  always @(posedge lock) begin
    t_lock_rise = $realtime;
    lock_rises++;
  end
  always @(negedge lock) begin
    t_lock_fall = $realtime;
    lock_falls++;
    if (t_lock_fall - t_lock_rise > longest_lock) longest_lock = t_lock_fall - t_lock_rise;
  end
  always @(posedge en) begin
    t_en_rise = $realtime;
    en_rises++;
  end
  always @(negedge en) begin
    t_en_fall = $realtime;
    en_falls++;
  end
  always @(posedge lor) begin
    t_lor_rise = $realtime;
    lor_rises++;
  end
  always @(negedge lor) t_lor_fall = $realtime;
  always @(posedge dut.u_watchdog.clr) begin
    t_watch_clr = $realtime;
    watch_clrs++;
  end
  always @(posedge dut.u_watchdog.preset) t_watch_preset = $realtime;
  always @(posedge dut.u_watchdog.watch_clk) begin
    t_watch_rise_before = t_watch_rise;
    t_watch_rise = $realtime;
  end
  initial forever begin
    @(s);
    t_s_change = $realtime;
  end
  initial forever begin
    @(band);
    t_band_change = $realtime;
  end
  always @(negedge off) t_off_fall = $realtime;
  always @(posedge off) t_off_rise = $realtime;
  always @(posedge preset) t_preset_rise = $realtime;
  always @(posedge clr) t_clr_rise = $realtime;
  always @(negedge arm) t_arm_fall = $realtime;
  always @(negedge hold) t_hold_clear = $realtime;
  always @(posedge align) begin
    t_align_rise = $realtime;
    align_rises++;
  end
  always @(negedge align) begin
    t_align_fall = $realtime;
    if (t_align_fall - t_align_rise > longest_align) longest_align = t_align_fall - t_align_rise;
  end

  bit arm_at_flag = 1'b0;
  always @(posedge lor) begin
    #0.01;
    arm_at_flag = arm;
  end

  // lock rule seen from outside: equal windows in a row before each declaration, judged
  // half a cycle before the edge that takes the verdict
  int windows_run = 0;
  int held_run = 0;
  int held_run_at_storm = 0;
  int held_run_max = 0;
  int hold_lor_run = 0;
  int hold_lor_run_max = 0;
  int declarations = 0;
  int declarations_not_four = 0;
  int last_run_before_lock = -1;

  always @(negedge ref_logic) begin
    if (dut.u_lockdet.close || !dut.u_lockdet.released) windows_run = 0;
    else if (dut.u_lockdet.counted && !dut.u_lockdet.lock) begin
      if (dut.u_lockdet.discard) windows_run = 0;
      else if (dut.u_lockdet.window_count == 8'd32 && !dut.u_lockdet.window_wide
               && !dut.wide_ref)
        windows_run++;
      else windows_run = 0;
    end
    if (dut.u_lockdet.counted && dut.u_lockdet.lost) drops_by_accumulator++;
    if (dut.u_lockdet.counted) begin
      if ((dut.u_lockdet.window_hold || dut.hold_ref)
          && !(dut.u_lockdet.window_lor || dut.lor_ref || dut.lor_event))
        held_run++;
      else held_run = 0;
      if (held_run > held_run_max) held_run_max = held_run;
      if ((dut.u_lockdet.window_hold || dut.hold_ref)
          && (dut.u_lockdet.window_lor || dut.lor_ref || dut.lor_event))
        hold_lor_run++;
      else hold_lor_run = 0;
      if (hold_lor_run > hold_lor_run_max) hold_lor_run_max = hold_lor_run;
    end
    if (dut.u_lockdet.counted && dut.u_lockdet.storm) begin
      drops_by_storm++;
      held_run_at_storm = held_run;
    end
  end

  always @(posedge dut.locked) begin
    declarations++;
    last_run_before_lock = windows_run;
    if (windows_run != 4) declarations_not_four++;
  end

  // settling and count windows of the start-up sequence
  int settle_entries = 0;
  int count_entries = 0;

  int state_at_close = 0;

  always @(negedge ref_logic) begin
    if (dut.sequence_close) state_at_close = int'(dut.u_startup.state);
    if (dut.u_startup.state == 3'(STATE_SETTLE) && dut.u_startup.timer == 5'd0) settle_entries++;
    if (dut.u_startup.state == 3'(STATE_COUNT) && dut.u_startup.timer == 5'd0) count_entries++;
  end

  // the kept band against the opening of the preset, over every sequence of the bench
  real band_to_open_min = 1.0e9;
  always @(negedge dut.sequence_preset)
    if (!dut.u_startup.band_force && $realtime - t_band_change < band_to_open_min)
      band_to_open_min = $realtime - t_band_change;

  real t_frame_done = 0.0;

  task automatic check(input string name, input bit ok, input string reason);
    checks++;
    if (ok) $display("check %s pass", name);
    else begin
      failures++;
      $display("check %s fail: %s", name, reason);
    end
  endtask

  task automatic value(input string name, input real number);
    $display("value %s = %0.4f", name, number);
  endtask

  // SPI frame, mode 0; the reference can be stopped after one bit and resumed after another,
  // and csn can end the frame after a given bit with the reference running
  task automatic spi_frame(input bit read, input logic [6:0] address, input logic [7:0] data,
                           output logic [7:0] answer, input int stop_after = -1,
                           input int resume_after = -1, input bit cut = 1'b0,
                           input int csn_after = -1);
    logic [15:0] frame;
    logic [15:0] received;
    frame = {read, address, data};
    received = '0;
    csn = 1'b0;
    mosi = frame[15];
    #(SPI_HALF);
    for (int index = 15; index >= 0; index--) begin
      received[index] = miso;
      sclk = 1'b1;
      if (index == 0) t_frame_done = $realtime;
      #(SPI_HALF);
      sclk = 1'b0;
      if (15 - index == stop_after) model.stop_request = 2;
      if (15 - index == resume_after) model.resume();
      if (cut && 15 - index == stop_after) break;
      if (15 - index == csn_after) break;
      if (index > 0) mosi = frame[index-1];
      #(SPI_HALF);
    end
    csn = 1'b1;
    mosi = 1'b0;
    #(2.0 * SPI_HALF);
    answer = received[7:0];
  endtask

  task automatic spi_write(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    spi_frame(1'b0, address, data, ignored);
  endtask

  task automatic spi_read(input logic [6:0] address, output logic [7:0] data);
    spi_frame(1'b1, address, 8'h00, data);
  endtask

  // case start: model settings, then reset held for 200 ns
  task automatic power_up(input real scale, input real extra = 0.0, input real ratio = 0.0,
                          input real shift = 0.0);
    rst_n = 1'b0;
    csn = 1'b1;
    sclk = 1'b0;
    mosi = 1'b0;
    ref_skew = 0.0;
    div_skew = 0.0;
    div_jitter = 0.0;
    model.td_scale = scale;
    model.drift_per_slot = 0.0;
    model.ref_delay = 0.0;
    model.ratio = ratio;
    model.ref_stopped = 1'b0;
    model.stop_request = 0;
    model.stop_countdown = 0;
    model.waiting_return = 1'b0;
    model.v1 = VMID;
    model.v2 = VMID;
    #1;
    // a hold flop that powers up set
    model.hold = 1'b1;
    if (shift != 0.0) begin
      model.phase = model.phase_at($realtime) + shift;
      model.phase_time = $realtime;
    end
    #(199.0 + extra);
    rst_n = 1'b1;
    t_release = $realtime;
    t_lock_rise = -1.0;
    t_lock_fall = -1.0;
    t_en_rise = -1.0;
    t_en_fall = -1.0;
    t_lor_rise = -1.0;
    t_lor_fall = -1.0;
    t_watch_clr = -1.0;
    t_watch_preset = -1.0;
    t_off_fall = -1.0;
    t_align_rise = -1.0;
    t_align_fall = -1.0;
    longest_lock = 0.0;
    longest_align = 0.0;
    lock_rises = 0;
    lock_falls = 0;
    en_rises = 0;
    en_falls = 0;
    lor_rises = 0;
    watch_clrs = 0;
    align_rises = 0;
    drops_by_accumulator = 0;
    drops_by_storm = 0;
    model.hold_count = 0;
    model.wide_count = 0;
    model.align_holds = 0;
  endtask

  task automatic wait_until_lock(input real timeout, output bit ok);
    real begin_time;
    begin_time = $realtime;
    ok = 1'b0;
    while ($realtime - begin_time < timeout) begin
      #(PERIOD);
      if (lock) begin
        ok = 1'b1;
        return;
      end
    end
  endtask

  function automatic real magnitude(input real number);
    return number < 0.0 ? -number : number;
  endfunction

  function automatic real divided_error();
    return model.f_ring / real'(2 * (10 + int'(s))) / F_REF - 1.0;
  endfunction

  // C that the law needs in a band for the present N
  function automatic real c_needed(input int code);
    real target;
    target = F_REF * real'(2 * (10 + int'(s)));
    return (1.0e12 / (target * model.td_ps[code] * model.td_scale) - 6.0) / 4.0;
  endfunction

  // Td scale at which a band needs a given C at N = 24
  function automatic real scale_for(input int code, input real c);
    return 1.0e12 / ((6.0 + 4.0 * c) * 3.0e9) / model.td_ps[code];
  endfunction

  task automatic restart_at(input int swallow, output real t_command);
    spi_write(7'h01, 8'(swallow));
    spi_write(7'h00, 8'h13);
    t_command = $realtime - 2.0 * SPI_HALF;
  endtask

  task automatic force_band(input int code, output real t_command);
    spi_write(7'h03, 8'(code));
    spi_write(7'h00, 8'h17);
    t_command = $realtime - 2.0 * SPI_HALF;
  endtask

  // outage of the reference, stopping high or low, and its return
  task automatic outage(input bit high, input real length);
    model.stop_request = high ? 1 : 2;
    `WAIT_FOR(model.ref_stopped, 100.0)
    #(length);
    model.resume();
  endtask

  // flag delay in watchdog samples (one a divided edge) from the last change of the Gray value,
  // which is the last falling reference edge
  function automatic real samples_to_flag();
    real last_change;
    last_change = ref_clk ? model.last_ref_edge - PERIOD / 2.0 : model.last_ref_edge;
    return (t_lor_rise - last_change) / ((t_watch_rise - t_watch_rise_before) / 2.0);
  endfunction

  // phase of the last reference edge in the watchdog's cycle, from its rising edge before it
  function automatic real watch_phase();
    real rise;
    rise = t_watch_rise <= model.last_ref_edge ? t_watch_rise : t_watch_rise_before;
    return (model.last_ref_edge - rise) / (t_watch_rise - t_watch_rise_before);
  endfunction

  // ---------------------------------------------------------------- cases

  task automatic case_cold_start();
    bit ok;
    bit clear_first;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    clear_first = t_hold_clear >= 0.0 && t_hold_clear < t_off_fall;
    #(200.0);
    value("cold_start_us", ok ? (t_lock_rise - t_release) / 1000.0 : -1.0);
    check("cold_start_n24", ok && t_lock_rise - t_release <= 5000.0 && band == 3'd4 && s == 3'd2
          && en && lor_rises == 0 && !dut.cal_fail && clear_first
          && magnitude(divided_error()) < 1e-3,
          $sformatf("lock %0d at %0.0f ns, band %0d, s %0d, en %0d, lor %0d, hold cleared first %0d",
                    ok, t_lock_rise - t_release, band, s, en, lor_rises, clear_first));
  endtask

  // reset released at 16 phases of the reference and the divided clock
  task automatic case_reset_phases();
    int flags;
    int aligns;
    flags = 0;
    aligns = 0;
    for (int offset = 0; offset < 16; offset++) begin
      power_up(1.0, 2.0 * real'(offset) + 0.3);
      #(600.0);
      flags += lor_rises;
      aligns += align_rises;
    end
    check("reset_no_flag", flags == 0 && aligns == 0,
          $sformatf("%0d flags and %0d align rises after reset release", flags, aligns));
  endtask

  logic [2:0] band_n20 = 3'd7;

  task automatic case_restart(input string name, input int swallow);
    bit ok;
    real t_command;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(500.0);
    restart_at(swallow, t_command);
    #(100.0);
    wait_until_lock(6000.0, ok);
    #(200.0);
    value({name, "_us"}, ok ? (t_lock_rise - t_command) / 1000.0 : -1.0);
    if (swallow == 0) band_n20 = band;
    check(name, ok && t_lock_rise - t_command <= 5000.0 && s == 3'(swallow) && en
          && magnitude(divided_error()) < 1e-3,
          $sformatf("lock %0d at %0.0f ns after restart, s %0d, band %0d, en %0d, error %0.4f",
                    ok, t_lock_rise - t_command, s, band, en, divided_error()));
  endtask

  task automatic case_cal_fail();
    logic [7:0] status;
    power_up(0.40);
    #(1800.0 + 64.0 * WINDOW + 1000.0);
    spi_read(7'h04, status);
    check("cal_fail", dut.cal_fail && status[2] && !status[0] && en_rises == 0 && !en
          && lock_rises == 0,
          $sformatf("cal_fail %0d, status 0x%02h, en rises %0d, lock rises %0d", dut.cal_fail,
                    status, en_rises, lock_rises));
  endtask

  task automatic case_r1();
    bit ok;
    int clrs;
    int holds;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    clrs = watch_clrs;
    holds = model.hold_count;
    #(10000.0);
    check("R1_steady_lock", ok && lor_rises == 0 && lock_falls == 0 && watch_clrs == clrs
          && model.hold_count == holds && en && align_rises == 0,
          $sformatf("lock %0d, lor rises %0d, lock falls %0d, holds %0d, align rises %0d", ok,
                    lor_rises, lock_falls, model.hold_count - holds, align_rises));
  endtask

  // in lock the watchdog's samples sit on the reference, so its whole cycle is four reference
  // periods (two watchdog clocks, four Gray values), and the stop is placed after each of the
  // eight edges in it
  task automatic case_r2();
    bit  ok;
    bit  all_ok;
    real periods;
    real samples;
    real shortest;
    real longest;
    int  rises;
    string reason;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    all_ok = ok;
    shortest = 1.0e9;
    longest = 0.0;
    reason = "";
    for (int edge_index = 0; edge_index < 8; edge_index++) begin
      #(500.0);
      @(posedge dut.u_watchdog.watch_clk);
      rises = lor_rises;
      model.stop_countdown = edge_index + 1;
      `WAIT_FOR(model.ref_stopped, 100.0)
      #(300.0);
      periods = (t_lor_rise - model.last_ref_edge) / PERIOD;
      samples = samples_to_flag();
      if (ref_clk) $display("value R2_edge%0d_high_periods = %0.4f", edge_index, periods);
      else $display("value R2_edge%0d_low_periods = %0.4f", edge_index, periods);
      if (lor_rises != rises + 1 || periods < 5.0 || periods > 8.0 || samples <= 7.0
          || samples > 8.01) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" edge %0d: %0.3f periods, %0.3f samples, %0d flags;",
                                    edge_index, periods, samples, lor_rises - rises)};
      end
      if (periods < shortest) shortest = periods;
      if (periods > longest) longest = periods;
      model.resume();
      wait_until_lock(3500.0, ok);
      if (!ok) begin
        all_ok = 1'b0;
        reason = {reason, " no relock;"};
      end
    end
    value("R2_shortest_periods", shortest);
    value("R2_longest_periods", longest);
    check("R2_flag_time", all_ok, reason);
  endtask

  task automatic case_r3(input string name, input real scale, input int swallow,
                         input int expected);
    bit ok;
    real t_command;
    power_up(scale);
    wait_until_lock(6000.0, ok);
    #(300.0);
    restart_at(swallow, t_command);
    #(100.0);
    wait_until_lock(6000.0, ok);
    #(200.0);
    value({name, "_c"}, model.c_now);
    check(name, ok && band == 3'(expected) && !dut.cal_fail && magnitude(divided_error()) < 1e-3,
          $sformatf("lock %0d, band %0d (expected %0d), cal_fail %0d", ok, band, expected,
                    dut.cal_fail));
  endtask

  // the reference held low through one rising edge
  task automatic miss_one();
    model.stop_request = 2;
    `WAIT_FOR(model.ref_stopped, 100.0)
    #(PERIOD / 2.0 + 1.0);
    model.resume();
  endtask

  task automatic case_r8();
    bit ok;
    real t_miss;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    miss_one();
    `WAIT_FOR(model.hold_count > 0, 100.0)
    t_miss = model.hold_time;
    #(3000.0);
    value("R8_hold_ns", t_watch_clr - t_miss);
    value("R8_align_ns", longest_align);
    check("R8_single_miss", ok && model.hold_count == 1 && t_watch_clr > t_miss
          && t_watch_clr - t_miss < 200.0 && !hold && lor_rises == 0 && lock_falls == 0
          && en_falls == 0 && lock && magnitude(divided_error()) < 1e-3 && align_rises == 1
          && t_align_rise >= t_watch_clr && longest_align <= 3.0 * PERIOD + 1.0,
          $sformatf("holds %0d, clr %0.1f ns after the hold, lor %0d, lock falls %0d, en falls %0d, align rises %0d for %0.1f ns",
                    model.hold_count, t_watch_clr - t_miss, lor_rises, lock_falls, en_falls,
                    align_rises, longest_align));
  endtask

  task automatic case_s1();
    bit ok;
    bit locked_first;
    real t_drift;
    real t_command;
    real short;
    real bound;
    int  rises;
    int  falls;
    // band 2 locks at C = 0.02, and 2 % slower is out of its reach
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    force_band(2, t_command);
    model.td_scale = scale_for(2, 0.02);
    #(100.0);
    wait_until_lock(6000.0, locked_first);
    #(500.0);
    t_drift = $realtime;
    model.drift_limit = 1.02 * model.td_scale;
    model.drift_per_slot = 0.02 * model.td_scale / 250.0;
    #(12000.0);
    check("S1_drift", locked_first && lock_falls >= 1 && t_lock_fall > t_drift && !lock && !en
          && lor_rises == 0,
          $sformatf("first lock %0d, lock falls %0d, lock %0d, en %0d", locked_first, lock_falls,
                    lock, en));

    // a band whose top lies 0.05 % short of the target: the pulses stay short for several
    // windows, so lock is declared and only the accumulator can drop it
    short = 0.0005;
    power_up(1.0e12 / (6.0 * (1.0 - short) * 3.0e9) / 53.50);
    wait_until_lock(6000.0, ok);
    force_band(2, t_command);
    #(200.0);
    longest_lock = 0.0;
    rises = lock_rises;
    falls = drops_by_accumulator;
    #(60000.0);
    if (lock && $realtime - t_lock_rise > longest_lock) longest_lock = $realtime - t_lock_rise;
    bound = 2.0 / short * PERIOD + 2.0 * WINDOW;
    value("S1_short_band_lock_windows", longest_lock / WINDOW);
    check("S1_short_band", lock_rises > rises && drops_by_accumulator > falls
          && longest_lock <= bound && longest_lock > 0.0 && band == 3'd2,
          $sformatf("locks after the restart %0d, drops by the accumulator %0d, lock held %0.1f windows at most (bound %0.1f), band %0d",
                    lock_rises - rises, drops_by_accumulator - falls, longest_lock / WINDOW,
                    bound / WINDOW, band));
  endtask

  task automatic case_s2();
    bit ok;
    int falls;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    falls = en_falls;
    outage(1'b0, 1000.0);
    wait_until_lock(3000.0, ok);
    #(1000.0);
    check("S2_gate_held", ok && en_falls == falls && en && lor_rises == 1,
          $sformatf("relock %0d, en falls %0d, lor rises %0d", ok, en_falls - falls, lor_rises));

    // lor_gate closes it through the outage
    spi_write(7'h00, 8'h0b);
    #(500.0);
    falls = en_falls;
    outage(1'b0, 1000.0);
    wait_until_lock(3000.0, ok);
    #(500.0);
    check("S2_lor_gate", ok && en_falls == falls + 1 && t_en_fall >= t_lor_rise
          && t_en_fall - t_lor_rise < 1.0 && en,
          $sformatf("relock %0d, en falls %0d, en fell %0.1f ns after lor", ok, en_falls - falls,
                    t_en_fall - t_lor_rise));
  endtask

  task automatic case_s3();
    bit ok;
    bit held;
    real t_command;
    int rises;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(500.0);
    spi_write(7'h01, 8'd0);
    held = 1'b1;
    for (int step = 0; step < 40; step++) begin
      #(50.0);
      if (s != 3'd2 || !en || !lock) held = 1'b0;
    end
    rises = en_rises;
    spi_write(7'h00, 8'h13);
    t_command = $realtime;
    wait_until_lock(6000.0, ok);
    #(100.0);
    check("S3_shadow_ndiv", ok && held && s == 3'd0 && t_en_fall < t_s_change
          && t_en_fall <= t_command && en_rises == rises + 1 && t_en_rise >= t_lock_rise
          && magnitude(divided_error()) < 1e-3,
          $sformatf("s held %0d, en fell %0.1f ns before s changed, en rises %0d, lock %0d",
                    held, t_s_change - t_en_fall, en_rises - rises, ok));
  endtask

  // the 1 ms outage is simulated in full, slot by slot, with the divided clock running through it
  task automatic case_s4();
    bit  ok;
    bit  held;
    bit  gated;
    real t_return;
    int  aligns;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    model.stop_request = 2;
    `WAIT_FOR(model.ref_stopped, 100.0)
    #(4000.0);
    held = 1'b1;
    for (int step = 0; step < 996; step++) begin
      #(1000.0);
      if (magnitude(model.v2 - VMID) > 1e-4 || !preset || !off || en || arm) held = 1'b0;
    end
    aligns = align_rises;
    model.resume();
    `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
    t_return = model.first_return_edge;
    gated = 1'b1;
    while ($realtime - t_return < 3500.0 && !lock) begin
      #(1.0);
      if ((en || arm) && !lock) gated = 1'b0;
    end
    ok = lock;
    #(100.0);
    value("S4_preset_after_flag_us", (t_watch_preset - t_lor_rise) / 1000.0);
    value("S4_relock_us", ok ? (t_lock_rise - t_return) / 1000.0 : -1.0);
    check("S4_long_outage", ok && held && gated && t_lock_rise - t_return <= 3000.0 && en
          && t_en_fall < t_watch_preset && align_rises == aligns,
          $sformatf("vctrl held at vmid %0d, relock %0d after %0.0f ns, gated until lock %0d, en %0d, en fell %0.1f ns before the preset, align rises %0d",
                    held, ok, t_lock_rise - t_return, gated, en, t_watch_preset - t_en_fall,
                    align_rises - aligns));
  endtask

  task automatic case_s5(input string name, input real scale, input int expected);
    bit  ok;
    real kept;
    real neighbour;
    power_up(scale);
    wait_until_lock(6000.0, ok);
    #(300.0);
    kept = model.c_now;
    neighbour = c_needed(expected == 4 ? 5 : 4);
    value({name, "_c"}, kept);
    value({name, "_neighbour_c"}, neighbour);
    check(name, ok && band == 3'(expected) && magnitude(kept - 0.5) < magnitude(neighbour - 0.5),
          $sformatf("lock %0d, band %0d (expected %0d), C %0.3f against %0.3f", ok, band,
                    expected, kept, neighbour));
  endtask

  task automatic case_s6();
    bit  ok;
    bit  all_ok;
    int  clrs;
    real t_return;
    real charge;
    string reason;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    all_ok = ok;
    reason = "";
    for (int edge_index = 0; edge_index < 4; edge_index++) begin
      #(800.0);
      @(posedge dut.u_watchdog.watch_clk);
      repeat (edge_index / 2) @(posedge ref_clk);
      model.stop_request = edge_index % 2 == 0 ? 1 : 2;
      `WAIT_FOR(model.ref_stopped, 100.0)
      clrs = watch_clrs;
      #(20.0);
      charge = model.charge_total;
      #(380.0);
      charge = model.charge_total - charge;
      if (watch_clrs != clrs || magnitude(charge) > 1e-18 || !off) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" edge %0d: clr pulses %0d, pump charge %0.3g C;",
                                    edge_index, watch_clrs - clrs, charge)};
      end
      model.resume();
      `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
      t_return = model.first_return_edge;
      wait_until_lock(3000.0, ok);
      if (!ok || watch_clrs != clrs + 1 || t_watch_clr < t_return) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" edge %0d: relock %0d, clr pulses %0d;", edge_index, ok,
                                    watch_clrs - clrs)};
      end
    end
    check("S6_stale_changes", all_ok, reason);
  endtask

  task automatic case_l2();
    bit ok;
    int holds;
    int wides;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    holds = model.hold_count;
    wides = model.wide_count;
    model.ref_delay = 1.0;
    #(6000.0);
    check("L2_lag", ok && model.wide_count > wides && model.hold_count == holds && lock
          && lock_falls == 0 && en_falls == 0,
          $sformatf("wide samples %0d, holds %0d, lock falls %0d, en falls %0d",
                    model.wide_count - wides, model.hold_count - holds, lock_falls, en_falls));
  endtask

  // DN stuck through a flag and then through the long outage's close, which disarms the hold
  task automatic case_f1();
    bit  ok;
    real charge;
    bit  tristated;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    model.stop_request = 1;
    `WAIT_FOR(model.ref_stopped, 100.0)
    `WAIT_FOR(hold, 100.0)
    #(1.0);
    charge = model.charge_total;
    tristated = 1'b1;
    for (int step = 0; step < 400; step++) begin
      #(10.0);
      if (!hold || !model.dn) tristated = 1'b0;
    end
    charge = model.charge_total - charge;
    model.resume();
    wait_until_lock(3000.0, ok);
    check("F1_dn_stuck", ok && tristated && arm_at_flag && t_arm_fall > t_lor_rise + 2990.0
          && lor_rises == 1 && magnitude(charge) < 1e-18,
          $sformatf("hold and dn held %0d, charge after the hold %0.3g C, arm at flag %0d, disarmed %0.0f ns after it, relock %0d",
                    tristated, charge, arm_at_flag, t_arm_fall - t_lor_rise, ok));
  endtask

  task automatic case_f2();
    bit  ok;
    bit  first_ok;
    real t_return;
    // outage in the band search
    power_up(1.0);
    #(600.0);
    outage(1'b0, 500.0);
    `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
    t_return = model.first_return_edge;
    wait_until_lock(6000.0, ok);
    check("F2_search", ok && lor_rises == 1 && !lor && t_lock_rise - t_return <= 5000.0,
          $sformatf("lor rises %0d, lock %0d at %0.0f ns after the return", lor_rises, ok,
                    t_lock_rise - t_return));

    // outage in the relock that follows another
    #(1000.0);
    outage(1'b0, 500.0);
    `WAIT_FOR(!lor, 3000.0)
    #(200.0);
    first_ok = !lock && arm;
    outage(1'b0, 500.0);
    `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
    t_return = model.first_return_edge;
    wait_until_lock(3000.0, ok);
    check("F2_relock", ok && first_ok && lor_rises == 3 && !lor && !off,
          $sformatf("second outage in the armed relock %0d, lor rises %0d, relock %0d", first_ok,
                    lor_rises, ok));
  endtask

  task automatic case_f3();
    bit  ok;
    real t_return;
    int  falls;
    int  flags;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    miss_one();
    #(5000.0);
    miss_one();
    #(3000.0);
    check("F3_two_misses", ok && model.hold_count == 2 && lock_falls == 0 && en_falls == 0
          && lor_rises == 0,
          $sformatf("holds %0d, lock falls %0d, en falls %0d, lor %0d", model.hold_count,
                    lock_falls, en_falls, lor_rises));

    // three missing pulses in a row, shorter than the flag
    model.stop_request = 2;
    `WAIT_FOR(model.ref_stopped, 100.0)
    #(2.0 * PERIOD + PERIOD / 2.0 + 1.0);
    model.resume();
    #(3000.0);
    check("F3_burst", lock_falls == 0 && en_falls == 0 && lor_rises == 0 && lock,
          $sformatf("lock falls %0d, en falls %0d, lor %0d", lock_falls, en_falls, lor_rises));

    // five missing pulses leave the Gray value still for 6 periods, which the watchdog flags;
    // the gate stays open and the accumulator never drops lock
    falls = lock_falls;
    model.stop_request = 2;
    `WAIT_FOR(model.ref_stopped, 100.0)
    #(4.0 * PERIOD + PERIOD / 2.0 + 1.0);
    model.resume();
    `WAIT_FOR(lor, 100.0)
    wait_until_lock(3000.0, ok);
    #(1000.0);
    check("F3_burst_five", ok && en_falls == 0 && drops_by_accumulator == 0 && lock
          && lock_falls == falls + 1 && lor_rises == 1,
          $sformatf("relock %0d, en falls %0d, accumulator drops %0d, lock falls %0d, lor %0d, lock %0d at the end", ok,
                    en_falls, drops_by_accumulator, lock_falls - falls, lor_rises, lock));

    // the longest outage that keeps the gate open, 2.5 us
    falls = lock_falls;
    flags = lor_rises;
    outage(1'b0, 2500.0);
    `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
    t_return = model.first_return_edge;
    wait_until_lock(3000.0, ok);
    #(3000.0);
    check("F3_outage", ok && en_falls == 0 && lor_rises == flags + 1 && lock
          && lock_falls == falls + 1 && drops_by_accumulator == 0,
          $sformatf("relock %0d after %0.0f ns, en falls %0d, lock falls %0d, accumulator drops %0d",
                    ok, t_lock_rise - t_return, en_falls, lock_falls - falls,
                    drops_by_accumulator));
  endtask

  task automatic case_f4();
    bit  ok;
    real v_flag;
    bit  held;
    real t_command;
    // band 4 forced where it locks near C = 0.3
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    force_band(4, t_command);
    model.td_scale = 1.106;
    #(100.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    value("F4_lock_c", model.c_now);
    model.stop_request = 2;
    `WAIT_FOR(model.ref_stopped, 100.0)
    `WAIT_FOR(lor, 300.0)
    v_flag = model.v2;
    held = 1'b1;
    for (int step = 0; step < 290; step++) begin
      #(10.0);
      if (magnitude(model.v2 - v_flag) > 1e-3 || preset) held = 1'b0;
    end
    #(2000.0);
    model.resume();
    wait_until_lock(3000.0, ok);
    value("F4_preset_after_flag_us", (t_watch_preset - t_lor_rise) / 1000.0);
    check("F4_vmid_preset", ok && held && t_watch_preset - t_lor_rise >= 2990.0
          && t_watch_preset - t_lor_rise <= 3030.0 && magnitude(v_flag - VMID) > 0.05,
          $sformatf("preset %0.1f ns after the flag, vctrl held %0d, relock %0d",
                    t_watch_preset - t_lor_rise, held, ok));
  endtask

  task automatic read_registers(output logic [7:0] data[4]);
    for (int address = 0; address < 4; address++) spi_read(7'(address), data[address]);
  endtask

  // every writable register written and read back after frames cut by an outage
  task automatic case_f6();
    bit ok;
    logic [7:0] answer;
    logic [7:0] first[4];
    logic [7:0] middle[4];
    logic [7:0] second[4];
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(500.0);
    // the reference stops after six bits and returns while csn is high
    spi_frame(1'b0, 7'h01, 8'h03, answer, 5);
    #(400.0);
    model.resume();
    #(300.0);
    spi_write(7'h00, 8'h0b);
    spi_write(7'h01, 8'h01);
    spi_write(7'h02, 8'h05);
    spi_write(7'h03, 8'h06);
    read_registers(first);

    // the reference stops in one frame and returns inside the next, which is dropped too
    spi_frame(1'b0, 7'h02, 8'h02, answer, 5);
    #(300.0);
    spi_frame(1'b0, 7'h01, 8'h04, answer, -1, 4);
    #(300.0);
    read_registers(middle);
    spi_write(7'h00, 8'h03);
    spi_write(7'h01, 8'h02);
    spi_write(7'h02, 8'h04);
    spi_write(7'h03, 8'h04);
    read_registers(second);
    check("F6_cut_frame", first[0] == 8'h0b && first[1] == 8'h01 && first[2] == 8'h05
          && first[3] == 8'h06 && middle[0] == 8'h0b && middle[1] == 8'h01
          && middle[2] == 8'h05 && middle[3] == 8'h06 && second[0] == 8'h03
          && second[1] == 8'h02 && second[2] == 8'h04 && second[3] == 8'h04,
          $sformatf("CTRL NDIV ICP BAND %02h %02h %02h %02h, after the second cut %02h %02h %02h %02h, restored %02h %02h %02h %02h",
                    first[0], first[1], first[2], first[3], middle[0], middle[1], middle[2],
                    middle[3], second[0], second[1], second[2], second[3]));
  endtask

  task automatic case_csn_cut();
    logic [7:0] answer;
    logic [7:0] icp_read;
    logic [7:0] ndiv_read;
    power_up(1.0);
    #(300.0);
    spi_write(7'h02, 8'h03);
    // csn rises after twelve bits with the reference running
    spi_frame(1'b0, 7'h02, 8'h05, answer, -1, -1, 1'b0, 11);
    spi_write(7'h01, 8'h01);
    spi_read(7'h02, icp_read);
    spi_read(7'h01, ndiv_read);
    check("G4_csn_cut_frame", icp_read == 8'h03 && ndiv_read == 8'h01,
          $sformatf("ICP 0x%02h (expected 0x03), NDIV 0x%02h (expected 0x01)", icp_read,
                    ndiv_read));
  endtask

  task automatic case_spi();
    bit ok;
    logic [7:0] data[5];
    logic [7:0] answer;
    bit  good;
    string reason;
    power_up(1.0);
    #(100.0);
    for (int address = 0; address < 4; address++) spi_read(7'(address), data[address]);
    good = data[0] == 8'h03 && data[1] == 8'h02 && data[2] == 8'h04 && data[3] == 8'h04;
    reason = $sformatf("reset values 0x%02h 0x%02h 0x%02h 0x%02h;", data[0], data[1], data[2],
                       data[3]);
    wait_until_lock(6000.0, ok);
    #(300.0);
    spi_read(7'h04, answer);
    if (answer != 8'h01) begin
      good = 1'b0;
      reason = {reason, $sformatf(" STATUS in lock 0x%02h;", answer)};
    end

    // read and write
    spi_write(7'h01, 8'h03);
    spi_read(7'h01, answer);
    if (answer != 8'h03) begin good = 1'b0; reason = {reason, " NDIV 3;"}; end
    spi_write(7'h01, 8'h07);
    spi_read(7'h01, answer);
    if (answer != 8'h04) begin good = 1'b0; reason = {reason, " NDIV clamp;"}; end
    spi_write(7'h02, 8'hfe);
    spi_read(7'h02, answer);
    if (answer != 8'h06) begin good = 1'b0; reason = {reason, " ICP 6;"}; end
    spi_write(7'h03, 8'h02);
    spi_read(7'h03, answer);
    if (answer != 8'h02 || band != 3'd4 || s != 3'd2 || icp != 3'd4) begin
      good = 1'b0;
      reason = {reason, " BAND or a live output;"};
    end
    spi_write(7'h00, 8'h0b);
    spi_read(7'h00, answer);
    if (answer != 8'h0b) begin good = 1'b0; reason = {reason, " CTRL;"}; end
    spi_write(7'h04, 8'hff);
    spi_read(7'h04, answer);
    if (answer != 8'h01) begin good = 1'b0; reason = {reason, " STATUS written;"}; end

    // unused addresses
    spi_write(7'h05, 8'h55);
    spi_write(7'h7f, 8'hff);
    spi_read(7'h05, data[0]);
    spi_read(7'h7f, data[1]);
    spi_read(7'h00, data[2]);
    spi_read(7'h01, data[3]);
    spi_read(7'h02, data[4]);
    if (data[0] != 8'h00 || data[1] != 8'h00 || data[2] != 8'h0b || data[3] != 8'h04
        || data[4] != 8'h06) begin
      good = 1'b0;
      reason = {reason, " unused address;"};
    end

    // restart clears itself, lor_seen clears on read
    spi_write(7'h03, 8'h04);
    spi_write(7'h01, 8'h02);
    spi_write(7'h02, 8'h04);
    spi_write(7'h00, 8'h13);
    spi_read(7'h00, answer);
    if (answer != 8'h03) begin good = 1'b0; reason = {reason, " restart bit;"}; end
    wait_until_lock(6000.0, ok);
    #(500.0);
    outage(1'b0, 300.0);
    wait_until_lock(3000.0, ok);
    #(300.0);
    spi_read(7'h04, data[0]);
    spi_read(7'h04, data[1]);
    if (data[0] != 8'h11 || data[1] != 8'h01) begin
      good = 1'b0;
      reason = {reason, $sformatf(" lor_seen 0x%02h then 0x%02h;", data[0], data[1])};
    end
    check("SPI_registers", good && ok, reason);
  endtask

  // band 2 forced where the loop locks near C = 0.9, then the ring drifts 4 % fast
  task automatic case_g1();
    bit  ok;
    bit  locked_first;
    real t_command;
    real t_drift;
    real t_first_hold;
    real windows;
    real lock_c;
    int  storms;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    force_band(2, t_command);
    model.td_scale = scale_for(2, 0.92);
    #(100.0);
    wait_until_lock(6000.0, locked_first);
    #(1000.0);
    lock_c = model.c_now;
    t_drift = $realtime;
    storms = drops_by_storm;
    model.hold_count = 0;
    model.drift_limit = model.td_scale / 1.04;
    model.drift_per_slot = (model.drift_limit - model.td_scale) / 250.0;
    `WAIT_FOR(model.hold_count > 0, 12000.0)
    t_first_hold = model.hold_time;
    #(12000.0);
    windows = (t_lock_fall - t_first_hold) / WINDOW;
    value("G1_lock_c", lock_c);
    value("G1_windows_to_drop", windows);
    check("G1_hold_storm", locked_first && model.hold_count > 0 && lock_falls >= 1
          && t_lock_fall > t_first_hold && windows <= 3.0 + 5.0 / 32.0 && !lock && !en
          && lor_rises == 0 && drops_by_storm == storms + 1 && held_run_at_storm == 3,
          $sformatf("first lock %0d at C %0.3f, holds %0d, lock fell %0.2f windows after the first hold, storm drops %0d after %0d held windows, lock %0d, en %0d, lor %0d",
                    locked_first, lock_c, model.hold_count, windows, drops_by_storm - storms,
                    held_run_at_storm, lock, en, lor_rises));
  endtask

  // divided edge at static offsets around the rising reference edge, with jitter, in lock
  task automatic case_g2();
    bit  ok;
    bit  all_equal;
    int  verdicts;
    int  wrong;
    int  falls;
    real offset;
    real t_command;
    string reason;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    div_jitter = 0.05;
    wrong = 0;
    verdicts = 0;
    falls = lock_falls;
    reason = "";
    for (int step = 0; step <= 20; step++) begin
      offset = -1.0 + 0.1 * real'(step);
      ref_skew = div_jitter + (offset < 0.0 ? -offset : 0.0);
      div_skew = div_jitter + (offset > 0.0 ? offset : 0.0);
      // a window in which the offset moved can read 31 or 33 and is not judged
      @(posedge dut.u_lockdet.window_end);
      for (int window_index = 0; window_index < 6; window_index++) begin
        do @(negedge ref_logic); while (!dut.u_lockdet.counted);
        verdicts++;
        if (dut.u_lockdet.window_count != 8'd32) begin
          wrong++;
          reason = {reason, $sformatf(" %0.1f ns: %0d;", offset, dut.u_lockdet.window_count)};
        end
      end
    end
    all_equal = wrong == 0 && lock_falls == falls && lock;

    // a relock with the divided edge on the rising reference edge
    ref_skew = div_jitter;
    div_skew = div_jitter;
    restart_at(2, t_command);
    #(100.0);
    wait_until_lock(6000.0, ok);
    value("G2_windows", real'(verdicts));
    value("G2_windows_before_lock", real'(last_run_before_lock));
    check("G2_count_offsets", ok && all_equal && verdicts >= 126 && last_run_before_lock == 4,
          $sformatf("%0d of %0d window counts not 32:%s lock falls %0d, relock %0d after %0d equal windows",
                    wrong, verdicts, reason, lock_falls - falls, ok, last_run_before_lock));
    ref_skew = 0.0;
    div_skew = 0.0;
    div_jitter = 0.0;
  endtask

  // en falls on its own edge and band, preset, off and clr change at least one cycle later
  task automatic order_after(input string what, input real t_command, input bit band_moves,
                             inout bit ok, inout string reason);
    real first_other;
    first_other = 1.0e9;
    if (t_preset_rise > t_command && t_preset_rise < first_other) first_other = t_preset_rise;
    if (t_off_rise > t_command && t_off_rise < first_other) first_other = t_off_rise;
    if (t_clr_rise > t_command && t_clr_rise < first_other) first_other = t_clr_rise;
    if (t_band_change > t_command && t_band_change < first_other) first_other = t_band_change;
    if (!(t_en_fall > t_command && first_other - t_en_fall >= PERIOD - 0.01
          && t_preset_rise > t_command && t_off_rise > t_command && t_clr_rise > t_command
          && (!band_moves || t_band_change > t_command))) begin
      ok = 1'b0;
      reason = {reason, $sformatf(" %s: en fell %0.1f ns, preset %0.1f, off %0.1f, clr %0.1f, band %0.1f ns after the command;",
                                  what, t_en_fall - t_command, t_preset_rise - t_command,
                                  t_off_rise - t_command, t_clr_rise - t_command,
                                  t_band_change - t_command)};
    end
    $display("value G3_%s_edges = %0.4f", what, (first_other - t_en_fall) / PERIOD);
  endtask

  task automatic case_g3();
    bit  ok;
    bit  all_ok;
    real t_command;
    int  code;
    string reason;
    all_ok = 1'b1;
    reason = "";
    for (int pass = 0; pass < 2; pass++) begin
      code = pass == 0 ? 7 : 0;
      power_up(scale_for(code, 0.5));
      wait_until_lock(6000.0, ok);
      #(500.0);
      if (!ok || band != 3'(code)) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" band %0d: lock %0d at band %0d;", code, ok, band)};
      end
      spi_write(7'h00, 8'h13);
      t_command = t_frame_done;
      #(200.0);
      order_after($sformatf("restart_band%0d", code), t_command, 1'b1, all_ok, reason);
      wait_until_lock(6000.0, ok);
      #(500.0);
      spi_write(7'h00, 8'h02);
      t_command = t_frame_done;
      #(200.0);
      order_after($sformatf("stop_band%0d", code), t_command, 1'b0, all_ok, reason);
      if (band != 3'(code)) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" band %0d moved on stop;", code)};
      end
    end
    check("G3_gate_first", all_ok, reason);
  endtask

  // filter charge as a voltage over both capacitors, which only the pump can move
  function automatic real stored();
    return (model.C1 * model.v1 + model.C2 * model.v2) / (model.C1 + model.C2);
  endfunction

  // a second outage 0.5 us into the relock after a short one
  task automatic case_v2_second();
    bit  ok;
    bit  armed;
    real t_return;
    real t_hold_after;
    real charge;
    real v_flag;
    real drift;
    int  holds;
    int  falls;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    falls = en_falls;
    outage(1'b0, 1000.0);
    `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
    t_return = model.first_return_edge;
    armed = 1'b1;
    while ($realtime - t_return < 500.0) begin
      #(1.0);
      if (!arm) armed = 1'b0;
    end
    holds = model.hold_count;
    model.stop_request = 2;
    `WAIT_FOR(model.ref_stopped, 100.0)
    `WAIT_FOR(model.hold_count > holds, 100.0)
    t_hold_after = model.hold_time - model.last_div_edge;
    #(0.5);
    charge = model.charge_total;
    `WAIT_FOR(lor, 300.0)
    v_flag = stored();
    #(2000.0);
    charge = model.charge_total - charge;
    drift = stored() - v_flag;
    model.resume();
    wait_until_lock(3000.0, ok);
    #(200.0);
    value("V2_hold_after_edge_ns", t_hold_after);
    check("V2_second_outage", ok && armed && model.hold_count > holds
          && t_hold_after <= 3.0 && magnitude(charge) < 1e-18 && magnitude(drift) < 1e-6
          && lor_rises == 2 && en_falls == falls && en,
          $sformatf("armed through the relock %0d, hold %0.2f ns after the divided edge, charge after it %0.3g C, vctrl moved %0.3g V, lor rises %0d, en falls %0d, relock %0d",
                    armed, t_hold_after, charge, drift, lor_rises, en_falls - falls, ok));
  endtask

  // an outage longer than 3 us: gate closed before vmid, then a gated relock from vmid
  task automatic case_v2_long();
    bit  ok;
    bit  gated;
    real t_command;
    real t_return;
    int  aligns;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    force_band(4, t_command);
    model.td_scale = 1.106;
    #(100.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    model.stop_request = 2;
    `WAIT_FOR(model.ref_stopped, 100.0)
    #(4000.0);
    aligns = align_rises;
    model.resume();
    `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
    t_return = model.first_return_edge;
    gated = 1'b1;
    while ($realtime - t_return < 3500.0 && !lock) begin
      #(1.0);
      if ((en || arm || align) && !lock) gated = 1'b0;
    end
    ok = lock;
    #(200.0);
    value("V2_close_after_flag_us", (t_en_fall - t_lor_rise) / 1000.0);
    value("V2_preset_after_close_ns", t_watch_preset - t_en_fall);
    value("V2_long_relock_us", ok ? (t_lock_rise - t_return) / 1000.0 : -1.0);
    check("V2_long_outage", ok && gated && t_en_fall - t_lor_rise >= 2990.0
          && t_watch_preset > t_en_fall && t_arm_fall > t_lor_rise && t_arm_fall <= t_watch_preset
          && align_rises == aligns && t_lock_rise - t_return <= 3000.0 && en
          && t_en_rise >= t_lock_rise,
          $sformatf("en fell %0.1f ns after the flag and %0.1f ns before the preset, arm fell %0.1f ns after the flag, gated until lock %0d, align rises %0d, relock %0d after %0.0f ns, en %0d",
                    t_en_fall - t_lor_rise, t_watch_preset - t_en_fall, t_arm_fall - t_lor_rise,
                    gated, align_rises - aligns, ok, t_lock_rise - t_return, en));
  endtask

  // the reference returns for 3 to 8 periods at eight phases of the watchdog's cycle and stops
  // again; the second stop must be flagged with the divided clock running
  task automatic case_w1();
    bit  ok;
    bit  all_ok;
    real t_second;
    real latest;
    real periods;
    int  falls;
    string reason;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    all_ok = ok;
    latest = 0.0;
    falls = en_falls;
    reason = "";
    for (int length = 3; length <= 8; length++)
      for (int phase = 0; phase < 8; phase++) begin
        #(300.0);
        @(posedge dut.u_watchdog.watch_clk);
        model.stop_request = phase % 2 == 0 ? 1 : 2;
        `WAIT_FOR(model.ref_stopped, 100.0)
        #(200.0 + PERIOD * real'(phase / 2));
        model.stop_countdown = 2 * length;
        model.resume();
        `WAIT_FOR(model.ref_stopped, 200.0)
        t_second = model.last_ref_edge;
        #(16.0 * PERIOD);
        periods = lor ? (t_lor_rise > t_second ? (t_lor_rise - t_second) / PERIOD : 0.0) : -1.0;
        if (periods > latest) latest = periods;
        if (!lor || $realtime - model.last_div_edge > 20.0) begin
          all_ok = 1'b0;
          reason = {reason, $sformatf(" %0d periods, phase %0d: lor %0d, divided clock idle %0.1f ns;",
                                      length, phase, lor, $realtime - model.last_div_edge)};
        end
        #(200.0);
        model.resume();
        `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
        `WAIT_FOR(!align, 3.0 * PERIOD + 1.0)
        if (align) begin
          all_ok = 1'b0;
          reason = {reason, $sformatf(" %0d periods, phase %0d: align still high;", length, phase)};
        end
        wait_until_lock(3000.0, ok);
        if (!ok) begin
          all_ok = 1'b0;
          reason = {reason, $sformatf(" %0d periods, phase %0d: no relock;", length, phase)};
        end
      end
    value("W1_latest_flag_periods", latest);
    check("W1_return_stop", all_ok && en_falls == falls,
          $sformatf("%s en falls %0d", reason, en_falls - falls));
  endtask

  // the reference stopped after the first coming edge whose phase in the watchdog's cycle lies
  // in a given eighth, from the watchdog clock's own period; false when none comes in time
  task automatic stop_in_eighth(input int eighth, output bit found);
    real cycle;
    real next_edge;
    real phase;
    found = 1'b0;
    @(posedge dut.u_watchdog.watch_clk);
    @(posedge dut.u_watchdog.watch_clk);
    cycle = t_watch_rise - t_watch_rise_before;
    next_edge = 4.0 * $ceil(($realtime + 1.0 - model.RISE_AT) / 4.0) + model.RISE_AT;
    for (int index = 0; index < 64 && !found; index++) begin
      phase = (next_edge - t_watch_rise) / cycle;
      phase = phase - $floor(phase);
      if (phase >= real'(eighth) / 8.0 + 0.01 && phase < real'(eighth + 1) / 8.0 - 0.01) found = 1'b1;
      else next_edge += 4.0;
    end
    if (found) begin
      #(next_edge - 1.0 - $realtime);
      model.stop_request = ref_clk ? 2 : 1;
      `WAIT_FOR(model.ref_stopped, 10.0)
    end
  endtask

  // stops at eight phases of the watchdog's cycle during the search, with the divided clock
  // held at a share of its target; six equal samples and the synchroniser put the flag 7 to 8
  // sample intervals after the last Gray change, at most 8 / ratio periods
  task automatic case_v6(input string name, input real ratio);
    bit  all_ok;
    bit  searching;
    bit  found;
    real periods;
    real samples;
    real longest;
    real phase;
    int  phase_bins;
    int  rises;
    string reason;
    all_ok = 1'b1;
    longest = 0.0;
    phase_bins = 0;
    reason = "";
    for (int eighth = 0; eighth < 8; eighth++) begin
      found = 1'b0;
      for (int attempt = 0; attempt < 2 && !found; attempt++) begin
        power_up(1.0, 0.0, ratio, real'(eighth) / 4.0 + 0.25 * real'(attempt));
        #(400.0);
        rises = lor_rises;
        stop_in_eighth(eighth, found);
      end
      searching = dut.searching;
      phase = watch_phase();
      phase_bins |= 1 << int'($floor(8.0 * phase));
      #(400.0);
      periods = (t_lor_rise - model.last_ref_edge) / PERIOD;
      samples = samples_to_flag();
      $display("value %s_phase%0d = %0.4f", name, eighth, phase);
      $display("value %s_periods%0d = %0.4f", name, eighth, periods);
      if (periods > longest) longest = periods;
      if (!found || !searching || lor_rises != rises + 1 || samples <= 7.0 || samples > 8.01
          || periods > 16.0 || periods < 0.0) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" phase %0.3f: %0.3f periods, %0.3f samples, searching %0d, flags %0d;",
                                    phase, periods, samples, searching, lor_rises - rises)};
      end
      model.resume();
    end
    value({name, "_longest_periods"}, longest);
    check(name, all_ok && phase_bins == 32'hff,
          $sformatf("%s phase eighths 0x%02h", reason, phase_bins));
  endtask

  task automatic case_v6_running();
    int flags;
    flags = 0;
    power_up(1.0, 0.0, 1.4);
    #(20000.0);
    flags += lor_rises;
    power_up(1.0, 0.0, 0.55);
    #(20000.0);
    flags += lor_rises;
    check("V6_running_no_flag", flags == 0,
          $sformatf("%0d flags with the reference running at 1.4 and 0.55 of the target", flags));
  endtask

  // an outage in every step of a search at N = 28 that ends at band 7
  task automatic case_w2();
    bit  ok;
    int  steps;
    int  counts;
    real t_command;
    logic [2:0] last_band;
    logic [1:0] last_step;
    power_up(1.2);
    wait_until_lock(6000.0, ok);
    #(300.0);
    restart_at(4, t_command);
    steps = 0;
    last_band = 3'bxxx;
    last_step = 2'bxx;
    counts = 0;
    while (steps < 6 && $realtime - t_command < 12000.0) begin
      #(PERIOD);
      if (dut.u_startup.state == 3'(STATE_RUN)) break;
      if (dut.u_startup.state == 3'(STATE_COUNT) && dut.u_startup.timer == 5'd10
          && (band !== last_band || dut.u_startup.step !== last_step)) begin
        last_band = band;
        last_step = dut.u_startup.step;
        steps++;
        outage(1'b0, 1000.0);
      end
    end
    wait_until_lock(6000.0, ok);
    #(200.0);
    value("W2_disturbed_steps", real'(steps));
    check("W2_search_outage", ok && band == 3'd7 && steps == 4 && lor_rises == 4
          && !dut.cal_fail,
          $sformatf("steps with an outage %0d, lor rises %0d, lock %0d at band %0d, cal_fail %0d",
                    steps, lor_rises, ok, band, dut.cal_fail));
  endtask

  // a restart during the search reruns it
  task automatic case_restart_search();
    bit  ok;
    bit  in_search;
    int  settles;
    int  counts;
    real t_first;
    real t_second;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(300.0);
    spi_write(7'h01, 8'h00);
    spi_write(7'h00, 8'h13);
    t_first = t_frame_done;
    settles = settle_entries;
    spi_write(7'h00, 8'h13);
    t_second = t_frame_done;
    in_search = state_at_close >= STATE_WAIT && state_at_close <= STATE_GUARD;
    counts = count_entries;
    wait_until_lock(6000.0, ok);
    settles = settle_entries - settles;
    counts = count_entries - counts;
    #(200.0);
    value("G4_restart_search_us", ok ? (t_lock_rise - t_second) / 1000.0 : -1.0);
    check("G4_restart_search", ok && in_search && t_second - t_first < 1500.0 && settles == 1
          && counts >= 4 && s == 3'd0 && band == band_n20 && t_lock_rise - t_second <= 5000.0
          && magnitude(divided_error()) < 1e-3,
          $sformatf("second restart in the search %0d, settles %0d, count windows %0d, lock %0d at s %0d, band %0d after %0.0f ns",
                    in_search, settles, counts, ok, s, band, t_lock_rise - t_second));
  endtask


  // hold, flag, pump and clocks after a return that stops again
  real t_new_hold = -1.0;
  real hold_after_divided = -1.0;
  real pump_held = 0.0;
  real pump_free = 0.0;
  real clock_gap = 0.0;
  real watch_gap = 0.0;
  bit  stayed_flagged = 1'b0;
  bit  stayed_off = 1'b0;

  // waits from the return's last edge until 3.1 us after the latest flag; the pump's charge is
  // kept apart while a hold is set and from the watchdog's clear to the next hold
  task automatic watch_after_return(input real t_edge, input int holds);
    real t_clear;
    real charge;
    real gap;
    t_new_hold = -1.0;
    hold_after_divided = -1.0;
    pump_held = 0.0;
    pump_free = 0.0;
    clock_gap = 0.0;
    watch_gap = 0.0;
    stayed_flagged = 1'b1;
    stayed_off = 1'b1;
    t_clear = -1.0;
    charge = model.charge_total;
    while ($realtime - t_lor_rise < 3100.0 || $realtime - t_edge < 16.0 * PERIOD) begin
      #(0.5);
      if (!lor) stayed_flagged = 1'b0;
      if (!off) stayed_off = 1'b0;
      if (t_clear < 0.0 && t_watch_clr > t_edge) begin
        t_clear = t_watch_clr;
        pump_held += model.charge_total - charge;
        charge = model.charge_total;
      end
      if (t_new_hold < 0.0 && model.hold_count > holds) begin
        t_new_hold = model.hold_time;
        hold_after_divided = model.hold_time - model.last_div_edge;
        pump_free += model.charge_total - charge;
        charge = model.charge_total;
      end
      gap = $realtime - model.last_div_edge;
      if (gap > clock_gap) clock_gap = gap;
      gap = $realtime - t_watch_rise;
      if (gap > watch_gap) watch_gap = gap;
      if ($realtime - t_edge > 5000.0) break;
    end
    pump_held += model.charge_total - charge;
  endtask

  // full return after the close: gated until lock, relock within 3 us
  task automatic return_gated(output bit ok, output bit gated, output real relock);
    real t_return;
    model.resume();
    `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
    t_return = model.first_return_edge;
    gated = 1'b1;
    while ($realtime - t_return < 3500.0 && !lock) begin
      #(1.0);
      if ((en || arm || align) && !lock) gated = 1'b0;
    end
    ok = lock && t_lock_rise - t_return <= 3000.0;
    relock = t_lock_rise - t_return;
    #(200.0);
    if (!en) ok = 1'b0;
  endtask

  // a single edge after the flag, rising or falling at four points of the watchdog's cycle;
  // the watchdog clears only after two changes, so lor stays set and the gate closes 3 us after
  // the flag with the divided clock running
  task automatic case_k3_single_edge();
    bit  ok;
    bit  all_ok;
    bit  gated;
    real t_flag;
    real t_edge;
    real held_charge;
    real close_ns;
    real relock;
    real latest_relock;
    int  flags;
    int  clrs;
    int  aligns;
    int  engages;
    int  holds;
    string reason;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    all_ok = ok;
    reason = ok ? "" : " no first lock;";
    latest_relock = 0.0;
    for (int run = 0; run < 8; run++) begin
      #(500.0);
      @(posedge dut.u_watchdog.watch_clk);
      model.stop_request = run % 2 == 0 ? 1 : 2;
      `WAIT_FOR(model.ref_stopped, 100.0)
      `WAIT_FOR(hold, 10.0)
      #(0.5);
      held_charge = model.charge_total;
      `WAIT_FOR(lor, 300.0)
      t_flag = t_lor_rise;
      flags = lor_rises;
      clrs = watch_clrs;
      aligns = align_rises;
      engages = model.align_holds;
      holds = model.hold_count;
      #(100.0 + PERIOD * real'(run / 2));
      model.stop_countdown = 1;
      model.resume();
      `WAIT_FOR(model.ref_stopped, 100.0)
      t_edge = model.last_ref_edge;
      watch_after_return(t_edge, holds);
      held_charge = model.charge_total - held_charge;
      close_ns = t_en_fall - t_flag;
      $display("value K3_single_edge_edge%0d_ns = %0.4f", run, t_edge - t_flag);
      $display("value K3_single_edge_close%0d_ns = %0.4f", run, close_ns);
      if (!stayed_flagged || !stayed_off || !hold || lor_rises != flags || watch_clrs != clrs
          || align_rises != aligns || model.align_holds != engages
          || magnitude(held_charge) > 1e-18 || clock_gap > PERIOD + 0.1
          || watch_gap > 2.0 * PERIOD + 0.1 || close_ns < 2990.0 || close_ns > 3030.0
          || t_watch_preset <= t_en_fall || t_arm_fall < t_en_fall || arm
          || magnitude(model.v2 - VMID) > 1e-4) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" run %0d: lor held %0d, off held %0d, hold %0d, new flags %0d, clr %0d, align %0d, counter holds %0d, charge %0.3g C, clock gaps %0.1f and %0.1f ns, en fell %0.1f ns after the flag, preset %0.1f ns after en, arm %0d, vctrl %0.4f V;",
                                    run, stayed_flagged, stayed_off, hold, lor_rises - flags,
                                    watch_clrs - clrs, align_rises - aligns,
                                    model.align_holds - engages, held_charge, clock_gap,
                                    watch_gap, close_ns, t_watch_preset - t_en_fall, arm,
                                    model.v2)};
      end
      return_gated(ok, gated, relock);
      if (relock > latest_relock) latest_relock = relock;
      if (!ok || !gated) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" run %0d: relock %0d after %0.0f ns, gated %0d;", run, ok,
                                    relock, gated)};
      end
    end
    value("K3_single_edge_relock_us", latest_relock / 1000.0);
    check("K3_single_edge", all_ok, reason);
  endtask

  // a return of three falling edges at eight points of the watchdog's cycle, stopped before the
  // watchdog's clear: align rises with no reference edge after it, the counter is released by
  // its own time-out, the hold stops the pump again and lor is flagged again, and the gate
  // closes 3 us after that flag
  task automatic case_k3_return_timeout();
    bit  ok;
    bit  all_ok;
    bit  gated;
    real t_edge;
    real held_charge;
    real flag_periods;
    real latest_flag;
    real longest_gap;
    real latest_hold;
    real largest_free;
    real close_ns;
    real relock;
    int  flags;
    int  clrs;
    int  aligns;
    int  engages;
    int  holds;
    string reason;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    all_ok = ok;
    reason = ok ? "" : " no first lock;";
    latest_flag = 0.0;
    longest_gap = 0.0;
    latest_hold = 0.0;
    largest_free = 0.0;
    for (int run = 0; run < 8; run++) begin
      #(500.0);
      @(posedge dut.u_watchdog.watch_clk);
      model.stop_request = run % 2 == 0 ? 1 : 2;
      `WAIT_FOR(model.ref_stopped, 100.0)
      `WAIT_FOR(hold, 10.0)
      #(0.5);
      held_charge = model.charge_total;
      `WAIT_FOR(lor, 300.0)
      flags = lor_rises;
      clrs = watch_clrs;
      aligns = align_rises;
      engages = model.align_holds;
      holds = model.hold_count;
      #(100.0 + PERIOD * real'(run / 2));
      held_charge = model.charge_total - held_charge;
      model.stop_countdown = run % 2 == 0 ? 5 : 6;
      model.resume();
      `WAIT_FOR(model.ref_stopped, 100.0)
      t_edge = model.last_ref_edge;
      watch_after_return(t_edge, holds);
      flag_periods = (t_lor_rise - t_edge) / PERIOD;
      close_ns = t_en_fall - t_lor_rise;
      if (flag_periods > latest_flag) latest_flag = flag_periods;
      if (clock_gap > longest_gap) longest_gap = clock_gap;
      if (hold_after_divided > latest_hold) latest_hold = hold_after_divided;
      if (magnitude(pump_free) > largest_free) largest_free = magnitude(pump_free);
      $display("value K3_return_timeout_clear%0d_ns = %0.4f", run, t_watch_clr - t_edge);
      $display("value K3_return_timeout_align%0d_ns = %0.4f", run, t_align_rise - t_edge);
      $display("value K3_return_timeout_close%0d_ns = %0.4f", run, close_ns);
      $display("value K3_return_timeout_flag%0d_periods = %0.4f", run, flag_periods);
      if (magnitude(held_charge) > 1e-18 || watch_clrs != clrs + 1 || t_watch_clr <= t_edge
          || align_rises != aligns + 1 || t_align_rise <= t_edge
          || model.align_holds != engages + 1 || model.align_engage <= t_edge
          || magnitude(model.align_release - model.align_engage - model.ALIGN_TIMEOUT) > 0.01
          || t_new_hold < model.align_release || hold_after_divided > 3.0 || !hold
          || magnitude(pump_free) > 3.0e-9 * model.GAIN_CODE4 || magnitude(pump_held) > 1e-18
          || lor_rises != flags + 1 || t_lor_rise <= t_edge || flag_periods > 16.0 || !lor
          || clock_gap > PERIOD + model.ALIGN_TIMEOUT + model.ALIGN_LATENCY + 1.0
          || watch_gap > 2.0 * (PERIOD + model.ALIGN_TIMEOUT + model.ALIGN_LATENCY + 1.0)
          || close_ns < 2990.0 || close_ns > 3030.0 || t_watch_preset <= t_en_fall || arm) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" run %0d: charge in the outage %0.3g C, clr %0d at %0.1f ns after the last edge, align %0d at %0.1f, counter held %0d at %0.1f for %0.1f ns, hold %0.2f ns after the divided edge, charge %0.3g C before and %0.3g C after the hold, flags %0d at %0.2f periods, clock gaps %0.1f and %0.1f ns, en fell %0.1f ns after the flag, arm %0d;",
                                    run, held_charge, watch_clrs - clrs, t_watch_clr - t_edge,
                                    align_rises - aligns, t_align_rise - t_edge,
                                    model.align_holds - engages, model.align_engage - t_edge,
                                    model.align_release - model.align_engage, hold_after_divided,
                                    pump_free, pump_held, lor_rises - flags,
                                    flag_periods, clock_gap, watch_gap, close_ns, arm)};
      end
      return_gated(ok, gated, relock);
      if (!ok || !gated) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" run %0d: relock %0d after %0.0f ns, gated %0d;", run, ok,
                                    relock, gated)};
      end
    end
    value("K3_return_timeout_latest_flag_periods", latest_flag);
    value("K3_return_timeout_longest_gap_ns", longest_gap);
    value("K3_return_timeout_latest_hold_ns", latest_hold);
    value("K3_return_timeout_free_charge_fc", largest_free * 1e15);
    check("K3_return_timeout", all_ok, reason);
  endtask

  // lor_seen across reads of other registers: BAND before the first STATUS read, NDIV between
  // the two
  task automatic case_k3_lor_seen();
    bit ok;
    bit relocked;
    logic [7:0] status_before;
    logic [7:0] band_read;
    logic [7:0] first;
    logic [7:0] ndiv_read;
    logic [7:0] second;
    bit seen_outage;
    bit seen_band;
    bit seen_first;
    bit seen_ndiv;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(300.0);
    spi_read(7'h04, status_before);
    outage(1'b0, 300.0);
    wait_until_lock(3000.0, relocked);
    #(300.0);
    seen_outage = dut.u_spi.lor_seen;
    spi_read(7'h03, band_read);
    seen_band = dut.u_spi.lor_seen;
    spi_read(7'h04, first);
    seen_first = dut.u_spi.lor_seen;
    spi_read(7'h01, ndiv_read);
    seen_ndiv = dut.u_spi.lor_seen;
    spi_read(7'h04, second);
    check("K3_lor_seen_read", ok && relocked && lor_rises == 1 && status_before == 8'h01
          && seen_outage && band_read == 8'h04 && seen_band && first == 8'h11 && !seen_first
          && ndiv_read == 8'h02 && !seen_ndiv && second == 8'h01,
          $sformatf("lock %0d, relock %0d, flags %0d, STATUS 0x%02h, lor_seen %0d after the outage, BAND 0x%02h, lor_seen %0d, STATUS 0x%02h, lor_seen %0d, NDIV 0x%02h, lor_seen %0d, STATUS 0x%02h",
                    ok, relocked, lor_rises, status_before, seen_outage, band_read, seen_band,
                    first, seen_first, ndiv_read, seen_ndiv, second));
  endtask

  // arm, gate and divided frequency through outages and their relocks; the error is kept
  // apart for the step across R before a flag, the holdover after it and the relock
  bit  outage_armed = 1'b0;
  bit  outage_open = 1'b0;
  bit  outage_flagged = 1'b0;
  bit  outage_hold_at_flags = 1'b0;
  real outage_first_flag = -1.0;
  real outage_step = 0.0;
  real outage_holdover = 0.0;
  real outage_relock = 0.0;

  task automatic outage_track_start();
    outage_armed = lock && arm;
    outage_open = en;
    outage_flagged = 1'b0;
    outage_hold_at_flags = 1'b1;
    outage_first_flag = -1.0;
    outage_step = 0.0;
    outage_holdover = 0.0;
    outage_relock = 0.0;
  endtask

  task automatic outage_stop();
    outage_flagged = 1'b0;
    model.stop_request = 1;
    `WAIT_FOR(model.ref_stopped, 100.0)
  endtask

  task automatic outage_track(input real length, input bit until_lock);
    real begin_time;
    real error;
    begin_time = $realtime;
    while ($realtime - begin_time < length && !(until_lock && lock)) begin
      #(1.0);
      if (!arm) outage_armed = 1'b0;
      if (!en) outage_open = 1'b0;
      if (lor && !outage_flagged) begin
        outage_flagged = 1'b1;
        if (outage_first_flag < 0.0) outage_first_flag = t_lor_rise;
        if (!hold) outage_hold_at_flags = 1'b0;
      end
      error = magnitude(divided_error());
      if (!model.ref_stopped) begin
        if (error > outage_relock) outage_relock = error;
      end else if (outage_flagged) begin
        if (error > outage_holdover) outage_holdover = error;
      end else if (error > outage_step) outage_step = error;
    end
  endtask

  // outages of 0.8 and 2.0 us (3.1 and 7.8 windows of 32 cycles) with the hold armed, each
  // started at four points of a lock window and ended before the 3 us close
  task automatic case_k3_outage_windows();
    bit  ok;
    bit  all_ok;
    real lengths[2];
    int  frozen[4];
    real t_return;
    real relock;
    real latest_relock;
    real worst;
    real step;
    int  falls;
    int  lock_drops;
    int  flags;
    int  storms;
    int  holds;
    int  held_most;
    logic [7:0] ctrl;
    string reason;
    lengths = '{800.0, 2000.0};
    frozen = '{1, 3, 16, 31};
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(300.0);
    spi_read(7'h00, ctrl);
    all_ok = ok && ctrl == 8'h03;
    reason = ok ? "" : " no first lock;";
    if (ctrl != 8'h03) reason = {reason, $sformatf(" CTRL 0x%02h;", ctrl)};
    worst = 0.0;
    step = 0.0;
    latest_relock = 0.0;
    held_most = 0;
    for (int run = 0; run < 8; run++) begin
      #(1000.0);
      // the stop comes after the next rising edge, which leaves the window timer at frozen[]
      for (int cycle = 0; cycle < 40; cycle++) begin
        @(negedge ref_logic);
        if (dut.u_lockdet.timer == 5'(frozen[run % 4] - 1)) break;
      end
      falls = en_falls;
      lock_drops = lock_falls;
      flags = lor_rises;
      storms = drops_by_storm;
      holds = model.hold_count;
      held_run_max = 0;
      outage_track_start();
      outage_stop();
      outage_track(lengths[run / 4], 1'b0);
      model.resume();
      `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
      t_return = model.first_return_edge;
      outage_track(3000.0, 1'b1);
      ok = lock;
      relock = t_lock_rise - t_return;
      outage_track(2.0 * WINDOW, 1'b0);
      if (outage_holdover > worst) worst = outage_holdover;
      if (outage_relock > worst) worst = outage_relock;
      if (outage_step > step) step = outage_step;
      if (relock > latest_relock) latest_relock = relock;
      if (held_run_max > held_most) held_most = held_run_max;
      $display("value K3_outage_windows_error%0d_percent = %0.4f", run,
               100.0 * (outage_holdover > outage_relock ? outage_holdover : outage_relock));
      if (!ok || relock > 3000.0 || !outage_armed || !outage_open || en_falls != falls || !en
          || !outage_hold_at_flags || model.hold_count <= holds || lor_rises != flags + 1
          || lock_falls != lock_drops + 1 || t_lock_fall < outage_first_flag
          || t_lock_fall - outage_first_flag > 1.0 || drops_by_storm != storms
          || held_run_max >= 3 || outage_holdover >= 0.01 || outage_relock >= 0.01
          || outage_step >= 0.04) begin
        all_ok = 1'b0;
        reason = {reason, $sformatf(" %0.1f us from timer %0d: relock %0d after %0.0f ns, armed throughout %0d, open throughout %0d, en falls %0d, hold at the flag %0d, flags %0d, lock falls %0d at %0.2f ns after lor, storm drops %0d, held windows in a row %0d, error %0.3f %% in holdover, %0.3f %% in the relock, %0.3f %% before the flag;",
                                    lengths[run / 4] / 1000.0, frozen[run % 4], ok, relock,
                                    outage_armed, outage_open, en_falls - falls,
                                    outage_hold_at_flags, lor_rises - flags,
                                    lock_falls - lock_drops, t_lock_fall - outage_first_flag,
                                    drops_by_storm - storms, held_run_max,
                                    100.0 * outage_holdover, 100.0 * outage_relock,
                                    100.0 * outage_step)};
      end
    end
    value("K3_outage_windows_error_percent", 100.0 * worst);
    value("K3_outage_windows_step_percent", 100.0 * step);
    value("K3_outage_windows_relock_us", latest_relock / 1000.0);
    value("K3_outage_windows_held_run", real'(held_most));
    check("K3_outage_windows", all_ok, reason);
  endtask

  // three outages of 200 ns, 32 reference cycles apart, so that three windows in a row see the
  // hold and lor; the three-held-windows rule must not count them
  task automatic case_k3_outage_burst();
    bit  ok;
    real t_return;
    int  falls;
    int  lock_drops;
    int  flags;
    int  storms;
    int  holds;
    power_up(1.0);
    wait_until_lock(6000.0, ok);
    #(1000.0);
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(negedge ref_logic);
      if (dut.u_lockdet.timer == 5'd15) break;
    end
    falls = en_falls;
    lock_drops = lock_falls;
    flags = lor_rises;
    storms = drops_by_storm;
    holds = model.hold_count;
    held_run_max = 0;
    hold_lor_run_max = 0;
    outage_track_start();
    for (int burst = 0; burst < 3; burst++) begin
      outage_stop();
      outage_track(200.0, 1'b0);
      model.resume();
      `WAIT_FOR(model.first_return_edge > 0.0, 100.0)
      if (burst < 2) outage_track(32.0 * PERIOD - 1.0, 1'b0);
    end
    t_return = model.first_return_edge;
    outage_track(3000.0, 1'b1);
    ok = lock && t_lock_rise - t_return <= 3000.0;
    outage_track(2.0 * WINDOW, 1'b0);
    value("K3_outage_burst_hold_lor_windows", real'(hold_lor_run_max));
    value("K3_outage_burst_holdover_percent", 100.0 * outage_holdover);
    value("K3_outage_burst_relock_percent", 100.0 * outage_relock);
    value("K3_outage_burst_relock_us", ok ? (t_lock_rise - t_return) / 1000.0 : -1.0);
    check("K3_outage_burst", ok && outage_armed && outage_open && en_falls == falls && en
          && outage_hold_at_flags && model.hold_count >= holds + 3 && lor_rises == flags + 3
          && lock_falls == lock_drops + 1 && t_lock_fall >= outage_first_flag
          && t_lock_fall - outage_first_flag <= 1.0 && drops_by_storm == storms
          && held_run_max == 0 && hold_lor_run_max >= 3 && outage_holdover < 0.01
          && outage_relock < 0.04 && outage_step < 0.04,
          $sformatf("relock %0d after %0.0f ns, armed throughout %0d, open throughout %0d, en falls %0d, hold at each flag %0d, holds %0d, flags %0d, lock falls %0d at %0.2f ns after the first flag, storm drops %0d, held windows %0d, windows with the hold and lor in a row %0d, error %0.3f %% in holdover, %0.3f %% in the relocks, %0.3f %% before the flags",
                    ok, t_lock_rise - t_return, outage_armed, outage_open, en_falls - falls,
                    outage_hold_at_flags, model.hold_count - holds, lor_rises - flags,
                    lock_falls - lock_drops, t_lock_fall - outage_first_flag,
                    drops_by_storm - storms, held_run_max, hold_lor_run_max,
                    100.0 * outage_holdover, 100.0 * outage_relock, 100.0 * outage_step));
  endtask

  // whole-bench bound in simulated time
  initial begin
    #(10.0e6);
    $display("bench stopped at its time limit");
    $finish;
  end

  initial begin
    case_cold_start();
    case_reset_phases();
    case_restart("restart_n20", 0);
    case_restart("restart_n28", 4);
    case_cal_fail();
    case_r1();
    case_r2();
    case_r3("R3_band7", 1.2, 4, 7);
    case_r3("R3_band0", 0.7, 0, 0);
    case_r8();
    case_s1();
    case_s2();
    case_s3();
    case_s4();
    case_s5("S5_lower_band", 1.0275, 4);
    case_s5("S5_upper_band", 1.1004, 5);
    case_s6();
    case_l2();
    case_f1();
    case_f2();
    case_f3();
    case_f4();
    case_f6();
    case_csn_cut();
    case_spi();
    case_g1();
    case_g2();
    case_g3();
    case_v2_second();
    case_v2_long();
    case_w1();
    case_v6("V6_search_055", 0.55);
    case_v6("V6_search_065", 0.65);
    case_v6("V6_search_100", 1.0);
    case_v6("V6_search_140", 1.4);
    case_v6_running();
    case_w2();
    case_restart_search();
    case_k3_single_edge();
    case_k3_return_timeout();
    case_k3_lor_seen();
    case_k3_outage_windows();
    case_k3_outage_burst();
    value("W3_band_to_open_min_ns", band_to_open_min);
    check("W3_band_settled", band_to_open_min >= 8.0 * PERIOD - 0.01,
          $sformatf("the band moved %0.1f ns before the preset opened", band_to_open_min));
    value("G4_lock_declarations", real'(declarations));
    check("G4_lock_windows", declarations > 0 && declarations_not_four == 0,
          $sformatf("%0d of %0d declarations after other than four equal windows",
                    declarations_not_four, declarations));
    $display("bench done checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
