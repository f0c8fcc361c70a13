* cell: per-cell delay of vdl_cell in the start and stop chains, biased by tdc_bias, at the corner.
* Each chain is a 5-cell slice: c0 driver, c1 settles the edge, c2 under test, c3 and c4 load (c3 is c2's real load).
* Every cell output also carries a stand-in for one arbiter input pin (~2 fF of gate: an inverter of
* W = 1u / L = 0.13u N and P). iref = 10 uA from vdda into the iref pin; trim bits are DC at {vdd} or 0,
* codes from .param ts (start, coarse) and tp (stop, fine), default mid trim 8/8.
* Start and stop are 50 ohm sources with 30 ps edges; stop is launched 500 ps after start; both fall at 4 ns.
* Prints t1_ps and t2_ps (rising in -> rising out of c2, 50% crossings), lsb_ps = t1_ps - t2_ps, and
* ret_ns, the time from the falling input edge until the last slice output has fallen (must be < 5 ns).
.param ts=8 tp=8
.param b3s={floor(ts/8)} b2s={floor(ts/4)-2*floor(ts/8)} b1s={floor(ts/2)-2*floor(ts/4)} b0s={ts-2*floor(ts/2)}
.param b3p={floor(tp/8)} b2p={floor(tp/4)-2*floor(tp/8)} b1p={floor(tp/2)-2*floor(tp/4)} b0p={tp-2*floor(tp/2)}
.subckt arb_standin a vdda vss
xp y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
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
* start chain
vst gst 0 pwl(0 0 1n 0 1.03n {vdd} 4n {vdd} 4.03n 0)
rst gst s0 50
xs0 s0 s1 vbn_s vbp_s vdda 0 vdl_cell
xs1 s1 s2 vbn_s vbp_s vdda 0 vdl_cell
xs2 s2 s3 vbn_s vbp_s vdda 0 vdl_cell
xs3 s3 s4 vbn_s vbp_s vdda 0 vdl_cell
xs4 s4 s5 vbn_s vbp_s vdda 0 vdl_cell
xas1 s1 vdda 0 arb_standin
xas2 s2 vdda 0 arb_standin
xas3 s3 vdda 0 arb_standin
xas4 s4 vdda 0 arb_standin
xas5 s5 vdda 0 arb_standin
* stop chain, launched 500 ps later
vsp gsp 0 pwl(0 0 1.5n 0 1.53n {vdd} 4n {vdd} 4.03n 0)
rsp gsp p0 50
xp0 p0 p1 vbn_p vbp_p vdda 0 vdl_cell
xp1 p1 p2 vbn_p vbp_p vdda 0 vdl_cell
xp2 p2 p3 vbn_p vbp_p vdda 0 vdl_cell
xp3 p3 p4 vbn_p vbp_p vdda 0 vdl_cell
xp4 p4 p5 vbn_p vbp_p vdda 0 vdl_cell
xap1 p1 vdda 0 arb_standin
xap2 p2 vdda 0 arb_standin
xap3 p3 vdda 0 arb_standin
xap4 p4 vdda 0 arb_standin
xap5 p5 vdda 0 arb_standin
.save v(s2) v(s3) v(p2) v(p3) v(s5) v(p5) v(s0) v(vdda)
.tran 2p 8n
.control
run
let vh = 0.5*v(vdda)[0]
meas tran t1 trig v(s2) val=$&vh rise=1 targ v(s3) val=$&vh rise=1
meas tran t2 trig v(p2) val=$&vh rise=1 targ v(p3) val=$&vh rise=1
meas tran rets trig v(s0) val=$&vh fall=1 targ v(s5) val=$&vh fall=1
meas tran retp trig v(s0) val=$&vh fall=1 targ v(p5) val=$&vh fall=1
let t1_ps = t1*1e12
let t2_ps = t2*1e12
let lsb_ps = t1_ps - t2_ps
let ret_ns = 1e9*rets
if retp gt rets
  let ret_ns = 1e9*retp
end
print t1_ps t2_ps lsb_ps ret_ns
.endc
