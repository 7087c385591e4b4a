* LOGIC
* The logic's output delay is kept off the clk-to-match path. make bridge-sweep sets it from 1 ps to 1 ns.
.param bridge_delay=100p
.model ctrl_logic d_cosim(simulation="$ROOT/build/cosim/ht_cosim.so" delay={bridge_delay})
.model bridge_in adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_core adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

abr_user
+ [u_rst_n u_se u_we u_waddr0 u_waddr1 u_waddr2 u_waddr3 u_wdata0 u_wdata1 u_wdata2 u_wdata3 u_wdata4 u_wdata5 u_wdata6 u_wdata7 u_wdata8 u_wdata9 u_wdata10 u_wdata11 u_wdata12 u_wdata13 u_wdata14 u_wdata15 u_key0 u_key1 u_key2 u_key3 u_key4 u_key5 u_key6 u_key7 u_key8 u_key9 u_key10 u_key11 u_key12 u_key13 u_key14 u_key15 u_trim_en u_trim0 u_trim1 u_trim2 u_trim3 u_zero]
+ [d_rst_n d_se d_we d_waddr0 d_waddr1 d_waddr2 d_waddr3 d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_wdata4 d_wdata5 d_wdata6 d_wdata7 d_wdata8 d_wdata9 d_wdata10 d_wdata11 d_wdata12 d_wdata13 d_wdata14 d_wdata15 d_key0 d_key1 d_key2 d_key3 d_key4 d_key5 d_key6 d_key7 d_key8 d_key9 d_key10 d_key11 d_key12 d_key13 d_key14 d_key15 d_trim_en d_trim0 d_trim1 d_trim2 d_trim3 d_zero]
+ bridge_in
abr_core [clk rep_o0 rep_o1] [d_clk d_rep0 d_rep1] bridge_core
actrl
+ [d_key15 d_key14 d_key13 d_key12 d_key11 d_key10 d_key9 d_key8 d_key7 d_key6 d_key5 d_key4 d_key3 d_key2 d_key1 d_key0 d_waddr3 d_waddr2 d_waddr1 d_waddr0 d_trim3 d_trim2 d_trim1 d_trim0
+ d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_clk d_rst_n d_se d_we d_trim_en d_rep1 d_rep0 d_zero]
+ [o_key15 o_key14 o_key13 o_key12 o_key11 o_key10 o_key9 o_key8 o_key7 o_key6 o_key5 o_key4 o_key3 o_key2 o_key1 o_key0 o_code3 o_code2 o_code1 o_code0 o_calcode3 o_calcode2 o_calcode1 o_calcode0
+ o_wd15 o_wd14 o_wd13 o_wd12 o_wd11 o_wd10 o_wd9 o_wd8 o_wd7 o_wd6 o_wd5 o_wd4 o_wd3 o_wd2 o_wd1 o_wd0 o_se o_we o_mv o_done o_fail o_nc0 o_nc1 o_nc2
+ o_row17 o_row16 o_row15 o_row14 o_row13 o_row12 o_row11 o_row10 o_row9 o_row8 o_row7 o_row6 o_row5 o_row4 o_row3 o_row2 o_row1 o_row0 o_nc3 o_nc4 o_nc5 o_nc6 o_nc7 o_nc8]
+ ctrl_logic
abr_drive
+ [o_se o_we o_row0 o_row1 o_row2 o_row3 o_row4 o_row5 o_row6 o_row7 o_row8 o_row9 o_row10 o_row11 o_row12 o_row13 o_row14 o_row15 o_row16 o_row17 o_wd0 o_wd1 o_wd2 o_wd3 o_wd4 o_wd5 o_wd6 o_wd7 o_wd8 o_wd9 o_wd10 o_wd11 o_wd12 o_wd13 o_wd14 o_wd15 o_key0 o_key1 o_key2 o_key3 o_key4 o_key5 o_key6 o_key7 o_key8 o_key9 o_key10 o_key11 o_key12 o_key13 o_key14 o_key15 o_code0 o_code1 o_code2 o_code3]
+ [a_se a_we a_row0 a_row1 a_row2 a_row3 a_row4 a_row5 a_row6 a_row7 a_row8 a_row9 a_row10 a_row11 a_row12 a_row13 a_row14 a_row15 a_row16 a_row17 a_wd0 a_wd1 a_wd2 a_wd3 a_wd4 a_wd5 a_wd6 a_wd7 a_wd8 a_wd9 a_wd10 a_wd11 a_wd12 a_wd13 a_wd14 a_wd15 a_key0 a_key1 a_key2 a_key3 a_key4 a_key5 a_key6 a_key7 a_key8 a_key9 a_key10 a_key11 a_key12 a_key13 a_key14 a_key15 a_code0 a_code1 a_code2 a_code3]
+ bridge_out
abr_status [o_mv o_done o_fail o_calcode0 o_calcode1 o_calcode2 o_calcode3]
+ [match_valid cal_done cal_fail cal_code0 cal_code1 cal_code2 cal_code3] bridge_out
