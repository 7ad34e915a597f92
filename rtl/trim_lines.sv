// Trim code to registered stage codes, spread so that the stage codes sum to the trim code.
module trim_lines #(
  parameter int TRIM_BITS  = 6,
  parameter int STAGES     = 4,
  parameter int STAGE_BITS = 5
) (
  input  logic                         clk,
  input  logic                         rst,
  input  logic [TRIM_BITS-1:0]         code,
  output logic [STAGES*STAGE_BITS-1:0] lines
);

  localparam int WIDTH = STAGES * STAGE_BITS;

  if ((2 ** TRIM_BITS + STAGES - 2) / STAGES >= 2 ** STAGE_BITS) begin : g_width_check
    $error("trim_lines: STAGE_BITS too narrow for TRIM_BITS");
  end

  // STAGE DECODE

  function automatic logic [WIDTH-1:0] decode(input logic [TRIM_BITS-1:0] value);
    logic [TRIM_BITS+STAGES-1:0] sum;
    decode = '0;
    for (int s = 0; s < STAGES; s++) begin
      sum = (TRIM_BITS + STAGES)'(value) + (TRIM_BITS + STAGES)'(s);
      decode[STAGE_BITS*s +: STAGE_BITS] = STAGE_BITS'(sum / (TRIM_BITS + STAGES)'(STAGES));
    end
  endfunction

  localparam logic [WIDTH-1:0] MID_LINES = decode(TRIM_BITS'(2 ** (TRIM_BITS - 1)));

  // The stage codes are registered so that the banks never see the decoder settle.
  always_ff @(posedge clk or posedge rst)
    if (rst) lines <= MID_LINES;
    else     lines <= decode(code);

endmodule
