// Reference-loss flag that sets without a clock and clears once the reference is back.
module ref_loss (
  input  logic clk,
  input  logic rst,
  input  logic ref_lost,
  output logic lost,         // asynchronous, for gating and readback
  output logic lost_seen,    // synchronised
  output logic lost_start    // one cycle as lost_seen rises
);

  logic mark, release_mark, clear_mark, seen_last;
  logic [1:0] lost_chain, pin_chain;

  // EVENT CAPTURE

  // ref_lost clocks its own flop because no reference edge may follow it. Only one asynchronous control
  // sits on each flop, so the standard cells (and the synthesis front end) need no set-and-reset flop.
  assign clear_mark = rst || release_mark;

  always_ff @(posedge ref_lost or posedge clear_mark)
    if (clear_mark) mark <= 1'b0;
    else            mark <= 1'b1;

  assign lost = ref_lost || mark;

  // SYNCHRONISE

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      lost_chain <= 2'b00;
      pin_chain  <= 2'b00;
      seen_last  <= 1'b0;
    end else begin
      lost_chain <= {lost_chain[0], lost};
      pin_chain  <= {pin_chain[0], ref_lost};
      seen_last  <= lost_chain[1];
    end

  assign lost_seen  = lost_chain[1];
  assign lost_start = lost_chain[1] && !seen_last;

  // RELEASE

  // The mark is cleared only after the loss has been seen on the clock and ref_lost has fallen.
  always_ff @(posedge clk or posedge rst)
    if (rst) release_mark <= 1'b0;
    else     release_mark <= lost_seen && !pin_chain[1];

endmodule
