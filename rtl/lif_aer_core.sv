// Event counts, round-robin arbiter and output register of the readout, all on CLK.
`timescale 1ns / 1ps
module lif_aer_core (
  input  logic        CLK,
  input  logic        reset_n,
  input  logic [23:0] count,      // synchronised Gray counts, channel i in bits 3i+2:3i
  input  logic [7:0]  enable,     // synchronised EN
  input  logic        EV_READY,
  output logic        EV_VALID,
  output logic [2:0]  EV_ADDR,
  output logic        OVERFLOW
);

  logic [2:0] seen [8];           // count of the previous cycle
  logic [2:0] owed [8];           // events counted and not yet loaded
  logic [2:0] first;              // channel with the first claim on the next load
  logic [7:0] pending;
  logic [7:0] full;
  logic [2:0] grant;
  logic       load;

  function automatic logic [2:0] binary_of(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  // ARBITER
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      pending[i] = owed[i] != 3'd0;
      full[i] = owed[i] >= 3'd6;
    end
    grant = first;
    for (int k = 7; k >= 0; k--)
      if (pending[3'(first + 3'(k))]) grant = 3'(first + 3'(k));
  end

  assign load = |pending && (!EV_VALID || EV_READY);

  // EVENT COUNTS
  // An event is counted when its count arrives while the channel is enabled, and once counted it
  // is sent even if EN falls before its turn. Arrivals while disabled are dropped as they come.
  for (genvar i = 0; i < 8; i++) begin : channel
    logic [2:0] arrived;
    logic [3:0] total;

    assign arrived = enable[i] ? binary_of(count[3*i +: 3]) - binary_of(seen[i]) : 3'd0;
    assign total = 4'(owed[i]) + 4'(arrived) - 4'(load && grant == 3'(i));

    always_ff @(posedge CLK or negedge reset_n)
      if (!reset_n) begin
        seen[i] <= '0;
        owed[i] <= '0;
      end else begin
        seen[i] <= count[3*i +: 3];
        owed[i] <= total > 4'd7 ? 3'd7 : total[2:0];
      end
  end

  // OUTPUT REGISTER
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      EV_VALID <= 1'b0;
      EV_ADDR <= '0;
      first <= '0;
      OVERFLOW <= 1'b0;
    end else begin
      if (load) begin
        EV_VALID <= 1'b1;
        EV_ADDR <= grant;
        first <= grant + 3'd1;
      end else if (EV_READY) begin
        EV_VALID <= 1'b0;
      end
      if (|full) OVERFLOW <= 1'b1;
    end

endmodule
