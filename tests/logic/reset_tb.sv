`timescale 1ps/1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       running = 1'b0;
  logic       reset = 1'b0;
  logic [1:0] nsel = 2'd1;
  logic       fb = 1'b0, early = 1'b0, outw = 1'b0, vhi = 1'b0, vlo = 1'b0, ref_lost = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_wdata = 8'h00;

  logic [7:0]  reg_rdata;
  logic        pd, preset, en, inj_en, restart, lock, lol;
  logic [1:0]  nsel_core, icp;
  logic [5:0]  coarse;
  logic [31:0] trim;
  logic        trim_fast;

  onefold_logic dut (.*);

  int unknown_outputs = 0;
  int reset_mismatches = 0;
  int checks = 0;
  string phase;

  always #2000 if (running) ref_clk = !ref_clk;

  // The feedback runs a little fast of one pulse a reference cycle.
  always #1900 fb = !fb;

  task automatic count_unknown(input string name, input logic [31:0] value, input int width);
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown %s[%0d] in %s check", name, i, phase);
      end
  endtask

  task automatic check(input string name);
    phase = name;
    checks++;
    count_unknown("pd", pd, 1);
    count_unknown("preset", preset, 1);
    count_unknown("en", en, 1);
    count_unknown("inj_en", inj_en, 1);
    count_unknown("restart", restart, 1);
    count_unknown("nsel_core", nsel_core, 2);
    count_unknown("icp", icp, 2);
    count_unknown("coarse", coarse, 6);
    count_unknown("trim", trim, 32);
    count_unknown("trim_fast", trim_fast, 1);
    count_unknown("lock", lock, 1);
    count_unknown("lol", lol, 1);
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #1;
      count_unknown($sformatf("reg_rdata@%0d", address), reg_rdata, 8);
    end
    reg_addr = 3'd0;
    if (pd !== 1'b1 || preset !== 1'b1 || en !== 1'b0 || inj_en !== 1'b0 || restart !== 1'b0 || lock !== 1'b0) begin
      reset_mismatches++;
      $display("wrong reset level in %s check: pd %b preset %b en %b inj_en %b restart %b lock %b",
               name, pd, preset, en, inj_en, restart, lock);
    end
  endtask

  initial begin
    // reset from power-up with no clock
    #10 reset = 1'b1;
    #100 check("stopped clock");

    // reset held with the clock running
    running = 1'b1;
    #40000 check("running clock");

    // run into the search, then reset with the clock running
    reset = 1'b0;
    #400000 reset = 1'b1;
    #100 check("reset while running");

    // run again, stop the clock, then reset
    #20000 reset = 1'b0;
    #400000 running = 1'b0;
    #10000 reset = 1'b1;
    #100 check("reset after clock stop");

    // reference lost while held in reset
    ref_lost = 1'b1;
    #100 check("reference lost in reset");
    ref_lost = 1'b0;
    #100 check("reference back in reset");

    $display("reset_checks = %0d", checks);
    $display("reset_mismatches = %0d", reset_mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
