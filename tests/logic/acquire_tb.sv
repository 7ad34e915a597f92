`timescale 1ps/1ps

module acquire_tb #(
  parameter int COARSE     = 12,
  parameter int FREE_EDGES = 1
);

  logic        ref_clk = 1'b0;
  logic        pd, preset, en, inj_en, restart, lock, lol, trim_fast;
  logic [1:0]  nsel_core, icp;
  logic [5:0]  coarse;
  logic [31:0] trim;

  acquire_logic #(.COARSE(COARSE), .FREE_EDGES(FREE_EDGES)) dut (
    .ref_clk, .fb(1'b0), .early(1'b0), .outw(1'b0), .vhi(1'b0), .vlo(1'b0), .ref_lost(1'b0),
    .pd, .preset, .en, .inj_en, .restart, .lock, .lol, .trim_fast, .nsel_core, .icp, .coarse, .trim
  );

  // REFERENCE
  // 250 MHz, first rising edge at 500 ps, as in the bench

  initial begin
    #500;
    forever begin
      ref_clk = 1'b1;
      #2000 ref_clk = 1'b0;
      #2000;
    end
  end

  // EDGE COUNT AT EACH OUTPUT CHANGE
  // An output that changes k edges after the first carries k + 1; 0 means before the first edge.

  int edges = 0;
  int restart_rise = -1, restart_fall = -1, inj_en_rise = -1, preset_fall = -1, en_rise = -1;
  int static_changes = 0, unknown = 0;

  always @(posedge ref_clk) edges++;

  always @(posedge restart) if (restart_rise < 0) restart_rise = edges;
  always @(negedge restart) if (restart_fall < 0 && restart_rise >= 0) restart_fall = edges;
  always @(posedge inj_en) if (inj_en_rise < 0) inj_en_rise = edges;
  always @(negedge preset) if (preset_fall < 0) preset_fall = edges;
  always @(posedge en) if (en_rise < 0) en_rise = edges;

  initial begin
    #2;
    forever begin
      @(pd, icp, coarse, trim, trim_fast, nsel_core, lol);
      static_changes++;
    end
  end

  always #100
    if ((^{pd, preset, en, inj_en, restart, lock, lol, trim_fast, nsel_core, icp, coarse, trim}) === 1'bx)
      unknown++;

  initial begin
    #2;
    $display("pd_start = %0d", pd);
    $display("preset_start = %0d", preset);
    $display("coarse_start = %0d", coarse);
    $display("icp_start = %0d", icp);
    $display("trim_units = %0d", $countones(trim));
    $display("trim_fast_start = %0d", trim_fast);
    $display("nsel_start = %0d", nsel_core);
    #40000;
    $display("restart_rise = %0d", restart_rise);
    $display("restart_fall = %0d", restart_fall);
    $display("inj_en_rise = %0d", inj_en_rise);
    $display("preset_fall = %0d", preset_fall);
    $display("en_rise = %0d", en_rise);
    $display("static_changes = %0d", static_changes);
    $display("unknown_samples = %0d", unknown);
    $display("lock_end = %0d", lock);
    $finish;
  end

endmodule
