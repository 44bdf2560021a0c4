// Two-flop synchroniser onto CLK.
`timescale 1ns / 1ps
module lif_aer_sync #(
  parameter int WIDTH = 1
) (
  input  logic             CLK,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      stage <= '0;
      q <= '0;
    end else begin
      stage <= d;
      q <= stage;
    end

endmodule
