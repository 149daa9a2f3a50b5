module bogvco_watchdog (
    input  logic ref_clk,
    input  logic ref_fall_rst_n,
    input  logic div,
    input  logic div_rst_n,
    input  logic rst_n,
    input  logic hold,
    input  logic align_ack,
    input  logic close_ack,
    output logic lor,
    output logic lor_toggle,
    output logic clr,
    output logic preset,
    output logic close,
    output logic align_request
);

  localparam logic [2:0] STALE_COMPARES = 3'd5;
  localparam logic [1:0] FLUSH_CYCLES = 2'd3;
  localparam logic [1:0] RELEASE_CYCLES = 2'd3;

  // 3 us from the flag at 16 ns a cycle; the preset follows one cycle later
  localparam logic [7:0] CLOSE_CYCLES = 8'd187;

  // reference divided by 4
  logic [1:0] phase;

  always_ff @(negedge ref_clk or negedge ref_fall_rst_n)
    if (!ref_fall_rst_n) phase <= 2'b00;
    else phase <= {phase[0], ~phase[1]};

  // divided clock halved
  logic watch_clk;
  logic watch_rst_n;

  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) watch_clk <= 1'b0;
    else watch_clk <= ~watch_clk;

  bogvco_reset u_reset (
      .clk       (watch_clk),
      .rst_n     (rst_n),
      .rst_sync_n(watch_rst_n)
  );

  // gray value sampled on both edges
  // each sample is taken again on the opposite edge, so the synchroniser costs one sample
  // interval and a sample comes every divided edge
  logic [1:0] meta_rise;
  logic [1:0] meta_fall;
  logic [1:0] sample_rise;
  logic [1:0] sample_fall;

  always_ff @(posedge watch_clk or negedge watch_rst_n)
    if (!watch_rst_n) begin
      meta_rise   <= 2'b00;
      sample_rise <= 2'b00;
    end else begin
      meta_rise   <= phase;
      sample_rise <= meta_fall;
    end

  always_ff @(negedge watch_clk or negedge watch_rst_n)
    if (!watch_rst_n) begin
      meta_fall   <= 2'b00;
      sample_fall <= 2'b00;
    end else begin
      meta_fall   <= phase;
      sample_fall <= meta_rise;
    end

  // hold and acknowledgements from the reference domain
  logic hold_sync;
  logic align_ack_sync;
  logic close_ack_sync;

  bogvco_sync #(.WIDTH(3)) u_sync (
      .clk  (watch_clk),
      .rst_n(watch_rst_n),
      .d    ({hold, align_ack, close_ack}),
      .q    ({hold_sync, align_ack_sync, close_ack_sync})
  );

  // runs of equal samples, counted on both edges
  logic [1:0] filled;
  logic       equal;
  logic       same;
  logic [2:0] stale_rise;
  logic [2:0] stale_fall;
  logic       flag_rise;
  logic       flag_fall;
  logic       lor_clear;

  assign equal = sample_rise == sample_fall;
  assign same  = filled == FLUSH_CYCLES && equal;

  function automatic logic [2:0] longer(input logic [2:0] run);
    return run == 3'd7 ? run : run + 3'd1;
  endfunction

  // six equal samples raise the flag
  always_ff @(negedge watch_clk or negedge watch_rst_n)
    if (!watch_rst_n) begin
      stale_fall <= '0;
      flag_fall  <= 1'b0;
    end else begin
      stale_fall <= same ? longer(stale_rise) : '0;
      if (lor_clear) flag_fall <= 1'b0;
      else if (same && stale_rise >= STALE_COMPARES - 3'd1) flag_fall <= 1'b1;
    end

  assign lor = flag_rise || flag_fall;

  typedef enum logic [2:0] {
    IDLE,
    FLUSH,
    COUNT,
    CLEAR,
    RELEASE
  } state_t;

  state_t     state;
  logic [1:0] cycles;
  logic [1:0] changes;
  logic       changed;
  logic       two_changes;
  logic       lor_last;
  logic [7:0] lor_cycles;

  // a change in either of the two sample intervals since the last rising edge
  assign changed = filled == FLUSH_CYCLES && (!equal || stale_fall == 3'd0);
  assign two_changes = changes == 2'd2 || (changes == 2'd1 && changed);

  always_ff @(posedge watch_clk or negedge watch_rst_n)
    if (!watch_rst_n) begin
      filled        <= '0;
      stale_rise    <= '0;
      flag_rise     <= 1'b0;
      state         <= IDLE;
      cycles        <= '0;
      changes       <= '0;
      lor_clear     <= 1'b0;
      lor_last      <= 1'b0;
      lor_toggle    <= 1'b0;
      lor_cycles    <= '0;
      clr           <= 1'b0;
      preset        <= 1'b0;
      close         <= 1'b0;
      align_request <= 1'b0;
    end else begin
      clr       <= 1'b0;
      lor_clear <= 1'b0;
      lor_last  <= lor;

      // the first comparisons after reset hold reset values, not samples
      if (filled != FLUSH_CYCLES) filled <= filled + 2'd1;

      stale_rise <= same ? longer(stale_fall) : '0;
      if (lor_clear) flag_rise <= 1'b0;
      else if (same && stale_fall >= STALE_COMPARES - 3'd1) flag_rise <= 1'b1;

      // each flag toggles the event line, so the reference domain sees a flag that has already
      // been cleared
      if (lor && !lor_last) lor_toggle <= ~lor_toggle;

      // long outage: gate closed first, then vctrl to vmid
      if (!lor) lor_cycles <= '0;
      else if (lor_cycles != 8'd255) lor_cycles <= lor_cycles + 8'd1;

      if (lor && lor_cycles == CLOSE_CYCLES) close <= 1'b1;
      else if (close && close_ack_sync && !lor) close <= 1'b0;

      if (lor && lor_cycles == CLOSE_CYCLES + 8'd1) preset <= 1'b1;

      if (align_ack_sync) align_request <= 1'b0;

      // hold or lor starts the count of returning changes after the synchroniser has flushed
      case (state)
        IDLE:
        if (hold_sync || lor) begin
          state         <= FLUSH;
          cycles        <= '0;
          align_request <= 1'b0;
        end

        FLUSH:
        if (cycles == FLUSH_CYCLES - 2'd1) begin
          state   <= COUNT;
          changes <= '0;
        end else cycles <= cycles + 2'd1;

        // a new align edge needs the last one acknowledged
        COUNT:
        if (two_changes && !align_ack_sync) begin
          state         <= CLEAR;
          clr           <= 1'b1;
          lor_clear     <= 1'b1;
          preset        <= 1'b0;
          align_request <= !close;
        end else if (changed && changes != 2'd2) changes <= changes + 2'd1;

        CLEAR: begin
          state  <= RELEASE;
          cycles <= '0;
        end

        default:
        if (cycles == RELEASE_CYCLES - 2'd1) state <= IDLE;
        else cycles <= cycles + 2'd1;
      endcase
    end

endmodule
