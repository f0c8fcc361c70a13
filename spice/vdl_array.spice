* vdl_array: the 40 vernier stages, with one dummy stage at each end, abutted in the layout.
* ports: s0 p0 q[40:1] vbn_s vbp_s vbn_p vbp_p vdda vss (q[40:1] written q40..q1: ngspice's
* control language reads a bracket as an index)
* assumes: stage k taps s_k/p_k; the head dummy has its inputs tied low (same neighbours for stage 1),
* the tail dummy loads stage 40 as every stage loads the one before it; dummy outputs go nowhere.
.subckt vdl_array s0 p0
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21
+ q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
+ vbn_s vbp_s vbn_p vbp_p vdda vss
xdummy_head vss vss s_dh p_dh q_dh vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_1 s0 p0 s1 p1 q1 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_2 s1 p1 s2 p2 q2 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_3 s2 p2 s3 p3 q3 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_4 s3 p3 s4 p4 q4 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_5 s4 p4 s5 p5 q5 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_6 s5 p5 s6 p6 q6 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_7 s6 p6 s7 p7 q7 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_8 s7 p7 s8 p8 q8 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_9 s8 p8 s9 p9 q9 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_10 s9 p9 s10 p10 q10 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_11 s10 p10 s11 p11 q11 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_12 s11 p11 s12 p12 q12 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_13 s12 p12 s13 p13 q13 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_14 s13 p13 s14 p14 q14 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_15 s14 p14 s15 p15 q15 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_16 s15 p15 s16 p16 q16 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_17 s16 p16 s17 p17 q17 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_18 s17 p17 s18 p18 q18 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_19 s18 p18 s19 p19 q19 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_20 s19 p19 s20 p20 q20 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_21 s20 p20 s21 p21 q21 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_22 s21 p21 s22 p22 q22 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_23 s22 p22 s23 p23 q23 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_24 s23 p23 s24 p24 q24 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_25 s24 p24 s25 p25 q25 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_26 s25 p25 s26 p26 q26 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_27 s26 p26 s27 p27 q27 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_28 s27 p27 s28 p28 q28 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_29 s28 p28 s29 p29 q29 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_30 s29 p29 s30 p30 q30 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_31 s30 p30 s31 p31 q31 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_32 s31 p31 s32 p32 q32 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_33 s32 p32 s33 p33 q33 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_34 s33 p33 s34 p34 q34 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_35 s34 p34 s35 p35 q35 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_36 s35 p35 s36 p36 q36 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_37 s36 p36 s37 p37 q37 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_38 s37 p37 s38 p38 q38 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_39 s38 p38 s39 p39 q39 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xstage_40 s39 p39 s40 p40 q40 vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
xdummy_tail s40 p40 s_dt p_dt q_dt vbn_s vbp_s vbn_p vbp_p vdda vss vdl_stage
* end decoupling, drawn at both ends of the array (layout/vdl_array.tcl): cmim 8u x 8u = 96 fF each, the
* largest five that stack in the stage's height; local charge for the chains' edges near the ends, the
* bulk decoupling (pF) is in tdc_bias. vbp is held to vdda, its PMOS source, as in tdc_bias.
xcdec_vbns_head vbn_s vss cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vbps_head vbp_s vdda cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vbnp_head vbn_p vss cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vbpp_head vbp_p vdda cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vdda_head vdda vss cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vbns_tail vbn_s vss cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vbps_tail vbp_s vdda cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vbnp_tail vbn_p vss cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vbpp_tail vbp_p vdda cap_cmim w=8e-6 l=8e-6 m=1
xcdec_vdda_tail vdda vss cap_cmim w=8e-6 l=8e-6 m=1
.ends vdl_array
