inbuf: tdc_inbuf design bench, lead of the start path and the edges it gives the chains
* Design bench for tdc_inbuf (feeds the mid-tread setting behind conversion_tt and the power row).
* start and stop come from 50 ohm sources with 30 ps edges, rising together at 1 ns and 26 ns, falling
* at 13.5 ns and 38.5 ns (40 MS/s). s0 and p0 each drive a model of the first vdl_cell's input: an
* inverter of W=2u/L=0.28u N and P plus 5 fF, on the chain's own supply.
* Prints: lead_ps = p0 50% rise minus s0 50% rise (positive: start leads; target L = 6 ps + t_su),
* lead_load_ps = the same at the model cells' outputs (includes the effect of edge shape), rise_s0_ps,
* rise_p0_ps (10-90%), fall_s0_ps, fall_p0_ps, and power_mw (buffer supply at 40 MS/s, second period).
.param tr=30p
vst sst 0 pwl(0 0 1n 0 {1n+tr} {vdd} 13.5n {vdd} {13.5n+tr} 0 26n 0 {26n+tr} {vdd} 38.5n {vdd} {38.5n+tr} 0)
vsp ssp 0 pwl(0 0 1n 0 {1n+tr} {vdd} 13.5n {vdd} {13.5n+tr} 0 26n 0 {26n+tr} {vdd} 38.5n {vdd} {38.5n+tr} 0)
rst sst start 50
rsp ssp stop 50
vdda vdda 0 {vdd}
xdut start stop s0 p0 vdda 0 tdc_inbuf
* first vdl_cell input models, on the chain supply
vch vch 0 {vdd}
xls_p s1 s0 vch vch sg13_lv_pmos w=2u l=0.28u
xls_n s1 s0 0 0 sg13_lv_nmos w=2u l=0.28u
cls s0 0 5f
xlp_p p1 p0 vch vch sg13_lv_pmos w=2u l=0.28u
xlp_n p1 p0 0 0 sg13_lv_nmos w=2u l=0.28u
clp p0 0 5f
cs1 s1 0 5f
cp1 p1 0 5f
vref vref 0 {vdd}
.save v(s0) v(p0) v(s1) v(p1) v(vref) i(vdda)
.tran 5p 50n
.control
run
let vd = v(vref)[0]
let v50 = vd/2
let v10 = 0.1*vd
let v90 = 0.9*vd
meas tran ts when v(s0)=$&v50 rise=2
meas tran tp when v(p0)=$&v50 rise=2
meas tran ts1 when v(s1)=$&v50 fall=2
meas tran tp1 when v(p1)=$&v50 fall=2
meas tran ts10 when v(s0)=$&v10 rise=2
meas tran ts90 when v(s0)=$&v90 rise=2
meas tran tp10 when v(p0)=$&v10 rise=2
meas tran tp90 when v(p0)=$&v90 rise=2
meas tran tsf90 when v(s0)=$&v90 fall=2
meas tran tsf10 when v(s0)=$&v10 fall=2
meas tran tpf90 when v(p0)=$&v90 fall=2
meas tran tpf10 when v(p0)=$&v10 fall=2
meas tran qsup integ i(vdda) from=25n to=50n
let lead_ps = (tp - ts) * 1e12
let lead_load_ps = (tp1 - ts1) * 1e12
let rise_s0_ps = (ts90 - ts10) * 1e12
let rise_p0_ps = (tp90 - tp10) * 1e12
let fall_s0_ps = (tsf10 - tsf90) * 1e12
let fall_p0_ps = (tpf10 - tpf90) * 1e12
let power_mw = -qsup * vd * 40e6 * 1e3
print lead_ps lead_load_ps rise_s0_ps rise_p0_ps fall_s0_ps fall_p0_ps power_mw
.endc
.end
