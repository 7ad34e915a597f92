// Trim code register, moved one step at a time to follow drift in lock.
module drift_track #(
  parameter int TRIM_BITS  = 6,
  parameter int TRIM_MAX   = 32,
  parameter int TRACK_HOLD = 8,
  parameter int TRACK_WAIT = 4096
) (
  input  logic                 clk,
  input  logic                 rst,
  input  logic                 center,      // hold the code at mid
  input  logic                 load,        // register write of the code
  input  logic [TRIM_BITS-1:0] load_value,
  input  logic                 active,      // tracking allowed
  input  logic                 vhi,
  input  logic                 vlo,
  output logic [TRIM_BITS-1:0] code,
  output logic                 at_limit
);

  localparam logic [TRIM_BITS-1:0] MID = TRIM_BITS'(TRIM_MAX / 2);
  localparam logic [TRIM_BITS-1:0] TOP = TRIM_BITS'(TRIM_MAX);
  localparam int HOLD_BITS = $clog2(TRACK_HOLD + 1);
  localparam int WAIT_BITS = $clog2(TRACK_WAIT + 1);
  localparam logic [HOLD_BITS-1:0] HELD = HOLD_BITS'(TRACK_HOLD);
  localparam logic [WAIT_BITS-1:0] SPACING = WAIT_BITS'(TRACK_WAIT);

  logic                 up, down, rising;
  logic [HOLD_BITS-1:0] hold, hold_next;
  logic [WAIT_BITS-1:0] pause;
  logic                 step_up, step_down;

  assign up   = vhi && !vlo;
  assign down = vlo && !vhi;

  // HOLD COUNT

  always_comb
    if (!up && !down)                    hold_next = '0;
    else if (hold != '0 && up != rising) hold_next = HOLD_BITS'(1);
    else if (hold != HELD)               hold_next = hold + 1'b1;
    else                                 hold_next = hold;

  assign step_up   = active && up   && hold_next == HELD && pause == '0 && code != TOP;
  assign step_down = active && down && hold_next == HELD && pause == '0 && code != '0;

  // CODE AND SPACING

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      code   <= MID;
      hold   <= '0;
      rising <= 1'b0;
      pause  <= '0;
    end else begin
      if (center)         code <= MID;
      else if (load)      code <= load_value;
      else if (step_up)   code <= code + 1'b1;
      else if (step_down) code <= code - 1'b1;

      if (!active) begin
        hold  <= '0;
        pause <= '0;
      end else if (step_up || step_down) begin
        hold  <= '0;
        pause <= SPACING - 1'b1;
      end else begin
        hold  <= hold_next;
        if (up || down) rising <= up;
        if (pause != '0) pause <= pause - 1'b1;
      end
    end

  assign at_limit = code == '0 || code == TOP;

endmodule
