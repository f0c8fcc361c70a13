* bias_op: operating point of tdc_bias at the corner (vdd and temperature from the sign-off tool).
* Bench: 10 uA from vdda into the iref pin, trim codes from .param (default 15/15, the highest currents and the least
* headroom under the PMOS cascodes; 0/0 and 8/8 are run with --at ts=0 tp=0 and --at ts=8 tp=8), bias lines loaded
* only by tdc_bias's own decoupling. Feeds rows bias_headroom and iref_headroom (R5, V5).
* Method: .op (DC only; a failed .op would fall back to a transient op, which the log would show).
* Prints: iref_headroom_v = vdda - v(iref); for every mirror, cascode and diode device Vds - Vdsat in volts, from the
* PSP model's own vsat output (vsat = vds - vdss, vdss the model's saturation voltage); the DAC unit instances only
* when their bit is on (an off bit has no current by design), as margin_units_s and margin_units_p, the least of each
* DAC's units; min_margin_v, the least of all these; the line currents in uA and the bias power in mW
* (vdd * all supply current, iref included).
.param ts=15 tp=15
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
let iref_headroom_v = v(vdda) - v(iref)
let vbn_s_v = v(vbn_s)
let vbp_s_v = v(vbp_s)
let vbn_p_v = v(vbn_p)
let vbp_p_v = v(vbp_p)
let vcn_v = v(xb.vcn)
let vcp_v = v(xb.vcp)
print iref_headroom_v
print vbn_s_v vbp_s_v vbn_p_v vbp_p_v vcn_v vcp_v
let min_margin_v = 10
let margin_units_s = 10
let margin_units_p = 10
let margin_mr = @n.xb.xmr.nsg13_lv_nmos[vsat]
if margin_mr < min_margin_v
  let min_margin_v = margin_mr
end
let margin_mnb = @n.xb.xmnb.nsg13_lv_nmos[vsat]
if margin_mnb < min_margin_v
  let min_margin_v = margin_mnb
end
let margin_mqp = @n.xb.xmqp.nsg13_lv_pmos[vsat]
if margin_mqp < min_margin_v
  let min_margin_v = margin_mqp
end
let margin_mpn = @n.xb.xmpn.nsg13_lv_pmos[vsat]
if margin_mpn < min_margin_v
  let min_margin_v = margin_mpn
end
let margin_mcn = @n.xb.xmcn.nsg13_lv_nmos[vsat]
if margin_mcn < min_margin_v
  let min_margin_v = margin_mcn
end
let margin_mnv = @n.xb.xmnv.nsg13_lv_nmos[vsat]
if margin_mnv < min_margin_v
  let min_margin_v = margin_mnv
end
let margin_mdp0 = @n.xb.xmdp0.nsg13_lv_pmos[vsat]
if margin_mdp0 < min_margin_v
  let min_margin_v = margin_mdp0
end
let margin_mdp1 = @n.xb.xmdp1.nsg13_lv_pmos[vsat]
if margin_mdp1 < min_margin_v
  let min_margin_v = margin_mdp1
end
let margin_mdp2 = @n.xb.xmdp2.nsg13_lv_pmos[vsat]
if margin_mdp2 < min_margin_v
  let min_margin_v = margin_mdp2
end
let margin_mnk = @n.xb.xmnk.nsg13_lv_nmos[vsat]
if margin_mnk < min_margin_v
  let min_margin_v = margin_mnk
end
let margin_mpk = @n.xb.xmpk.nsg13_lv_pmos[vsat]
if margin_mpk < min_margin_v
  let min_margin_v = margin_mpk
end
let margin_mkb = @n.xb.xmkb.nsg13_lv_pmos[vsat]
if margin_mkb < min_margin_v
  let min_margin_v = margin_mkb
end
let margin_mkbc = @n.xb.xmkbc.nsg13_lv_pmos[vsat]
if margin_mkbc < min_margin_v
  let min_margin_v = margin_mkbc
end
if abs(@n.xb.xmk0_0.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk0_0.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk0_0.nsg13_lv_pmos[vsat]
  end
end
let margin_mkc0 = @n.xb.xmkc0.nsg13_lv_pmos[vsat]
if margin_mkc0 < min_margin_v
  let min_margin_v = margin_mkc0
end
if abs(@n.xb.xmk1_0.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk1_0.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk1_0.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk1_1.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk1_1.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk1_1.nsg13_lv_pmos[vsat]
  end
end
let margin_mkc1 = @n.xb.xmkc1.nsg13_lv_pmos[vsat]
if margin_mkc1 < min_margin_v
  let min_margin_v = margin_mkc1
end
if abs(@n.xb.xmk2_0.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk2_0.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk2_0.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk2_1.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk2_1.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk2_1.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk2_2.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk2_2.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk2_2.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk2_3.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk2_3.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk2_3.nsg13_lv_pmos[vsat]
  end
end
let margin_mkc2 = @n.xb.xmkc2.nsg13_lv_pmos[vsat]
if margin_mkc2 < min_margin_v
  let min_margin_v = margin_mkc2
end
if abs(@n.xb.xmk3_0.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk3_0.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk3_0.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk3_1.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk3_1.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk3_1.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk3_2.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk3_2.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk3_2.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk3_3.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk3_3.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk3_3.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk3_4.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk3_4.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk3_4.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk3_5.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk3_5.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk3_5.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk3_6.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk3_6.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk3_6.nsg13_lv_pmos[vsat]
  end
end
if abs(@n.xb.xmk3_7.nsg13_lv_pmos[ids]) > 1e-9
  if @n.xb.xmk3_7.nsg13_lv_pmos[vsat] < margin_units_s
    let margin_units_s = @n.xb.xmk3_7.nsg13_lv_pmos[vsat]
  end
end
let margin_mkc3 = @n.xb.xmkc3.nsg13_lv_pmos[vsat]
if margin_mkc3 < min_margin_v
  let min_margin_v = margin_mkc3
end
let margin_mbs = @n.xb.xmbs.nsg13_lv_nmos[vsat]
if margin_mbs < min_margin_v
  let min_margin_v = margin_mbs
end
let margin_mcs = @n.xb.xmcs.nsg13_lv_nmos[vsat]
if margin_mcs < min_margin_v
  let min_margin_v = margin_mcs
end
let margin_mpbs = @n.xb.xmpbs.nsg13_lv_pmos[vsat]
if margin_mpbs < min_margin_v
  let min_margin_v = margin_mpbs
end
let margin_mpcs = @n.xb.xmpcs.nsg13_lv_pmos[vsat]
if margin_mpcs < min_margin_v
  let min_margin_v = margin_mpcs
end
let margin_mdns = @n.xb.xmdns.nsg13_lv_nmos[vsat]
if margin_mdns < min_margin_v
  let min_margin_v = margin_mdns
end
let margin_mbp = @n.xb.xmbp.nsg13_lv_nmos[vsat]
if margin_mbp < min_margin_v
  let min_margin_v = margin_mbp
end
if abs(@n.xb.xmup0_0.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup0_0.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup0_0.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup1_0.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup1_0.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup1_0.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup1_1.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup1_1.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup1_1.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup2_0.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup2_0.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup2_0.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup2_1.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup2_1.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup2_1.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup2_2.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup2_2.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup2_2.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup2_3.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup2_3.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup2_3.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup3_0.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup3_0.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup3_0.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup3_1.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup3_1.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup3_1.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup3_2.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup3_2.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup3_2.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup3_3.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup3_3.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup3_3.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup3_4.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup3_4.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup3_4.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup3_5.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup3_5.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup3_5.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup3_6.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup3_6.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup3_6.nsg13_lv_nmos[vsat]
  end
end
if abs(@n.xb.xmup3_7.nsg13_lv_nmos[ids]) > 1e-9
  if @n.xb.xmup3_7.nsg13_lv_nmos[vsat] < margin_units_p
    let margin_units_p = @n.xb.xmup3_7.nsg13_lv_nmos[vsat]
  end
end
let margin_mcp = @n.xb.xmcp.nsg13_lv_nmos[vsat]
if margin_mcp < min_margin_v
  let min_margin_v = margin_mcp
end
let margin_mpbp = @n.xb.xmpbp.nsg13_lv_pmos[vsat]
if margin_mpbp < min_margin_v
  let min_margin_v = margin_mpbp
end
let margin_mpcp = @n.xb.xmpcp.nsg13_lv_pmos[vsat]
if margin_mpcp < min_margin_v
  let min_margin_v = margin_mpcp
end
let margin_mdnp = @n.xb.xmdnp.nsg13_lv_nmos[vsat]
if margin_mdnp < min_margin_v
  let min_margin_v = margin_mdnp
end
if margin_units_s < min_margin_v
  let min_margin_v = margin_units_s
end
if margin_units_p < min_margin_v
  let min_margin_v = margin_units_p
end
print margin_mr margin_mnb margin_mqp margin_mpn margin_mcn margin_mnv margin_mdp0 margin_mdp1
print margin_mdp2 margin_mnk margin_mpk margin_mkb margin_mkbc margin_mkc0 margin_mkc1 margin_mkc2
print margin_mkc3 margin_mbs margin_mcs margin_mpbs margin_mpcs margin_mdns margin_mbp margin_mcp
print margin_mpbp margin_mpcp margin_mdnp
print margin_units_s margin_units_p
print min_margin_v
let i_vbn_s_ua = @n.xb.xmdns.nsg13_lv_nmos[ids]*1e6
let shift_mv = 1e3*(v(vbp_s) - v(vbp_p))
let vbp_s_v = v(vbp_s)
let i_vbn_p_ua = @n.xb.xmdnp.nsg13_lv_nmos[ids]*1e6
let i_vbp_ua = -3*@n.xb.xmdp0.nsg13_lv_pmos[ids]*1e6
print i_vbn_s_ua i_vbn_p_ua i_vbp_ua shift_mv
let bias_power_mw = -v(vdda)*i(vdd)*1e3
print bias_power_mw
.endc
