// Reset synchroniser, asserted at once and released on the second clock edge.
module reset_sync (
  input  logic clk,
  input  logic reset,
  output logic rst
);

  logic [1:0] chain;

  always_ff @(posedge clk or posedge reset)
    if (reset) chain <= 2'b11;
    else       chain <= {chain[0], 1'b0};

  assign rst = chain[1];

endmodule
