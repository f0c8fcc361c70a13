* vdl_stage: one vernier stage, the leaf that the layout draws: start cell, stop cell and their arbiter.
* ports: s_in p_in s_out p_out q vbn_s vbp_s vbn_p vbp_p vdda vss
* assumes: one vdl_cell design in both chains, each on its own bias; D on the start tap, CLK on the stop tap;
* the array's supply straps feed vdda and vss, each bias line decoupled to its cell's local rail.
.subckt vdl_stage s_in p_in s_out p_out q vbn_s vbp_s vbn_p vbp_p vdda vss
xstart s_in s_out vbn_s vbp_s vdda vss vdl_cell
xstop p_in p_out vbn_p vbp_p vdda vss vdl_cell
xarb s_out p_out q vdda vss vdl_arb
* local decoupling, drawn over each cell's PMOS row (layout/vdl_array.tcl, supply; review W1), cmim 1.5 fF/um2,
* each the largest plate its place leaves; top plate first
* vbp to the local vdda, 40 fF: about 3x the two PMOS starvers' gates (8u/0.13u each) that it holds to their sources
xcp_s vdda vbp_s cap_cmim w=4e-6 l=6.7e-6 m=1
xcp_p vdda vbp_p cap_cmim w=4e-6 l=6.7e-6 m=1
* vdda to vss, 54 fF: about two chain nodes' swing of charge (30 fF at 1.2 V) for an edge's first picoseconds
xcd_s vdda vss cap_cmim w=4.4e-6 l=8.2e-6 m=1
xcd_p vdda vss cap_cmim w=4.4e-6 l=8.2e-6 m=1
* vbn to the local vss, 26 fF: about 2.5x the two NMOS starvers' gates (4u/0.2u each); what room cn's landing leaves
xcn_s vbn_s vss cap_cmim w=3.26e-6 l=5.39e-6 m=1
xcn_p vbn_p vss cap_cmim w=3.26e-6 l=5.39e-6 m=1
.ends vdl_stage
