module bogvco_logic (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       div,
    input  logic       hold,
    input  logic       wide,
    input  logic       sclk,
    input  logic       csn,
    input  logic       mosi,
    output logic       miso,
    output logic       lock,
    output logic       lor,
    output logic [2:0] band,
    output logic [2:0] icp,
    output logic [2:0] s,
    output logic       preset,
    output logic       off,
    output logic       arm,
    output logic       clr,
    output logic       en,
    output logic       align
);

  // resets released on each clock
  logic ref_rst_n;
  logic div_rst_n;

  bogvco_reset u_ref_reset (
      .clk       (\ref ),
      .rst_n     (rst_n),
      .rst_sync_n(ref_rst_n)
  );

  // the falling-edge flops release on a falling edge of their own, so their recovery has a
  // whole cycle
  logic ref_fall_rst_n;

  bogvco_reset u_ref_fall_reset (
      .clk       (!\ref ),
      .rst_n     (rst_n),
      .rst_sync_n(ref_fall_rst_n)
  );

  bogvco_reset u_div_reset (
      .clk       (div),
      .rst_n     (rst_n),
      .rst_sync_n(div_rst_n)
  );

  // loss-of-reference watchdog on the divided clock halved
  logic watch_lor;
  logic watch_toggle;
  logic watch_clr;
  logic watch_preset;
  logic watch_close;
  logic watch_align;
  logic align_ack;
  logic close_ack;

  bogvco_watchdog u_watchdog (
      .ref_clk       (\ref ),
      .ref_fall_rst_n(ref_fall_rst_n),
      .div           (div),
      .div_rst_n     (div_rst_n),
      .rst_n         (rst_n),
      .hold          (hold),
      .align_ack     (align_ack),
      .close_ack     (close_ack),
      .lor           (watch_lor),
      .lor_toggle    (watch_toggle),
      .clr           (watch_clr),
      .preset        (watch_preset),
      .close         (watch_close),
      .align_request (watch_align)
  );

  // crossings into the reference domain
  logic hold_ref;
  logic wide_ref;
  logic lor_ref;
  logic toggle_ref;
  logic toggle_last;
  logic lor_event;
  logic outage_close;

  bogvco_sync #(.WIDTH(6)) u_sync (
      .clk  (\ref ),
      .rst_n(ref_rst_n),
      .d    ({hold, wide, watch_lor, watch_toggle, watch_align, watch_close}),
      .q    ({hold_ref, wide_ref, lor_ref, toggle_ref, align_ack, outage_close})
  );

  always_ff @(posedge \ref  or negedge ref_rst_n)
    if (!ref_rst_n) toggle_last <= 1'b0;
    else toggle_last <= toggle_ref;

  assign lor_event = toggle_ref != toggle_last;

  // divided edges
  logic [7:0] count;

  bogvco_edges u_edges (
      .ref_clk       (\ref ),
      .ref_rst_n     (ref_rst_n),
      .ref_fall_rst_n(ref_fall_rst_n),
      .div           (div),
      .div_rst_n     (div_rst_n),
      .count         (count)
  );

  // registers
  logic       start;
  logic       out_en;
  logic       band_force;
  logic       lor_gate;
  logic       restart;
  logic [2:0] ndiv;
  logic [2:0] icp_set;
  logic [2:0] band_set;
  logic       band_load;
  logic [2:0] band_result;
  logic       locked;
  logic       cal_fail;
  logic       searching;
  logic       awaiting;

  bogvco_spi u_spi (
      .clk        (\ref ),
      .rst_n      (ref_rst_n),
      .arst_n     (rst_n),
      .sclk       (sclk),
      .csn        (csn),
      .mosi       (mosi),
      .miso       (miso),
      .lock       (locked),
      .lor        (lor_ref),
      .lor_event  (lor_event),
      .cal_fail   (cal_fail),
      .busy       (searching || awaiting),
      .band_load  (band_load),
      .band_result(band_result),
      .start      (start),
      .out_en     (out_en),
      .band_force (band_force),
      .lor_gate   (lor_gate),
      .restart    (restart),
      .ndiv       (ndiv),
      .icp        (icp_set),
      .band       (band_set)
  );

  // start-up sequence and band search
  logic sequence_close;
  logic released;
  logic sequence_off;
  logic sequence_preset;
  logic sequence_clr;

  bogvco_startup u_startup (
      .clk           (\ref ),
      .rst_n         (ref_rst_n),
      .start         (start),
      .restart       (restart),
      .band_force    (band_force),
      .band_set      (band_set),
      .ndiv          (ndiv),
      .icp_set       (icp_set),
      .count         (count),
      .lor           (lor_ref),
      .lor_event     (lor_event),
      .close         (sequence_close),
      .searching     (searching),
      .released      (released),
      .band_load     (band_load),
      .band_result   (band_result),
      .band          (band),
      .s             (s),
      .icp           (icp),
      .off           (sequence_off),
      .preset        (sequence_preset),
      .clr           (sequence_clr)
  );

  // lock detector, hold arming and output gate
  logic gate;
  logic armed;

  bogvco_lockdet u_lockdet (
      .clk         (\ref ),
      .rst_n       (ref_rst_n),
      .close       (sequence_close),
      .searching   (searching),
      .released    (released),
      .count       (count),
      .hold        (hold_ref),
      .wide        (wide_ref),
      .lor         (lor_ref),
      .lor_event   (lor_event),
      .outage_close(outage_close),
      .out_en      (out_en),
      .lor_gate    (lor_gate),
      .lock        (locked),
      .armed       (armed),
      .cal_fail    (cal_fail),
      .awaiting    (awaiting),
      .en          (gate),
      .close_ack   (close_ack)
  );

  // outputs
  // the reference domain stops with the reference, so the watchdog's own flags take lock,
  // arm, the pump and the gate at once
  assign lor    = watch_lor;
  assign lock   = locked && !watch_lor;
  assign arm    = armed && !watch_close;
  assign off    = sequence_off || watch_lor;
  assign preset = sequence_preset || watch_preset;
  assign clr    = sequence_clr || watch_clr;
  assign en     = gate && !watch_close && !(lor_gate && watch_lor);
  assign align  = watch_align && !align_ack;

endmodule
