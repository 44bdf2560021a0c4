// Activity run of the routed lif_aer netlist for the power report.
`timescale 1ns / 1ps
module lif_aer_power_tb;

  localparam real SPIKE_PERIOD = 27700.0;   // ns, 36.1 kHz, the channel at 20 nA and tt
  localparam real SPIKE_WIDTH = 190.0;      // ns
  localparam real RUN = 2.0e6;              // ns

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic [7:0] SPIKE = '0;
  logic [7:0] EN = '1;
  logic       EV_READY = 1'b1;
  logic       EV_VALID;
  logic [2:0] EV_ADDR;
  logic       OVERFLOW;

  lif_aer dut (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .SPIKE    (SPIKE),
    .EN       (EN),
    .EV_VALID (EV_VALID),
    .EV_ADDR  (EV_ADDR),
    .EV_READY (EV_READY),
    .OVERFLOW (OVERFLOW)
  );

  real clock_period = 1000.0;
  bit  spikes_on = 1'b1;
  int  events = 0;
  int  spikes = 0;

  always #(clock_period / 2.0) CLK = ~CLK;

  always @(posedge CLK) if (EV_VALID && EV_READY) events++;

  // Eight trains at the same rate, spread over the period so that they do not coincide.
  for (genvar i = 0; i < 8; i++) begin : train
    initial begin
      @(posedge RST_N);
      #(SPIKE_PERIOD * (i * 0.123 + 0.05));
      while (spikes_on) begin
        SPIKE[i] = 1'b1;
        spikes++;
        #(SPIKE_WIDTH);
        SPIKE[i] = 1'b0;
        #(SPIKE_PERIOD - SPIKE_WIDTH);
      end
    end
  end

  initial begin
    string vcd;
    real clock_mhz;
    clock_mhz = 1.0;
    void'($value$plusargs("clock_mhz=%f", clock_mhz));
    clock_period = 1000.0 / clock_mhz;
    if ($test$plusargs("quiet")) spikes_on = 1'b0;
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd given");

    #(3.3 * clock_period) RST_N = 1'b1;
    #(10.0 * clock_period);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #(RUN);
    $dumpoff;
    spikes_on = 1'b0;
    #(SPIKE_PERIOD + 20.0 * clock_period);
    $display("clock_mhz = %0.1f", clock_mhz);
    $display("spikes = %0d", spikes);
    $display("events = %0d", events);
    $finish;
  end

endmodule
