`timescale 1ps/1fs

module lock_tb;

  `include "harness.svh"

  // Two synchroniser stages sit between outw and the lock detector.
  localparam int SYNC = 2;

  longint mark, seen;
  logic [7:0] value;
  int restarts = 0;
  int since_restart = -1;
  bit restart_ok = 1'b1;
  bit launch_ok = 1'b1;

  // The counter holds the ring through the cycle after restart and the next edge launches it, so en
  // must stay low through that hold and rise with the launch.
  always @(posedge ref_clk) begin
    #200;
    if (restart) begin
      restarts++;
      since_restart = 0;
      if (inj_en !== 1'b1 || en !== 1'b0 || preset !== 1'b0) restart_ok = 1'b0;
    end else if (since_restart == 0 || since_restart == 1) begin
      since_restart++;
      if (inj_en !== 1'b1 || en !== (since_restart == 2)) launch_ok = 1'b0;
    end
  end

  task automatic quiet_to_lock(output longint delay);
    outw = 1'b0;
    mark = edges;
    fork
      @(posedge lock);
      cycles(600);
    join_any
    disable fork;
    #1;
    delay = lock ? edges - mark : -1;
  endtask

  task automatic loud_to_drop(input int count, output longint delay);
    outw = 1'b1;
    mark = edges;
    fork
      @(negedge lock);
      cycles(100);
    join_any
    disable fork;
    #1;
    delay = !lock ? edges - mark : -1;
  endtask

  initial begin
    // LOCK AFTER QUIET CYCLES AND A GOOD GATE
    fb_locked = 1'b1;
    outw = 1'b1;
    start();
    write_reg(3'd0, 8'h0f);
    wait_state(3, 200);
    cycles(3);
    check(restarts == 1 && restart_ok, "one restart cycle with inj_en high, en low, preset released");
    check(launch_ok, "en low through the counter's hold cycle and high from the launch edge");
    check(inj_en && en && !preset && !pd, "injection and pump on after the restart");

    cycles(100);
    check(!lock && state() == 3, "no lock while outw is high");
    // Lock also needs a whole gate with outw low, so it comes at the first gate that starts after the fall.
    quiet_to_lock(seen);
    check(seen >= 32 + SYNC && seen < 64 + SYNC,
          $sformatf("lock %0d edges after outw fell, expected %0d to %0d", seen, 32 + SYNC, 63 + SYNC));
    check(state() == 4 && lol == 1'b0, "LOCKED, LOL clear");

    // SHORT BURSTS KEEP LOCK
    outw = 1'b1;
    cycles(3);
    outw = 1'b0;
    cycles(10);
    check(lock, "three outw cycles keep lock");

    // DROP AFTER FOUR LOUD CYCLES
    loud_to_drop(4, seen);
    check(seen == 4 + SYNC, $sformatf("lock dropped %0d edges after outw rose, expected %0d", seen, 4 + SYNC));
    check(lol == 1'b1, "lol pin set on the drop");
    read_reg(3'd2, value);
    check(value == 8'h01, "LOL register set");
    write_reg(3'd2, 8'h00);
    read_reg(3'd2, value);
    check(value == 8'h01, "writing zero leaves LOL");
    write_reg(3'd2, 8'h01);
    read_reg(3'd2, value);
    check(value == 8'h00 && lol == 1'b0, "writing one clears LOL");

    // LOCKCNT SETS THE QUIET RUN
    write_reg(3'd6, 8'd40);
    wait_state(3, 20);
    cycles(60);
    quiet_to_lock(seen);
    check(seen >= 40 + SYNC && seen < 64 + SYNC, $sformatf("lock %0d edges after outw fell with LOCKCNT 40", seen));

    // A GATE WITH ANOTHER COUNT DROPS LOCK
    extra_pulses = 1;
    mark = edges;
    fork
      @(negedge lock);
      cycles(100);
    join_any
    disable fork;
    #1;
    check(!lock && edges - mark <= 40 && lol, "an extra fb pulse drops lock within a gate and sets LOL");
    write_reg(3'd2, 8'h01);

    // HOLD WHEN RELOCK IS DISABLED
    write_reg(3'd0, 8'h0b);
    wait_state(4, 300);
    check(lock, "relock with the band from the registers");
    loud_to_drop(4, seen);
    cycles(2);
    check(state() == 6 && !lock && en && inj_en && lol, "HOLD keeps injection and pump on with lock low");
    outw = 1'b0;
    cycles(300);
    check(state() == 6 && !lock, "HOLD never locks again by itself");

    // HARMONICS NEVER LOCK
    for (int harmonic = 0; harmonic < 2; harmonic++) begin
      fb_per_two = harmonic == 0 ? 1 : 4;
      outw = 1'b0;
      start();
      write_reg(3'd0, 8'h0f);
      wait_state(3, 200);
      mark = edges;
      seen = 0;
      while (state() == 3 && seen < 700) begin
        if (lock) seen = 1000;
        cycles(1);
        seen++;
      end
      check(state() == 5 && !lock, $sformatf("%0d fb a gate ends in CAL_FAIL", harmonic == 0 ? 16 : 64));
      check(edges - mark == 512, $sformatf("ACQUIRE lasted %0d edges", edges - mark));
    end

    finish();
  end

endmodule
