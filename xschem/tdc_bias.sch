v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_bias: iref (10 uA sunk into the iref pin) is mirrored to the start chain (s) and the stop chain (p).
Per chain two identical NMOS DACs (base + 4-bit binary trim, bits switch NMOS branches, higher code = more current = faster):
  DAC A sinks the chain current from the PMOS diode that makes vbp (L = 0.13u, as the PMOS starvers in vdl_cell);
  DAC B sinks the same current from a low-Vov PMOS diode (pb) whose mirror feeds the NMOS diode that makes vbn (L = 0.2u, as the NMOS starvers).
vbp and vbn are not mirrored into each other: both diodes run at the starvers' high overdrive (~0.65-0.75 V) and a device gated by one
cannot sit in saturation on the other's node at 1.08 V. No cascodes: vbp_p is only ~0.3 V above vss at ss_cold, which leaves room for one
NMOS Vdsat + 50 mV but not for a wide-swing cascode; the NMOS mirrors use L = 8u instead for output resistance.
Start chain: COARSE trim (base ~12.5 uA + code x ~0.39 uA); stop chain: FINE trim (base ~13.8 uA + code x ~0.14 uA). All DAC devices L = 16u.
Mirror units: MR is 32u/16u at 10 uA, ~0.31 to 0.34 uA per um of W at L = 16u in every NMOS mirror device. The vbn diodes are long (L = 21u) for matching.
The trim bits are scalar pins trim_s[3] .. trim_s[0], trim_p[3] .. trim_p[0]: ngspice misreads the comma list that an xschem bus pin writes.} -200 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -160 -380 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -160 -560 0 0 {name=p20 lab=trim_s[3]}
C {devices/ipin.sym} -160 -540 0 0 {name=p21 lab=trim_s[2]}
C {devices/ipin.sym} -160 -520 0 0 {name=p22 lab=trim_s[1]}
C {devices/ipin.sym} -160 -500 0 0 {name=p23 lab=trim_s[0]}
C {devices/ipin.sym} -160 -460 0 0 {name=p30 lab=trim_p[3]}
C {devices/ipin.sym} -160 -440 0 0 {name=p31 lab=trim_p[2]}
C {devices/ipin.sym} -160 -420 0 0 {name=p32 lab=trim_p[1]}
C {devices/ipin.sym} -160 -400 0 0 {name=p33 lab=trim_p[0]}
C {devices/opin.sym} -60 -380 0 0 {name=p4 lab=vbn_s}
C {devices/opin.sym} -60 -340 0 0 {name=p5 lab=vbp_s}
C {devices/opin.sym} -60 -300 0 0 {name=p6 lab=vbn_p}
C {devices/opin.sym} -60 -260 0 0 {name=p7 lab=vbp_p}
C {devices/iopin.sym} -160 -260 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -160 -220 0 0 {name=p9 lab=vss}
T {reference} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=MR l=16u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -180 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -140 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -140 30 0 0 {name=l4 lab=vss}
T {MR iref diode 32u/16u (W/L = 2 as round 1, L = 16u as every DAC device): Vgs ~ 0.33 V, iref pin 0.87 V below vdda at tt} -200 50 0 0 0.2 0.2 {}
T {W*L = 512 um2: sigma(Vt) = 0.17 mV; common to both chains so its error cancels in the chain ratio} -200 70 0 0 0.2 0.2 {}

T {start chain, DAC A (into vbp_s)} 300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MBAS l=16u w=36.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vbp_s}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 30 0 0 {name=l8 lab=vss}
T {MBAS base ~12.5 uA (36.5u/16u, tuned so the coarse span covers ss_cold and ff_hot with ~1 ps margin); W*L = 584 um2: sigma(Vt) = 0.16 mV x gm/I 10/V = 0.16% of its current, ~0.12% of the chain at 8/8} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=MSAS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l9 lab=vbp_s}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l10 lab=trim_s[0]}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l12 lab=das0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=MAS0 l=16u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l13 lab=das0}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l16 lab=vss}
T {MAS0 coarse bit 0: ~0.39 uA (1.25u/16u), 0.5 to 1.4 ps on t1 per code at tt; MSAS0 its switch, 1u/0.13u: < 1 mV drop} 1100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -60 0 0 {name=MSAS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -90 0 0 {name=l17 lab=vbp_s}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l18 lab=trim_s[1]}
C {devices/lab_pin.sym} 1920 -60 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l20 lab=das1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 40 0 0 {name=MAS1 l=16u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 10 0 0 {name=l21 lab=das1}
C {devices/lab_pin.sym} 1880 40 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 1920 40 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l24 lab=vss}
T {MAS1 coarse bit 1: 2 x bit 0 (2.5u/16u); MSAS1 switch 1u/0.13u} 1900 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -60 0 0 {name=MSAS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -90 0 0 {name=l25 lab=vbp_s}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l26 lab=trim_s[2]}
C {devices/lab_pin.sym} 2720 -60 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l28 lab=das2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 40 0 0 {name=MAS2 l=16u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 10 0 0 {name=l29 lab=das2}
C {devices/lab_pin.sym} 2680 40 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 2720 40 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l32 lab=vss}
T {MAS2 coarse bit 2: 4 x bit 0 (5u/16u); MSAS2 switch 1u/0.13u} 2700 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -60 0 0 {name=MSAS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -90 0 0 {name=l33 lab=vbp_s}
C {devices/lab_pin.sym} 3480 -60 0 0 {name=l34 lab=trim_s[3]}
C {devices/lab_pin.sym} 3520 -60 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l36 lab=das3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 40 0 0 {name=MAS3 l=16u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 10 0 0 {name=l37 lab=das3}
C {devices/lab_pin.sym} 3480 40 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 3520 40 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 3520 70 0 0 {name=l40 lab=vss}
T {MAS3 coarse bit 3: 8 x bit 0 (10u/16u, ~3.1 uA); W*L = 160 um2: sigma(Vt) 0.31 mV -> 0.33% of 3.1 uA, << 1 bit-0 step: monotonic; MSAS3 switch} 3500 90 0 0 0.2 0.2 {}

T {start chain, DAC B (into pb_s)} 300 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MBBS l=16u w=36.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 0 {name=l41 lab=pb_s}
C {devices/lab_pin.sym} 280 350 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} 320 350 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 380 0 0 {name=l44 lab=vss}
T {MBBS base, same as MBAS (36.5u/16u, 0.16%): it feeds the vbn side of the same chain; separate instance, own mismatch draw} 300 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 290 0 0 {name=MSBS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l45 lab=pb_s}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l46 lab=trim_s[0]}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l48 lab=dbs0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 390 0 0 {name=MBS0 l=16u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l49 lab=dbs0}
C {devices/lab_pin.sym} 1080 390 0 0 {name=l50 lab=iref}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l52 lab=vss}
T {MBS0 coarse bit 0 of DAC B, same as MAS0 (1.25u/16u); MSBS0 switch 1u/0.13u} 1100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 290 0 0 {name=MSBS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l53 lab=pb_s}
C {devices/lab_pin.sym} 1880 290 0 0 {name=l54 lab=trim_s[1]}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l56 lab=dbs1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 390 0 0 {name=MBS1 l=16u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 360 0 0 {name=l57 lab=dbs1}
C {devices/lab_pin.sym} 1880 390 0 0 {name=l58 lab=iref}
C {devices/lab_pin.sym} 1920 390 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1920 420 0 0 {name=l60 lab=vss}
T {MBS1 coarse bit 1 of DAC B, same as MAS1; MSBS1 switch} 1900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 290 0 0 {name=MSBS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 260 0 0 {name=l61 lab=pb_s}
C {devices/lab_pin.sym} 2680 290 0 0 {name=l62 lab=trim_s[2]}
C {devices/lab_pin.sym} 2720 290 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2720 320 0 0 {name=l64 lab=dbs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 390 0 0 {name=MBS2 l=16u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 360 0 0 {name=l65 lab=dbs2}
C {devices/lab_pin.sym} 2680 390 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} 2720 390 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2720 420 0 0 {name=l68 lab=vss}
T {MBS2 coarse bit 2 of DAC B, same as MAS2; MSBS2 switch} 2700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 290 0 0 {name=MSBS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 260 0 0 {name=l69 lab=pb_s}
C {devices/lab_pin.sym} 3480 290 0 0 {name=l70 lab=trim_s[3]}
C {devices/lab_pin.sym} 3520 290 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3520 320 0 0 {name=l72 lab=dbs3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 390 0 0 {name=MBS3 l=16u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 360 0 0 {name=l73 lab=dbs3}
C {devices/lab_pin.sym} 3480 390 0 0 {name=l74 lab=iref}
C {devices/lab_pin.sym} 3520 390 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 3520 420 0 0 {name=l76 lab=vss}
T {MBS3 coarse bit 3 of DAC B, same as MAS3; MSBS3 switch} 3500 440 0 0 0.2 0.2 {}

T {stop chain, DAC A (into vbp_p)} 300 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MBAP l=16u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l77 lab=vbp_p}
C {devices/lab_pin.sym} 280 700 0 0 {name=l78 lab=iref}
C {devices/lab_pin.sym} 320 700 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 320 730 0 0 {name=l80 lab=vss}
T {MBAP base ~13.8 uA (40u/16u): the fine DAC adds little, so the base carries the chain; W*L = 640 um2: sigma(Vt) 0.15 mV -> 0.16%} 300 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 640 0 0 {name=MSAP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l81 lab=vbp_p}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l82 lab=trim_p[0]}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l84 lab=dap0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=MAP0 l=16u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 710 0 0 {name=l85 lab=dap0}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l86 lab=iref}
C {devices/lab_pin.sym} 1120 740 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l88 lab=vss}
T {MAP0 fine bit 0: ~0.14 uA (0.48u/16u, ~0.13 ps on t2 per code at tt); MSAP0 switch} 1100 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 640 0 0 {name=MSAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 610 0 0 {name=l89 lab=vbp_p}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l90 lab=trim_p[1]}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l92 lab=dap1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 740 0 0 {name=MAP1 l=16u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 710 0 0 {name=l93 lab=dap1}
C {devices/lab_pin.sym} 1880 740 0 0 {name=l94 lab=iref}
C {devices/lab_pin.sym} 1920 740 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l96 lab=vss}
T {MAP1 fine bit 1: 2 x bit 0 (0.96u/16u); MSAP1 switch} 1900 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 640 0 0 {name=MSAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 610 0 0 {name=l97 lab=vbp_p}
C {devices/lab_pin.sym} 2680 640 0 0 {name=l98 lab=trim_p[2]}
C {devices/lab_pin.sym} 2720 640 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2720 670 0 0 {name=l100 lab=dap2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 740 0 0 {name=MAP2 l=16u w=1.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 710 0 0 {name=l101 lab=dap2}
C {devices/lab_pin.sym} 2680 740 0 0 {name=l102 lab=iref}
C {devices/lab_pin.sym} 2720 740 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2720 770 0 0 {name=l104 lab=vss}
T {MAP2 fine bit 2: 4 x bit 0 (1.92u/16u); MSAP2 switch} 2700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 640 0 0 {name=MSAP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 610 0 0 {name=l105 lab=vbp_p}
C {devices/lab_pin.sym} 3480 640 0 0 {name=l106 lab=trim_p[3]}
C {devices/lab_pin.sym} 3520 640 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3520 670 0 0 {name=l108 lab=dap3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 740 0 0 {name=MAP3 l=16u w=3.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 710 0 0 {name=l109 lab=dap3}
C {devices/lab_pin.sym} 3480 740 0 0 {name=l110 lab=iref}
C {devices/lab_pin.sym} 3520 740 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3520 770 0 0 {name=l112 lab=vss}
T {MAP3 fine bit 3: 8 x bit 0 (3.84u/16u, ~1.1 uA); W*L = 61 um2: sigma(Vt) 0.5 mV -> 0.54% of 1.1 uA, << 1 fine step: monotonic; MSAP3 switch} 3500 790 0 0 0.2 0.2 {}

T {stop chain, DAC B (into pb_p)} 300 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=MBBP l=16u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l113 lab=pb_p}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l114 lab=iref}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l116 lab=vss}
T {MBBP base, same as MBAP (40u/16u, W*L = 640 um2, 0.16%): it feeds the vbn side of the stop chain} 300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 990 0 0 {name=MSBP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l117 lab=pb_p}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l118 lab=trim_p[0]}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=l120 lab=dbp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1090 0 0 {name=MBP0 l=16u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1060 0 0 {name=l121 lab=dbp0}
C {devices/lab_pin.sym} 1080 1090 0 0 {name=l122 lab=iref}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l124 lab=vss}
T {MBP0 fine bit 0 of DAC B, same as MAP0; MSBP0 switch} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 990 0 0 {name=MSBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l125 lab=pb_p}
C {devices/lab_pin.sym} 1880 990 0 0 {name=l126 lab=trim_p[1]}
C {devices/lab_pin.sym} 1920 990 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1920 1020 0 0 {name=l128 lab=dbp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1090 0 0 {name=MBP1 l=16u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1060 0 0 {name=l129 lab=dbp1}
C {devices/lab_pin.sym} 1880 1090 0 0 {name=l130 lab=iref}
C {devices/lab_pin.sym} 1920 1090 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1920 1120 0 0 {name=l132 lab=vss}
T {MBP1 fine bit 1 of DAC B, same as MAP1; MSBP1 switch} 1900 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 990 0 0 {name=MSBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 960 0 0 {name=l133 lab=pb_p}
C {devices/lab_pin.sym} 2680 990 0 0 {name=l134 lab=trim_p[2]}
C {devices/lab_pin.sym} 2720 990 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2720 1020 0 0 {name=l136 lab=dbp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1090 0 0 {name=MBP2 l=16u w=1.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1060 0 0 {name=l137 lab=dbp2}
C {devices/lab_pin.sym} 2680 1090 0 0 {name=l138 lab=iref}
C {devices/lab_pin.sym} 2720 1090 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2720 1120 0 0 {name=l140 lab=vss}
T {MBP2 fine bit 2 of DAC B, same as MAP2; MSBP2 switch} 2700 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 990 0 0 {name=MSBP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 960 0 0 {name=l141 lab=pb_p}
C {devices/lab_pin.sym} 3480 990 0 0 {name=l142 lab=trim_p[3]}
C {devices/lab_pin.sym} 3520 990 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3520 1020 0 0 {name=l144 lab=dbp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1090 0 0 {name=MBP3 l=16u w=3.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 1060 0 0 {name=l145 lab=dbp3}
C {devices/lab_pin.sym} 3480 1090 0 0 {name=l146 lab=iref}
C {devices/lab_pin.sym} 3520 1090 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 3520 1120 0 0 {name=l148 lab=vss}
T {MBP3 fine bit 3 of DAC B, same as MAP3; MSBP3 switch} 3500 1140 0 0 0.2 0.2 {}

T {chain diodes: the bias lines} 4300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MDPS l=0.13u w=0.91u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 -30 0 0 {name=l149 lab=vdda}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l150 lab=vbp_s}
C {devices/lab_pin.sym} 4320 0 0 0 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 4320 30 0 0 {name=l152 lab=vbp_s}
T {MDPS vbp_s diode: L = 0.13u = starver L; W = 0.91u sets |Vgs| ~ 0.66 V at ~16 uA (ratio ~70 to each 64u starver); tuned for t1 = 70 ps. OPEN: W*L = 0.12 um2, sigma(Vt) 6.4 mV x 8.2/V = 5.2%, over budget; a long-L PMOS diode (tried L = 1u to 4.2u) lets t1/t2 drift +13% at ss_cold, so it stays short until a series stack of L = 0.13u devices is sized} 4300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 250 0 0 {name=MPBS l=4.8u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 220 0 0 {name=l153 lab=vdda}
C {devices/lab_pin.sym} 4280 250 0 0 {name=l154 lab=pb_s}
C {devices/lab_pin.sym} 4320 250 0 0 {name=l155 lab=vdda}
C {devices/lab_pin.sym} 4320 280 0 0 {name=l156 lab=pb_s}
T {MPBS low-Vov PMOS diode for DAC B, 192u/4.8u: W/L = 40 keeps |Vdsat| ~ 0.1 V for MPCS; W*L = 922 um2: sigma(Vt) 0.072 mV x gm/I 15/V = 0.11%} 4300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 400 0 0 {name=MPCS l=4.8u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 370 0 0 {name=l157 lab=vdda}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l158 lab=pb_s}
C {devices/lab_pin.sym} 4320 400 0 0 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 4320 430 0 0 {name=l160 lab=vbn_s}
T {MPCS PMOS mirror 1:1 of MPBS (192u/4.8u, separate instance, 0.11%) into the vbn_s diode; Vds - Vdsat = vdda - vbn_s - 0.1 V (0.30 V at tt)} 4300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 550 0 0 {name=MDNS l=21u w=6.45u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 520 0 0 {name=l161 lab=vbn_s}
C {devices/lab_pin.sym} 4280 550 0 0 {name=l162 lab=vbn_s}
C {devices/lab_pin.sym} 4320 550 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 4320 580 0 0 {name=l164 lab=vss}
T {MDNS vbn_s diode 6.45u/21u: long L for matching (W*L = 135 um2: sigma(Vt) 0.34 mV x starver gm/I 5.5/V = 0.18%); W tuned for Vgs ~ 0.72 V at ~15 uA (t1 = 70 ps); corners checked} 4300 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 750 0 0 {name=MDPP l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 720 0 0 {name=l165 lab=vdda}
C {devices/lab_pin.sym} 4280 750 0 0 {name=l166 lab=vbp_p}
C {devices/lab_pin.sym} 4320 750 0 0 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 4320 780 0 0 {name=l168 lab=vbp_p}
T {MDPP vbp_p diode: L = 0.13u; W = 0.44u, narrower than MDPS, so the stop chain runs |Vgs| ~ 0.74 V (t2 = 58 ps < t1). OPEN: sigma(Vt) 9.2 mV x 5.9/V = 5.4%, as MDPS} 4300 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1000 0 0 {name=MPBP l=4.8u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 970 0 0 {name=l169 lab=vdda}
C {devices/lab_pin.sym} 4280 1000 0 0 {name=l170 lab=pb_p}
C {devices/lab_pin.sym} 4320 1000 0 0 {name=l171 lab=vdda}
C {devices/lab_pin.sym} 4320 1030 0 0 {name=l172 lab=pb_p}
T {MPBP low-Vov PMOS diode of the stop chain, as MPBS} 4300 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1150 0 0 {name=MPCP l=4.8u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 1120 0 0 {name=l173 lab=vdda}
C {devices/lab_pin.sym} 4280 1150 0 0 {name=l174 lab=pb_p}
C {devices/lab_pin.sym} 4320 1150 0 0 {name=l175 lab=vdda}
C {devices/lab_pin.sym} 4320 1180 0 0 {name=l176 lab=vbn_p}
T {MPCP PMOS mirror 1:1 of MPBP into the vbn_p diode, as MPCS} 4300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1300 0 0 {name=MDNP l=21u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 1270 0 0 {name=l177 lab=vbn_p}
C {devices/lab_pin.sym} 4280 1300 0 0 {name=l178 lab=vbn_p}
C {devices/lab_pin.sym} 4320 1300 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 4320 1330 0 0 {name=l180 lab=vss}
T {MDNP vbn_p diode 5.5u/21u: W*L = 115 um2: sigma(Vt) 0.36 mV x gm/I 4.9/V = 0.18%; W tuned for t2 = 58 ps} 4300 1350 0 0 0.2 0.2 {}

T {decoupling (R12 kick <= 0.4 mV)} 5500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 5500 0 0 0 {name=CDNS model=cap_cmim w=66e-6 l=66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 -30 0 0 {name=l181 lab=vbn_s}
C {devices/lab_pin.sym} 5500 30 0 0 {name=l182 lab=vss}
T {CDNS vbn_s to vss: 66u x 66u = 6.5 pF; with the 35 cells' gates it holds the edge kick to 0.40 mV (kick bench)} 5620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5500 200 0 0 {name=CDPS model=cap_cmim w=104e-6 l=104e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 170 0 0 {name=l183 lab=vdda}
C {devices/lab_pin.sym} 5500 230 0 0 {name=l184 lab=vbp_s}
T {CDPS vbp_s to vdda (PMOS Vgs is referred to vdda): 104u x 104u = 16 pF for a 0.40 mV kick (the PMOS starvers' Cgd kicks most)} 5620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5500 400 0 0 {name=CDNP model=cap_cmim w=66e-6 l=66e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 370 0 0 {name=l185 lab=vbn_p}
C {devices/lab_pin.sym} 5500 430 0 0 {name=l186 lab=vss}
T {CDNP vbn_p to vss: as CDNS} 5620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5500 600 0 0 {name=CDPP model=cap_cmim w=104e-6 l=104e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 570 0 0 {name=l187 lab=vdda}
C {devices/lab_pin.sym} 5500 630 0 0 {name=l188 lab=vbp_p}
T {CDPP vbp_p to vdda: as CDPS} 5620 590 0 0 0.2 0.2 {}
