`timescale 1ps / 1ps

// Bench wrapper that starts onefold_logic in SEARCH as its band search ends.
module acquire_logic #(
  parameter int COARSE     = 12,
  parameter int FREE_EDGES = 1      // reference edges before the search reports done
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

  // END OF THE BAND SEARCH

  // The core starts from a settled bias, so the logic skips RESET, BIAS and the search itself. A
  // picosecond of reset clears every register (icp 2, trim at mid with the slew bypassed, lol clear).
  // Then the reset synchroniser is released, and the sequencer and band search are set as a search
  // at N = 16 leaves them: SEARCH with the bias on and vctrl still preset, nsel_core loaded as RESET
  // would have, and the search in its DONE phase on the corner's code. The search reports done after
  // FREE_EDGES reference edges, so the ring runs free with injection off until the sequencer moves to
  // ACQUIRE on its own. Nothing is forced after that.
  initial begin
    reset = 1'b0;
    #0 reset = 1'b1;
    #1 reset = 1'b0;
    dut.u_reset_sync.chain = 2'b00;
    dut.u_sequencer.state = dut.u_sequencer.SEARCH;
    dut.u_sequencer.nsel_core = 2'd1;
    dut.u_sequencer.pd = 1'b0;
    dut.u_band_search.phase = dut.u_band_search.DONE;
    dut.u_band_search.code = 6'(COARSE);

    repeat (FREE_EDGES) @(posedge ref_clk);
    #1 dut.u_band_search.finished = 1'b1;
  end

endmodule
