// Control logic of the heist-tag CAM: access acceptance, replica calibration and trim override.
module ht_ctrl #(
  parameter logic [15:0] CAL_KEY = 16'hA5C3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        se,
  input  logic        we,
  input  logic [3:0]  waddr,
  input  logic [15:0] wdata,
  input  logic [15:0] key,
  input  logic        trim_en,      // sweep override, holds the search code at trim_code
  input  logic [3:0]  trim_code,
  input  logic [1:0]  rep_o,        // replica A on bit 0, replica B on bit 1
  output logic        se_i,
  output logic        we_i,
  output logic [17:0] row_i,
  output logic [15:0] wd_i,
  output logic [15:0] key_i,
  output logic [3:0]  code_i,
  output logic        match_valid,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [3:0]  cal_code
);

  typedef enum logic [2:0] {
    IDLE, WRITE_A, WRITE_B, SEARCH, CONFIRM, DONE, FAILED
  } state_t;

  state_t     state;
  logic [3:0] code;
  logic [1:0] release_sync;
  logic       rst_sync_n;
  logic       user_mode;
  logic       replicas_pass;
  logic [4:0] base;           // every code below base has failed
  logic [1:0] bit_index;
  logic [4:0] step_half;
  logic [4:0] next_base;
  logic [4:0] next_probe;

  // RESET RELEASE
  // The calibration state moves at the falling edge, so reset is released there too.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end
  assign rst_sync_n = release_sync[1];

  // CALIBRATION
  // Each state names the access presented for the next high phase. The replica outputs sampled at a
  // falling edge belong to the search of the high phase just ended, which used the code still held
  // in `code`, so a result is always judged against the code that produced it.
  // The first passing code is found by successive approximation: the search at base + 2^bit - 1
  // tells whether the first pass lies below base + 2^bit. After four searches base is the first
  // passing code, or 15 when none below 15 passed.
  assign replicas_pass = !rep_o[0] && rep_o[1];
  assign step_half     = (5'd1 << bit_index) >> 1;
  assign next_base     = replicas_pass ? base : base + (5'd1 << bit_index);
  assign next_probe    = next_base + step_half - 5'd1;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state     <= IDLE;
      code      <= 4'd0;
      base      <= 5'd0;
      bit_index <= 2'd3;
    end else begin
      unique case (state)
        IDLE:    state <= WRITE_A;
        WRITE_A: state <= WRITE_B;
        WRITE_B: begin
          state     <= SEARCH;
          base      <= 5'd0;
          bit_index <= 2'd3;
          code      <= 4'd7;
        end
        SEARCH: begin
          if (!trim_en) begin
            if (bit_index == 2'd0) begin
              if (replicas_pass && base[3:0] != 4'd15) begin
                state <= CONFIRM;
                code  <= base[3:0] + 4'd1;      // guard step
              end else if (!replicas_pass && base[3:0] < 4'd14) begin
                state <= CONFIRM;
                code  <= base[3:0] + 4'd2;      // first pass one above the last probe, plus the guard step
              end else begin
                state <= FAILED;
                code  <= 4'd15;
              end
            end else begin
              base      <= next_base;
              code      <= next_probe[3:0];
              bit_index <= bit_index - 2'd1;
            end
          end
        end
        CONFIRM: begin
          if (replicas_pass) state <= DONE;
          else begin
            state <= FAILED;
            code  <= 4'd15;
          end
        end
        default: state <= state;
      endcase
    end
  end

  assign user_mode = (state == DONE) || (state == FAILED);
  assign cal_done  = (state == DONE);
  assign cal_fail  = (state == FAILED);
  assign cal_code  = code;

  // CORE INPUT MULTIPLEXERS
  always_comb begin
    se_i  = 1'b0;
    we_i  = 1'b0;
    row_i = '0;
    wd_i  = wdata;
    key_i = key;
    if (user_mode) begin
      we_i = we;
      se_i = se && !we;                   // a write wins over a search
      if (we) row_i[{1'b0, waddr}] = 1'b1;
    end else begin
      key_i = CAL_KEY;
      unique case (state)
        WRITE_A: begin
          we_i      = 1'b1;
          row_i[16] = 1'b1;
          wd_i      = CAL_KEY ^ 16'h0001;
        end
        WRITE_B: begin
          we_i      = 1'b1;
          row_i[17] = 1'b1;
          wd_i      = CAL_KEY;
        end
        SEARCH, CONFIRM: se_i = 1'b1;
        default: ;
      endcase
    end
  end

  assign code_i = trim_en ? trim_code : code;

  // MATCH VALID
  // The core latches se and we at the rising edge, so the acceptance of a search is taken there too.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) match_valid <= 1'b0;
    else        match_valid <= user_mode && se && !we;
  end

endmodule
