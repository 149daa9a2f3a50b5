module bogvco_startup (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       restart,
    input  logic       band_force,
    input  logic [2:0] band_set,
    input  logic [2:0] ndiv,
    input  logic [2:0] icp_set,
    input  logic [7:0] count,
    input  logic       lor,
    input  logic       lor_event,

    output logic       close,
    output logic       searching,
    output logic       released,
    output logic       band_load,
    output logic [2:0] band_result,
    output logic [2:0] band,
    output logic [2:0] s,
    output logic [2:0] icp,
    output logic       off,
    output logic       preset,
    output logic       clr
);

  localparam int SETTLE_CYCLES = 16;
  localparam int WAIT_CYCLES = 8;
  localparam int COUNT_CYCLES = 32;
  localparam int GUARD_CYCLES = 4;
  localparam int KEEP_CYCLES = 8;
  localparam logic [7:0] TARGET = 8'd32;

  typedef enum logic [2:0] {
    IDLE,
    CLOSE,
    SETTLE,
    WAIT,
    COUNT,
    GUARD,
    KEEP,
    RUN
  } state_t;

  typedef enum logic [1:0] {
    STEP_SEARCH,
    STEP_END,
    STEP_NEXT
  } step_t;

  state_t     state;
  step_t      step;
  logic [4:0] timer;
  logic [1:0] bit_index;
  logic [2:0] base;
  logic [7:0] start_count;
  logic [7:0] window;
  logic [7:0] kept_count;
  logic       lor_seen;
  logic       lor_mark;

  assign lor_mark = lor || lor_event;

  function automatic logic [7:0] distance(input logic [7:0] value);
    return value >= TARGET ? value - TARGET : TARGET - value;
  endfunction

  // the gate closes on the cycle of the command and everything else changes a cycle later
  logic launch;
  logic halt;

  assign launch = start && (state == IDLE || restart);
  assign halt = !start && state != IDLE && state != CLOSE;
  assign close = launch || halt;
  assign searching = state != IDLE && state != RUN;
  assign released = state == RUN;

  // search step with the trial code and the code kept so far
  logic [2:0] trial_bit;
  logic       keep;
  logic [2:0] settled;
  logic       higher;

  assign trial_bit = 3'b001 << bit_index;
  assign keep = window < TARGET;
  assign settled = keep ? band : band & ~trial_bit;

  // the higher band wins only when its count lies strictly nearer 32
  assign higher = distance(window) < distance(kept_count);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      step        <= STEP_SEARCH;
      timer       <= '0;
      bit_index   <= 2'd2;
      base        <= 3'd4;
      start_count <= '0;
      window      <= '0;
      kept_count  <= '0;
      lor_seen    <= 1'b0;
      band_load   <= 1'b0;
      band_result <= 3'd4;
      band        <= 3'd4;
      s           <= 3'd2;
      icp         <= 3'd4;
      off         <= 1'b1;
      preset      <= 1'b1;
      clr         <= 1'b1;
    end else begin
      band_load <= 1'b0;
      timer     <= timer + 5'd1;
      lor_seen  <= lor_seen || lor_mark;

      if (close) begin
        state <= CLOSE;
        timer <= '0;
      end else
        case (state)
          CLOSE: begin
            timer  <= '0;
            off    <= 1'b1;
            preset <= 1'b1;
            clr    <= 1'b1;
            if (start) begin
              state     <= SETTLE;
              step      <= STEP_SEARCH;
              bit_index <= 2'd2;
              band      <= band_force ? band_set : 3'd4;
            end else state <= IDLE;
          end

          SETTLE: begin
            // the shadows load two cycles after en has fallen
            if (timer == 5'd1) begin
              s   <= ndiv;
              icp <= icp_set;
            end
            if (timer == 5'(SETTLE_CYCLES - 1)) begin
              timer    <= '0;
              lor_seen <= 1'b0;
              if (band_force) begin
                state  <= RUN;
                off    <= 1'b0;
                preset <= 1'b0;
                clr    <= 1'b0;
              end else state <= WAIT;
            end
          end

          WAIT:
          if (timer == 5'(WAIT_CYCLES - 1)) begin
            timer       <= '0;
            start_count <= count;
            state       <= COUNT;
          end

          COUNT:
          if (timer == 5'(COUNT_CYCLES - 1)) begin
            timer  <= '0;
            window <= count - start_count;
            state  <= GUARD;
          end

          // a window that saw lor holds the edges of the outage, so it is counted again; the
          // guard covers the lag of the lor event behind the count
          GUARD:
          if (timer == 5'(GUARD_CYCLES - 1)) begin
            timer    <= '0;
            lor_seen <= 1'b0;
            state    <= WAIT;
            if (!(lor_seen || lor_mark))
              case (step)
                STEP_SEARCH: begin
                  if (keep) kept_count <= window;
                  if (bit_index != 2'd0) begin
                    band      <= settled | (trial_bit >> 1);
                    bit_index <= bit_index - 2'd1;
                  end else begin
                    base <= settled;
                    band <= settled;
                    if (settled == 3'd0 || settled == 3'd7) step <= STEP_END;
                    else begin
                      step <= STEP_NEXT;
                      band <= settled + 3'd1;
                    end
                  end
                end

                STEP_END: begin
                  kept_count <= window;
                  if (base == 3'd7) begin
                    state       <= KEEP;
                    band_load   <= 1'b1;
                    band_result <= base;
                  end else begin
                    step <= STEP_NEXT;
                    band <= base + 3'd1;
                  end
                end

                default: begin
                  state       <= KEEP;
                  band_load   <= 1'b1;
                  band_result <= higher ? band : base;
                  band        <= higher ? band : base;
                end
              endcase
          end

          // the kept band settles with the preset still high
          KEEP:
          if (timer == 5'(KEEP_CYCLES - 1)) begin
            timer  <= '0;
            state  <= RUN;
            off    <= 1'b0;
            preset <= 1'b0;
            clr    <= 1'b0;
          end

          default: ;
        endcase
    end

endmodule
