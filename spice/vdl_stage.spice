* vdl_stage: one vernier stage, the leaf that the layout draws: start cell, stop cell and their arbiter.
* ports: s_in p_in s_out p_out q vbn_s vbp_s vbn_p vbp_p vdda vss
* assumes: one vdl_cell design in both chains, each on its own bias; D on the start tap, CLK on the stop tap.
.subckt vdl_stage s_in p_in s_out p_out q vbn_s vbp_s vbn_p vbp_p vdda vss
xstart s_in s_out vbn_s vbp_s vdda vss vdl_cell
xstop p_in p_out vbn_p vbp_p vdda vss vdl_cell
xarb s_out p_out q vdda vss vdl_arb
.ends vdl_stage
