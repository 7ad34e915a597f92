`timescale 1ps/1fs

module search_tb;

  parameter int TABLE = 0;

  `include "harness.svh"

  // Made-up band tables: fb pulses in a 32-cycle gate at each coarse code, falling with the code.
  function automatic int gate_count(input int code);
    case (TABLE)
      0: return 70 - code;                       // exactly 32 at 38
      1: return 3 * (50 - code) + 1;             // 34 at 39, 31 at 40
      2: return 3 * (50 - code);                 // 33 at 39, 30 at 40
      3: return 28 - code / 8;                   // too slow at every code
      4: return 100 - code / 2;                  // too fast at every code
      5: return code == 0 ? 33 : 31;             // only code 0 is fast
      default: return 96 - code;                 // 33 at 63
    endcase
  endfunction

  function automatic int expected_code();
    case (TABLE)
      0: return 38;
      1: return 40;
      2: return 39;
      3: return 0;
      4: return 63;
      5: return 0;
      default: return 63;
    endcase
  endfunction

  function automatic bit expected_fail();
    return TABLE == 3 || TABLE == 4;
  endfunction

  always @(coarse) fb_period = 32.0 * PERIOD / gate_count(coarse);

  int search_cycles = 0;
  bit levels_ok = 1'b1;
  logic [5:0] last_code;
  logic [7:0] status;

  initial begin
    fb_period = 32.0 * PERIOD / gate_count(32);
    start();
    wait_state(2, 200);
    last_code = coarse;
    while (state() == 2 && search_cycles < 2000) begin
      if (preset !== 1'b1 || en !== 1'b0 || inj_en !== 1'b0 || pd !== 1'b0 || restart !== 1'b0) levels_ok = 1'b0;
      last_code = coarse;
      cycles(1);
      search_cycles++;
    end

    check(levels_ok, "preset on, pump and injection off through the search");
    check(coarse == expected_code(), $sformatf("search ended at %0d, expected %0d", coarse, expected_code()));
    check((state() == 5) == expected_fail(), $sformatf("state %0d after the search", state()));
    read_reg(3'd1, status);
    check(status[4] == expected_fail(), "cal_fail in STATUS");

    // a failed calibration never locks and keeps the pump and injection off
    if (expected_fail()) begin
      outw = 1'b0;
      cycles(600);
      check(state() == 5 && lock == 1'b0 && en == 1'b0 && inj_en == 1'b0 && preset == 1'b1, "CAL_FAIL holds");
      write_reg(3'd0, 8'h06);
      cycles(2);
      check(state() == 0 && pd == 1'b1, "clearing enable leaves CAL_FAIL for RESET");
      write_reg(3'd0, 8'h07);
      cycles(2);
      check(state() == 1, "setting enable starts again");
    end

    $display("search_code = %0d", coarse);
    $display("search_fail = %0d", status[4]);
    $display("search_cycles = %0d", search_cycles);
    finish();
  end

endmodule
