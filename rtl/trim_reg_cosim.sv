`timescale 1ns / 1ps

// trim_reg's gate-level netlist inside ngspice's d_cosim: one input and one output vector, since the
// bridges map nodes to bits by position, MSB first
module trim_reg_cosim (
    input  logic [14:0] pins_in,  // clk, rst_n, load, code_in[11:0]
    output logic [11:0] pins_out  // code[11:0]
);

  trim_reg register (
      .clk(pins_in[14]),
      .rst_n(pins_in[13]),
      .load(pins_in[12]),
      .code_in(pins_in[11:0]),
      .code(pins_out)
  );

endmodule
