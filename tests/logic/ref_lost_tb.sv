`timescale 1ps/1fs

module ref_lost_tb;

  `include "harness.svh"

  longint stopped_at;
  logic [7:0] status, value;

  task automatic lose_reference();
    clock_on = 1'b0;
    #(3 * PERIOD);
    stopped_at = edges;
    ref_lost = 1'b1;
    #100;
  endtask

  task automatic restore_reference();
    clock_on = 1'b1;
    cycles(5);
    check(!lock && !inj_en && !en, "lock, inj_en and en stay low while ref_lost is high");
    ref_lost = 1'b0;
  endtask

  initial begin
    fb_locked = 1'b1;
    outw = 1'b0;
    start();
    wait_state(4, 800);
    check(lock && en && inj_en, "locked before the reference stops");

    // LOSS WITH RELOCK
    lose_reference();
    check(!lock && !inj_en && !en && lol, "ref_lost clears lock, inj_en and en and sets lol with no clock");
    check(edges == stopped_at, "no reference edge while lost");
    read_reg(3'd1, status);
    read_reg(3'd2, value);
    check(status[7] && value == 8'h01, "STATUS ref_lost and LOL read set with no clock");

    restore_reference();
    cycles(3);
    read_reg(3'd1, status);
    check(state() == 2 && !status[7], "release leads to SEARCH with relock_en");
    read_reg(3'd2, value);
    check(value == 8'h01, "LOL stays set after the reference returns");
    write_reg(3'd2, 8'h01);
    wait_state(4, 800);
    check(lock && !lol, "relocks after the search");

    // LOSS WITHOUT RELOCK
    write_reg(3'd0, 8'h03);
    lose_reference();
    check(!lock && !inj_en && !en && lol, "second loss clears the controls with no clock");
    restore_reference();
    cycles(3);
    check(state() == 6 && !lock && inj_en && en, "release leads to HOLD with injection and pump on");

    // A LOSS THAT ENDS BEFORE THE CLOCK RETURNS
    write_reg(3'd0, 8'h06);
    write_reg(3'd0, 8'h07);
    write_reg(3'd2, 8'h01);
    wait_state(4, 800);
    check(lock && !lol, "locked again after enable is toggled");
    clock_on = 1'b0;
    #(3 * PERIOD);
    ref_lost = 1'b1;
    #(5 * PERIOD);
    ref_lost = 1'b0;
    #100;
    check(!lock && !inj_en && !en && lol, "a short loss is held with no clock");
    clock_on = 1'b1;
    cycles(8);
    read_reg(3'd2, value);
    check(state() == 2 && value == 8'h01, "the short loss still leads to SEARCH and sets LOL");

    finish();
  end

endmodule
