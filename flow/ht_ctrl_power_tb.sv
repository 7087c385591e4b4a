// Gate-level activity of the routed ht_ctrl over the power pattern's measured searches.
`timescale 1ns/1ps
module ht_ctrl_power_tb;

  localparam int MAX_CYCLES = 64;

  logic        clk = 1'b0;
  logic        rst_n, se, we, trim_en;
  logic [3:0]  waddr, trim_code;
  logic [15:0] wdata, key;
  logic [1:0]  rep_o;
  logic        se_i, we_i, match_valid, cal_done, cal_fail;
  logic [17:0] row_i;
  logic [15:0] wd_i, key_i;
  logic [3:0]  code_i, cal_code;

  logic [47:0] stimulus [MAX_CYCLES];
  logic        measuring = 1'b0;
  integer      failures = 0;
  integer      unknown = 0;

  ht_ctrl dut (.*);

  always #10 clk = ~clk;

  // REPLICA MODEL
  // As in the logic testbench, the replicas are written by the logic and read a miss on replica A only
  // from the first passing code on, here code 0 as at tt. Their outputs follow the strobe 3 ns into the
  // high phase.
  localparam logic [15:0] PASSING = 16'hFFFF;
  logic [3:0]  latched_code;
  logic [15:0] replica_a, replica_b;
  logic [1:0]  rep_state = 2'b01;
  assign rep_o = rep_state;

  always @(posedge clk) begin
    latched_code = code_i;
    if (we_i && row_i[16]) replica_a = wd_i;
    if (we_i && row_i[17]) replica_b = wd_i;
    if (se_i && !we_i) begin
      #3;
      rep_state[0] = (replica_a == key_i) || !PASSING[latched_code];
      rep_state[1] = (replica_b == key_i);
    end
  end

  // CHECKS IN THE WINDOW
  wire [62:0] outputs = {se_i, we_i, row_i, wd_i, key_i, code_i, match_valid, cal_done, cal_fail, cal_code};

  always @(outputs or measuring)
    if (measuring && $isunknown(outputs)) unknown++;

  task automatic check(input string what, input logic condition);
    if (condition !== 1'b1) begin
      failures++;
      $display("check failed at %0d ns: %s", $time, what);
    end
  endtask

  always @(posedge clk) if (measuring) begin
    #5;
    check("user mode", cal_done && !cal_fail);
    check("search reaches the core", se_i === (se && !we) && !we_i && row_i === '0);
    check("search accepted", match_valid === (se && !we));
    check("user key reaches the core", key_i === key);
  end

  // STIMULUS
  task automatic apply(input logic [47:0] line);
    {rst_n, se, we, trim_en, trim_code, waddr, wdata, key} = line[43:0];
  endtask

  initial begin
    string       path, vcd;
    integer      file, cycles, first;
    logic [47:0] line;

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    cycles = 0;
    while (cycles < MAX_CYCLES && $fscanf(file, "%h\n", line) == 1) begin
      stimulus[cycles] = line;
      cycles++;
    end
    if (!$feof(file)) $fatal(1, "%s is longer than %0d cycles or holds a line that is not hex", path, MAX_CYCLES);
    $fclose(file);
    first = cycles;
    while (first > 0 && stimulus[first - 1][44]) first--;
    if (first == 0 || first == cycles) $fatal(1, "%s holds no measured cycle after the calibration", path);

    // The window opens 1 ns after the falling edge ahead of the first measured search and lasts a
    // whole number of cycles, so it holds as many input changes and clock edges as searches.
    apply(stimulus[0]);
    for (int index = 1; index < cycles; index++) begin
      @(negedge clk);
      #1;
      if (index == first) begin
        $dumpfile(vcd);
        $dumpvars(0, dut);
        measuring = 1'b1;
      end
      #1 apply(stimulus[index]);
    end
    @(negedge clk);
    #1;
    measuring = 1'b0;

    $display("measured_cycles = %0d", cycles - first);
    $display("failures = %0d", failures);
    $display("unknown = %0d", unknown);
    if (failures != 0 || unknown != 0) $fatal(1, "the logic was not in user mode with known outputs");
    $finish;
  end

endmodule
