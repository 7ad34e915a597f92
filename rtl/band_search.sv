// Coarse band search by successive approximation on the feedback count.
module band_search #(
  parameter int SETTLE_CYCLES = 8,
  parameter int GATE_CYCLES   = 32,
  parameter int BAND_COUNTS   = 2,
  parameter int COUNT_BITS    = 8
) (
  input  logic                  clk,
  input  logic                  rst,
  input  logic                  run,         // low stops and clears the search
  input  logic                  load,        // register write of the code
  input  logic [5:0]            load_value,
  input  logic                  gate_done,
  input  logic [COUNT_BITS-1:0] gate_count,
  output logic                  gate_start,
  output logic [5:0]            code,
  output logic                  finished,
  output logic                  fail
);

  // The count reaches the gate one and a half cycles late, so the wait runs one cycle past SETTLE_CYCLES
  // to open the gate no earlier than SETTLE_CYCLES after the code change.
  localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + 1);
  localparam logic [TIMER_BITS-1:0] SETTLED = TIMER_BITS'(SETTLE_CYCLES);
  localparam logic [COUNT_BITS:0] TARGET = (COUNT_BITS + 1)'(GATE_CYCLES);
  localparam logic [COUNT_BITS:0] BAND = (COUNT_BITS + 1)'(BAND_COUNTS);

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, DONE} phase_t;

  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            bit_index;
  logic                  zero_check;   // extra gate at code 0
  logic [5:0]            kept;         // highest code found too fast
  logic [COUNT_BITS-1:0] fast_count;   // count at kept
  logic [COUNT_BITS-1:0] slow_count;   // count at kept + 1
  logic                  slow_valid;

  // TRIAL RESULT

  logic       too_fast;
  logic [5:0] kept_next;

  assign too_fast  = {1'b0, gate_count} > TARGET;
  assign kept_next = too_fast ? code : kept;

  // CHOICE BETWEEN NEIGHBOURS

  logic [COUNT_BITS:0] fast_error, slow_error, final_error;
  logic                take_slow;
  logic [5:0]          final_code;

  function automatic logic [COUNT_BITS:0] distance(input logic [COUNT_BITS-1:0] count);
    distance = {1'b0, count} > TARGET ? {1'b0, count} - TARGET : TARGET - {1'b0, count};
  endfunction

  // The search ends on whichever of kept and kept + 1 has the count nearer the target, the lower code on a tie.
  assign fast_error  = distance(fast_count);
  assign slow_error  = distance(slow_count);
  assign take_slow   = slow_valid && slow_error < fast_error;
  assign final_code  = take_slow ? kept + 1'b1 : kept;
  assign final_error = take_slow ? slow_error : fast_error;

  // SEQUENCE

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      phase      <= IDLE;
      timer      <= '0;
      bit_index  <= 3'd5;
      zero_check <= 1'b0;
      kept       <= '0;
      fast_count <= '0;
      slow_count <= '0;
      slow_valid <= 1'b0;
      code       <= 6'd32;
      gate_start <= 1'b0;
      finished   <= 1'b0;
      fail       <= 1'b0;
    end else begin
      gate_start <= 1'b0;
      if (!run) begin
        phase    <= IDLE;
        finished <= 1'b0;
        fail     <= 1'b0;
        if (load) code <= load_value;
      end else begin
        case (phase)
          IDLE: begin
            bit_index  <= 3'd5;
            zero_check <= 1'b0;
            kept       <= '0;
            fast_count <= '0;
            slow_count <= '0;
            slow_valid <= 1'b0;
            code       <= 6'b100000;
            timer      <= '0;
            phase      <= SETTLE;
          end

          SETTLE:
            if (timer == SETTLED) begin
              gate_start <= 1'b1;
              phase      <= MEASURE;
            end else begin
              timer <= timer + 1'b1;
            end

          MEASURE:
            if (gate_done) begin
              timer <= '0;
              if (zero_check) begin
                fast_count <= gate_count;
                phase      <= DECIDE;
              end else begin
                kept <= kept_next;
                if (too_fast) fast_count <= gate_count;
                else begin
                  slow_count <= gate_count;
                  slow_valid <= 1'b1;
                end

                // Code 0 is never a trial, so it is measured on its own when every trial was too slow.
                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 1'b1;
                  code      <= kept_next | (6'd1 << (bit_index - 1'b1));
                  phase     <= SETTLE;
                end else if (kept_next == 6'd0) begin
                  zero_check <= 1'b1;
                  code       <= 6'd0;
                  phase      <= SETTLE;
                end else begin
                  phase <= DECIDE;
                end
              end
            end

          DECIDE: begin
            code     <= final_code;
            fail     <= (final_code == 6'd0 || final_code == 6'd63) && final_error > BAND;
            finished <= 1'b1;
            phase    <= DONE;
          end

          DONE: ;

          default: phase <= IDLE;
        endcase
      end
    end

endmodule
