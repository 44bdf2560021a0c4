// Reset synchroniser, asserted with RST_N and released on CLK.
`timescale 1ns / 1ps
module lif_aer_reset (
  input  logic CLK,
  input  logic RST_N,
  output logic reset_n
);

  logic stage;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      stage <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage <= 1'b1;
      reset_n <= stage;
    end

endmodule
