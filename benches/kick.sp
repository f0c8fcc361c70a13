* kick: disturbance of the four bias lines of tdc_bias (with its decoupling cmim) while an edge runs down both chains.
* The load is the converter's own: vdl_array (spice/), 40 stages and an end dummy at each end, each stage a start cell,
* a stop cell and their vdl_arb (review V8: the first bench had 35 cells and a stand-in arbiter), vdl_stage the drawn
* stage's extraction from the sign-off's netlist. tt from the tool.
* Start edge (50 ohm, 30 ps) at 1 ns, stop edge 500 ps later; rising edges only (the timed ones); mid trim 8/8.
* Prints kick_<line>_mv: the largest |v(line) - v(line) at 0.95 ns| from 1 ns to 6 ns, and kick_max_mv, the largest of the four.
.include spice/vdl_array.spice
.param ts=8 tp=8
.param b3s={floor(ts/8)} b2s={floor(ts/4)-2*floor(ts/8)} b1s={floor(ts/2)-2*floor(ts/4)} b0s={ts-2*floor(ts/2)}
.param b3p={floor(tp/8)} b2p={floor(tp/4)-2*floor(tp/8)} b1p={floor(tp/2)-2*floor(tp/4)} b0p={tp-2*floor(tp/2)}
vdd vdda 0 {vdd}
iref vdda iref 10u
* the reference source's own capacitance and the pin's wire, as in every transient bench (spicerun.iref_source)
ciref iref 0 1p
vs3 ts3 0 {vdd*b3s}
vs2 ts2 0 {vdd*b2s}
vs1 ts1 0 {vdd*b1s}
vs0 ts0 0 {vdd*b0s}
vp3 tp3 0 {vdd*b3p}
vp2 tp2 0 {vdd*b2p}
vp1 tp1 0 {vdd*b1p}
vp0 tp0 0 {vdd*b0p}
xb iref ts3 ts2 ts1 ts0 tp3 tp2 tp1 tp0 vbn_s vbp_s vbn_p vbp_p vdda 0 tdc_bias
vst gst 0 pwl(0 0 1n 0 1.03n {vdd})
rst gst s0 50
vsp gsp 0 pwl(0 0 1.5n 0 1.53n {vdd})
rsp gsp p0 50
xarray s0 p0 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_array
* starting guesses for the operating point, the bias's tt values at mid trim: without them the whole array's
* operating point stopped with 'trouble with node iref' at ff, 1.08 V, 85 C (the crossings, docs/crossings.md;
* F11 for the same at ss_cold in the command benches, which take the bias's own solution)
.nodeset v(iref)=0.298 v(vbn_s)=0.711 v(vbp_s)=0.572 v(vbn_p)=0.700 v(vbp_p)=0.435
* KLU: the array's rails ladder makes Sparse 1.3 about four times slower (docs/failures.md)
.options klu
.save v(vbn_s) v(vbp_s) v(vbn_p) v(vbp_p)
.tran 2p 6n
.control
run
meas tran vbn_s_0 find v(vbn_s) at=0.95n
meas tran vbp_s_0 find v(vbp_s) at=0.95n
meas tran vbn_p_0 find v(vbn_p) at=0.95n
meas tran vbp_p_0 find v(vbp_p) at=0.95n
meas tran vbn_s_hi max v(vbn_s) from=1n to=6n
meas tran vbn_s_lo min v(vbn_s) from=1n to=6n
meas tran vbp_s_hi max v(vbp_s) from=1n to=6n
meas tran vbp_s_lo min v(vbp_s) from=1n to=6n
meas tran vbn_p_hi max v(vbn_p) from=1n to=6n
meas tran vbn_p_lo min v(vbn_p) from=1n to=6n
meas tran vbp_p_hi max v(vbp_p) from=1n to=6n
meas tran vbp_p_lo min v(vbp_p) from=1n to=6n
let kick_vbn_s_mv = 1e3*(vbn_s_hi - vbn_s_0)
if (vbn_s_0 - vbn_s_lo) gt (vbn_s_hi - vbn_s_0)
  let kick_vbn_s_mv = 1e3*(vbn_s_0 - vbn_s_lo)
end
let kick_vbp_s_mv = 1e3*(vbp_s_hi - vbp_s_0)
if (vbp_s_0 - vbp_s_lo) gt (vbp_s_hi - vbp_s_0)
  let kick_vbp_s_mv = 1e3*(vbp_s_0 - vbp_s_lo)
end
let kick_vbn_p_mv = 1e3*(vbn_p_hi - vbn_p_0)
if (vbn_p_0 - vbn_p_lo) gt (vbn_p_hi - vbn_p_0)
  let kick_vbn_p_mv = 1e3*(vbn_p_0 - vbn_p_lo)
end
let kick_vbp_p_mv = 1e3*(vbp_p_hi - vbp_p_0)
if (vbp_p_0 - vbp_p_lo) gt (vbp_p_hi - vbp_p_0)
  let kick_vbp_p_mv = 1e3*(vbp_p_0 - vbp_p_lo)
end
let kick_max_mv = kick_vbn_s_mv
if kick_vbp_s_mv gt kick_max_mv
  let kick_max_mv = kick_vbp_s_mv
end
if kick_vbn_p_mv gt kick_max_mv
  let kick_max_mv = kick_vbn_p_mv
end
if kick_vbp_p_mv gt kick_max_mv
  let kick_max_mv = kick_vbp_p_mv
end
print kick_vbn_s_mv kick_vbp_s_mv kick_vbn_p_mv kick_vbp_p_mv kick_max_mv
.endc
