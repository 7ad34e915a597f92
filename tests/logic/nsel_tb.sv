`timescale 1ps/1fs

module nsel_tb;

  `include "harness.svh"

  logic [7:0] status;

  initial begin
    nsel = 2'd3;
    start();
    cycles(100);
    read_reg(3'd1, status);
    check(state() == 0 && pd && preset && !en && !inj_en, "invalid nsel holds RESET");
    check(status[6], "bad_nsel set");

    nsel = 2'd2;
    cycles(3);
    read_reg(3'd1, status);
    check(state() == 1 && !pd && nsel_core == 2'd2, "a valid nsel starts the bias");
    check(!status[6], "bad_nsel clear");

    nsel = 2'd0;
    cycles(5);
    check(nsel_core == 2'd2, "nsel_core held after RESET");

    write_reg(3'd0, 8'h06);
    cycles(2);
    check(state() == 0 && nsel_core == 2'd0, "nsel_core follows nsel in RESET");

    nsel = 2'd1;
    write_reg(3'd0, 8'h07);
    cycles(2);
    check(state() == 1 && nsel_core == 2'd1, "nsel latched on leaving RESET");

    finish();
  end

endmodule
