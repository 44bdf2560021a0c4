// Reset test of lif_aer: no output may be unknown once RST_N has been asserted.
`timescale 1ns / 1ps
module lif_aer_reset_tb;

  localparam real PERIOD = 100.0;           // ns
  localparam real SAMPLE = 7.0;             // ns, prime to the clock so samples fall everywhere
  localparam int  RUN_CYCLES = 400;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic [7:0] SPIKE = '0;
  logic [7:0] EN = '1;
  logic       EV_READY = 1'b0;
  logic       EV_VALID;
  logic [2:0] EV_ADDR;
  logic       OVERFLOW;
  bit         clock_on = 1'b1;
  bit         overflow_set = 1'b0;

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

  always begin
    #(PERIOD / 2.0);
    if (clock_on) CLK = ~CLK;
  end

  // CHECKS
  // From the first assertion of RST_N every output bit is sampled every 7 ns, and the flags must
  // read their reset value while RST_N is low.
  int  unknown_outputs = 0;
  int  reset_value_errors = 0;
  int  samples = 0;
  bit  checking = 1'b0;
  bit  reset_held = 1'b0;                   // RST_N low for at least 1 ns

  always @(RST_N) reset_held <= #1 !RST_N;

  always #(SAMPLE) if (checking) begin
    samples++;
    // Icarus 13 reads $isunknown of a concatenation as true, so the reduction is used.
    if ((^{EV_VALID, EV_ADDR, OVERFLOW}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output at %0.1f ns: EV_VALID %b EV_ADDR %b OVERFLOW %b",
                 $realtime, EV_VALID, EV_ADDR, OVERFLOW);
    end
    if (reset_held && (EV_VALID !== 1'b0 || OVERFLOW !== 1'b0)) begin
      reset_value_errors++;
      $display("flag not cleared at %0.1f ns: EV_VALID %b OVERFLOW %b", $realtime, EV_VALID, OVERFLOW);
    end
  end

  // STIMULUS
  logic [31:0] random_state = 32'h2545F491;

  function automatic logic [31:0] next_random();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  task automatic pulse(input int channel);
    SPIKE[channel] = 1'b1;
    #190;
    SPIKE[channel] = 1'b0;
  endtask

  // Spikes on random channels, EN and EV_READY moving, for the given number of cycles.
  task automatic activity(input int cycles);
    for (int n = 0; n < cycles; n++) begin
      logic [31:0] r;
      r = next_random();
      #(13.0 + r[3:0]);
      EV_READY = r[4] | r[5];
      if (r[6]) EN[r[9:7]] = ~EN[r[9:7]];
      fork
        if (r[10]) pulse(r[13:11]);
        if (r[14]) pulse(r[17:15]);
      join
      #(3.0 * PERIOD - 13.0 - r[3:0] - 190.0);
    end
  endtask

  initial begin
    // Power-up with RST_N asserted between clock edges
    #3 RST_N = 1'b0;
    #1 checking = 1'b1;
    activity(10);

    // CLK stopped during reset, then restarted
    clock_on = 1'b0;
    activity(5);
    clock_on = 1'b1;
    activity(5);

    // Release away from an edge, run with traffic, and a flood that sets OVERFLOW
    #37 RST_N = 1'b1;
    activity(RUN_CYCLES);
    EV_READY = 1'b0;
    EN = '1;
    for (int n = 0; n < 10; n++) begin
      SPIKE = '1;
      #190 SPIKE = '0;
      #(4 * PERIOD);
    end
    overflow_set = OVERFLOW === 1'b1;

    // Reset in the middle of traffic, between edges, and a second release
    #21 RST_N = 1'b0;
    activity(20);
    #53 RST_N = 1'b1;
    activity(RUN_CYCLES);

    checking = 1'b0;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_value_errors = %0d", reset_value_errors);
    $display("reset_samples = %0d", samples);
    $display("overflow_before_reset = %0d", overflow_set);
    $finish;
  end

endmodule
