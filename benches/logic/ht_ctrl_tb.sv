// Self-checking testbench of ht_ctrl around a behavioural model of the core's replica words.
`timescale 1ns/1ps
module ht_ctrl_tb;

  localparam logic [15:0] CAL_KEY = 16'hA5C3;

  logic        clk = 1'b0;
  logic        rst_n;           // unknown until the reset is asserted, as at power-up
  logic        se = 1'b0, we = 1'b0, trim_en = 1'b0;
  logic [3:0]  waddr = '0, trim_code = '0;
  logic [15:0] wdata = '0, key = '0;
  logic [1:0]  rep_o;
  logic        se_i, we_i, match_valid, cal_done, cal_fail;
  logic [17:0] row_i;
  logic [15:0] wd_i, key_i;
  logic [3:0]  code_i, cal_code;

  integer failures = 0;
  integer reset_unknown = 0;

  ht_ctrl #(.CAL_KEY(CAL_KEY)) dut (.*);

  always #10 clk = ~clk;

  // REPLICA MODEL
  // The core latches its inputs at the rising edge. The replica outputs keep the previous search's
  // result until the strobe, a few ns into the high phase, as the transistors do.
  logic [15:0] passing;       // code n reads A miss and B match where passing[n] is set
  logic [3:0]  latched_code;
  logic [15:0] replica_a, replica_b;
  logic        searched;
  logic [1:0]  rep_state = 2'b01;
  assign rep_o = rep_state;

  always @(posedge clk) begin
    latched_code = code_i;
    searched = se_i && !we_i;
    if (we_i && row_i[16]) replica_a = wd_i;
    if (we_i && row_i[17]) replica_b = wd_i;
    if (searched) begin
      #3;
      rep_state[0] = (replica_a == key_i) || !passing[latched_code];
      rep_state[1] = (replica_b == key_i);
    end
  end

  task automatic check(input string what, input logic condition);
    if (!condition) begin
      failures++;
      $display("check failed: %s", what);
    end
  endtask

  task automatic calibrate(input logic [15:0] pattern, output integer cycles);
    passing = pattern;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #12 rst_n = 1'b1;
    cycles = 0;
    while (!cal_done && !cal_fail && cycles < 40) begin
      @(posedge clk);
      cycles++;
    end
    @(negedge clk);
  endtask

  task automatic expect_code(input string name, input logic [15:0] pattern, input integer code);
    integer cycles;
    calibrate(pattern, cycles);
    check({name, ": settles"}, cal_done && !cal_fail);
    check({name, ": held code"}, cal_code == code[3:0]);
    check({name, ": code in use"}, code_i == code[3:0]);
    check({name, ": within 16 cycles"}, cycles <= 16);
    $display("%s: cal_code %0d after %0d cycles", name, cal_code, cycles);
  endtask

  task automatic expect_fail(input string name, input logic [15:0] pattern);
    integer cycles;
    calibrate(pattern, cycles);
    check({name, ": cal_fail"}, cal_fail && !cal_done);
    $display("%s: cal_fail %0d after %0d cycles", name, cal_fail, cycles);
  endtask

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    #14;
    begin
      logic [62:0] outputs;
      outputs = {se_i, we_i, row_i, wd_i, key_i, code_i, match_valid, cal_done, cal_fail, cal_code};
      for (int index = 0; index < 63; index++) if ($isunknown(outputs[index])) reset_unknown++;
    end
    check("no access during reset", !se_i && !we_i && row_i == '0);

    // CALIBRATION PATTERNS
    expect_code("first pass at 6", 16'hFFC0, 7);
    expect_code("code 0 passes", 16'hFFFF, 1);
    expect_code("first pass at 13", 16'hE000, 14);
    expect_fail("none passes", 16'h0000);
    expect_fail("only 15 passes", 16'h8000);
    expect_fail("one-code window at 6", 16'h0040);
    expect_fail("held code fails its confirmation", 16'hFFA0);
    // A pass below a failing code is not seen by the search; the held code is still confirmed.
    expect_code("pass at 4, fail at 5", 16'hFFD0, 7);

    // USER ACCESSES AFTER CALIBRATION
    expect_code("first pass at 5", 16'hFFE0, 6);
    se = 1'b1; key = 16'h1234;
    @(posedge clk); #1 check("match_valid on an accepted search", match_valid);
    @(negedge clk); we = 1'b1; waddr = 4'd3; wdata = 16'h00FF;
    @(posedge clk); #1 check("match_valid low under a write", !match_valid);
    check("a write wins over a search", we_i && !se_i && row_i == 18'h8);
    @(negedge clk); se = 1'b0; we = 1'b0;
    @(posedge clk); #1 check("match_valid low when idle", !match_valid);
    check("user key reaches the core", key_i == 16'h1234);

    // TRIM OVERRIDE
    trim_en = 1'b1; trim_code = 4'd9;
    #1 check("trim override sets the code", code_i == 4'd9);
    trim_en = 1'b0;

    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
