// Control logic of the onefold multiplying DLL.
module onefold_logic #(
  parameter int TRIM_BITS     = 6,
  parameter int TRIM_UNITS    = 32,
  parameter int BIAS_CYCLES   = 64,
  parameter int SETTLE_CYCLES = 8,
  parameter int GATE_CYCLES   = 32,
  parameter int ACQUIRE_LIMIT = 512,
  parameter int LOSS_CYCLES   = 4,
  parameter int TRACK_HOLD    = 8,
  parameter int TRACK_WAIT    = 4096,
  parameter int BAND_COUNTS   = 2
) (
  input  logic                         ref_clk,
  input  logic                         reset,
  input  logic [1:0]                   nsel,
  input  logic                         fb,
  input  logic                         early,
  input  logic                         outw,
  input  logic                         vhi,
  input  logic                         vlo,
  input  logic                         ref_lost,
  input  logic [2:0]                   reg_addr,
  input  logic                         reg_write,
  input  logic [7:0]                   reg_wdata,
  output logic [7:0]                   reg_rdata,
  output logic                         pd,
  output logic                         preset,
  output logic                         en,
  output logic                         inj_en,
  output logic                         restart,
  output logic [1:0]                   nsel_core,
  output logic [1:0]                   icp,
  output logic [5:0]                   coarse,
  output logic [TRIM_UNITS-1:0]        trim,
  output logic                         trim_fast,
  output logic                         lock,
  output logic                         lol
);

  localparam int COUNT_BITS = 8;

  logic rst, lost, lost_seen, lost_start;
  logic outw_sync, vhi_sync, vlo_sync;
  logic enable, track_en, relock_en, band_override;
  logic [7:0] lock_cycles;
  logic coarse_load, trim_load, lol_set;
  logic gate_start, search_gate_start, acquire_gate_start, gate_done;
  logic [COUNT_BITS-1:0] gate_count;
  logic search_run, search_done, search_fail;
  logic lock_ready, lock_broken, watch, tracking, center_trim;
  logic en_state, inj_en_state, lock_state;
  logic [2:0] state_code;
  logic bad_nsel, cal_fail, track_limit;
  logic [TRIM_BITS-1:0] trim_code;

  // The PFD's early flag is not used by the sequence.
  logic unused;
  assign unused = early;

  // RESET AND REFERENCE LOSS

  reset_sync u_reset_sync (.clk(ref_clk), .reset, .rst);

  ref_loss u_ref_loss (.clk(ref_clk), .rst, .ref_lost, .lost, .lost_seen, .lost_start);

  level_sync #(.WIDTH(3)) u_level_sync (
    .clk(ref_clk), .rst, .in({outw, vhi, vlo}), .out({outw_sync, vhi_sync, vlo_sync})
  );

  // REGISTERS

  registers #(.TRIM_BITS(TRIM_BITS), .TRIM_MAX(TRIM_UNITS)) u_registers (
    .clk(ref_clk), .rst,
    .addr(reg_addr), .write(reg_write), .wdata(reg_wdata), .rdata(reg_rdata),
    .enable, .track_en, .relock_en, .band_override, .icp, .lock_cycles,
    .coarse_load, .trim_load,
    .lol_set, .lost, .lost_start, .lol,
    .lock, .state(state_code), .cal_fail, .track_limit, .bad_nsel,
    .coarse, .trim(trim_code)
  );

  // SEQUENCER

  sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .ACQUIRE_LIMIT(ACQUIRE_LIMIT)) u_sequencer (
    .clk(ref_clk), .rst,
    .enable, .track_en, .relock_en, .band_override, .nsel,
    .lost(lost_seen), .search_done, .search_fail, .lock_ready, .lock_broken,
    .pd, .preset, .en(en_state), .inj_en(inj_en_state), .restart, .lock(lock_state), .nsel_core,
    .state_code, .bad_nsel, .cal_fail, .searching(search_run), .center_trim,
    .gate_start(acquire_gate_start), .watch, .tracking, .lol_set
  );

  // Loss of the reference drops these without a clock.
  assign en     = en_state && !lost;
  assign inj_en = inj_en_state && !lost;
  assign lock   = lock_state && !lost;

  // FEEDBACK COUNT

  assign gate_start = search_gate_start || acquire_gate_start;

  fb_count #(.GATE_CYCLES(GATE_CYCLES), .COUNT_BITS(COUNT_BITS)) u_fb_count (
    .clk(ref_clk), .rst, .fb, .start(gate_start), .done(gate_done), .count(gate_count)
  );

  // BAND SEARCH

  band_search #(
    .SETTLE_CYCLES(SETTLE_CYCLES), .GATE_CYCLES(GATE_CYCLES), .BAND_COUNTS(BAND_COUNTS), .COUNT_BITS(COUNT_BITS)
  ) u_band_search (
    .clk(ref_clk), .rst, .run(search_run), .load(coarse_load), .load_value(reg_wdata[5:0]),
    .gate_done, .gate_count, .gate_start(search_gate_start),
    .code(coarse), .finished(search_done), .fail(search_fail)
  );

  // LOCK DETECTION

  lock_detect #(.GATE_CYCLES(GATE_CYCLES), .LOSS_CYCLES(LOSS_CYCLES), .COUNT_BITS(COUNT_BITS)) u_lock_detect (
    .clk(ref_clk), .rst, .watch, .outw(outw_sync), .gate_done, .gate_count, .lock_cycles,
    .ready(lock_ready), .broken(lock_broken)
  );

  // DRIFT TRACKING

  drift_track #(.TRIM_BITS(TRIM_BITS), .TRIM_MAX(TRIM_UNITS), .TRACK_HOLD(TRACK_HOLD), .TRACK_WAIT(TRACK_WAIT)) u_drift_track (
    .clk(ref_clk), .rst, .center(center_trim), .load(trim_load), .load_value(reg_wdata[TRIM_BITS-1:0]),
    .active(tracking), .vhi(vhi_sync), .vlo(vlo_sync), .code(trim_code), .at_limit(track_limit)
  );

  // TRIM LINES

  trim_lines #(.TRIM_BITS(TRIM_BITS), .UNITS(TRIM_UNITS)) u_trim_lines (
    .clk(ref_clk), .rst, .code(trim_code), .lines(trim)
  );

  // The slew cells are bypassed until drift tracking takes over, so that reset, search and
  // acquisition see each trim setting at once.
  always_ff @(posedge ref_clk or posedge rst)
    if (rst) trim_fast <= 1'b1;
    else     trim_fast <= !tracking;

endmodule
