v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -40 -420 0 0 0.30 0.30 {}
T {ensor_mirror.sch  Regulated-cascode supply current sensing mirror} -40 -395 0 0 0.30 0.30 {}
T {============================================================} -40 -370 0 0 0.30 0.30 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=vdda}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vss}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=vdds}
C {iopin.sym} -300 40 0 0 {name=p5 lab=iout}
C {ipin.sym} -300 100 0 0 {name=p6 lab=vbn}
C {opin.sym} -300 160 0 0 {name=p7 lab=regout}
C {ipin.sym} -300 220 0 0 {name=p8 lab=reggate}
T {----------------------------------------} 160 -320 0 0 0.22 0.22 {}
T {Sense, copy and cascode} 160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MS[49:0] l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l2 lab=vdds}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=sense_gate}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd}
T {50 units in triode, 0.24 V at 80 uA, ss 125 C 2.7 V} 290 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MC l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=copy}
C {lab_pin.sym} 180 -60 0 0 {name=l7 lab=sense_gate}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdd}
T {one unit for 1:50, at the array centre} 290 -70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=MK l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l9 lab=copy}
C {lab_pin.sym} 220 110 0 1 {name=l10 lab=iout}
C {lab_pin.sym} 180 80 0 0 {name=l11 lab=reggate}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=vdd}
T {Vsg 0.73 to 1.34 V keeps regout inside the output swing} 290 70 0 0 0.18 0.18 {}
T {----------------------------------------} 960 -320 0 0 0.22 0.22 {}
T {Sense gate bias} 960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MGS l=20u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1020 -170 0 1 {name=l14 lab=sense_gate}
C {lab_pin.sym} 980 -200 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1020 -200 0 1 {name=l16 lab=vdda}
T {same W/L as the vbp stack, about 1 uA} 1090 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MG l=8u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=l17 lab=sense_gate}
C {lab_pin.sym} 1020 -30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 980 -60 0 0 {name=l19 lab=sense_gate}
C {lab_pin.sym} 1020 -60 0 1 {name=l20 lab=vss}
T {0.85 to 1.03 V for the hot 2.7 V drop, sense Vgs at most 2.74 V at 3.6 V} 1090 -70 0 0 0.18 0.18 {}
T {----------------------------------------} 1760 -320 0 0 0.22 0.22 {}
T {Bias legs from vbn} 1760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MBA l=20u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1820 -170 0 1 {name=l22 lab=stack_bias}
C {lab_pin.sym} 1780 -200 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1820 -200 0 1 {name=l24 lab=vdda}
T {1 uA, so vbp settles within 10 us of the ramp} 1890 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -60 0 0 {name=MBB l=20u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 1 {name=l25 lab=stack_bias}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 1780 -60 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 1820 -60 0 1 {name=l28 lab=vdda}
T {with MBA} 1890 -70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 80 0 0 {name=MNP1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 50 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1820 110 0 1 {name=l30 lab=sink_p1}
C {lab_pin.sym} 1780 80 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 1820 80 0 1 {name=l32 lab=vss}
T {four 4x vbn units in series, about 1 uA} 1890 70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=MNP2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l33 lab=sink_p1}
C {lab_pin.sym} 1820 250 0 1 {name=l34 lab=sink_p2}
C {lab_pin.sym} 1780 220 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 1820 220 0 1 {name=l36 lab=vss}
T {same as MNP1} 1890 210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 360 0 0 {name=MNP3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l37 lab=sink_p2}
C {lab_pin.sym} 1820 390 0 1 {name=l38 lab=sink_p3}
C {lab_pin.sym} 1780 360 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 1820 360 0 1 {name=l40 lab=vss}
T {same as MNP1} 1890 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MNP4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l41 lab=sink_p3}
C {lab_pin.sym} 1820 530 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 1820 500 0 1 {name=l44 lab=vss}
T {same as MNP1} 1890 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MCP l=10u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 2420 -170 0 1 {name=l46 lab=vcp}
C {lab_pin.sym} 2380 -200 0 0 {name=l47 lab=vcp}
C {lab_pin.sym} 2420 -200 0 1 {name=l48 lab=vdda}
T {long diode, vcp 1.07 to 1.21 V below vdda} 2490 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 80 0 0 {name=MNC1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 50 0 1 {name=l49 lab=vcp}
C {lab_pin.sym} 2420 110 0 1 {name=l50 lab=sink_c1}
C {lab_pin.sym} 2380 80 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 2420 80 0 1 {name=l52 lab=vss}
T {four vbn units in series, about 0.25 uA} 2490 70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 220 0 0 {name=MNC2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l53 lab=sink_c1}
C {lab_pin.sym} 2420 250 0 1 {name=l54 lab=sink_c2}
C {lab_pin.sym} 2380 220 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 2420 220 0 1 {name=l56 lab=vss}
T {same as MNC1} 2490 210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 360 0 0 {name=MNC3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l57 lab=sink_c2}
C {lab_pin.sym} 2420 390 0 1 {name=l58 lab=sink_c3}
C {lab_pin.sym} 2380 360 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 2420 360 0 1 {name=l60 lab=vss}
T {same as MNC1} 2490 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MNC4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l61 lab=sink_c3}
C {lab_pin.sym} 2420 530 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 2420 500 0 1 {name=l64 lab=vss}
T {same as MNC1} 2490 490 0 0 0.18 0.18 {}
T {----------------------------------------} 2960 -320 0 0 0.22 0.22 {}
T {Input pair} 2960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 2960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=M1 l=10u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l65 lab=fold_copy}
C {lab_pin.sym} 3020 -170 0 1 {name=l66 lab=tail}
C {lab_pin.sym} 2980 -200 0 0 {name=l67 lab=copy}
C {lab_pin.sym} 3020 -200 0 1 {name=l68 lab=vss}
T {1600 um2 for 0.25 mV pair sigma, weak inversion} 3090 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -60 0 0 {name=M2 l=10u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -90 0 1 {name=l69 lab=fold_rail}
C {lab_pin.sym} 3020 -30 0 1 {name=l70 lab=tail}
C {lab_pin.sym} 2980 -60 0 0 {name=l71 lab=vdds}
C {lab_pin.sym} 3020 -60 0 1 {name=l72 lab=vss}
T {same as M1} 3090 -70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 80 0 0 {name=MT l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 50 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 3020 110 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2980 80 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 3020 80 0 1 {name=l76 lab=vss}
T {one vbn unit, 1 uA} 3090 70 0 0 0.18 0.18 {}
T {----------------------------------------} 3760 -320 0 0 0.22 0.22 {}
T {Folding sources and cascodes} 3760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 3760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -200 0 0 {name=M5A l=20u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 3820 -170 0 1 {name=l78 lab=stack_copy}
C {lab_pin.sym} 3780 -200 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 3820 -200 0 1 {name=l80 lab=vdda}
T {0.75 uA, 40 um stack keeps its offset share at 0.08 mV} 3890 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -60 0 0 {name=M5B l=20u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -90 0 1 {name=l81 lab=stack_copy}
C {lab_pin.sym} 3820 -30 0 1 {name=l82 lab=fold_copy}
C {lab_pin.sym} 3780 -60 0 0 {name=l83 lab=vbp}
C {lab_pin.sym} 3820 -60 0 1 {name=l84 lab=vdda}
T {with M5A} 3890 -70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 80 0 0 {name=M6A l=20u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 50 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 3820 110 0 1 {name=l86 lab=stack_rail}
C {lab_pin.sym} 3780 80 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 3820 80 0 1 {name=l88 lab=vdda}
T {same as M5A} 3890 70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 220 0 0 {name=M6B l=20u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 190 0 1 {name=l89 lab=stack_rail}
C {lab_pin.sym} 3820 250 0 1 {name=l90 lab=fold_rail}
C {lab_pin.sym} 3780 220 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 3820 220 0 1 {name=l92 lab=vdda}
T {with M6A} 3890 210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 360 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 330 0 1 {name=l93 lab=fold_copy}
C {lab_pin.sym} 3820 390 0 1 {name=l94 lab=regout}
C {lab_pin.sym} 3780 360 0 0 {name=l95 lab=vcp}
C {lab_pin.sym} 3820 360 0 1 {name=l96 lab=vdda}
T {32 um2 so its Vt step barely moves the fold node} 3890 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 500 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 470 0 1 {name=l97 lab=fold_rail}
C {lab_pin.sym} 3820 530 0 1 {name=l98 lab=mirror_top}
C {lab_pin.sym} 3780 500 0 0 {name=l99 lab=vcp}
C {lab_pin.sym} 3820 500 0 1 {name=l100 lab=vdda}
T {same as M7} 3890 490 0 0 0.18 0.18 {}
T {----------------------------------------} 4560 -320 0 0 0.22 0.22 {}
T {Cascoded load and clamp} 4560 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 4560 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -200 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 1 {name=l101 lab=mirror_top}
C {lab_pin.sym} 4620 -170 0 1 {name=l102 lab=mirror_mid}
C {lab_pin.sym} 4580 -200 0 0 {name=l103 lab=mirror_top}
C {lab_pin.sym} 4620 -200 0 1 {name=l104 lab=vss}
T {stacked-diode cascode, 0.23 uA} 4690 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -60 0 0 {name=M9B l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -90 0 1 {name=l105 lab=mirror_mid}
C {lab_pin.sym} 4620 -30 0 1 {name=l106 lab=load_rail}
C {lab_pin.sym} 4580 -60 0 0 {name=l107 lab=mirror_mid}
C {lab_pin.sym} 4620 -60 0 1 {name=l108 lab=vss}
T {40 um stack keeps its offset share at 0.11 mV} 4690 -70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 80 0 0 {name=M9A l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 50 0 1 {name=l109 lab=load_rail}
C {lab_pin.sym} 4620 110 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 4580 80 0 0 {name=l111 lab=mirror_mid}
C {lab_pin.sym} 4620 80 0 1 {name=l112 lab=vss}
T {with M9B} 4690 70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 220 0 0 {name=M12 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 190 0 1 {name=l113 lab=regout}
C {lab_pin.sym} 4620 250 0 1 {name=l114 lab=out_mid}
C {lab_pin.sym} 4580 220 0 0 {name=l115 lab=mirror_top}
C {lab_pin.sym} 4620 220 0 1 {name=l116 lab=vss}
T {same as M11} 4690 210 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 360 0 0 {name=M10B l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 330 0 1 {name=l117 lab=out_mid}
C {lab_pin.sym} 4620 390 0 1 {name=l118 lab=load_copy}
C {lab_pin.sym} 4580 360 0 0 {name=l119 lab=mirror_mid}
C {lab_pin.sym} 4620 360 0 1 {name=l120 lab=vss}
T {same as M9B} 4690 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 500 0 0 {name=M10A l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 470 0 1 {name=l121 lab=load_copy}
C {lab_pin.sym} 4620 530 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 4580 500 0 0 {name=l123 lab=mirror_mid}
C {lab_pin.sym} 4620 500 0 1 {name=l124 lab=vss}
T {with M10B} 4690 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 640 0 0 {name=MCL l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 610 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 4620 670 0 1 {name=l126 lab=regout}
C {lab_pin.sym} 4580 640 0 0 {name=l127 lab=mirror_top}
C {lab_pin.sym} 4620 640 0 1 {name=l128 lab=vss}
T {off in operation, holds regout near 0.7 V when the loop rails} 4690 630 0 0 0.18 0.18 {}
T {----------------------------------------} 5360 -320 0 0 0.22 0.22 {}
T {Compensation} 5360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 5360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 5400 -200 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 5400 -230 0 1 {name=l129 lab=regout}
C {lab_pin.sym} 5400 -170 0 1 {name=l130 lab=vdda}
T {2.4 pF, 58 deg or more at 80 uA} 5490 -210 0 0 0.18 0.18 {}
