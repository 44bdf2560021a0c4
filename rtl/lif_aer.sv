// Address-event readout of the eight-channel LIF array.
`timescale 1ns / 1ps
module lif_aer (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [7:0] SPIKE,
  input  logic [7:0] EN,
  output logic       EV_VALID,
  output logic [2:0] EV_ADDR,
  input  logic       EV_READY,
  output logic       OVERFLOW
);

  logic        reset_n;
  logic [23:0] captured;
  logic [23:0] count;
  logic [7:0]  enable;

  lif_aer_reset reset_sync (
    .CLK     (CLK),
    .RST_N   (RST_N),
    .reset_n (reset_n)
  );

  // CAPTURE
  // The capture flops take RST_N itself, so that they are cleared while CLK is stopped.
  for (genvar i = 0; i < 8; i++) begin : channel
    lif_aer_capture capture (
      .SPIKE (SPIKE[i]),
      .RST_N (RST_N),
      .count (captured[3*i +: 3])
    );
  end

  // SYNCHRONISERS
  lif_aer_sync #(.WIDTH(24)) count_sync (
    .CLK     (CLK),
    .reset_n (reset_n),
    .d       (captured),
    .q       (count)
  );

  lif_aer_sync #(.WIDTH(8)) enable_sync (
    .CLK     (CLK),
    .reset_n (reset_n),
    .d       (EN),
    .q       (enable)
  );

  lif_aer_core core (
    .CLK      (CLK),
    .reset_n  (reset_n),
    .count    (count),
    .enable   (enable),
    .EV_READY (EV_READY),
    .EV_VALID (EV_VALID),
    .EV_ADDR  (EV_ADDR),
    .OVERFLOW (OVERFLOW)
  );

endmodule
