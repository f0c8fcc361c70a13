* clivern: the whole converter: the analog macro tdc_core and the encoder.
* ports: start stop iref trim_s[3:0] trim_p[3:0] clk rst_n code[5:0] vdda vddd vss (code[5:0] written code5..code0:
* XSPICE port lists take no bracketed node names)
* assumes: the encoder is its RTL (rtl/tdc_enc.sv) in ngspice's d_cosim behind its first kit cells; the deck
* defines the d_cosim model tdc_enc_rtl (it names the compiled file). Each q drives one sg13g2_buf_1 on vddd.
.include tdc_core.spice
.subckt clivern start stop iref trim_s[3] trim_s[2] trim_s[1] trim_s[0] trim_p[3] trim_p[2] trim_p[1] trim_p[0]
+ clk rst_n code5 code4 code3 code2 code1 code0 vdda vddd vss
xcore start stop iref trim_s[3] trim_s[2] trim_s[1] trim_s[0] trim_p[3] trim_p[2] trim_p[1] trim_p[0]
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21
+ q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
+ vdda vss tdc_core
* the encoder's first cells: one kit buffer per arbiter, on the digital supply
xbuf_1 qb1 q1 vddd vss sg13g2_buf_1
xbuf_2 qb2 q2 vddd vss sg13g2_buf_1
xbuf_3 qb3 q3 vddd vss sg13g2_buf_1
xbuf_4 qb4 q4 vddd vss sg13g2_buf_1
xbuf_5 qb5 q5 vddd vss sg13g2_buf_1
xbuf_6 qb6 q6 vddd vss sg13g2_buf_1
xbuf_7 qb7 q7 vddd vss sg13g2_buf_1
xbuf_8 qb8 q8 vddd vss sg13g2_buf_1
xbuf_9 qb9 q9 vddd vss sg13g2_buf_1
xbuf_10 qb10 q10 vddd vss sg13g2_buf_1
xbuf_11 qb11 q11 vddd vss sg13g2_buf_1
xbuf_12 qb12 q12 vddd vss sg13g2_buf_1
xbuf_13 qb13 q13 vddd vss sg13g2_buf_1
xbuf_14 qb14 q14 vddd vss sg13g2_buf_1
xbuf_15 qb15 q15 vddd vss sg13g2_buf_1
xbuf_16 qb16 q16 vddd vss sg13g2_buf_1
xbuf_17 qb17 q17 vddd vss sg13g2_buf_1
xbuf_18 qb18 q18 vddd vss sg13g2_buf_1
xbuf_19 qb19 q19 vddd vss sg13g2_buf_1
xbuf_20 qb20 q20 vddd vss sg13g2_buf_1
xbuf_21 qb21 q21 vddd vss sg13g2_buf_1
xbuf_22 qb22 q22 vddd vss sg13g2_buf_1
xbuf_23 qb23 q23 vddd vss sg13g2_buf_1
xbuf_24 qb24 q24 vddd vss sg13g2_buf_1
xbuf_25 qb25 q25 vddd vss sg13g2_buf_1
xbuf_26 qb26 q26 vddd vss sg13g2_buf_1
xbuf_27 qb27 q27 vddd vss sg13g2_buf_1
xbuf_28 qb28 q28 vddd vss sg13g2_buf_1
xbuf_29 qb29 q29 vddd vss sg13g2_buf_1
xbuf_30 qb30 q30 vddd vss sg13g2_buf_1
xbuf_31 qb31 q31 vddd vss sg13g2_buf_1
xbuf_32 qb32 q32 vddd vss sg13g2_buf_1
xbuf_33 qb33 q33 vddd vss sg13g2_buf_1
xbuf_34 qb34 q34 vddd vss sg13g2_buf_1
xbuf_35 qb35 q35 vddd vss sg13g2_buf_1
xbuf_36 qb36 q36 vddd vss sg13g2_buf_1
xbuf_37 qb37 q37 vddd vss sg13g2_buf_1
xbuf_38 qb38 q38 vddd vss sg13g2_buf_1
xbuf_39 qb39 q39 vddd vss sg13g2_buf_1
xbuf_40 qb40 q40 vddd vss sg13g2_buf_1
* into the encoder's logic: half-supply threshold, 1 ps delays (XSPICE bridges default to 1 ns)
aadc [rst_n clk qb40 qb39 qb38 qb37 qb36 qb35 qb34 qb33 qb32 qb31 qb30 qb29 qb28 qb27 qb26 qb25 qb24 qb23 qb22
+ qb21 qb20 qb19 qb18 qb17 qb16 qb15 qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1]
+ [d_rst_n d_clk d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25
+ d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6
+ d_q5 d_q4 d_q3 d_q2 d_q1] enc_in
.model enc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* the encoder RTL: one input vector {rst_n, clk, q[40:1]}, one output vector code[5:0]
aenc [d_rst_n d_clk d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26
+ d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7
+ d_q6 d_q5 d_q4 d_q3 d_q2 d_q1] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] tdc_enc_rtl
* the code at vddd levels, for the bench to read
adac [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [code5 code4 code3 code2 code1 code0] enc_out
.model enc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.ends clivern
