* Search logic run in Icarus through d_cosim, reaching the analog side through kit buffers
* The vvp path is the one token $ROOT/build/logic/decal_search.vvp: signoff replaces $ROOT in a deck,
* and a bench that writes its own deck replaces it with the project root.
.subckt search clk_sys rst_n en dec code0 code1 code2 code3 code4 code5 code6 code7
+ strobe en_dtc en_pd en_comp en_rx done vdd vss

* inputs to the digital domain
Ain [clk_sys rst_n en dec] [d_clk_sys d_rst_n d_en d_dec] search_input
.model search_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL in Icarus, outputs in port order with CODE from bit 7 down
Alogic [d_clk_sys d_rst_n d_en d_dec]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_strobe d_en_dtc d_en_pd d_en_comp d_en_rx d_done] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/decal_search.vvp"] delay=100p

* outputs to the analog domain
Aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7
+ d_strobe d_en_dtc d_en_pd d_en_comp d_en_rx d_done]
+ [a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_code6 a_code7
+ a_strobe a_en_dtc a_en_pd a_en_comp a_en_rx a_done] search_output
.model search_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* kit buffers give the analog blocks real edges and a real source
Xbuf0 code0 a_code0 vdd vss sg13g2_buf_1
Xbuf1 code1 a_code1 vdd vss sg13g2_buf_1
Xbuf2 code2 a_code2 vdd vss sg13g2_buf_1
Xbuf3 code3 a_code3 vdd vss sg13g2_buf_1
Xbuf4 code4 a_code4 vdd vss sg13g2_buf_1
Xbuf5 code5 a_code5 vdd vss sg13g2_buf_1
Xbuf6 code6 a_code6 vdd vss sg13g2_buf_1
Xbuf7 code7 a_code7 vdd vss sg13g2_buf_1
Xbuf8 strobe a_strobe vdd vss sg13g2_buf_1
Xbuf9 en_dtc a_en_dtc vdd vss sg13g2_buf_1
Xbuf10 en_pd a_en_pd vdd vss sg13g2_buf_1
Xbuf11 en_comp a_en_comp vdd vss sg13g2_buf_1
Xbuf12 en_rx a_en_rx vdd vss sg13g2_buf_1
Xbuf13 done a_done vdd vss sg13g2_buf_1
.ends
