`timescale 1ps/1fs

module registers_tb;

  `include "harness.svh"

  logic [7:0] value, previous;

  task automatic expect_reg(input logic [2:0] address, input logic [7:0] expected, input string name);
    read_reg(address, value);
    check(value === expected, $sformatf("%s reads %h, expected %h", name, value, expected));
  endtask

  function automatic bit trim_lines_match(input int code);
    for (int unit = 0; unit < 32; unit++)
      if (trim[unit] !== (unit < code)) return 1'b0;
    return 1'b1;
  endfunction

  initial begin
    start();

    // RESET VALUES
    expect_reg(3'd0, 8'h07, "CTRL");
    expect_reg(3'd2, 8'h00, "LOL");
    expect_reg(3'd3, 8'd32, "COARSE");
    expect_reg(3'd4, 8'd16, "TRIM");
    expect_reg(3'd5, 8'd2, "ICP");
    expect_reg(3'd6, 8'd32, "LOCKCNT");
    expect_reg(3'd7, 8'h00, "address 7");
    check(trim_lines_match(16) && trim_fast && coarse == 6'd32 && icp == 2'd2, "pins at reset");

    // CTRL
    write_reg(3'd0, 8'hf8);
    expect_reg(3'd0, 8'h08, "CTRL upper bits");
    write_reg(3'd0, 8'h06);
    expect_reg(3'd0, 8'h06, "CTRL");
    cycles(2);

    // STATUS IS READ ONLY
    read_reg(3'd1, previous);
    write_reg(3'd1, 8'hff);
    expect_reg(3'd1, previous, "STATUS after a write");
    check(previous == 8'h00, "STATUS in RESET with lock, flags and state clear");

    // BAND WRITES NEED band_override
    write_reg(3'd3, 8'h15);
    write_reg(3'd4, 8'h11);
    expect_reg(3'd3, 8'd32, "COARSE without band_override");
    expect_reg(3'd4, 8'd16, "TRIM without band_override");
    write_reg(3'd0, 8'h0e);
    write_reg(3'd3, 8'h15);
    write_reg(3'd4, 8'h11);
    expect_reg(3'd3, 8'h15, "COARSE");
    expect_reg(3'd4, 8'h11, "TRIM");
    cycles(1);
    check(coarse == 6'h15 && trim_lines_match(17), "band pins follow the registers");
    write_reg(3'd3, 8'hff);
    expect_reg(3'd3, 8'h3f, "COARSE upper bits");
    for (int code = 0; code <= 32; code += 8) begin
      write_reg(3'd4, 8'(code));
      cycles(1);
      check(trim_lines_match(code), $sformatf("thermometer lines for trim %0d", code));
    end

    // TRIM PAST THE LAST UNIT
    write_reg(3'd4, 8'd33);
    expect_reg(3'd4, 8'd32, "TRIM after a write of 33");
    expect_reg(3'd0, 8'h8e, "CTRL flags the refused write");
    write_reg(3'd4, 8'hff);
    cycles(1);
    check(trim_lines_match(32), "lines hold after a refused write");
    write_reg(3'd0, 8'h0e);
    expect_reg(3'd0, 8'h0e, "CTRL write clears the flag");

    // ICP AND LOCKCNT
    write_reg(3'd5, 8'hff);
    expect_reg(3'd5, 8'h03, "ICP");
    check(icp == 2'd3, "icp pin");
    write_reg(3'd6, 8'h55);
    expect_reg(3'd6, 8'h55, "LOCKCNT");

    // UNUSED ADDRESS AND LOL
    write_reg(3'd7, 8'haa);
    expect_reg(3'd7, 8'h00, "address 7 after a write");
    write_reg(3'd2, 8'h01);
    expect_reg(3'd2, 8'h00, "LOL clear stays clear");

    finish();
  end

endmodule
