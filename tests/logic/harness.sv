// Testbench top that plays the analog core's edges and flags around onefold_logic.
`timescale 1ps/1ps

module onefold_harness #(
  parameter int HALF_PERIOD = 2000,      // ps, 250 MHz reference
  parameter int LOST_AFTER = 16000,      // ps without a reference edge before ref_lost
  parameter int TICK = 1,                // ps after the rising edge at which a period is played
  parameter int SLOTS = 8                // fb edges a period can hold
);

  // REFERENCE
  logic ref_clk = 1'b0;
  logic ref_run = 1'b1;
  logic ref_level = 1'b0;                // level the reference holds when stopped

  // REFERENCE MONITOR
  // Stands in for refmon until that block exists: asserted LOST_AFTER after the last edge,
  // released by the next edge. It is checked on the half-period grid, so LOST_AFTER is a
  // multiple of HALF_PERIOD.
  logic ref_lost = 1'b0;
  time last_edge = 0;

  always #(HALF_PERIOD) begin
    if (ref_run || ref_clk != ref_level) begin
      ref_clk = ~ref_clk;
      last_edge = $time;
      ref_lost = 1'b0;
    end else if ($time - last_edge >= LOST_AFTER) begin
      ref_lost = 1'b1;
    end
  end

  // INPUTS FROM THE TESTBENCH
  logic reset = 1'b1;
  logic [1:0] nsel = 2'd1;
  logic [2:0] reg_addr = '0;
  logic reg_write = 1'b0;
  logic [7:0] reg_wdata = '0;
  logic outw_force = 1'b0;

  // PATTERN OF ONE PERIOD
  logic [SLOTS*16-1:0] fb_rise = '0;     // fb rising edges after the reference rising edge, ps
  logic [3:0] fb_count = '0;
  logic [15:0] fb_width = 16'd1000;
  logic [3:0] flags = '0;                // early, outw, vhi, vlo for the next rising edge
  logic load = 1'b0;                     // toggled by the testbench to play the pattern now
  logic [31:0] repeat_left = '0;         // further periods the harness plays by itself
  logic repeating = 1'b0;
  logic tick = 1'b0;
  logic wake = 1'b0;
  logic [31:0] period = '0;              // reference rising edges so far

  // FB PULSES
  // Each edge is a delayed non-blocking assignment, so that pulses from two periods can be pending
  // at once. The testbench keeps the pulses from overlapping.
  logic fb = 1'b0;
  logic early = 1'b0, outw_core = 1'b0, vhi = 1'b0, vlo = 1'b0;
  integer slot, delay;

  task play;
    begin
      for (slot = 0; slot < fb_count; slot = slot + 1) begin
        delay = fb_rise[16*slot +: 16];
        delay = delay > TICK ? delay - TICK : 0;
        fb <= #(delay) 1'b1;
        fb <= #(delay + fb_width) 1'b0;
      end
      {early, outw_core, vhi, vlo} = flags;
    end
  endtask

  always @(load) play();

  // PERIOD TICK
  // wake is a non-blocking toggle, so that a waiting testbench resumes after tick has moved.
  always @(posedge ref_clk) begin
    period = period + 1;
    #(TICK);
    if (repeat_left != 0) begin
      repeat_left = repeat_left - 1;
      play();
    end else if (repeating) begin
      repeating = 1'b0;
      wake <= ~wake;
    end
    tick = ~tick;
  end

  // LOGIC
  logic [7:0] reg_rdata;
  logic pd, preset, en, inj_en, restart, lock, lol;
  logic [1:0] nsel_core, icp;
  logic [5:0] coarse;
  logic [31:0] trim;
  logic trim_fast;

  onefold_logic dut (
    .ref_clk, .reset, .nsel,
    .fb, .early, .outw(outw_core | outw_force), .vhi, .vlo, .ref_lost,
    .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .pd, .preset, .en, .inj_en, .restart,
    .nsel_core, .icp, .coarse, .trim, .trim_fast,
    .lock, .lol
  );

  wire [47:0] controls = {pd, preset, en, inj_en, restart, nsel_core, icp, coarse, trim_fast, trim};

  // LOCK RECORD
  logic [31:0] lock_rises = '0;
  logic [31:0] lock_falls = '0;
  logic [31:0] lock_period = '0;         // period of the last lock rise
  logic lock_seen = 1'b0;

  always @(lock) begin
    if (lock === 1'b1 && lock_seen !== 1'b1) begin
      lock_rises = lock_rises + 1;
      lock_period = period;
    end
    if (lock === 1'b0 && lock_seen === 1'b1) lock_falls = lock_falls + 1;
    lock_seen = lock;
  end

endmodule
