* INPUT BUFFERS
* The logic's bridges, or a bench's own sources, drive the a_ nodes.
xbuf_se a_se 0 0 vdrv vdrv se_i sky130_fd_sc_hd__buf_2
xbuf_we a_we 0 0 vdrv vdrv we_i sky130_fd_sc_hd__buf_2
xbuf_row0 a_row0 0 0 vdrv vdrv row0_i sky130_fd_sc_hd__buf_2
xbuf_row1 a_row1 0 0 vdrv vdrv row1_i sky130_fd_sc_hd__buf_2
xbuf_row2 a_row2 0 0 vdrv vdrv row2_i sky130_fd_sc_hd__buf_2
xbuf_row3 a_row3 0 0 vdrv vdrv row3_i sky130_fd_sc_hd__buf_2
xbuf_row4 a_row4 0 0 vdrv vdrv row4_i sky130_fd_sc_hd__buf_2
xbuf_row5 a_row5 0 0 vdrv vdrv row5_i sky130_fd_sc_hd__buf_2
xbuf_row6 a_row6 0 0 vdrv vdrv row6_i sky130_fd_sc_hd__buf_2
xbuf_row7 a_row7 0 0 vdrv vdrv row7_i sky130_fd_sc_hd__buf_2
xbuf_row8 a_row8 0 0 vdrv vdrv row8_i sky130_fd_sc_hd__buf_2
xbuf_row9 a_row9 0 0 vdrv vdrv row9_i sky130_fd_sc_hd__buf_2
xbuf_row10 a_row10 0 0 vdrv vdrv row10_i sky130_fd_sc_hd__buf_2
xbuf_row11 a_row11 0 0 vdrv vdrv row11_i sky130_fd_sc_hd__buf_2
xbuf_row12 a_row12 0 0 vdrv vdrv row12_i sky130_fd_sc_hd__buf_2
xbuf_row13 a_row13 0 0 vdrv vdrv row13_i sky130_fd_sc_hd__buf_2
xbuf_row14 a_row14 0 0 vdrv vdrv row14_i sky130_fd_sc_hd__buf_2
xbuf_row15 a_row15 0 0 vdrv vdrv row15_i sky130_fd_sc_hd__buf_2
xbuf_row16 a_row16 0 0 vdrv vdrv row16_i sky130_fd_sc_hd__buf_2
xbuf_row17 a_row17 0 0 vdrv vdrv row17_i sky130_fd_sc_hd__buf_2
xbuf_wd0 a_wd0 0 0 vdrv vdrv wd0_i sky130_fd_sc_hd__buf_2
xbuf_wd1 a_wd1 0 0 vdrv vdrv wd1_i sky130_fd_sc_hd__buf_2
xbuf_wd2 a_wd2 0 0 vdrv vdrv wd2_i sky130_fd_sc_hd__buf_2
xbuf_wd3 a_wd3 0 0 vdrv vdrv wd3_i sky130_fd_sc_hd__buf_2
xbuf_wd4 a_wd4 0 0 vdrv vdrv wd4_i sky130_fd_sc_hd__buf_2
xbuf_wd5 a_wd5 0 0 vdrv vdrv wd5_i sky130_fd_sc_hd__buf_2
xbuf_wd6 a_wd6 0 0 vdrv vdrv wd6_i sky130_fd_sc_hd__buf_2
xbuf_wd7 a_wd7 0 0 vdrv vdrv wd7_i sky130_fd_sc_hd__buf_2
xbuf_wd8 a_wd8 0 0 vdrv vdrv wd8_i sky130_fd_sc_hd__buf_2
xbuf_wd9 a_wd9 0 0 vdrv vdrv wd9_i sky130_fd_sc_hd__buf_2
xbuf_wd10 a_wd10 0 0 vdrv vdrv wd10_i sky130_fd_sc_hd__buf_2
xbuf_wd11 a_wd11 0 0 vdrv vdrv wd11_i sky130_fd_sc_hd__buf_2
xbuf_wd12 a_wd12 0 0 vdrv vdrv wd12_i sky130_fd_sc_hd__buf_2
xbuf_wd13 a_wd13 0 0 vdrv vdrv wd13_i sky130_fd_sc_hd__buf_2
xbuf_wd14 a_wd14 0 0 vdrv vdrv wd14_i sky130_fd_sc_hd__buf_2
xbuf_wd15 a_wd15 0 0 vdrv vdrv wd15_i sky130_fd_sc_hd__buf_2
xbuf_key0 a_key0 0 0 vdrv vdrv key0_i sky130_fd_sc_hd__buf_2
xbuf_key1 a_key1 0 0 vdrv vdrv key1_i sky130_fd_sc_hd__buf_2
xbuf_key2 a_key2 0 0 vdrv vdrv key2_i sky130_fd_sc_hd__buf_2
xbuf_key3 a_key3 0 0 vdrv vdrv key3_i sky130_fd_sc_hd__buf_2
xbuf_key4 a_key4 0 0 vdrv vdrv key4_i sky130_fd_sc_hd__buf_2
xbuf_key5 a_key5 0 0 vdrv vdrv key5_i sky130_fd_sc_hd__buf_2
xbuf_key6 a_key6 0 0 vdrv vdrv key6_i sky130_fd_sc_hd__buf_2
xbuf_key7 a_key7 0 0 vdrv vdrv key7_i sky130_fd_sc_hd__buf_2
xbuf_key8 a_key8 0 0 vdrv vdrv key8_i sky130_fd_sc_hd__buf_2
xbuf_key9 a_key9 0 0 vdrv vdrv key9_i sky130_fd_sc_hd__buf_2
xbuf_key10 a_key10 0 0 vdrv vdrv key10_i sky130_fd_sc_hd__buf_2
xbuf_key11 a_key11 0 0 vdrv vdrv key11_i sky130_fd_sc_hd__buf_2
xbuf_key12 a_key12 0 0 vdrv vdrv key12_i sky130_fd_sc_hd__buf_2
xbuf_key13 a_key13 0 0 vdrv vdrv key13_i sky130_fd_sc_hd__buf_2
xbuf_key14 a_key14 0 0 vdrv vdrv key14_i sky130_fd_sc_hd__buf_2
xbuf_key15 a_key15 0 0 vdrv vdrv key15_i sky130_fd_sc_hd__buf_2
xbuf_code0 a_code0 0 0 vdrv vdrv code0_i sky130_fd_sc_hd__buf_2
xbuf_code1 a_code1 0 0 vdrv vdrv code1_i sky130_fd_sc_hd__buf_2
xbuf_code2 a_code2 0 0 vdrv vdrv code2_i sky130_fd_sc_hd__buf_2
xbuf_code3 a_code3 0 0 vdrv vdrv code3_i sky130_fd_sc_hd__buf_2

* CLOCK
xbuf_clk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4

* CORE
xcore clk se_i we_i row0_i row1_i row2_i row3_i row4_i row5_i row6_i row7_i row8_i row9_i row10_i
+ row11_i row12_i row13_i row14_i row15_i row16_i row17_i wd0_i wd1_i wd2_i wd3_i wd4_i wd5_i wd6_i
+ wd7_i wd8_i wd9_i wd10_i wd11_i wd12_i wd13_i wd14_i wd15_i key0_i key1_i key2_i key3_i key4_i
+ key5_i key6_i key7_i key8_i key9_i key10_i key11_i key12_i key13_i key14_i key15_i code0_i code1_i
+ code2_i code3_i match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10
+ match11 match12 match13 match14 match15 rep_o0 rep_o1 vpre vpwr 0 heist_tag_core

* LOADS
cload0 match0 0 20f
cload1 match1 0 20f
cload2 match2 0 20f
cload3 match3 0 20f
cload4 match4 0 20f
cload5 match5 0 20f
cload6 match6 0 20f
cload7 match7 0 20f
cload8 match8 0 20f
cload9 match9 0 20f
cload10 match10 0 20f
cload11 match11 0 20f
cload12 match12 0 20f
cload13 match13 0 20f
cload14 match14 0 20f
cload15 match15 0 20f
crep0 rep_o0 0 2f
crep1 rep_o1 0 2f
