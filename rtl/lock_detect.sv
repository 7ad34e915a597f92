// Lock and loss-of-lock conditions from the window flag and the gated feedback count.
module lock_detect #(
  parameter int GATE_CYCLES = 32,
  parameter int LOSS_CYCLES = 4,
  parameter int COUNT_BITS  = 8
) (
  input  logic                  clk,
  input  logic                  rst,
  input  logic                  watch,       // low clears the history
  input  logic                  outw,
  input  logic                  gate_done,
  input  logic [COUNT_BITS-1:0] gate_count,
  input  logic [7:0]            lock_cycles,
  output logic                  ready,
  output logic                  broken
);

  localparam int LOUD_BITS = $clog2(LOSS_CYCLES + 1);
  localparam logic [LOUD_BITS-1:0] LOSS = LOUD_BITS'(LOSS_CYCLES);
  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(GATE_CYCLES);

  logic [7:0]           quiet;      // consecutive cycles with outw low
  logic [LOUD_BITS-1:0] loud;       // consecutive cycles with outw high
  logic                 gate_ok;    // latest complete gate counted the target with outw low throughout
  logic                 clean;      // outw low since the running gate began
  logic                 gate_good;

  // A ring that drifts between captures still gives one fb a period, so a gate only counts when every
  // injection in it was captured inside the window.
  assign gate_good = gate_count == TARGET && clean && !outw;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      quiet   <= '0;
      loud    <= '0;
      gate_ok <= 1'b0;
      clean   <= 1'b0;
    end else if (!watch) begin
      quiet   <= '0;
      loud    <= '0;
      gate_ok <= 1'b0;
      clean   <= 1'b0;
    end else begin
      if (outw) quiet <= '0;
      else if (quiet != 8'hff) quiet <= quiet + 1'b1;

      if (!outw) loud <= '0;
      else if (loud != LOSS) loud <= loud + 1'b1;

      if (gate_done) gate_ok <= gate_good;

      if (gate_done) clean <= !outw;
      else if (outw) clean <= 1'b0;
    end

  // Both conditions include the sample taken at this edge and act on the edge that sees the last cycle.
  assign ready  = watch && !outw && {1'b0, quiet} + 9'd1 >= {1'b0, lock_cycles}
                  && (gate_done ? gate_good : gate_ok);
  assign broken = watch && ((outw && {1'b0, loud} + 1'b1 >= {1'b0, LOSS}) || (gate_done && gate_count != TARGET));

endmodule
