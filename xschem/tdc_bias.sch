v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_bias: 10 uA sunk into the iref pin sets every current; iref pin = Vgs(MR), 0.73 V or more below vdda at every corner.
One vbp diode (MDP0-2, three 0.23u/0.13u unit instances, L = the PMOS starvers' L) makes vbp_p for the stop chain; MNV sinks 29.4 uA from it.
vbp_s = vbp_p + I_shift * RSHIFT (rppd 1u x 288u, about 74.5 kOhm): the start chain's PMOS starvers see the same diode, shifted up, so the diode's
mismatch moves both chains alike (its LSB weight is 0.145 ps/mV, against 0.18 ps/mV on vbp_s alone).
COARSE trim (start chain) = the shift current, a current-steering PMOS DAC: base MKB 1.25 uA always into vbp_s, bits of 1/2/4/8 unit instances
(3.4u/4u, 0.066 uA each) go into vbp_s when their trim_s bit is 0 and straight into vbp_p when it is 1; either way the current reaches the
diode, so the diode current and vbp_p do not move with the code. Shift about 169 mV at code 0 to 94 mV at code 15 (tt); higher code = faster start.
FINE trim (stop chain) = the vbn_p current: NMOS DAC (base 8.6 uA + 1/2/4/8 unit instances of 0.156 uA), cascoded, into the PMOS diode MPBP;
MPCP (twice MPBP) feeds the vbn_p diode, so the line carries 17.3 + code x 0.31 uA. vbn_s is built the same way from a fixed 10 uA (MBS), 20 uA
in its line, equal to vbn_p at code 8, so the two NMOS-starved halves track over corners. The vbn diodes are long (8.5u/21u) for matching.
Cascodes: every NMOS DAC (MCS, MCP, gate vcn) and the steering DAC (MKBC, MKC0-3, gate vcp). Single, argued beside each: MR (a diode),
the vcn/vcp bias branch (sets no current), MNV (vbp_p is 0.26 V at ss_hot: room for one Vdsat + 50 mV, not for a cascode), MNK/MPK
(the steering DAC's scale, absorbed by the trim search), MPBS/MPCS/MPBP/MPCP (vdda - vbn_p is 0.26 V at ss_hot, 15/15: no room for a cascode).
NMOS mirror devices at L = 16u have 8u fingers (finger width moves the mirror ratio); units of a DAC are separate instances, never m.
The trim bits are scalar pins trim_s[3] .. trim_p[0]: ngspice misreads the comma list that an xschem bus pin writes.} -200 -1100 0 0 0.3 0.3 {}
C {devices/ipin.sym} -160 -700 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -160 -680 0 0 {name=p2 lab=trim_s[3]}
C {devices/ipin.sym} -160 -660 0 0 {name=p3 lab=trim_s[2]}
C {devices/ipin.sym} -160 -640 0 0 {name=p4 lab=trim_s[1]}
C {devices/ipin.sym} -160 -620 0 0 {name=p5 lab=trim_s[0]}
C {devices/ipin.sym} -160 -600 0 0 {name=p6 lab=trim_p[3]}
C {devices/ipin.sym} -160 -580 0 0 {name=p7 lab=trim_p[2]}
C {devices/ipin.sym} -160 -560 0 0 {name=p8 lab=trim_p[1]}
C {devices/ipin.sym} -160 -540 0 0 {name=p9 lab=trim_p[0]}
C {devices/opin.sym} -60 -520 0 0 {name=p10 lab=vbn_s}
C {devices/opin.sym} -60 -500 0 0 {name=p11 lab=vbp_s}
C {devices/opin.sym} -60 -480 0 0 {name=p12 lab=vbn_p}
C {devices/opin.sym} -60 -460 0 0 {name=p13 lab=vbp_p}
C {devices/iopin.sym} -160 -440 0 0 {name=p14 lab=vdda}
C {devices/iopin.sym} -160 -420 0 0 {name=p15 lab=vss}
T {reference and cascode gate biases} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=MR l=16u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -180 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -140 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -140 30 0 0 {name=l4 lab=vss}
T {MR reference diode 48u/16u, 8u fingers: 10 uA; single (argued): a diode; every DAC it feeds sits at one cascode-set Vds, so its own Vds moves both chains alike} -200 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MNB l=16u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l5 lab=vcp}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l8 lab=vss}
T {MNB 12u/16u: 2.5 uA into the vcp diode; single (argued): it biases only the DAC cascodes' gate, which sets no current} 1100 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MQP l=4.8u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l10 lab=vcp}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 2460 30 0 0 {name=l12 lab=vcp}
T {MQP PMOS diode 2.8u/4.8u of the cascode-bias branch: turns MNB's current into a gate voltage for MPN (copied)} 2400 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 0 0 0 {name=MPN l=4.8u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 -30 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} 3760 0 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 3760 30 0 0 {name=l16 lab=vcn}
T {MPN copy of MQP (2.8u/4.8u): the same 2.5 uA into the vcn diode; bias only (single, argued as MNB)} 3700 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 0 0 0 {name=MCN l=16u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 -30 0 0 {name=l17 lab=vcn}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l18 lab=vcn}
C {devices/lab_pin.sym} 5060 0 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 5060 30 0 0 {name=l20 lab=vss}
T {MCN vcn diode 1.4u/16u: narrow and long, so vcn = Vgs(MRC) + Vdsat(MR) + margin at every corner} 5000 45 0 0 0.15 0.15 {}
T {the one vbp diode (shared by both chains)} -200 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 560 0 0 {name=MNV l=16u w=141.3u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 530 0 0 {name=l21 lab=vbp_p}
C {devices/lab_pin.sym} -180 560 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} -140 560 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -140 590 0 0 {name=l24 lab=vss}
T {MNV vbp sink 141.3u/16u: 29.4 uA (the diode's current plus the steered shift current); single (argued): vbp_p is 0.26 V at ss_hot, room for one Vdsat + 50 mV only} -200 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 560 0 0 {name=MDP0 l=0.13u w=0.23u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 530 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1120 560 0 0 {name=l26 lab=vbp_p}
C {devices/lab_pin.sym} 1160 560 0 0 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1160 590 0 0 {name=l28 lab=vbp_p}
T {MDP0 unit 1 of 3 of the one vbp diode, 0.23u/0.13u: L = the PMOS starvers' L, so vbp tracks them over corners; three separate instances: 3x the area of one for 1/sqrt(3) of its mismatch, within the bias power} 1100 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 560 0 0 {name=MDP1 l=0.13u w=0.23u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 530 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 2420 560 0 0 {name=l30 lab=vbp_p}
C {devices/lab_pin.sym} 2460 560 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 2460 590 0 0 {name=l32 lab=vbp_p}
T {MDP1 unit 2 of 3 of the one vbp diode, 0.23u/0.13u: L = the PMOS starvers' L, so vbp tracks them over corners; three separate instances: 3x the area of one for 1/sqrt(3) of its mismatch, within the bias power} 2400 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 560 0 0 {name=MDP2 l=0.13u w=0.23u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 530 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 3720 560 0 0 {name=l34 lab=vbp_p}
C {devices/lab_pin.sym} 3760 560 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 3760 590 0 0 {name=l36 lab=vbp_p}
T {MDP2 unit 3 of 3 of the one vbp diode, 0.23u/0.13u: L = the PMOS starvers' L, so vbp tracks them over corners; three separate instances: 3x the area of one for 1/sqrt(3) of its mismatch, within the bias power} 3700 605 0 0 0.15 0.15 {}
T {start chain: coarse trim, a current-steering DAC: the shift current into vbp_s} -200 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1120 0 0 {name=MNK l=16u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 1090 0 0 {name=l37 lab=vpk}
C {devices/lab_pin.sym} -180 1120 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} -140 1120 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} -140 1150 0 0 {name=l40 lab=vss}
T {MNK 6u/16u: 1.2 uA, the reference of the steering DAC (NMOS mirror of MR; single, argued: it sets the DAC's scale, which the trim search absorbs)} -200 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1120 0 0 {name=MPK l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1090 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l42 lab=vpk}
C {devices/lab_pin.sym} 1160 1120 0 0 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1160 1150 0 0 {name=l44 lab=vpk}
T {MPK PMOS diode 64u/4u: the steering DAC's reference; L as the units for matching and tracking} 1100 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1120 0 0 {name=MKB l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1090 0 0 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l46 lab=vpk}
C {devices/lab_pin.sym} 2460 1120 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 2460 1150 0 0 {name=l48 lab=wsb}
T {MKB base of the steering DAC 64u/4u: always into vbp_s; sets the least shift (code 15)} 2400 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 1120 0 0 {name=MKBC l=1u w=12.2353u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 1090 0 0 {name=l49 lab=wsb}
C {devices/lab_pin.sym} 3720 1120 0 0 {name=l50 lab=vcp}
C {devices/lab_pin.sym} 3760 1120 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 3760 1150 0 0 {name=l52 lab=vbp_s}
T {MKBC cascode of MKB 12.2353u/1u (gate vcp): W in proportion to its current, as every cascode of this DAC, so all unit drains sit at one voltage} 3700 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1120 0 0 {name=MK0_0 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 1090 0 0 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 5020 1120 0 0 {name=l54 lab=vpk}
C {devices/lab_pin.sym} 5060 1120 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 5060 1150 0 0 {name=l56 lab=wk0}
T {MK0_0 unit 1 of 1 of bit 0 (3.4u/4u): a separate instance, its own mismatch draw} 5000 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6340 1120 0 0 {name=MKC0 l=1u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6360 1090 0 0 {name=l57 lab=wk0}
C {devices/lab_pin.sym} 6320 1120 0 0 {name=l58 lab=vcp}
C {devices/lab_pin.sym} 6360 1120 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 6360 1150 0 0 {name=l60 lab=uk0}
T {MKC0 cascode of bit 0 (0.65u/1u, gate vcp): the units' Vds stays the same whichever way the bit steers} 6300 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 1380 0 0 {name=MKS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -140 1350 0 0 {name=l61 lab=uk0}
C {devices/lab_pin.sym} -180 1380 0 0 {name=l62 lab=trim_s[0]}
C {devices/lab_pin.sym} -140 1380 0 0 {name=l63 lab=vdda}
C {devices/lab_pin.sym} -140 1410 0 0 {name=l64 lab=vbp_s}
T {MKS0 steering switch to vbp_s (2u/0.13u): on when trim_s[0] is 0} -200 1425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1380 0 0 {name=MKP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1350 0 0 {name=l65 lab=vbp_p}
C {devices/lab_pin.sym} 1120 1380 0 0 {name=l66 lab=trim_s[0]}
C {devices/lab_pin.sym} 1160 1380 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1160 1410 0 0 {name=l68 lab=uk0}
T {MKP0 steering switch to vbp_p (1u/0.13u): on when trim_s[0] is 1; the current still reaches the diode, so its current does not change with the code} 1100 1425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1380 0 0 {name=MK1_0 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1350 0 0 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 2420 1380 0 0 {name=l70 lab=vpk}
C {devices/lab_pin.sym} 2460 1380 0 0 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 2460 1410 0 0 {name=l72 lab=wk1}
T {MK1_0 unit 1 of 2 of bit 1 (3.4u/4u): a separate instance, its own mismatch draw} 2400 1425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 1380 0 0 {name=MK1_1 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 1350 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 3720 1380 0 0 {name=l74 lab=vpk}
C {devices/lab_pin.sym} 3760 1380 0 0 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 3760 1410 0 0 {name=l76 lab=wk1}
T {MK1_1 unit 2 of 2 of bit 1 (3.4u/4u): a separate instance, its own mismatch draw} 3700 1425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1380 0 0 {name=MKC1 l=1u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 1350 0 0 {name=l77 lab=wk1}
C {devices/lab_pin.sym} 5020 1380 0 0 {name=l78 lab=vcp}
C {devices/lab_pin.sym} 5060 1380 0 0 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 5060 1410 0 0 {name=l80 lab=uk1}
T {MKC1 cascode of bit 1 (1.3u/1u, gate vcp): the units' Vds stays the same whichever way the bit steers} 5000 1425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6340 1380 0 0 {name=MKS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6360 1350 0 0 {name=l81 lab=uk1}
C {devices/lab_pin.sym} 6320 1380 0 0 {name=l82 lab=trim_s[1]}
C {devices/lab_pin.sym} 6360 1380 0 0 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 6360 1410 0 0 {name=l84 lab=vbp_s}
T {MKS1 steering switch to vbp_s (2u/0.13u): on when trim_s[1] is 0} 6300 1425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1640 0 0 {name=MKP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 1610 0 0 {name=l85 lab=vbp_p}
C {devices/lab_pin.sym} -180 1640 0 0 {name=l86 lab=trim_s[1]}
C {devices/lab_pin.sym} -140 1640 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} -140 1670 0 0 {name=l88 lab=uk1}
T {MKP1 steering switch to vbp_p (1u/0.13u): on when trim_s[1] is 1; the current still reaches the diode, so its current does not change with the code} -200 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1640 0 0 {name=MK2_0 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1610 0 0 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 1120 1640 0 0 {name=l90 lab=vpk}
C {devices/lab_pin.sym} 1160 1640 0 0 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 1160 1670 0 0 {name=l92 lab=wk2}
T {MK2_0 unit 1 of 4 of bit 2 (3.4u/4u): a separate instance, its own mismatch draw} 1100 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1640 0 0 {name=MK2_1 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1610 0 0 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 2420 1640 0 0 {name=l94 lab=vpk}
C {devices/lab_pin.sym} 2460 1640 0 0 {name=l95 lab=vdda}
C {devices/lab_pin.sym} 2460 1670 0 0 {name=l96 lab=wk2}
T {MK2_1 unit 2 of 4 of bit 2 (3.4u/4u): a separate instance, its own mismatch draw} 2400 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 1640 0 0 {name=MK2_2 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 1610 0 0 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 3720 1640 0 0 {name=l98 lab=vpk}
C {devices/lab_pin.sym} 3760 1640 0 0 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 3760 1670 0 0 {name=l100 lab=wk2}
T {MK2_2 unit 3 of 4 of bit 2 (3.4u/4u): a separate instance, its own mismatch draw} 3700 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1640 0 0 {name=MK2_3 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 1610 0 0 {name=l101 lab=vdda}
C {devices/lab_pin.sym} 5020 1640 0 0 {name=l102 lab=vpk}
C {devices/lab_pin.sym} 5060 1640 0 0 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 5060 1670 0 0 {name=l104 lab=wk2}
T {MK2_3 unit 4 of 4 of bit 2 (3.4u/4u): a separate instance, its own mismatch draw} 5000 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6340 1640 0 0 {name=MKC2 l=1u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6360 1610 0 0 {name=l105 lab=wk2}
C {devices/lab_pin.sym} 6320 1640 0 0 {name=l106 lab=vcp}
C {devices/lab_pin.sym} 6360 1640 0 0 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 6360 1670 0 0 {name=l108 lab=uk2}
T {MKC2 cascode of bit 2 (2.6u/1u, gate vcp): the units' Vds stays the same whichever way the bit steers} 6300 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 1900 0 0 {name=MKS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -140 1870 0 0 {name=l109 lab=uk2}
C {devices/lab_pin.sym} -180 1900 0 0 {name=l110 lab=trim_s[2]}
C {devices/lab_pin.sym} -140 1900 0 0 {name=l111 lab=vdda}
C {devices/lab_pin.sym} -140 1930 0 0 {name=l112 lab=vbp_s}
T {MKS2 steering switch to vbp_s (2u/0.13u): on when trim_s[2] is 0} -200 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1900 0 0 {name=MKP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1870 0 0 {name=l113 lab=vbp_p}
C {devices/lab_pin.sym} 1120 1900 0 0 {name=l114 lab=trim_s[2]}
C {devices/lab_pin.sym} 1160 1900 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1160 1930 0 0 {name=l116 lab=uk2}
T {MKP2 steering switch to vbp_p (1u/0.13u): on when trim_s[2] is 1; the current still reaches the diode, so its current does not change with the code} 1100 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1900 0 0 {name=MK3_0 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1870 0 0 {name=l117 lab=vdda}
C {devices/lab_pin.sym} 2420 1900 0 0 {name=l118 lab=vpk}
C {devices/lab_pin.sym} 2460 1900 0 0 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 2460 1930 0 0 {name=l120 lab=wk3}
T {MK3_0 unit 1 of 8 of bit 3 (3.4u/4u): a separate instance, its own mismatch draw} 2400 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 1900 0 0 {name=MK3_1 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 1870 0 0 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 3720 1900 0 0 {name=l122 lab=vpk}
C {devices/lab_pin.sym} 3760 1900 0 0 {name=l123 lab=vdda}
C {devices/lab_pin.sym} 3760 1930 0 0 {name=l124 lab=wk3}
T {MK3_1 unit 2 of 8 of bit 3 (3.4u/4u): a separate instance, its own mismatch draw} 3700 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1900 0 0 {name=MK3_2 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 1870 0 0 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 5020 1900 0 0 {name=l126 lab=vpk}
C {devices/lab_pin.sym} 5060 1900 0 0 {name=l127 lab=vdda}
C {devices/lab_pin.sym} 5060 1930 0 0 {name=l128 lab=wk3}
T {MK3_2 unit 3 of 8 of bit 3 (3.4u/4u): a separate instance, its own mismatch draw} 5000 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6340 1900 0 0 {name=MK3_3 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6360 1870 0 0 {name=l129 lab=vdda}
C {devices/lab_pin.sym} 6320 1900 0 0 {name=l130 lab=vpk}
C {devices/lab_pin.sym} 6360 1900 0 0 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 6360 1930 0 0 {name=l132 lab=wk3}
T {MK3_3 unit 4 of 8 of bit 3 (3.4u/4u): a separate instance, its own mismatch draw} 6300 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 2160 0 0 {name=MK3_4 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -140 2130 0 0 {name=l133 lab=vdda}
C {devices/lab_pin.sym} -180 2160 0 0 {name=l134 lab=vpk}
C {devices/lab_pin.sym} -140 2160 0 0 {name=l135 lab=vdda}
C {devices/lab_pin.sym} -140 2190 0 0 {name=l136 lab=wk3}
T {MK3_4 unit 5 of 8 of bit 3 (3.4u/4u): a separate instance, its own mismatch draw} -200 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2160 0 0 {name=MK3_5 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 2130 0 0 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 1120 2160 0 0 {name=l138 lab=vpk}
C {devices/lab_pin.sym} 1160 2160 0 0 {name=l139 lab=vdda}
C {devices/lab_pin.sym} 1160 2190 0 0 {name=l140 lab=wk3}
T {MK3_5 unit 6 of 8 of bit 3 (3.4u/4u): a separate instance, its own mismatch draw} 1100 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 2160 0 0 {name=MK3_6 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 2130 0 0 {name=l141 lab=vdda}
C {devices/lab_pin.sym} 2420 2160 0 0 {name=l142 lab=vpk}
C {devices/lab_pin.sym} 2460 2160 0 0 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 2460 2190 0 0 {name=l144 lab=wk3}
T {MK3_6 unit 7 of 8 of bit 3 (3.4u/4u): a separate instance, its own mismatch draw} 2400 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 2160 0 0 {name=MK3_7 l=4u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 2130 0 0 {name=l145 lab=vdda}
C {devices/lab_pin.sym} 3720 2160 0 0 {name=l146 lab=vpk}
C {devices/lab_pin.sym} 3760 2160 0 0 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 3760 2190 0 0 {name=l148 lab=wk3}
T {MK3_7 unit 8 of 8 of bit 3 (3.4u/4u): a separate instance, its own mismatch draw} 3700 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 2160 0 0 {name=MKC3 l=1u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 2130 0 0 {name=l149 lab=wk3}
C {devices/lab_pin.sym} 5020 2160 0 0 {name=l150 lab=vcp}
C {devices/lab_pin.sym} 5060 2160 0 0 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 5060 2190 0 0 {name=l152 lab=uk3}
T {MKC3 cascode of bit 3 (5.2u/1u, gate vcp): the units' Vds stays the same whichever way the bit steers} 5000 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6340 2160 0 0 {name=MKS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6360 2130 0 0 {name=l153 lab=uk3}
C {devices/lab_pin.sym} 6320 2160 0 0 {name=l154 lab=trim_s[3]}
C {devices/lab_pin.sym} 6360 2160 0 0 {name=l155 lab=vdda}
C {devices/lab_pin.sym} 6360 2190 0 0 {name=l156 lab=vbp_s}
T {MKS3 steering switch to vbp_s (2u/0.13u): on when trim_s[3] is 0} 6300 2205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 2420 0 0 {name=MKP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 2390 0 0 {name=l157 lab=vbp_p}
C {devices/lab_pin.sym} -180 2420 0 0 {name=l158 lab=trim_s[3]}
C {devices/lab_pin.sym} -140 2420 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} -140 2450 0 0 {name=l160 lab=uk3}
T {MKP3 steering switch to vbp_p (1u/0.13u): on when trim_s[3] is 1; the current still reaches the diode, so its current does not change with the code} -200 2465 0 0 0.15 0.15 {}
T {start chain: fixed vbn_s, built as the stop chain's} -200 2860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 2980 0 0 {name=MBS l=16u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 2950 0 0 {name=l161 lab=ds_s}
C {devices/lab_pin.sym} -180 2980 0 0 {name=l162 lab=iref}
C {devices/lab_pin.sym} -140 2980 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} -140 3010 0 0 {name=l164 lab=vss}
T {MBS fixed current of the start chain's vbn_s, 48u/16u: the fine DAC's current at code 8, by the same structure, so vbn_s and vbn_p track over corners} -200 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2980 0 0 {name=MCS l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 2950 0 0 {name=l165 lab=pb_s}
C {devices/lab_pin.sym} 1120 2980 0 0 {name=l166 lab=vcn}
C {devices/lab_pin.sym} 1160 2980 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1160 3010 0 0 {name=l168 lab=ds_s}
T {MCS cascode of MBS 24u/2u (gate vcn), as MCP} 1100 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 2980 0 0 {name=MPBS l=4.8u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 2950 0 0 {name=l169 lab=vdda}
C {devices/lab_pin.sym} 2420 2980 0 0 {name=l170 lab=pb_s}
C {devices/lab_pin.sym} 2460 2980 0 0 {name=l171 lab=vdda}
C {devices/lab_pin.sym} 2460 3010 0 0 {name=l172 lab=pb_s}
T {MPBS PMOS diode of the 1:1 mirror 192u/4.8u, as MPBP} 2400 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 2980 0 0 {name=MPCS l=4.8u w=384u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 2950 0 0 {name=l173 lab=vdda}
C {devices/lab_pin.sym} 3720 2980 0 0 {name=l174 lab=pb_s}
C {devices/lab_pin.sym} 3760 2980 0 0 {name=l175 lab=vdda}
C {devices/lab_pin.sym} 3760 3010 0 0 {name=l176 lab=vbn_s}
T {MPCS mirror output 384u/4.8u, twice MPBS, as MPCP; single (argued: no room for a cascode over vbn)} 3700 3025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 2980 0 0 {name=MDNS l=21u w=8.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 2950 0 0 {name=l177 lab=vbn_s}
C {devices/lab_pin.sym} 5020 2980 0 0 {name=l178 lab=vbn_s}
C {devices/lab_pin.sym} 5060 2980 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 5060 3010 0 0 {name=l180 lab=vss}
T {MDNS vbn_s diode 8.5u/21u: as MDNP; long L for matching (W*L = 178 um2)} 5000 3025 0 0 0.15 0.15 {}
T {stop chain: fine DAC} -200 3420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 3540 0 0 {name=MBP l=16u w=41.4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 3510 0 0 {name=l181 lab=ds_p}
C {devices/lab_pin.sym} -180 3540 0 0 {name=l182 lab=iref}
C {devices/lab_pin.sym} -140 3540 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} -140 3570 0 0 {name=l184 lab=vss}
T {MBP base of the fine DAC 41.4u/16u: 8.62 uA at code 0; one large device (W*L = 662.4 um2)} -200 3585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3540 0 0 {name=MUP0_0 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 3510 0 0 {name=l185 lab=up0}
C {devices/lab_pin.sym} 1120 3540 0 0 {name=l186 lab=iref}
C {devices/lab_pin.sym} 1160 3540 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1160 3570 0 0 {name=l188 lab=vss}
T {MUP0_0 unit 1 of 1 of bit 0 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 1100 3585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 3540 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 3510 0 0 {name=l189 lab=ds_p}
C {devices/lab_pin.sym} 2420 3540 0 0 {name=l190 lab=trim_p[0]}
C {devices/lab_pin.sym} 2460 3540 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2460 3570 0 0 {name=l192 lab=up0}
T {MSP0 switch of bit 0 (1u/0.13u): a few mV at most at 0.16 uA} 2400 3585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 3540 0 0 {name=MUP1_0 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 3510 0 0 {name=l193 lab=up1}
C {devices/lab_pin.sym} 3720 3540 0 0 {name=l194 lab=iref}
C {devices/lab_pin.sym} 3760 3540 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 3760 3570 0 0 {name=l196 lab=vss}
T {MUP1_0 unit 1 of 2 of bit 1 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 3700 3585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 3540 0 0 {name=MUP1_1 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 3510 0 0 {name=l197 lab=up1}
C {devices/lab_pin.sym} 5020 3540 0 0 {name=l198 lab=iref}
C {devices/lab_pin.sym} 5060 3540 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 5060 3570 0 0 {name=l200 lab=vss}
T {MUP1_1 unit 2 of 2 of bit 1 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 5000 3585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6340 3540 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6360 3510 0 0 {name=l201 lab=ds_p}
C {devices/lab_pin.sym} 6320 3540 0 0 {name=l202 lab=trim_p[1]}
C {devices/lab_pin.sym} 6360 3540 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 6360 3570 0 0 {name=l204 lab=up1}
T {MSP1 switch of bit 1 (1u/0.13u): a few mV at most at 0.31 uA} 6300 3585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 3800 0 0 {name=MUP2_0 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 3770 0 0 {name=l205 lab=up2}
C {devices/lab_pin.sym} -180 3800 0 0 {name=l206 lab=iref}
C {devices/lab_pin.sym} -140 3800 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} -140 3830 0 0 {name=l208 lab=vss}
T {MUP2_0 unit 1 of 4 of bit 2 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} -200 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3800 0 0 {name=MUP2_1 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 3770 0 0 {name=l209 lab=up2}
C {devices/lab_pin.sym} 1120 3800 0 0 {name=l210 lab=iref}
C {devices/lab_pin.sym} 1160 3800 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1160 3830 0 0 {name=l212 lab=vss}
T {MUP2_1 unit 2 of 4 of bit 2 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 1100 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 3800 0 0 {name=MUP2_2 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 3770 0 0 {name=l213 lab=up2}
C {devices/lab_pin.sym} 2420 3800 0 0 {name=l214 lab=iref}
C {devices/lab_pin.sym} 2460 3800 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2460 3830 0 0 {name=l216 lab=vss}
T {MUP2_2 unit 3 of 4 of bit 2 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 2400 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 3800 0 0 {name=MUP2_3 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 3770 0 0 {name=l217 lab=up2}
C {devices/lab_pin.sym} 3720 3800 0 0 {name=l218 lab=iref}
C {devices/lab_pin.sym} 3760 3800 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 3760 3830 0 0 {name=l220 lab=vss}
T {MUP2_3 unit 4 of 4 of bit 2 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 3700 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 3800 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 3770 0 0 {name=l221 lab=ds_p}
C {devices/lab_pin.sym} 5020 3800 0 0 {name=l222 lab=trim_p[2]}
C {devices/lab_pin.sym} 5060 3800 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 5060 3830 0 0 {name=l224 lab=up2}
T {MSP2 switch of bit 2 (1u/0.13u): a few mV at most at 0.62 uA} 5000 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6340 3800 0 0 {name=MUP3_0 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6360 3770 0 0 {name=l225 lab=up3}
C {devices/lab_pin.sym} 6320 3800 0 0 {name=l226 lab=iref}
C {devices/lab_pin.sym} 6360 3800 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 6360 3830 0 0 {name=l228 lab=vss}
T {MUP3_0 unit 1 of 8 of bit 3 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 6300 3845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 4060 0 0 {name=MUP3_1 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 4030 0 0 {name=l229 lab=up3}
C {devices/lab_pin.sym} -180 4060 0 0 {name=l230 lab=iref}
C {devices/lab_pin.sym} -140 4060 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} -140 4090 0 0 {name=l232 lab=vss}
T {MUP3_1 unit 2 of 8 of bit 3 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} -200 4105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 4060 0 0 {name=MUP3_2 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 4030 0 0 {name=l233 lab=up3}
C {devices/lab_pin.sym} 1120 4060 0 0 {name=l234 lab=iref}
C {devices/lab_pin.sym} 1160 4060 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1160 4090 0 0 {name=l236 lab=vss}
T {MUP3_2 unit 3 of 8 of bit 3 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 1100 4105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 4060 0 0 {name=MUP3_3 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 4030 0 0 {name=l237 lab=up3}
C {devices/lab_pin.sym} 2420 4060 0 0 {name=l238 lab=iref}
C {devices/lab_pin.sym} 2460 4060 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2460 4090 0 0 {name=l240 lab=vss}
T {MUP3_3 unit 4 of 8 of bit 3 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 2400 4105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 4060 0 0 {name=MUP3_4 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3760 4030 0 0 {name=l241 lab=up3}
C {devices/lab_pin.sym} 3720 4060 0 0 {name=l242 lab=iref}
C {devices/lab_pin.sym} 3760 4060 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 3760 4090 0 0 {name=l244 lab=vss}
T {MUP3_4 unit 5 of 8 of bit 3 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 3700 4105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 4060 0 0 {name=MUP3_5 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5060 4030 0 0 {name=l245 lab=up3}
C {devices/lab_pin.sym} 5020 4060 0 0 {name=l246 lab=iref}
C {devices/lab_pin.sym} 5060 4060 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 5060 4090 0 0 {name=l248 lab=vss}
T {MUP3_5 unit 6 of 8 of bit 3 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 5000 4105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6340 4060 0 0 {name=MUP3_6 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6360 4030 0 0 {name=l249 lab=up3}
C {devices/lab_pin.sym} 6320 4060 0 0 {name=l250 lab=iref}
C {devices/lab_pin.sym} 6360 4060 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 6360 4090 0 0 {name=l252 lab=vss}
T {MUP3_6 unit 7 of 8 of bit 3 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} 6300 4105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 4320 0 0 {name=MUP3_7 l=16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 4290 0 0 {name=l253 lab=up3}
C {devices/lab_pin.sym} -180 4320 0 0 {name=l254 lab=iref}
C {devices/lab_pin.sym} -140 4320 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} -140 4350 0 0 {name=l256 lab=vss}
T {MUP3_7 unit 8 of 8 of bit 3 (0.75u/16u, 0.156 uA): a separate instance, its own mismatch draw} -200 4365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 4320 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 4290 0 0 {name=l257 lab=ds_p}
C {devices/lab_pin.sym} 1120 4320 0 0 {name=l258 lab=trim_p[3]}
C {devices/lab_pin.sym} 1160 4320 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1160 4350 0 0 {name=l260 lab=up3}
T {MSP3 switch of bit 3 (2u/0.13u): a few mV at most at 1.2 uA} 1100 4365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 4320 0 0 {name=MCP l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 4290 0 0 {name=l261 lab=pb_p}
C {devices/lab_pin.sym} 2420 4320 0 0 {name=l262 lab=vcn}
C {devices/lab_pin.sym} 2460 4320 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 2460 4350 0 0 {name=l264 lab=ds_p}
T {MCP cascode of the fine DAC 24u/2u: holds every unit's drain at one Vds, whatever the code and the supply} 2400 4365 0 0 0.15 0.15 {}
T {stop chain: PMOS mirror and vbn_p diode} -200 4760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 4880 0 0 {name=MPBP l=4.8u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -140 4850 0 0 {name=l265 lab=vdda}
C {devices/lab_pin.sym} -180 4880 0 0 {name=l266 lab=pb_p}
C {devices/lab_pin.sym} -140 4880 0 0 {name=l267 lab=vdda}
C {devices/lab_pin.sym} -140 4910 0 0 {name=l268 lab=pb_p}
T {MPBP PMOS diode of the 1:1 mirror, 192u/4.8u: W/L = 40 for a low Vdsat under vbn_p; long L for matching} -200 4925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 4880 0 0 {name=MPCP l=4.8u w=384u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 4850 0 0 {name=l269 lab=vdda}
C {devices/lab_pin.sym} 1120 4880 0 0 {name=l270 lab=pb_p}
C {devices/lab_pin.sym} 1160 4880 0 0 {name=l271 lab=vdda}
C {devices/lab_pin.sym} 1160 4910 0 0 {name=l272 lab=vbn_p}
T {MPCP mirror output 384u/4.8u, twice MPBP: the DAC runs at half the line current, to save power; single (argued: no room for a cascode over vbn)} 1100 4925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 4880 0 0 {name=MDNP l=21u w=8.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 4850 0 0 {name=l273 lab=vbn_p}
C {devices/lab_pin.sym} 2420 4880 0 0 {name=l274 lab=vbn_p}
C {devices/lab_pin.sym} 2460 4880 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2460 4910 0 0 {name=l276 lab=vss}
T {MDNP vbn_p diode 8.5u/21u: long L for matching (W*L = 178 um2)} 2400 4925 0 0 0.15 0.15 {}
T {decoupling and the vbp strap} -200 5320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -160 5440 0 0 {name=CDNS model=cap_cmim w=22e-6 l=22e-6 m=9 spiceprefix=X}
C {devices/lab_pin.sym} -160 5410 0 0 {name=l277 lab=vbn_s}
C {devices/lab_pin.sym} -160 5470 0 0 {name=l278 lab=vss}
T {CDNS vbn_s to vss: 9 units of 22u x 22u (the area of 66u x 66u) = 6.5 pF; kick bench (vdl_array load): 0.34 mV at tt. Units, as drawn: the kit's generator and MIM.g take no plate over 30u (5625 um2)} -200 5485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 5440 0 0 {name=CDPS model=cap_cmim w=26e-6 l=26e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1140 5410 0 0 {name=l279 lab=vdda}
C {devices/lab_pin.sym} 1140 5470 0 0 {name=l280 lab=vbp_s}
T {CDPS vbp_s to vdda: 16 units of 26u x 26u (the area of 104u x 104u, drawn as a 4 x 4 array) = 16 pF; 0.38 mV at tt (the PMOS starvers' Cgd kicks most; RSHIFT isolates vbp_s)} 1100 5485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2440 5440 0 0 {name=CDNP model=cap_cmim w=22e-6 l=22e-6 m=9 spiceprefix=X}
C {devices/lab_pin.sym} 2440 5410 0 0 {name=l281 lab=vbn_p}
C {devices/lab_pin.sym} 2440 5470 0 0 {name=l282 lab=vss}
T {CDNP vbn_p to vss: as CDNS, 0.35 mV at tt} 2400 5485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3740 5440 0 0 {name=CDPP model=cap_cmim w=26e-6 l=26e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 3740 5410 0 0 {name=l283 lab=vdda}
C {devices/lab_pin.sym} 3740 5470 0 0 {name=l284 lab=vbp_p}
T {CDPP vbp_p to vdda: as CDPS, 0.21 mV at tt (the diode holds it)} 3700 5485 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 5440 0 0 {name=RSHIFT w=1e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5040 5410 0 0 {name=l285 lab=vbp_s}
C {devices/lab_pin.sym} 5040 5470 0 0 {name=l286 lab=vbp_p}
T {RSHIFT shift resistor 1u x 288u (about 74.5 kOhm): drawn as two 144u bars in series; 300u before the arbiter's tails grew to 7.89u, whose gates slow both chains and had lifted the lowest reachable LSB at ff_hot to 7.32 ps (F40): 4% less shift lowers the trim window} 5000 5485 0 0 0.15 0.15 {}
