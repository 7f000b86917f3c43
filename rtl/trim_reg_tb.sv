// trim_reg: reset from an unknown start, every code through the register to the canceller's pins,
// and a seeded set of codes through the register into the model, against a model driven straight.
// The model's parameters come as plusargs, +name=value, one for each line of its parameter file,
// and +parameter_count= their number.
`timescale 1ns / 1ps
module trim_reg_tb;
  logic clk = 1'b0;
  logic rst_n, load;
  logic [11:0] code_in, code;
  integer failures = 0, reset_unknowns = 0, checks = 0, seed = 1;
  integer model_checks = 0, model_mismatches = 0, model_clips = 0, code_seed = 5;

  trim_reg dut (.clk, .rst_n, .load, .code_in, .code);

  // the model behind the register, and its reference driven straight
  localparam int DRAW = 1;  // unit errors, so that no two groups are alike
  logic [11:0] direct_code = '0;
  real tx_level, e_leak_re, e_leak_im;
  real reading_t, reading_d, x_re_t, x_re_d, x_im_t, x_im_d, ic_re_t, ic_re_d, ic_im_t, ic_im_d;
  logic clip_t, clip_d;

  ishcan_model trimmed (.code, .tx_level, .e_leak_re, .e_leak_im, .seed(DRAW), .search_start(1'b0),
                        .reading(reading_t), .clip(clip_t), .x_re(x_re_t), .x_im(x_im_t),
                        .i_canc_re(ic_re_t), .i_canc_im(ic_im_t), .search_done(), .best_code());
  ishcan_model direct (.code(direct_code), .tx_level, .e_leak_re, .e_leak_im, .seed(DRAW), .search_start(1'b0),
                       .reading(reading_d), .clip(clip_d), .x_re(x_re_d), .x_im(x_im_d),
                       .i_canc_re(ic_re_d), .i_canc_im(ic_im_d), .search_done(), .best_code());

  // the canceller's pins, as it names them
  wire       r_s = code[11];
  wire [4:0] r_b = code[10:6];
  wire       c_s = code[5];
  wire [4:0] c_b = code[4:0];

  // 50 MHz
  always #10 clk = ~clk;

  // parameters into both instances
  real value;
  int parameters = 0, count = 0;
  task automatic need(input string name, output real number);
    if (!$value$plusargs({name, "=%f"}, number)) $fatal(1, "no +%s=: the model has no parameters", name);
  endtask
`define PARAMETER(name) begin need(`"name`", value); trimmed.name = value; direct.name = value; parameters++; end
  task automatic load_parameters;
    `PARAMETER(frequency) `PARAMETER(r_unit) `PARAMETER(c_unit) `PARAMETER(r_switch)
    `PARAMETER(c_inner_r) `PARAMETER(c_inner_c) `PARAMETER(c_fixed) `PARAMETER(g_fixed)
    `PARAMETER(c_txp) `PARAMETER(c_txm) `PARAMETER(c_tx_cross) `PARAMETER(sigma_r) `PARAMETER(sigma_c)
    `PARAMETER(r_replica) `PARAMETER(e_replica) `PARAMETER(r_antenna) `PARAMETER(c_series)
    `PARAMETER(y_in_re) `PARAMETER(y_in_im) `PARAMETER(g_m_re) `PARAMETER(g_m_im)
    `PARAMETER(mixer_gain) `PARAMETER(z_tia) `PARAMETER(v_range)
    if (!$value$plusargs("parameter_count=%d", count) || count != parameters)
      $fatal(1, "%0d parameters set here, %0d in the model's file", parameters, count);
    need("e_leak_re", e_leak_re);
    need("e_leak_im", e_leak_im);
    need("tx_level", tx_level);
  endtask
`undef PARAMETER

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

  // the residual through the register against the reference at direct_code, exactly: both instances
  // evaluate the same expressions on the same parameters
  task automatic expect_model(input string when);
    checks++;
    model_checks++;
    if (clip_d === 1'b1) model_clips++;
    if (reading_d != reading_d || reading_d <= 0.0)
      fail($sformatf("%s: the reference residual at %h is %g, not a positive number", when, direct_code, reading_d));
    else if (reading_t != reading_d || x_re_t != x_re_d || x_im_t != x_im_d || clip_t !== clip_d
             || ic_re_t != ic_re_d || ic_im_t != ic_im_d) begin
      model_mismatches++;
      fail($sformatf("%s: residual %.9e V (x %.6e%+.6ej A) through trim_reg, %.9e V (x %.6e%+.6ej A) at %h",
                     when, reading_t, x_re_t, x_im_t, reading_d, x_re_d, x_im_d, direct_code));
    end
  endtask

  // a signed code (R, C) as the canceller's pins
  function automatic logic [11:0] word(input int r, input int c);
    return {r < 0, 5'(r < 0 ? -r : r), c < 0, 5'(c < 0 ? -c : c)};
  endfunction

  // the codes through the model: full scale on each axis, every sign pair, walks of one bit, seeded others
  logic [11:0] codes[$];
  task automatic make_codes;
    logic [11:0] base;
    codes.push_back(word(31, 0)); codes.push_back(word(-31, 0));
    codes.push_back(word(0, 31)); codes.push_back(word(0, -31));
    for (int m = 1; m <= 31; m += 15)
      for (int sr = 0; sr < 2; sr++)
        for (int sc = 0; sc < 2; sc++)
          codes.push_back(word(sr ? -m : m, sc ? -m : m));
    codes.push_back(12'h800); codes.push_back(12'h020); codes.push_back(12'h820);
    for (int walk = 0; walk < 4; walk++) begin
      base = walk == 0 ? 12'h000 : walk == 1 ? 12'hfff : 12'($random(code_seed));
      codes.push_back(base);
      for (int bit_ = 0; bit_ < 12; bit_++) begin
        codes.push_back(base ^ (12'd1 << bit_));
        codes.push_back(base);
      end
    end
    for (int k = 0; k < 64; k++) codes.push_back(12'($random(code_seed)));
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
    expect_model("reset asserted, before any clock edge");
    $display("model: residual %.6e V at code %h, canceller off", reading_d, direct_code);

    // reset holds against load and a code on clock edges
    @(negedge clk);
    load = 1'b1;
    code_in = 12'hfff;
    repeat (3) @(posedge clk);
    #1 expect_zero_known("reset asserted, load high through three edges");
    expect_model("reset asserted, load high through three edges");

    // released away from the edge, load low: still zero
    @(negedge clk);
    load = 1'b0;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 expect_zero_known("after release, nothing loaded");
    expect_model("after release, nothing loaded");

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

    // the seeded codes through the register into the model: loaded, then held against the complement
    make_codes();
    foreach (codes[i]) begin
      @(negedge clk);
      load = 1'b1;
      code_in = codes[i];
      direct_code = codes[i];
      @(posedge clk);
      #1 expect_model($sformatf("code %h loaded", codes[i]));
      if (i < 4) $display("model: residual %.6e V at code %h, full scale", reading_d, codes[i]);
      @(negedge clk);
      load = 1'b0;
      code_in = ~codes[i];
      @(posedge clk);
      #1 expect_model($sformatf("code %h held", codes[i]));
    end
    direct_code = '0;

    // a mid-run reset clears the code without a clock edge
    @(negedge clk);
    load = 1'b1;
    code_in = {1'b1, 5'd22, 1'b1, 5'd9};
    @(posedge clk);
    #1 expect_pins(1'b1, 5'd22, 1'b1, 5'd9);
    #3 rst_n = 1'b0;
    #1 expect_zero_known("mid-run reset, before the next edge");
    expect_model("mid-run reset, before the next edge");
    @(negedge clk);
    rst_n = 1'b1;
    load = 1'b0;

    $display("checks = %0d", checks);
    $display("model: %0d of %0d references beyond the TIA's range", model_clips, model_checks);
    $display("model_checks = %0d", model_checks);
    $display("model_mismatches = %0d", model_mismatches);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

  initial #1 load_parameters();

  // a run that never reaches its figures must not pass
  initial begin
    #1ms;
    $display("FAIL: the bench ran past 1 ms");
    $fatal(1);
  end
endmodule
