`timescale 1ps/1fs

module track_tb;

  `include "harness.svh"

  localparam int SYNC = 2;

  logic [7:0] value;
  longint mark, first_move, second_move;

  function automatic int trim_code();
    return int'(dut.u_drift_track.code);
  endfunction

  function automatic int trim_sum();
    int sum = 0;
    for (int unit = 0; unit < 32; unit++) sum += int'(trim[unit]);
    return sum;
  endfunction

  task automatic wait_move(input int from, input int limit);
    int waited = 0;
    while (trim_code() == from && waited < limit) begin
      cycles(1);
      waited++;
    end
  endtask

  task automatic ride(input int moves);
    for (int i = 0; i < moves; i++) wait_move(trim_code(), 4200);
  endtask

  initial begin
    fb_locked = 1'b1;
    outw = 1'b0;
    start();
    wait_state(4, 800);
    check(lock && trim_code() == 16, "locked with trim at mid");
    cycles(2);
    check(!trim_fast, "slew cells in use while tracking");

    // SHORT HOLD DOES NOT MOVE
    vhi = 1'b1;
    cycles(7);
    vhi = 1'b0;
    cycles(20);
    check(trim_code() == 16, "seven cycles of vhi leave trim alone");

    // STEP UP AND SPACING
    vhi = 1'b1;
    mark = edges;
    wait_move(16, 50);
    first_move = edges;
    check(trim_code() == 17 && first_move - mark == 8 + SYNC,
          $sformatf("first step %0d edges after vhi rose, expected %0d", first_move - mark, 8 + SYNC));
    wait_move(17, 4200);
    second_move = edges;
    check(trim_code() == 18 && second_move - first_move == 4096,
          $sformatf("steps %0d edges apart, expected 4096", second_move - first_move));
    cycles(2);
    check(trim_sum() == 18, "one line a unit of the trim code");

    // CLAMP AT THE TOP
    write_reg(3'd0, 8'h0f);
    write_reg(3'd4, 8'd30);
    ride(2);
    check(trim_code() == 32, $sformatf("trim reached %0d", trim_code()));
    cycles(4200);
    read_reg(3'd1, value);
    check(trim_code() == 32 && value[5] && lock, "clamped at 32 with track_limit, still locked");

    // STEP DOWN AND CLAMP AT ZERO
    vhi = 1'b0;
    vlo = 1'b1;
    wait_move(32, 300);
    read_reg(3'd1, value);
    check(trim_code() == 31 && !value[5], "vlo steps down and clears track_limit");
    write_reg(3'd4, 8'd2);
    ride(2);
    cycles(4200);
    read_reg(3'd1, value);
    check(trim_code() == 0 && value[5] && trim_sum() == 0, "clamped at 0 with track_limit");

    // TRACKING DISABLED
    vlo = 1'b0;
    vhi = 1'b1;
    write_reg(3'd0, 8'h0d);
    cycles(4200);
    check(trim_code() == 0, "no step with track_en clear");
    write_reg(3'd0, 8'h05);

    // A NEW SEARCH STARTS FROM MID
    vhi = 1'b0;
    outw = 1'b1;
    wait_state(2, 50);
    cycles(2);
    check(trim_code() == 16 && trim_fast, "trim back at mid in SEARCH, slew bypassed");

    finish();
  end

endmodule
