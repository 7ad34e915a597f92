// Coarse band search that leaves the ring on its fast side.
module band_search #(
  parameter int SETTLE_CYCLES = 8,
  parameter int GATE_CYCLES   = 32,
  parameter int BAND_COUNTS   = 2,
  parameter int FINE_GATES    = 4,   // gates summed for each margin check
  parameter int MARGIN_COUNTS = 3,   // fb pulses above the target over FINE_GATES gates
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

  // A gate can hold one pulse more than the ring's true count, so a sum of FINE_TARGET pulses
  // proves the ring faster than the target by more than MARGIN_COUNTS pulses.
  localparam int SUM_BITS  = COUNT_BITS + $clog2(FINE_GATES) + 1;
  localparam int GATE_BITS = $clog2(FINE_GATES + 1);
  localparam logic [SUM_BITS-1:0]  FINE_TARGET = SUM_BITS'(FINE_GATES * GATE_CYCLES + 1 + MARGIN_COUNTS);
  localparam logic [SUM_BITS-1:0]  FINE_CENTRE = SUM_BITS'(FINE_GATES * GATE_CYCLES);
  localparam logic [SUM_BITS-1:0]  FINE_BAND   = SUM_BITS'(FINE_GATES * BAND_COUNTS);
  localparam logic [GATE_BITS-1:0] LAST_GATE   = GATE_BITS'(FINE_GATES - 1);

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, DONE} phase_t;

  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            bit_index;
  logic                  fine;         // margin checks after the successive approximation
  logic [5:0]            kept;         // highest code found too fast
  logic [GATE_BITS-1:0]  gates;
  logic [SUM_BITS-1:0]   sum;
  logic [SUM_BITS-1:0]   final_sum;

  // TRIAL RESULT

  logic       too_fast;
  logic [5:0] kept_next;

  assign too_fast  = {1'b0, gate_count} > TARGET;
  assign kept_next = too_fast ? code : kept;

  // MARGIN CHECK

  logic [SUM_BITS-1:0] sum_next, final_error;
  logic                margin_met;

  assign sum_next    = sum + SUM_BITS'(gate_count);
  assign margin_met  = sum_next >= FINE_TARGET;
  assign final_error = final_sum > FINE_CENTRE ? final_sum - FINE_CENTRE : FINE_CENTRE - final_sum;

  // SEQUENCE

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      phase      <= IDLE;
      timer      <= '0;
      bit_index  <= 3'd5;
      fine       <= 1'b0;
      kept       <= '0;
      gates      <= '0;
      sum        <= '0;
      final_sum  <= '0;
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
            bit_index <= 3'd5;
            fine      <= 1'b0;
            kept      <= '0;
            code      <= 6'b100000;
            timer     <= '0;
            phase     <= SETTLE;
          end

          SETTLE:
            if (timer == SETTLED) begin
              gate_start <= 1'b1;
              gates      <= '0;
              sum        <= '0;
              phase      <= MEASURE;
            end else begin
              timer <= timer + 1'b1;
            end

          MEASURE:
            if (gate_done && !fine) begin
              timer <= '0;
              kept  <= kept_next;
              phase <= SETTLE;

              // The margin checks start at the highest code found too fast, or at code 0 when none was.
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 1'b1;
                code      <= kept_next | (6'd1 << (bit_index - 1'b1));
              end else begin
                fine <= 1'b1;
                code <= kept_next;
              end
            end else if (gate_done && gates != LAST_GATE) begin
              gates <= gates + 1'b1;
              sum   <= sum_next;
            end else if (gate_done) begin
              timer <= '0;

              // Only faster codes are tried, because the code above kept counted no more than the target.
              if (margin_met || code == 6'd0) begin
                final_sum <= sum_next;
                phase     <= DECIDE;
              end else begin
                code  <= code - 1'b1;
                phase <= SETTLE;
              end
            end

          DECIDE: begin
            fail     <= (code == 6'd0 || code == 6'd63) && final_error > FINE_BAND;
            finished <= 1'b1;
            phase    <= DONE;
          end

          DONE: ;

          default: phase <= IDLE;
        endcase
      end
    end

endmodule
