* A made-up RC extraction for tests/test_rails.py (written by hand for the test, in Magic's form).
* vss: port piece vss, two stages' pieces joined through an inner piece; stage 1 touches vss__a, stage 2 vss__b.
* port -- 1 ohm -- vss__a -- 2 ohm -- vss__m -- 3 ohm -- vss__b;  vss__m also 6 ohm to vss__b (3 || 6 = 2 ohm).
* X3, a decoupling cap on no stage net, sits on the inner piece vss__m. The signal net xstage_1_x has two pieces and one wire resistor, which the ladder shorts.
.subckt toy in vss
X0 xstage_1_x__a1 in vss__a vss__a sg13_lv_nmos w=1u l=0.13u
X1 xstage_1_x__a2 in vss__a vss__a sg13_lv_nmos w=1u l=0.13u
X2 xstage_2_y in vss__b vss__b sg13_lv_nmos w=2u l=0.13u
X3 in vss__m cap_cmim l=2u w=2u
R0 vss vss__a 1.0
R1 vss__a vss__m 2.0
R2 vss__m vss__b 3.0
R3 vss__m vss__b 6.0
R4 xstage_1_x__a1 xstage_1_x__a2 40.0
C0 xstage_1_x__a1 vss__a 1e-15
C1 xstage_1_x__a2 vss__a 2e-15
C2 xstage_2_y vss__b 4e-15
.ends toy
