// Feedback pulse counter with a gated readout on the reference clock.
module fb_count #(
  parameter int GATE_CYCLES = 32,
  parameter int COUNT_BITS  = 8
) (
  input  logic                  clk,
  input  logic                  rst,
  input  logic                  fb,
  input  logic                  start,     // restart the gate
  output logic                  done,      // one cycle, count valid
  output logic [COUNT_BITS-1:0] count
);

  localparam int TIMER_BITS = GATE_CYCLES > 2 ? $clog2(GATE_CYCLES) : 1;
  localparam logic [TIMER_BITS-1:0] LAST = TIMER_BITS'(GATE_CYCLES - 1);

  // FB DOMAIN COUNTER

  logic [COUNT_BITS-1:0] fb_binary, fb_next, fb_gray;

  assign fb_next = fb_binary + 1'b1;

  // The reset is released without regard to fb. The first step after it changes only bit 0 in both
  // codes, so a release that meets an fb edge can lose one count but never corrupt the Gray word.
  always_ff @(posedge fb or posedge rst)
    if (rst) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_next;
      fb_gray   <= fb_next ^ (fb_next >> 1);
    end

  // SAMPLE AND SYNCHRONISE

  logic [COUNT_BITS-1:0] gray_fall, gray_rise, value, first;

  // In lock the fb edge sits next to the reference rising edge, so the first sample is taken half a
  // period away from it, on the falling edge.
  always_ff @(negedge clk or posedge rst)
    if (rst) gray_fall <= '0;
    else     gray_fall <= fb_gray;

  always_ff @(posedge clk or posedge rst)
    if (rst) gray_rise <= '0;
    else     gray_rise <= gray_fall;

  always_comb
    for (int i = 0; i < COUNT_BITS; i++)
      value[i] = ^(gray_rise >> i);

  // GATE

  logic [TIMER_BITS-1:0] timer;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      timer <= '0;
      first <= '0;
      count <= '0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        timer <= '0;
        first <= value;
      end else if (timer == LAST) begin
        timer <= '0;
        first <= value;
        count <= value - first;
        done  <= 1'b1;
      end else begin
        timer <= timer + 1'b1;
      end
    end

endmodule
