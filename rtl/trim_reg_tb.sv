// trim_reg: reset from an unknown start, then every code through the register to the canceller's pins
`timescale 1ns / 1ps
module trim_reg_tb;
  logic clk = 1'b0;
  logic rst_n, load;
  logic [11:0] code_in, code;
  integer failures = 0, reset_unknowns = 0, checks = 0, seed = 1;

  trim_reg dut (.clk, .rst_n, .load, .code_in, .code);

  // the canceller's pins, as it names them
  wire       r_s = code[11];
  wire [4:0] r_b = code[10:6];
  wire       c_s = code[5];
  wire [4:0] c_b = code[4:0];

  // 50 MHz
  always #10 clk = ~clk;

  task automatic fail(input string what);
    failures++;
    if (failures <= 10) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // the pins against a sign-magnitude code
  task automatic expect_pins(input logic rs, input logic [4:0] rb, input logic cs, input logic [4:0] cb);
    checks++;
    if ({r_s, r_b, c_s, c_b} !== {rs, rb, cs, cb})
      fail($sformatf("pins r_s %b r_b %b c_s %b c_b %b, expected %b %b %b %b", r_s, r_b, c_s, c_b, rs, rb, cs, cb));
  endtask

  task automatic expect_zero_known(input string when);
    for (int bit_ = 0; bit_ < 12; bit_++) begin
      checks++;
      if ($isunknown(code[bit_])) begin
        reset_unknowns++;
        $display("UNKNOWN %s: code[%0d] = %b", when, bit_, code[bit_]);
      end else if (code[bit_] !== 1'b0) fail($sformatf("%s: code[%0d] = 1, not 0", when, bit_));
    end
  endtask

  initial begin
    // unknown start: every input and the flops
    rst_n = 1'bx;
    load = 1'bx;
    code_in = 'x;
    #3;
    checks++;
    if (!$isunknown(code)) fail("outputs known before any reset: the start is not unknown");

    // asynchronous reset, no clock edge yet
    rst_n = 1'b0;
    #1 expect_zero_known("reset asserted, before any clock edge");

    // reset holds against load and a code on clock edges
    @(negedge clk);
    load = 1'b1;
    code_in = 12'hfff;
    repeat (3) @(posedge clk);
    #1 expect_zero_known("reset asserted, load high through three edges");

    // released away from the edge, load low: still zero
    @(negedge clk);
    load = 1'b0;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 expect_zero_known("after release, nothing loaded");

    // every code: loaded, then held against another code with load low
    for (int value = 0; value < 4096; value++) begin
      logic [11:0] other;
      @(negedge clk);
      load = 1'b1;
      code_in = value[11:0];
      @(posedge clk);
      #1 expect_pins(value[11], value[10:6], value[5], value[4:0]);
      @(negedge clk);
      load = 1'b0;
      other = $random(seed);
      code_in = other;
      @(posedge clk);
      #1 expect_pins(value[11], value[10:6], value[5], value[4:0]);
    end

    // a mid-run reset clears the code without a clock edge
    @(negedge clk);
    load = 1'b1;
    code_in = {1'b1, 5'd22, 1'b1, 5'd9};
    @(posedge clk);
    #1 expect_pins(1'b1, 5'd22, 1'b1, 5'd9);
    #3 rst_n = 1'b0;
    #1 expect_zero_known("mid-run reset, before the next edge");
    @(negedge clk);
    rst_n = 1'b1;
    load = 1'b0;

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

  // a run that never reaches its figures must not pass
  initial begin
    #1ms;
    $display("FAIL: the bench ran past 1 ms");
    $fatal(1);
  end
endmodule
