// Start-up and lock sequencer.
module sequencer #(
  parameter int BIAS_CYCLES   = 64,
  parameter int ACQUIRE_LIMIT = 512
) (
  input  logic       clk,
  input  logic       rst,

  // settings
  input  logic       enable,
  input  logic       track_en,
  input  logic       relock_en,
  input  logic       band_override,
  input  logic [1:0] nsel,

  // events
  input  logic       lost,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock_ready,
  input  logic       lock_broken,

  // core controls, registered
  output logic       pd,
  output logic       preset,
  output logic       en,
  output logic       inj_en,
  output logic       restart,
  output logic       lock,
  output logic [1:0] nsel_core,

  // to the other blocks
  output logic [2:0] state_code,
  output logic       bad_nsel,
  output logic       cal_fail,
  output logic       searching,
  output logic       center_trim,
  output logic       gate_start,
  output logic       watch,
  output logic       tracking,
  output logic       lol_set
);

  typedef enum logic [2:0] {
    RESET    = 3'd0,
    BIAS     = 3'd1,
    SEARCH   = 3'd2,
    ACQUIRE  = 3'd3,
    LOCKED   = 3'd4,
    CAL_FAIL = 3'd5,
    HOLD     = 3'd6
  } state_t;

  localparam int TIMER_BITS = $clog2(ACQUIRE_LIMIT > BIAS_CYCLES ? ACQUIRE_LIMIT : BIAS_CYCLES);
  localparam logic [TIMER_BITS-1:0] BIAS_LAST    = TIMER_BITS'(BIAS_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] ACQUIRE_LAST = TIMER_BITS'(ACQUIRE_LIMIT - 1);

  // Restart and hold cycles plus the two synchroniser stages on outw.
  localparam logic [TIMER_BITS-1:0] WATCH_FROM = TIMER_BITS'(4);

  state_t                state, next;
  logic [TIMER_BITS-1:0] timer;

  // NEXT STATE

  state_t after_loss;

  always_comb
    if (relock_en) after_loss = SEARCH;
    else           after_loss = HOLD;

  always_comb begin
    next = state;
    case (state)
      RESET:
        if (enable && nsel != 2'd3) next = BIAS;

      BIAS:
        if (timer == BIAS_LAST && band_override) next = ACQUIRE;
        else if (timer == BIAS_LAST)             next = SEARCH;

      SEARCH:
        if (lost)                              next = SEARCH;
        else if (band_override)                next = ACQUIRE;
        else if (search_done && search_fail)   next = CAL_FAIL;
        else if (search_done)                  next = ACQUIRE;

      ACQUIRE:
        if (lost)                       next = after_loss;
        else if (lock_ready)            next = LOCKED;
        else if (timer == ACQUIRE_LAST) next = CAL_FAIL;

      LOCKED:
        if (lost || lock_broken) next = after_loss;

      CAL_FAIL, HOLD: ;

      default: next = RESET;
    endcase

    if (!enable) next = RESET;
  end

  // STATE, TIMER AND OUTPUTS

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state     <= RESET;
      timer     <= '0;
      pd        <= 1'b1;
      preset    <= 1'b1;
      en        <= 1'b0;
      inj_en    <= 1'b0;
      restart   <= 1'b0;
      lock      <= 1'b0;
      nsel_core <= 2'd0;
      bad_nsel  <= 1'b0;
    end else begin
      state <= next;
      timer <= next != state ? '0 : timer + 1'b1;

      pd      <= next == RESET;
      preset  <= next == RESET || next == BIAS || next == SEARCH || next == CAL_FAIL;
      restart <= next == ACQUIRE && state != ACQUIRE;
      inj_en  <= next == ACQUIRE || next == LOCKED || next == HOLD;
      // The counter holds the ring until the reference falls after restart, and the PFD's gates stay
      // open meanwhile, so en waits for the launch edge, two cycles after restart rises.
      en      <= next == LOCKED || next == HOLD || (next == ACQUIRE && state == ACQUIRE && timer != '0);
      lock    <= next == LOCKED;

      if (state == RESET) nsel_core <= nsel;
      bad_nsel <= nsel == 2'd3;
    end

  // FLAGS FOR THE OTHER BLOCKS

  assign state_code  = state;
  assign cal_fail    = state == CAL_FAIL;
  assign searching   = state == SEARCH && !lost && !band_override;
  assign center_trim = searching;
  assign gate_start  = state == ACQUIRE && timer == '0;
  assign watch       = state == LOCKED || (state == ACQUIRE && timer >= WATCH_FROM);
  assign tracking    = state == LOCKED && track_en;
  assign lol_set     = state == LOCKED && next != LOCKED && next != RESET;

endmodule
