// Flat-vector wrapper of ht_ctrl for d_cosim, whose Verilator shim takes vectors of at most 32 bits.
module ht_cosim (
  input  logic [23:0] in_a,   // key, waddr, trim_code
  input  logic [23:0] in_b,   // wdata, clk, rst_n, se, we, trim_en, rep_o, unused
  output logic [23:0] out_a,  // key_i, code_i, cal_code
  output logic [23:0] out_b,  // wd_i, se_i, we_i, match_valid, cal_done, cal_fail, zero
  output logic [23:0] out_c   // row_i, zero
);

  logic [17:0] row;
  logic [15:0] wd, key;
  logic [3:0]  code, cal_code;
  logic        se_i, we_i, match_valid, cal_done, cal_fail;

  ht_ctrl u_ctrl (
    .clk        (in_b[7]),
    .rst_n      (in_b[6]),
    .se         (in_b[5]),
    .we         (in_b[4]),
    .trim_en    (in_b[3]),
    .rep_o      (in_b[2:1]),
    .wdata      (in_b[23:8]),
    .key        (in_a[23:8]),
    .waddr      (in_a[7:4]),
    .trim_code  (in_a[3:0]),
    .se_i       (se_i),
    .we_i       (we_i),
    .row_i      (row),
    .wd_i       (wd),
    .key_i      (key),
    .code_i     (code),
    .match_valid(match_valid),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail),
    .cal_code   (cal_code)
  );

  assign out_a = {key, code, cal_code};
  assign out_b = {wd, se_i, we_i, match_valid, cal_done, cal_fail, 3'b000};
  assign out_c = {row, 6'b000000};

  logic unused;
  assign unused = in_b[0];

endmodule
