`timescale 1ps / 1ps

// Bench wrapper that starts onefold_logic in LOCKED at the end of its restart cycle.
module refstop_logic #(
  parameter int COARSE  = 13,
  parameter int RELEASE = 1000      // ps, once the supply is up
) (
  input  logic        ref_clk,
  input  logic        fb,
  input  logic        early,
  input  logic        outw,
  input  logic        vhi,
  input  logic        vlo,
  input  logic        ref_lost,
  output logic        pd,
  output logic        preset,
  output logic        en,
  output logic        inj_en,
  output logic        restart,
  output logic        lock,
  output logic        lol,
  output logic        trim_fast,
  output logic [1:0]  nsel_core,
  output logic [1:0]  icp,
  output logic [5:0]  coarse,
  output logic [31:0] trim
);

  logic       reset;
  logic [7:0] reg_rdata;

  onefold_logic dut (
    .ref_clk, .reset, .nsel(2'd1), .fb, .early, .outw, .vhi, .vlo, .ref_lost,
    .reg_addr(3'd0), .reg_write(1'b0), .reg_wdata(8'd0), .reg_rdata,
    .pd, .preset, .en, .inj_en, .restart, .nsel_core, .icp, .coarse, .trim, .trim_fast, .lock, .lol
  );

  // LOCKED STATE AFTER POWER-UP

  // Reset holds the core as at power-up while the supply ramps. At its release the sequencer, band
  // code and reset synchroniser are set as the acquisition would have left them, with restart still
  // high until the next reference edge. LOCKED would raise en on that edge, so en is held low until
  // the edge after it, which launches the ring, as the sequencer raises it in ACQUIRE.
  initial begin
    reset = 1'b1;
    #(RELEASE) reset = 1'b0;
    dut.u_reset_sync.chain = 2'b00;
    dut.u_band_search.code = 6'(COARSE);
    dut.u_sequencer.state = dut.u_sequencer.LOCKED;
    dut.u_sequencer.nsel_core = 2'd1;
    dut.u_sequencer.pd = 1'b0;
    dut.u_sequencer.preset = 1'b0;
    dut.u_sequencer.restart = 1'b1;
    dut.u_sequencer.inj_en = 1'b1;
    dut.u_sequencer.lock = 1'b1;
    force dut.u_sequencer.en = 1'b0;
    repeat (2) @(posedge ref_clk);
    release dut.u_sequencer.en;
  end

endmodule
