// a register whose c_b3 never loads: a test input for the logic bench's comparison through the model
module trim_reg (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [11:0] code_in,
    output logic [11:0] code
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else if (load) code <= code_in & 12'hff7;
  end

endmodule
