* bias_mismatch: the chain-to-chain error that tdc_bias's own mismatch puts on the LSB, in ps (review V1, R4).
* Bench: tdc_bias alone at mid trim 8/8, 10 uA from vdda into the iref pin, lines loaded by its own decoupling only;
* DC operating point (.op) only. Mismatch comes from the sign-off's samples (the row has samples = N); the deck
* loads no statistical model itself. Run at tt.
* Conversion to ps: the LSB (t1 - t2 of the cell bench's 5-cell slices) is taken as linear in the four line
* voltages near their nominal values,
*     lsb_err_ps = S_vbn_s*dv_vbn_s + S_vbp_s*dv_vbp_s + S_vbn_p*dv_vbn_p + S_vbp_p*dv_vbp_p   (dv in mV)
* with dv = v(line) - its nominal value at tt, 8/8, without mismatch (bias_op at tt printed vbn_s 0.710714,
* vbp_s 0.569204, vbn_p 0.699767, vbp_p 0.434854 V), and S in ps of LSB per mV, measured by the cell bench
* (benches/cell.sp) at tt, 8/8, with a 2 mV source put in series between one bias line and its cells:
*     S_vbn_s = -0.0315   S_vbp_s = +0.1815   S_vbn_p = +0.0435   S_vbp_p = -0.0365
* (nominal LSB 11.795 ps; moving vbp_s and vbp_p together by 2 mV gave +0.290 ps, the sum of the two, so the
* slopes add). The shared vbp diode's error moves vbp_s and vbp_p alike and enters as S_vbp_s + S_vbp_p = 0.145 ps
* per mV. Each sample prints lsb_err_ps, its split t1_err_ps and t2_err_ps (t1 takes the start lines, t2 the stop
* lines, with t2's slopes of opposite sign to the LSB's), and the four dv in mV. The row takes the sigma of
* lsb_err_ps over the samples; the nominal values only set its mean, which the sigma does not see.
.param ts=8 tp=8
.param b3s={floor(ts/8)} b2s={floor(ts/4)-2*floor(ts/8)} b1s={floor(ts/2)-2*floor(ts/4)} b0s={ts-2*floor(ts/2)}
.param b3p={floor(tp/8)} b2p={floor(tp/4)-2*floor(tp/8)} b1p={floor(tp/2)-2*floor(tp/4)} b0p={tp-2*floor(tp/2)}
vdd vdda 0 {vdd}
iref vdda iref 10u
vs3 ts3 0 {vdd*b3s}
vs2 ts2 0 {vdd*b2s}
vs1 ts1 0 {vdd*b1s}
vs0 ts0 0 {vdd*b0s}
vp3 tp3 0 {vdd*b3p}
vp2 tp2 0 {vdd*b2p}
vp1 tp1 0 {vdd*b1p}
vp0 tp0 0 {vdd*b0p}
xb iref ts3 ts2 ts1 ts0 tp3 tp2 tp1 tp0 vbn_s vbp_s vbn_p vbp_p vdda 0 tdc_bias
.control
op
let dv_vbn_s_mv = 1e3*(v(vbn_s) - 0.710714)
let dv_vbp_s_mv = 1e3*(v(vbp_s) - 0.569204)
let dv_vbn_p_mv = 1e3*(v(vbn_p) - 0.699767)
let dv_vbp_p_mv = 1e3*(v(vbp_p) - 0.434854)
let t1_err_ps = -0.0315*dv_vbn_s_mv + 0.1815*dv_vbp_s_mv
let t2_err_ps = -0.0435*dv_vbn_p_mv + 0.0365*dv_vbp_p_mv
let lsb_err_ps = t1_err_ps - t2_err_ps
print dv_vbn_s_mv dv_vbp_s_mv dv_vbn_p_mv dv_vbp_p_mv
print t1_err_ps t2_err_ps lsb_err_ps
.endc
