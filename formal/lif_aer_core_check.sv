// Formal harness of lif_aer_core with the synchronised counts and EN as free inputs.
`timescale 1ns / 1ps
module lif_aer_core_check (
  input logic        CLK,
  input logic        reset_n,
  input logic [23:0] count,
  input logic [7:0]  enable,
  input logic        EV_READY
);

`ifdef TIGHTER
  localparam int LATENCY_BOUND = 7;         // one short, to show that the bound is reached
`else
  localparam int LATENCY_BOUND = 8;         // moving edges from the count's first full cycle
`endif

  logic       EV_VALID;
  logic [2:0] EV_ADDR;
  logic       OVERFLOW;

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

  function automatic logic [2:0] binary_of(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  // INPUTS
  // Reset in the first cycle alone, with the counts cleared as the capture flops and the
  // synchronisers are, and then each count steps by at most two Gray codes a cycle.
  logic       started = 1'b0;
  logic [2:0] previous [8];
  logic [2:0] step [8];

  always_ff @(posedge CLK) begin
    started <= 1'b1;
    for (int i = 0; i < 8; i++) previous[i] <= reset_n ? count[3*i +: 3] : 3'd0;
  end

  always_comb begin
    assume (reset_n == started);
    for (int i = 0; i < 8; i++) begin
      step[i] = binary_of(count[3*i +: 3]) - binary_of(previous[i]);
      if (!reset_n) assume (count[3*i +: 3] == 3'd0);
      assume (step[i] <= 3'd2);
    end
  end

  // REFERENCE
  // available: events counted in earlier cycles, less those already put on the bus.
  // waiting: of those, the ones not on the bus in this cycle either.
  // latency: moving edges (EV_VALID low or EV_READY high) since the channel last waited with
  // nothing, or last had an event put on the bus.
  logic              valid_before = 1'b0;
  logic              ready_before = 1'b0;
  logic              loaded;
  logic              moving;
  logic              full_before = 1'b0;
  logic signed [4:0] available [8];
  logic signed [4:0] waiting [8];
  logic [3:0]        latency [8];
  logic [7:0]        shown;
  logic              full;

  assign loaded = EV_VALID && (!valid_before || ready_before);
  assign moving = !EV_VALID || EV_READY;

  always_comb begin
    full = 1'b0;
    for (int i = 0; i < 8; i++) begin
      shown[i] = loaded && EV_ADDR == 3'(i);
      waiting[i] = available[i] - 5'(shown[i]);
      if (waiting[i] >= 5'sd6) full = 1'b1;
    end
  end

  always_ff @(posedge CLK) begin
    valid_before <= EV_VALID;
    ready_before <= EV_READY;
    full_before <= full;
    for (int i = 0; i < 8; i++)
      if (!reset_n) begin
        available[i] <= '0;
        latency[i] <= '0;
      end else if (!OVERFLOW) begin
        available[i] <= waiting[i] + (enable[i] ? 5'(step[i]) : 5'sd0);
        if (waiting[i] <= 5'sd0) latency[i] <= '0;
        else if (shown[i]) latency[i] <= 4'(moving);
        else latency[i] <= latency[i] + 4'(moving);
      end
  end

  // PROPERTIES
  always_comb
    if (started && reset_n)
      for (int i = 0; i < 8; i++)
        if (!OVERFLOW) begin
          assert (latency[i] <= 4'(LATENCY_BOUND));               // none lost, none late
`ifndef TIGHTER
          if (shown[i]) assert (available[i] >= 5'sd1);          // no false or misaddressed event
`endif
        end

`ifndef TIGHTER
  always_ff @(posedge CLK)
    if (started && reset_n && $past(reset_n)) begin
      if (OVERFLOW && !$past(OVERFLOW)) assert (full_before);    // with cause
      if (full_before) assert (OVERFLOW);                         // when due
    end
`endif

endmodule
