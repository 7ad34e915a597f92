  localparam realtime PERIOD = 4000.0;

  logic       ref_clk = 1'b0;
  logic       clock_on = 1'b1;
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

  int     failures = 0;
  int     cases = 0;
  longint edges = 0;

  // CLOCK

  // Stopping the clock leaves it low, as a reference lost after its falling edge.
  always begin
    #(PERIOD / 2);
    if (clock_on || ref_clk) ref_clk = !ref_clk;
  end

  always @(posedge ref_clk) edges++;

  // FEEDBACK SOURCES

  // Phase-locked mode gives fb_per_two pulses every two reference cycles, the first fb_delay after the
  // reference rising edge. Free mode runs at fb_period. Both off leave fb low.
  logic    fb_locked = 1'b0;
  int      fb_per_two = 2;
  realtime fb_delay = 10.0;
  realtime fb_period = 0.0;
  int      extra_pulses = 0;

  always @(posedge ref_clk)
    if (fb_locked && (fb_per_two != 1 || edges % 2 == 0)) begin
      #(fb_delay) fb = 1'b1;
      if (fb_per_two == 4) begin
        #(PERIOD / 4) fb = 1'b0;
        #(PERIOD / 4) fb = 1'b1;
        #(PERIOD / 4) fb = 1'b0;
      end else begin
        #(PERIOD / 2) fb = 1'b0;
      end
      if (extra_pulses > 0) begin
        extra_pulses--;
        #(PERIOD / 8) fb = 1'b1;
        #(PERIOD / 16) fb = 1'b0;
      end
    end

  always begin
    if (fb_period > 0.0) begin
      #(fb_period / 2) fb = 1'b1;
      #(fb_period / 2) fb = 1'b0;
    end else begin
      #(PERIOD);
    end
  end

  // STEPS

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #100;
  endtask

  task automatic start();
    reset = 1'b1;
    cycles(3);
    reset = 1'b0;
    cycles(2);
  endtask

  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(posedge ref_clk);
    #100;
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(posedge ref_clk);
    #100;
    reg_write = 1'b0;
    reg_wdata = 8'h00;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  function automatic int state();
    return int'(dut.u_sequencer.state_code);
  endfunction

  task automatic wait_state(input int code, input int limit);
    int waited = 0;
    while (state() != code && waited < limit) begin
      cycles(1);
      waited++;
    end
  endtask

  // CHECKS

  task automatic check(input bit pass, input string message);
    cases++;
    if (!pass) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic finish();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  endtask
