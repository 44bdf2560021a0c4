// Three-bit Gray count of the rising edges of one SPIKE pin.
`timescale 1ns / 1ps
module lif_aer_capture (
  input  logic       SPIKE,
  input  logic       RST_N,
  output logic [2:0] count
);

  logic [2:0] binary;
  logic [2:0] binary_next;

  assign binary = {count[2], count[2] ^ count[1], count[2] ^ count[1] ^ count[0]};
  assign binary_next = binary + 3'd1;

  // The reset is released with no regard to SPIKE. From zero only bit 0 moves on the next edge,
  // so an edge during the release leaves the count at 0 or 1, and either is a valid Gray code.
  (* fsm_encoding = "none" *)
  always_ff @(posedge SPIKE or negedge RST_N)
    if (!RST_N) count <= '0;
    else count <= binary_next ^ (binary_next >> 1);

endmodule
