`timescale 1ps/1fs

module gray_tb;

  localparam realtime PERIOD = 4000.0;
  localparam int GATES = 100;

  logic       clk = 1'b0, rst = 1'b0, fb = 1'b0, start = 1'b0;
  logic       done;
  logic [7:0] count;

  fb_count #(.GATE_CYCLES(32), .COUNT_BITS(8)) dut (.clk, .rst, .fb, .start, .done, .count);

  always #(PERIOD / 2) clk = !clk;

  int      failures = 0;
  int      cases = 0;
  int      seed = 7;
  int      mode = 0;           // 0 off, 1 at the rising edge, 2 free running
  realtime jitter = 0.0;
  realtime fb_period = 3200.0;

  // fb edge at the reference rising edge (2 ns, then every 4 ns), moved by up to jitter either way
  longint edge_index = 1;

  always begin
    if (mode == 1) begin
      realtime target;
      target = PERIOD / 2 + edge_index * PERIOD + jitter * (($random(seed) % 1001) / 1000.0);
      edge_index++;
      if (target > $realtime) begin
        #(target - $realtime) fb = 1'b1;
        #(PERIOD / 4) fb = 1'b0;
      end
    end else if (mode == 2) begin
      #(fb_period / 2) fb = 1'b1;
      #(fb_period / 2) fb = 1'b0;
    end else begin
      #(PERIOD / 2);
    end
  end

  task automatic gates(input int expected, input string name);
    int wrong = 0;

    // let the previous source's last gates go by
    repeat (3) @(negedge done);

    for (int gate = 0; gate < GATES; gate++) begin
      do @(negedge clk); while (!done);
      if (count !== expected[7:0]) begin
        wrong++;
        if (wrong < 4) $display("%s: gate read %0d, expected %0d", name, count, expected);
      end
    end
    cases++;
    if (wrong != 0) begin
      failures++;
      $display("FAIL %s: %0d of %0d gates wrong", name, wrong, GATES);
    end
    $display("%s_wrong_gates = %0d", name, wrong);
  endtask

  initial begin
    #1 rst = 1'b1;
    #(3 * PERIOD) rst = 1'b0;

    edge_index = longint'($realtime / PERIOD) + 1;
    mode = 1;
    jitter = 0.0;
    gates(32, "edge_aligned");

    jitter = 300.0;
    gates(32, "edge_jittered");

    mode = 2;
    gates(40, "free_running");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
