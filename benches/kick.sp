* kick: disturbance of the four bias lines of tdc_bias (with its decoupling cmim) while an edge runs down both chains.
* Both chains are built full length (35 vdl_cell each, every output with a ~2 fF arbiter-pin stand-in), so the lines carry
* the real starver gate load and the kicks of every stage add up as they would in the converter. tt from the tool.
* Start edge (50 ohm, 30 ps) at 1 ns, stop edge 500 ps later; rising edges only (the timed ones); mid trim 8/8.
* Prints kick_<line>_mv: the largest |v(line) - v(line) at 0.95 ns| from 1 ns to 6 ns, and kick_max_mv, the largest of the four.
.param ts=8 tp=8
.param b3s={floor(ts/8)} b2s={floor(ts/4)-2*floor(ts/8)} b1s={floor(ts/2)-2*floor(ts/4)} b0s={ts-2*floor(ts/2)}
.param b3p={floor(tp/8)} b2p={floor(tp/4)-2*floor(tp/8)} b1p={floor(tp/2)-2*floor(tp/4)} b0p={tp-2*floor(tp/2)}
.subckt arb_standin a vdda vss
xp y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt stage in out vbn vbp vdda vss
xc in out vbn vbp vdda vss vdl_cell
xa out vdda vss arb_standin
.ends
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
vst gst 0 pwl(0 0 1n 0 1.03n {vdd})
rst gst s0 50
vsp gsp 0 pwl(0 0 1.5n 0 1.53n {vdd})
rsp gsp p0 50
xs0 s0 s1 vbn_s vbp_s vdda 0 stage
xs1 s1 s2 vbn_s vbp_s vdda 0 stage
xs2 s2 s3 vbn_s vbp_s vdda 0 stage
xs3 s3 s4 vbn_s vbp_s vdda 0 stage
xs4 s4 s5 vbn_s vbp_s vdda 0 stage
xs5 s5 s6 vbn_s vbp_s vdda 0 stage
xs6 s6 s7 vbn_s vbp_s vdda 0 stage
xs7 s7 s8 vbn_s vbp_s vdda 0 stage
xs8 s8 s9 vbn_s vbp_s vdda 0 stage
xs9 s9 s10 vbn_s vbp_s vdda 0 stage
xs10 s10 s11 vbn_s vbp_s vdda 0 stage
xs11 s11 s12 vbn_s vbp_s vdda 0 stage
xs12 s12 s13 vbn_s vbp_s vdda 0 stage
xs13 s13 s14 vbn_s vbp_s vdda 0 stage
xs14 s14 s15 vbn_s vbp_s vdda 0 stage
xs15 s15 s16 vbn_s vbp_s vdda 0 stage
xs16 s16 s17 vbn_s vbp_s vdda 0 stage
xs17 s17 s18 vbn_s vbp_s vdda 0 stage
xs18 s18 s19 vbn_s vbp_s vdda 0 stage
xs19 s19 s20 vbn_s vbp_s vdda 0 stage
xs20 s20 s21 vbn_s vbp_s vdda 0 stage
xs21 s21 s22 vbn_s vbp_s vdda 0 stage
xs22 s22 s23 vbn_s vbp_s vdda 0 stage
xs23 s23 s24 vbn_s vbp_s vdda 0 stage
xs24 s24 s25 vbn_s vbp_s vdda 0 stage
xs25 s25 s26 vbn_s vbp_s vdda 0 stage
xs26 s26 s27 vbn_s vbp_s vdda 0 stage
xs27 s27 s28 vbn_s vbp_s vdda 0 stage
xs28 s28 s29 vbn_s vbp_s vdda 0 stage
xs29 s29 s30 vbn_s vbp_s vdda 0 stage
xs30 s30 s31 vbn_s vbp_s vdda 0 stage
xs31 s31 s32 vbn_s vbp_s vdda 0 stage
xs32 s32 s33 vbn_s vbp_s vdda 0 stage
xs33 s33 s34 vbn_s vbp_s vdda 0 stage
xs34 s34 s35 vbn_s vbp_s vdda 0 stage
xp0 p0 p1 vbn_p vbp_p vdda 0 stage
xp1 p1 p2 vbn_p vbp_p vdda 0 stage
xp2 p2 p3 vbn_p vbp_p vdda 0 stage
xp3 p3 p4 vbn_p vbp_p vdda 0 stage
xp4 p4 p5 vbn_p vbp_p vdda 0 stage
xp5 p5 p6 vbn_p vbp_p vdda 0 stage
xp6 p6 p7 vbn_p vbp_p vdda 0 stage
xp7 p7 p8 vbn_p vbp_p vdda 0 stage
xp8 p8 p9 vbn_p vbp_p vdda 0 stage
xp9 p9 p10 vbn_p vbp_p vdda 0 stage
xp10 p10 p11 vbn_p vbp_p vdda 0 stage
xp11 p11 p12 vbn_p vbp_p vdda 0 stage
xp12 p12 p13 vbn_p vbp_p vdda 0 stage
xp13 p13 p14 vbn_p vbp_p vdda 0 stage
xp14 p14 p15 vbn_p vbp_p vdda 0 stage
xp15 p15 p16 vbn_p vbp_p vdda 0 stage
xp16 p16 p17 vbn_p vbp_p vdda 0 stage
xp17 p17 p18 vbn_p vbp_p vdda 0 stage
xp18 p18 p19 vbn_p vbp_p vdda 0 stage
xp19 p19 p20 vbn_p vbp_p vdda 0 stage
xp20 p20 p21 vbn_p vbp_p vdda 0 stage
xp21 p21 p22 vbn_p vbp_p vdda 0 stage
xp22 p22 p23 vbn_p vbp_p vdda 0 stage
xp23 p23 p24 vbn_p vbp_p vdda 0 stage
xp24 p24 p25 vbn_p vbp_p vdda 0 stage
xp25 p25 p26 vbn_p vbp_p vdda 0 stage
xp26 p26 p27 vbn_p vbp_p vdda 0 stage
xp27 p27 p28 vbn_p vbp_p vdda 0 stage
xp28 p28 p29 vbn_p vbp_p vdda 0 stage
xp29 p29 p30 vbn_p vbp_p vdda 0 stage
xp30 p30 p31 vbn_p vbp_p vdda 0 stage
xp31 p31 p32 vbn_p vbp_p vdda 0 stage
xp32 p32 p33 vbn_p vbp_p vdda 0 stage
xp33 p33 p34 vbn_p vbp_p vdda 0 stage
xp34 p34 p35 vbn_p vbp_p vdda 0 stage
.save v(vbn_s) v(vbp_s) v(vbn_p) v(vbp_p) v(s35) v(p35)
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
