// holds the canceller's twelve code bits between trims
// code[11] r_s, code[10:6] r_b4..r_b0, code[5] c_s, code[4:0] c_b4..c_b0
module trim_reg (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [11:0] code_in,
    output logic [11:0] code
);

  // reset to zero: both DACs steered to ground, canceller off
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else if (load) code <= code_in;
  end

endmodule
