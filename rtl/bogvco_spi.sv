module bogvco_spi (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       arst_n,
    input  logic       sclk,
    input  logic       csn,
    input  logic       mosi,
    output logic       miso,

    // status
    input  logic       lock,
    input  logic       lor,
    input  logic       lor_event,
    input  logic       cal_fail,
    input  logic       busy,

    // band search result
    input  logic       band_load,
    input  logic [2:0] band_result,

    // registers
    output logic       start,
    output logic       out_en,
    output logic       band_force,
    output logic       lor_gate,
    output logic       restart,
    output logic [2:0] ndiv,
    output logic [2:0] icp,
    output logic [2:0] band
);

  localparam logic [6:0] ADDR_CTRL = 7'h00;
  localparam logic [6:0] ADDR_NDIV = 7'h01;
  localparam logic [6:0] ADDR_ICP = 7'h02;
  localparam logic [6:0] ADDR_BAND = 7'h03;
  localparam logic [6:0] ADDR_STATUS = 7'h04;

  // receiver reset by chip select
  // csn clears the receiver asynchronously, so a frame cut while the reference is stopped is
  // dropped even when the reference returns with csn low again
  logic frame_clear;
  logic active;
  logic active_stage;

  assign frame_clear = csn | ~arst_n;

  always_ff @(posedge clk or posedge frame_clear)
    if (frame_clear) begin
      active_stage <= 1'b0;
      active       <= 1'b0;
    end else begin
      active_stage <= 1'b1;
      active       <= active_stage;
    end

  // sclk and mosi oversampled
  logic sclk_sync;
  logic sclk_last;
  logic mosi_sync;

  bogvco_sync #(.WIDTH(2)) u_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    ({sclk, mosi}),
      .q    ({sclk_sync, mosi_sync})
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sclk_last <= 1'b0;
    else sclk_last <= sclk_sync;

  logic rise;
  logic fall;

  assign rise = active & sclk_sync & ~sclk_last;
  assign fall = active & ~sclk_sync & sclk_last;

  // frame
  logic [4:0]  bits;
  logic [6:0]  shift;
  logic [7:0]  frame;
  logic        read;
  logic [6:0]  address;
  logic [7:0]  transmit;
  logic        header_done;
  logic        frame_done;

  assign frame       = {shift, mosi_sync};
  assign header_done = rise && bits == 5'd7;
  assign frame_done  = rise && bits == 5'd15;

  // read data
  logic       lor_seen;
  logic [6:0] header_address;
  logic [7:0] read_data;

  assign header_address = frame[6:0];

  always_comb
    case (header_address)
      ADDR_CTRL:   read_data = {4'b0, lor_gate, band_force, out_en, start};
      ADDR_NDIV:   read_data = {5'b0, ndiv};
      ADDR_ICP:    read_data = {5'b0, icp};
      ADDR_BAND:   read_data = {5'b0, band};
      ADDR_STATUS: read_data = {3'b0, lor_seen, busy, cal_fail, lor, lock};
      default:     read_data = 8'h00;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bits     <= '0;
      shift    <= '0;
      read     <= 1'b0;
      address  <= '0;
      transmit <= '0;
      miso     <= 1'b0;
    end else if (!active) begin
      bits     <= '0;
      shift    <= '0;
      read     <= 1'b0;
      address  <= '0;
      transmit <= '0;
      miso     <= 1'b0;
    end else begin
      if (rise && bits != 5'd16) begin
        bits  <= bits + 5'd1;
        shift <= frame[6:0];
      end
      if (header_done) begin
        read     <= frame[7];
        address  <= frame[6:0];
        transmit <= frame[7] ? read_data : 8'h00;
      end

      // mode 0: data changes on the falling edge after the header
      if (fall) begin
        if (bits >= 5'd8 && bits != 5'd16) begin
          miso     <= transmit[7];
          transmit <= {transmit[6:0], 1'b0};
        end else begin
          miso <= 1'b0;
        end
      end
    end

  // registers
  logic write;

  assign write = frame_done && !read;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start      <= 1'b1;
      out_en     <= 1'b1;
      band_force <= 1'b0;
      lor_gate   <= 1'b0;
      restart    <= 1'b0;
      ndiv       <= 3'd2;
      icp        <= 3'd4;
      band       <= 3'd4;
      lor_seen   <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (band_load) band <= band_result;

      if (write)
        case (address)
          ADDR_CTRL: begin
            start      <= frame[0];
            out_en     <= frame[1];
            band_force <= frame[2];
            lor_gate   <= frame[3];
            restart    <= frame[4];
          end
          ADDR_NDIV: ndiv <= frame[2:0] > 3'd4 ? 3'd4 : frame[2:0];
          ADDR_ICP:  icp <= frame[2:0];
          ADDR_BAND: band <= frame[2:0];
          default:   ;
        endcase

      // lor_seen clears on read, and a lor still set marks it again
      if (lor || lor_event) lor_seen <= 1'b1;
      else if (header_done && frame[7] && frame[6:0] == ADDR_STATUS) lor_seen <= 1'b0;
    end

endmodule
