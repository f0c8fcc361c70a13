* enc_cosim: the encoder RTL in ngspice's d_cosim (Icarus), behind the kit's sg13g2_buf_1
*
* 40 arbiter outputs q1..q40 are stood in for by PWL sources at {vdd} levels. Each drives an
* sg13g2_buf_1 on vddd (transistors from the kit), whose output enters the digital domain
* through an adc_bridge. The encoder (rtl/tdc_enc.sv in benches/tdc_enc_cosim.sv) runs in
* d_cosim; its 6 code bits come back through a dac_bridge and are summed into v(code).
* A new pattern every 25 ns; clk rises at 12.5 ns in each 25 ns period (40 MHz);
* rst_n is released at the end of the first period. code_i is read at 20 ns into period i,
* so it is the code registered from pattern i.
* Build the model first (make rtl):
*   iverilog -g2012 -s tdc_enc_cosim -o build/rtl/tdc_enc_cosim.vvp benches/tdc_enc_cosim.sv rtl/tdc_enc.sv
*
* period  pattern                                                   expected code
*    0    17 ones, reset still low: the register stays cleared                0
*    1    17 ones                                                            17
*    2    all zeros                                                           0
*    3    all ones (top code)                                                40
*    4    1..30 with a 0 bubble at q10 (a plain count gives 29)              30
*    5    1..5 with a stray 1 at q9 (a plain count gives 6)                   5
*    6    q1 alone                                                            1
*    7    1..39                                                              39
*    8    2..24: bubble at q1, q0 = 1 fills it (a plain count gives 23)      24
*    9    1..20 with a double bubble at q11, q12: majority of three keeps it 18
*   10    12 ones                                                            12

vvddd vddd 0 {vdd}

* clock: 50 ohm source, 30 ps edges, rising at 12.5 ns in each 25 ns period
vclk clk_s 0 pulse(0 {vdd} 12.5n 30p 30p 12.47n 25n)
rclk clk_s clk 50
* reset, active low, released after the first period
vrst rst_n 0 pwl(0 0 25n 0 25.03n {vdd})

* thermometer inputs: pattern i holds from i*25 ns, with 100 ps edges
vq1 q1 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd})
vq2 q2 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd})
vq3 q3 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd})
vq4 q4 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd})
vq5 q5 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd})
vq6 q6 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd})
vq7 q7 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd})
vq8 q8 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd})
vq9 q9 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd})
vq10 q10 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd})
vq11 q11 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 225n {vdd} 225.1n 0 250n 0 250.1n {vdd})
vq12 q12 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 225n {vdd} 225.1n 0 250n 0 250.1n {vdd})
vq13 q13 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 250n {vdd} 250.1n 0)
vq14 q14 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 250n {vdd} 250.1n 0)
vq15 q15 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 250n {vdd} 250.1n 0)
vq16 q16 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 250n {vdd} 250.1n 0)
vq17 q17 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 250n {vdd} 250.1n 0)
vq18 q18 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 250n {vdd} 250.1n 0)
vq19 q19 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 250n {vdd} 250.1n 0)
vq20 q20 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 250n {vdd} 250.1n 0)
vq21 q21 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 225n {vdd} 225.1n 0)
vq22 q22 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 225n {vdd} 225.1n 0)
vq23 q23 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 225n {vdd} 225.1n 0)
vq24 q24 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 225n {vdd} 225.1n 0)
vq25 q25 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq26 q26 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq27 q27 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq28 q28 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq29 q29 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq30 q30 0 pwl(0 0 75n 0 75.1n {vdd} 125n {vdd} 125.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq31 q31 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq32 q32 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq33 q33 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq34 q34 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq35 q35 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq36 q36 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq37 q37 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq38 q38 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq39 q39 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0)
vq40 q40 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0)

* the encoder's first cells: sg13g2_buf_1 (ports X A VDD VSS)
xbq1 qb1 q1 vddd 0 sg13g2_buf_1
xbq2 qb2 q2 vddd 0 sg13g2_buf_1
xbq3 qb3 q3 vddd 0 sg13g2_buf_1
xbq4 qb4 q4 vddd 0 sg13g2_buf_1
xbq5 qb5 q5 vddd 0 sg13g2_buf_1
xbq6 qb6 q6 vddd 0 sg13g2_buf_1
xbq7 qb7 q7 vddd 0 sg13g2_buf_1
xbq8 qb8 q8 vddd 0 sg13g2_buf_1
xbq9 qb9 q9 vddd 0 sg13g2_buf_1
xbq10 qb10 q10 vddd 0 sg13g2_buf_1
xbq11 qb11 q11 vddd 0 sg13g2_buf_1
xbq12 qb12 q12 vddd 0 sg13g2_buf_1
xbq13 qb13 q13 vddd 0 sg13g2_buf_1
xbq14 qb14 q14 vddd 0 sg13g2_buf_1
xbq15 qb15 q15 vddd 0 sg13g2_buf_1
xbq16 qb16 q16 vddd 0 sg13g2_buf_1
xbq17 qb17 q17 vddd 0 sg13g2_buf_1
xbq18 qb18 q18 vddd 0 sg13g2_buf_1
xbq19 qb19 q19 vddd 0 sg13g2_buf_1
xbq20 qb20 q20 vddd 0 sg13g2_buf_1
xbq21 qb21 q21 vddd 0 sg13g2_buf_1
xbq22 qb22 q22 vddd 0 sg13g2_buf_1
xbq23 qb23 q23 vddd 0 sg13g2_buf_1
xbq24 qb24 q24 vddd 0 sg13g2_buf_1
xbq25 qb25 q25 vddd 0 sg13g2_buf_1
xbq26 qb26 q26 vddd 0 sg13g2_buf_1
xbq27 qb27 q27 vddd 0 sg13g2_buf_1
xbq28 qb28 q28 vddd 0 sg13g2_buf_1
xbq29 qb29 q29 vddd 0 sg13g2_buf_1
xbq30 qb30 q30 vddd 0 sg13g2_buf_1
xbq31 qb31 q31 vddd 0 sg13g2_buf_1
xbq32 qb32 q32 vddd 0 sg13g2_buf_1
xbq33 qb33 q33 vddd 0 sg13g2_buf_1
xbq34 qb34 q34 vddd 0 sg13g2_buf_1
xbq35 qb35 q35 vddd 0 sg13g2_buf_1
xbq36 qb36 q36 vddd 0 sg13g2_buf_1
xbq37 qb37 q37 vddd 0 sg13g2_buf_1
xbq38 qb38 q38 vddd 0 sg13g2_buf_1
xbq39 qb39 q39 vddd 0 sg13g2_buf_1
xbq40 qb40 q40 vddd 0 sg13g2_buf_1

* into the digital domain: threshold at half supply, 1 ps delays (the default is 1 ns)
aadc [rst_n clk qb40 qb39 qb38 qb37 qb36 qb35 qb34 qb33 qb32 qb31 qb30 qb29
+ qb28 qb27 qb26 qb25 qb24 qb23 qb22 qb21 qb20 qb19 qb18 qb17 qb16 qb15
+ qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1]
+ [d_rst_n d_clk d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29
+ d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15
+ d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1] a2d
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* the encoder: one input vector {rst_n, clk, q40..q1}, one output vector code5..code0
aenc [d_rst_n d_clk d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29
+ d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15
+ d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] enc
.model enc d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tdc_enc_cosim.vvp"] delay=1p

* back to analog nodes, and the code as a number
adac [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [code5 code4 code3 code2 code1 code0] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
bcode code 0 v=(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/{vdd}

.tran 10p 275n

.meas tran code_0 find v(code) at=20n
.meas tran code_1 find v(code) at=45n
.meas tran code_2 find v(code) at=70n
.meas tran code_3 find v(code) at=95n
.meas tran code_4 find v(code) at=120n
.meas tran code_5 find v(code) at=145n
.meas tran code_6 find v(code) at=170n
.meas tran code_7 find v(code) at=195n
.meas tran code_8 find v(code) at=220n
.meas tran code_9 find v(code) at=245n
.meas tran code_10 find v(code) at=270n

.end
