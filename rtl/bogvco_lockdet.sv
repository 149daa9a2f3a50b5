module bogvco_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       close,
    input  logic       searching,
    input  logic       released,
    input  logic [7:0] count,
    input  logic       hold,
    input  logic       wide,
    input  logic       lor,
    input  logic       lor_event,
    input  logic       outage_close,
    input  logic       out_en,
    input  logic       lor_gate,

    output logic       lock,
    output logic       armed,
    output logic       cal_fail,
    output logic       awaiting,
    output logic       en,
    output logic       close_ack
);

  localparam int WINDOW_CYCLES = 32;
  localparam int GUARD_CYCLES = 4;
  localparam int LOCK_WINDOWS = 4;
  localparam int STORM_WINDOWS = 3;
  localparam int TIMEOUT_WINDOWS = 64;
  localparam logic [7:0] TARGET = 8'd32;

  // windows of 32 reference cycles
  logic [4:0] timer;
  logic [7:0] start_count;
  logic [7:0] window_count;
  logic       window_end;
  logic       verdict;
  logic       lor_mark;
  logic       hold_seen;
  logic       wide_seen;
  logic       lor_seen;
  logic       window_hold;
  logic       window_wide;
  logic       window_lor;

  assign window_end = released && timer == 5'(WINDOW_CYCLES - 1);
  assign verdict = released && timer == 5'(GUARD_CYCLES - 1);
  assign lor_mark = lor || lor_event;

  // lock rule
  logic [1:0] run;
  logic [1:0] storm_run;
  logic [1:0] accumulator;
  logic [8:0] error;
  logic [8:0] total;
  logic [6:0] windows;
  logic       counted;
  logic       judged;
  logic       lost;
  logic       storm;
  logic       drop;
  logic       declare;
  logic       equal;
  logic       discard;
  logic       held;
  logic       timeout;

  // the hold, wide and lor synchronisers lag the window by up to three cycles, so the
  // verdict comes four cycles after the window closes and those cycles mark it too
  assign discard = window_hold || window_lor || hold || lor_mark;
  assign held = (window_hold || hold) && !(window_lor || lor_mark);
  assign equal = window_count == TARGET && !window_wide && !wide;
  assign error = {1'b0, window_count} - {1'b0, TARGET};
  assign total = error + {{7{accumulator[1]}}, accumulator};
  assign counted = verdict && windows != 7'd0;
  assign judged = counted && !discard;
  assign lost = judged && lock && ($signed(total) >= 2 || $signed(total) <= -2);

  // a hold in three windows in a row with the reference present is a frequency error that
  // the hold hides
  assign storm = counted && held && storm_run == 2'(STORM_WINDOWS - 1);
  assign drop = lost || storm;
  assign declare = judged && !lock && equal && run == 2'(LOCK_WINDOWS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer        <= '0;
      start_count  <= '0;
      window_count <= '0;
      hold_seen    <= 1'b0;
      wide_seen    <= 1'b0;
      lor_seen     <= 1'b0;
      window_hold  <= 1'b0;
      window_wide  <= 1'b0;
      window_lor   <= 1'b0;
      run          <= '0;
      storm_run    <= '0;
      accumulator  <= '0;
      windows      <= '0;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      awaiting     <= 1'b0;
    end else if (close || !released) begin
      timer        <= '0;
      start_count  <= count;
      hold_seen    <= 1'b0;
      wide_seen    <= 1'b0;
      lor_seen     <= 1'b0;
      run          <= '0;
      storm_run    <= '0;
      accumulator  <= '0;
      windows      <= '0;
      lock         <= 1'b0;
      if (close) cal_fail <= 1'b0;
      awaiting     <= close || searching;
    end else begin
      timer     <= timer + 5'd1;
      hold_seen <= hold_seen || hold;
      wide_seen <= wide_seen || wide;
      lor_seen  <= lor_seen || lor_mark;

      if (window_end) begin
        start_count  <= count;
        window_count <= count - start_count;
        window_hold  <= hold_seen || hold;
        window_wide  <= wide_seen || wide;
        window_lor   <= lor_seen || lor_mark;
        hold_seen    <= 1'b0;
        wide_seen    <= 1'b0;
        lor_seen     <= 1'b0;
      end else if (!verdict) begin
        window_hold <= window_hold || hold;
        window_wide <= window_wide || wide;
        window_lor  <= window_lor || lor_mark;
      end

      if (counted && discard) begin
        accumulator <= '0;
        if (!lock) run <= '0;
      end
      if (counted) storm_run <= held && !storm ? storm_run + 2'd1 : '0;
      if (judged && lock && !lost) accumulator <= total[1:0];
      if (judged && !lock) run <= equal ? run + 2'd1 : '0;
      if (declare) begin
        lock        <= 1'b1;
        awaiting    <= 1'b0;
        accumulator <= '0;
      end
      if (drop) begin
        lock        <= 1'b0;
        run         <= '0;
        accumulator <= '0;
      end

      // the first verdict after release has no whole window behind it
      if (verdict && windows != 7'd127) windows <= windows + 7'd1;
      if (verdict && awaiting && !lock && !declare && windows == 7'(TIMEOUT_WINDOWS)) begin
        cal_fail <= 1'b1;
        awaiting <= 1'b0;
      end

      // a flag clears the lock state, and a long outage clears it too
      if (lor_event || outage_close) begin
        lock        <= 1'b0;
        run         <= '0;
        accumulator <= '0;
      end
    end

  // output gate and hold arming
  logic [6:0] unlocked;

  assign timeout = en && !lock && unlocked == 7'(TIMEOUT_WINDOWS);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en        <= 1'b0;
      armed     <= 1'b0;
      unlocked  <= '0;
      close_ack <= 1'b0;
    end else begin
      close_ack <= outage_close;

      if (lock || !en) unlocked <= '0;
      else if (verdict && unlocked != 7'd127) unlocked <= unlocked + 7'd1;

      if (close || !released || !out_en || cal_fail || drop || outage_close || timeout
          || (lor_gate && lor))
        en <= 1'b0;
      else if (lock && !lor) en <= 1'b1;

      // the hold stays armed through a short outage and its relock
      if (close || !released || drop || outage_close || timeout) armed <= 1'b0;
      else if (declare) armed <= 1'b1;
    end

endmodule
