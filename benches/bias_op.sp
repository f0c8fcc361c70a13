* bias_op: operating point of tdc_bias at the corner (vdd and temperature from the sign-off tool).
* Bench: 10 uA from vdda into the iref pin, trim codes from .param (default 15/15, the highest currents and the least headroom;
* set ts/tp to 8 for mid trim), bias lines loaded only by tdc_bias's own decoupling.
* Method: .op (it converges: DC only; a failed .op would fall back to a transient op, which the log would show).
* Prints: iref_headroom_v = vdda - v(iref); for every mirror device Vds - Vdsat in volts, from the PSP model's own
* vsat output (vsat = vds - vdss, vdss the model's saturation voltage), the DAC bits only when switched on;
* min_margin_v, the least of these; the chain currents in uA and the bias power in mW (vdd * all supply current).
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
print iref_headroom_v
print vbn_s_v vbp_s_v vbn_p_v vbp_p_v
let min_margin_v = 10
let margin_mr = @n.xb.xmr.nsg13_lv_nmos[vsat]
if margin_mr < min_margin_v
  let min_margin_v = margin_mr
end
let margin_mbas = @n.xb.xmbas.nsg13_lv_nmos[vsat]
if margin_mbas < min_margin_v
  let min_margin_v = margin_mbas
end
let margin_mbbs = @n.xb.xmbbs.nsg13_lv_nmos[vsat]
if margin_mbbs < min_margin_v
  let min_margin_v = margin_mbbs
end
let margin_mbap = @n.xb.xmbap.nsg13_lv_nmos[vsat]
if margin_mbap < min_margin_v
  let min_margin_v = margin_mbap
end
let margin_mbbp = @n.xb.xmbbp.nsg13_lv_nmos[vsat]
if margin_mbbp < min_margin_v
  let min_margin_v = margin_mbbp
end
let margin_mdns = @n.xb.xmdns.nsg13_lv_nmos[vsat]
if margin_mdns < min_margin_v
  let min_margin_v = margin_mdns
end
let margin_mdnp = @n.xb.xmdnp.nsg13_lv_nmos[vsat]
if margin_mdnp < min_margin_v
  let min_margin_v = margin_mdnp
end
let margin_mdps = @n.xb.xmdps.nsg13_lv_pmos[vsat]
if margin_mdps < min_margin_v
  let min_margin_v = margin_mdps
end
let margin_mpbs = @n.xb.xmpbs.nsg13_lv_pmos[vsat]
if margin_mpbs < min_margin_v
  let min_margin_v = margin_mpbs
end
let margin_mpcs = @n.xb.xmpcs.nsg13_lv_pmos[vsat]
if margin_mpcs < min_margin_v
  let min_margin_v = margin_mpcs
end
let margin_mdpp = @n.xb.xmdpp.nsg13_lv_pmos[vsat]
if margin_mdpp < min_margin_v
  let min_margin_v = margin_mdpp
end
let margin_mpbp = @n.xb.xmpbp.nsg13_lv_pmos[vsat]
if margin_mpbp < min_margin_v
  let min_margin_v = margin_mpbp
end
let margin_mpcp = @n.xb.xmpcp.nsg13_lv_pmos[vsat]
if margin_mpcp < min_margin_v
  let min_margin_v = margin_mpcp
end
print margin_mr margin_mbas margin_mbbs margin_mbap margin_mbbp margin_mdns margin_mdnp
print margin_mdps margin_mpbs margin_mpcs margin_mdpp margin_mpbp margin_mpcp
* DAC bits: counted only when their switch conducts (an off bit has Vds = 0 by design)
if @n.xb.xmas0.nsg13_lv_nmos[ids] > 1e-9
  let margin_mas0 = @n.xb.xmas0.nsg13_lv_nmos[vsat]
  print margin_mas0
  if margin_mas0 < min_margin_v
    let min_margin_v = margin_mas0
  end
end
if @n.xb.xmas1.nsg13_lv_nmos[ids] > 1e-9
  let margin_mas1 = @n.xb.xmas1.nsg13_lv_nmos[vsat]
  print margin_mas1
  if margin_mas1 < min_margin_v
    let min_margin_v = margin_mas1
  end
end
if @n.xb.xmas2.nsg13_lv_nmos[ids] > 1e-9
  let margin_mas2 = @n.xb.xmas2.nsg13_lv_nmos[vsat]
  print margin_mas2
  if margin_mas2 < min_margin_v
    let min_margin_v = margin_mas2
  end
end
if @n.xb.xmas3.nsg13_lv_nmos[ids] > 1e-9
  let margin_mas3 = @n.xb.xmas3.nsg13_lv_nmos[vsat]
  print margin_mas3
  if margin_mas3 < min_margin_v
    let min_margin_v = margin_mas3
  end
end
if @n.xb.xmbs0.nsg13_lv_nmos[ids] > 1e-9
  let margin_mbs0 = @n.xb.xmbs0.nsg13_lv_nmos[vsat]
  print margin_mbs0
  if margin_mbs0 < min_margin_v
    let min_margin_v = margin_mbs0
  end
end
if @n.xb.xmbs1.nsg13_lv_nmos[ids] > 1e-9
  let margin_mbs1 = @n.xb.xmbs1.nsg13_lv_nmos[vsat]
  print margin_mbs1
  if margin_mbs1 < min_margin_v
    let min_margin_v = margin_mbs1
  end
end
if @n.xb.xmbs2.nsg13_lv_nmos[ids] > 1e-9
  let margin_mbs2 = @n.xb.xmbs2.nsg13_lv_nmos[vsat]
  print margin_mbs2
  if margin_mbs2 < min_margin_v
    let min_margin_v = margin_mbs2
  end
end
if @n.xb.xmbs3.nsg13_lv_nmos[ids] > 1e-9
  let margin_mbs3 = @n.xb.xmbs3.nsg13_lv_nmos[vsat]
  print margin_mbs3
  if margin_mbs3 < min_margin_v
    let min_margin_v = margin_mbs3
  end
end
if @n.xb.xmap0.nsg13_lv_nmos[ids] > 1e-9
  let margin_map0 = @n.xb.xmap0.nsg13_lv_nmos[vsat]
  print margin_map0
  if margin_map0 < min_margin_v
    let min_margin_v = margin_map0
  end
end
if @n.xb.xmap1.nsg13_lv_nmos[ids] > 1e-9
  let margin_map1 = @n.xb.xmap1.nsg13_lv_nmos[vsat]
  print margin_map1
  if margin_map1 < min_margin_v
    let min_margin_v = margin_map1
  end
end
if @n.xb.xmap2.nsg13_lv_nmos[ids] > 1e-9
  let margin_map2 = @n.xb.xmap2.nsg13_lv_nmos[vsat]
  print margin_map2
  if margin_map2 < min_margin_v
    let min_margin_v = margin_map2
  end
end
if @n.xb.xmap3.nsg13_lv_nmos[ids] > 1e-9
  let margin_map3 = @n.xb.xmap3.nsg13_lv_nmos[vsat]
  print margin_map3
  if margin_map3 < min_margin_v
    let min_margin_v = margin_map3
  end
end
if @n.xb.xmbp0.nsg13_lv_nmos[ids] > 1e-9
  let margin_mbp0 = @n.xb.xmbp0.nsg13_lv_nmos[vsat]
  print margin_mbp0
  if margin_mbp0 < min_margin_v
    let min_margin_v = margin_mbp0
  end
end
if @n.xb.xmbp1.nsg13_lv_nmos[ids] > 1e-9
  let margin_mbp1 = @n.xb.xmbp1.nsg13_lv_nmos[vsat]
  print margin_mbp1
  if margin_mbp1 < min_margin_v
    let min_margin_v = margin_mbp1
  end
end
if @n.xb.xmbp2.nsg13_lv_nmos[ids] > 1e-9
  let margin_mbp2 = @n.xb.xmbp2.nsg13_lv_nmos[vsat]
  print margin_mbp2
  if margin_mbp2 < min_margin_v
    let min_margin_v = margin_mbp2
  end
end
if @n.xb.xmbp3.nsg13_lv_nmos[ids] > 1e-9
  let margin_mbp3 = @n.xb.xmbp3.nsg13_lv_nmos[vsat]
  print margin_mbp3
  if margin_mbp3 < min_margin_v
    let min_margin_v = margin_mbp3
  end
end
print min_margin_v
let i_chain_s_ua = -@n.xb.xmdps.nsg13_lv_pmos[ids]*1e6
let i_chain_p_ua = -@n.xb.xmdpp.nsg13_lv_pmos[ids]*1e6
print i_chain_s_ua i_chain_p_ua
let bias_power_mw = -v(vdda)*i(vdd)*1e3
print bias_power_mw
.endc
