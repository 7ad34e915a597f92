// Control and status registers on the reference clock.
module registers #(
  parameter int TRIM_BITS = 6,
  parameter int TRIM_MAX  = 32
) (
  input  logic                 clk,
  input  logic                 rst,
  input  logic [2:0]           addr,
  input  logic                 write,
  input  logic [7:0]           wdata,
  output logic [7:0]           rdata,

  // CTRL, ICP, LOCKCNT
  output logic                 enable,
  output logic                 track_en,
  output logic                 relock_en,
  output logic                 band_override,
  output logic [1:0]           icp,
  output logic [7:0]           lock_cycles,

  // band writes, taken only with band_override
  output logic                 coarse_load,
  output logic                 trim_load,

  // LOL
  input  logic                 lol_set,
  input  logic                 lost,
  input  logic                 lost_start,
  output logic                 lol,

  // STATUS and band readback
  input  logic                 lock,
  input  logic [2:0]           state,
  input  logic                 cal_fail,
  input  logic                 track_limit,
  input  logic                 bad_nsel,
  input  logic [5:0]           coarse,
  input  logic [TRIM_BITS-1:0] trim
);

  if (TRIM_BITS > 8) begin : g_width_check
    $error("registers: TRIM wider than the register port");
  end

  localparam logic [2:0] CTRL    = 3'd0;
  localparam logic [2:0] STATUS  = 3'd1;
  localparam logic [2:0] LOL     = 3'd2;
  localparam logic [2:0] COARSE  = 3'd3;
  localparam logic [2:0] TRIM    = 3'd4;
  localparam logic [2:0] ICP     = 3'd5;
  localparam logic [2:0] LOCKCNT = 3'd6;

  // WRITES

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      {band_override, relock_en, track_en, enable} <= 4'b0111;
      icp         <= 2'd2;
      lock_cycles <= 8'd32;
    end else if (write) begin
      case (addr)
        CTRL:    {band_override, relock_en, track_en, enable} <= wdata[3:0];
        ICP:     icp         <= wdata[1:0];
        LOCKCNT: lock_cycles <= wdata;
        default: ;
      endcase
    end

  assign coarse_load = write && addr == COARSE && band_override;
  assign trim_load   = write && addr == TRIM && band_override && wdata <= 8'(TRIM_MAX);

  // A trim write past the last unit is refused and flagged, and the code in force stays.
  logic trim_refused;

  always_ff @(posedge clk or posedge rst)
    if (rst)                                                            trim_refused <= 1'b0;
    else if (write && addr == TRIM && band_override && wdata > 8'(TRIM_MAX)) trim_refused <= 1'b1;
    else if (write && addr == CTRL)                                     trim_refused <= 1'b0;

  // STICKY LOSS OF LOCK

  logic lol_flag;

  always_ff @(posedge clk or posedge rst)
    if (rst)                                   lol_flag <= 1'b0;
    else if (lol_set || lost_start)            lol_flag <= 1'b1;
    else if (write && addr == LOL && wdata[0]) lol_flag <= 1'b0;

  // A lost reference shows on the flag at once, before there is a clock to set it with.
  assign lol = lol_flag || lost;

  // READBACK

  always_comb
    case (addr)
      CTRL:    rdata = {trim_refused, 3'b0, band_override, relock_en, track_en, enable};
      STATUS:  rdata = {lost, bad_nsel, track_limit, cal_fail, state, lock};
      LOL:     rdata = {7'b0, lol};
      COARSE:  rdata = {2'b0, coarse};
      TRIM:    rdata = 8'(trim);
      ICP:     rdata = {6'b0, icp};
      LOCKCNT: rdata = lock_cycles;
      default: rdata = 8'h00;
    endcase

endmodule
