* tdc_core: the analog macro: matched input buffer, bias with trim, and the stage array.
* ports: start stop iref trim_s[3:0] trim_p[3:0] q[40:1] vdda vss
* assumes: iref is sunk from the bench (10 uA); trim bits are vdda/vss levels; q drives the encoder's first cells;
* the deck has vdl_stage (a drawn cell: the sign-off's netlist brings its extraction).
.include vdl_array.spice
.subckt tdc_core start stop iref trim_s[3] trim_s[2] trim_s[1] trim_s[0] trim_p[3] trim_p[2] trim_p[1] trim_p[0]
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21
+ q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
+ vdda vss
xinbuf start stop s0 p0 vdda vss tdc_inbuf
xbias iref trim_s[3] trim_s[2] trim_s[1] trim_s[0] trim_p[3] trim_p[2] trim_p[1] trim_p[0] vbn_s vbp_s vbn_p vbp_p vdda vss tdc_bias
xarray s0 p0
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21
+ q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
+ vbn_s vbp_s vbn_p vbp_p vdda vss vdl_array
.ends tdc_core
