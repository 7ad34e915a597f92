// Trim code to registered thermometer lines, one a trim unit, so that every move turns one unit.
module trim_lines #(
  parameter int TRIM_BITS = 6,
  parameter int UNITS     = 32
) (
  input  logic                 clk,
  input  logic                 rst,
  input  logic [TRIM_BITS-1:0] code,
  output logic [UNITS-1:0]     lines
);

  if (UNITS >= 2 ** TRIM_BITS) begin : g_width_check
    $error("trim_lines: TRIM_BITS too narrow for UNITS");
  end

  // THERMOMETER DECODE

  // Unit j sits in stage j mod 4 of the delay line, so the stage counts never differ by more than one.
  function automatic logic [UNITS-1:0] decode(input logic [TRIM_BITS-1:0] value);
    for (int unit = 0; unit < UNITS; unit++)
      decode[unit] = unit < int'(value);
  endfunction

  localparam logic [UNITS-1:0] MID_LINES = decode(TRIM_BITS'(UNITS / 2));

  // The lines are registered so that the slew cells never see the decoder settle.
  always_ff @(posedge clk or posedge rst)
    if (rst) lines <= MID_LINES;
    else     lines <= decode(code);

endmodule
