v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -40 -420 0 0 0.30 0.30 {}
T {ensor_integrator.sch  Schmitt reset loop, parked when sense_en is low} -40 -395 0 0 0.30 0.30 {}
T {============================================================} -40 -370 0 0 0.30 0.30 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vddd}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=iin}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vth}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vbn}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vdds}
C {iopin.sym} -300 220 0 0 {name=p8 lab=pulse}
C {iopin.sym} -300 280 0 0 {name=p9 lab=sense_en}
T {----------------------------------------} 160 -320 0 0 0.22 0.22 {}
T {Bias} 160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MNB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=pbn}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
T {one vbn unit, 1 uA} 290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MEB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=m}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=pbn}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vss}
T {opens the tail bias when parked} 290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 180 80 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 220 110 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=vdda}
T {tail reference diode} 290 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MNB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l13 lab=prn}
C {lab_pin.sym} 180 220 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 220 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 220 0 1 {name=l16 lab=vss}
T {one vbn unit, 1 uA} 290 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 360 0 0 {name=MEB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=pr}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=m}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=prn}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=vss}
T {opens the load bias when parked} 290 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=MRD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l21 lab=vlg}
C {lab_pin.sym} 180 500 0 0 {name=l22 lab=pr}
C {lab_pin.sym} 220 530 0 1 {name=l23 lab=pr}
C {lab_pin.sym} 220 500 0 1 {name=l24 lab=vlg}
T {load reference diode on vlg} 290 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 0 0 {name=MLD[1:0] l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 180 640 0 0 {name=l26 lab=vlg}
C {lab_pin.sym} 220 670 0 1 {name=l27 lab=vlg}
C {lab_pin.sym} 220 640 0 1 {name=l28 lab=vdda}
T {vlg 0.5 to 0.85 V below vdda keeps logic gates under 3.3 V} 290 628 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=CLG w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 750 0 1 {name=l29 lab=vlg}
C {lab_pin.sym} 200 810 0 1 {name=l30 lab=vss}
T {1 pF holds vlg through each reset} 290 768 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 920 0 0 {name=CPR w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 890 0 1 {name=l31 lab=vlg}
C {lab_pin.sym} 200 950 0 1 {name=l32 lab=pr}
T {pr follows vlg steps, so MK current holds} 290 908 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1060 0 0 {name=MBLS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l33 lab=vlg}
C {lab_pin.sym} 180 1060 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 220 1090 0 1 {name=l35 lab=bl}
C {lab_pin.sym} 220 1060 0 1 {name=l36 lab=vss}
T {bleeds vlg only when parked} 290 1048 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MBLI l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l37 lab=bl}
C {lab_pin.sym} 180 1200 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 220 1230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l40 lab=vss}
T {1 uA keeps parked vlg under 3.3 V at ff} 290 1188 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1340 0 0 {name=MPRP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l339 lab=pr}
C {lab_pin.sym} 180 1340 0 0 {name=l340 lab=m}
C {lab_pin.sym} 220 1310 0 1 {name=l341 lab=vlg}
C {lab_pin.sym} 220 1340 0 1 {name=l342 lab=vlg}
T {holds pr at vlg when parked: an unbiased diode left no Newton point} 290 1328 0 0 0.18 0.18 {}
T {----------------------------------------} 760 -320 0 0 0.22 0.22 {}
T {Comparator} 760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MT[7:0] l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 820 -170 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 820 -200 0 1 {name=l44 lab=vdda}
T {8 uA tail} 890 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 780 -60 0 0 {name=l46 lab=iin}
C {lab_pin.sym} 820 -30 0 1 {name=l47 lab=xa}
C {lab_pin.sym} 820 -60 0 1 {name=l48 lab=vdda}
T {W/L 32 for gm, 8 um2 as before; bodies on vdda limit kickback into vth} 890 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=M2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 780 80 0 0 {name=l50 lab=vth}
C {lab_pin.sym} 820 110 0 1 {name=l51 lab=xb}
C {lab_pin.sym} 820 80 0 1 {name=l52 lab=vdda}
T {same as M1} 890 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 220 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 780 220 0 0 {name=l54 lab=rb}
C {lab_pin.sym} 820 250 0 1 {name=l55 lab=xb}
C {lab_pin.sym} 820 220 0 1 {name=l56 lab=vdda}
T {holds xb up in the reset: falling trip 100 to 170 mV below vth} 890 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=ML1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l57 lab=xa}
C {lab_pin.sym} 780 360 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 820 390 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 360 0 1 {name=l60 lab=vss}
T {mirror load} 890 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=ML2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l61 lab=xb}
C {lab_pin.sym} 780 500 0 0 {name=l62 lab=xa}
C {lab_pin.sym} 820 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l64 lab=vss}
T {mirror load} 890 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=MHY l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l65 lab=hy}
C {lab_pin.sym} 780 640 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 820 670 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l68 lab=vss}
T {on rst like MSW at 1/27 of its W/L, so live at the DC point} 890 628 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=MHI l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l69 lab=xa}
C {lab_pin.sym} 780 780 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 820 810 0 1 {name=l71 lab=hy}
C {lab_pin.sym} 820 780 0 1 {name=l72 lab=vss}
T {bounds that hysteresis current at 1 uA} 890 768 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 920 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 1 {name=l73 lab=cs2}
C {lab_pin.sym} 780 920 0 0 {name=l74 lab=xb}
C {lab_pin.sym} 820 950 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 920 0 1 {name=l76 lab=vss}
T {W/L of ML2 on a quarter of its gate: small load on xb} 890 908 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1060 0 0 {name=MSC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l77 lab=out2}
C {lab_pin.sym} 780 1060 0 0 {name=l78 lab=vlg}
C {lab_pin.sym} 820 1090 0 1 {name=l79 lab=cs2}
C {lab_pin.sym} 820 1060 0 1 {name=l80 lab=vss}
T {cascode keeps the Miller load off xb} 890 1048 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MK[3:0] l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l81 lab=vlg}
C {lab_pin.sym} 780 1200 0 0 {name=l82 lab=pr}
C {lab_pin.sym} 820 1230 0 1 {name=l83 lab=out2}
C {lab_pin.sym} 820 1200 0 1 {name=l84 lab=vlg}
T {4 uA, output swings within vlg} 890 1188 0 0 0.18 0.18 {}
T {----------------------------------------} 1360 -320 0 0 0.22 0.22 {}
T {Comparator output and blanking gate} 1360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MC1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l85 lab=cmp}
C {lab_pin.sym} 1380 -200 0 0 {name=l86 lab=out2}
C {lab_pin.sym} 1420 -170 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l88 lab=vss}
T {cmp = not out2} 1490 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=MC1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l89 lab=vlg}
C {lab_pin.sym} 1380 -60 0 0 {name=l90 lab=out2}
C {lab_pin.sym} 1420 -30 0 1 {name=l91 lab=cmp}
C {lab_pin.sym} 1420 -60 0 1 {name=l92 lab=vlg}
T {trip near mid-vlg} 1490 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 80 0 0 {name=MG1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l93 lab=n1}
C {lab_pin.sym} 1380 80 0 0 {name=l94 lab=cmp}
C {lab_pin.sym} 1420 110 0 1 {name=l95 lab=g1}
C {lab_pin.sym} 1420 80 0 1 {name=l96 lab=vss}
T {n1 = nand(cmp, en)} 1490 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 220 0 0 {name=MG1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l97 lab=g1}
C {lab_pin.sym} 1380 220 0 0 {name=l98 lab=en}
C {lab_pin.sym} 1420 250 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1420 220 0 1 {name=l100 lab=vss}
T {same as MG1A} 1490 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 360 0 0 {name=MG1C l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l101 lab=vlg}
C {lab_pin.sym} 1380 360 0 0 {name=l102 lab=cmp}
C {lab_pin.sym} 1420 390 0 1 {name=l103 lab=n1}
C {lab_pin.sym} 1420 360 0 1 {name=l104 lab=vlg}
T {same as MG1A} 1490 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MG1D l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l105 lab=vlg}
C {lab_pin.sym} 1380 500 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1420 530 0 1 {name=l107 lab=n1}
C {lab_pin.sym} 1420 500 0 1 {name=l108 lab=vlg}
T {same as MG1A} 1490 488 0 0 0.18 0.18 {}
T {----------------------------------------} 1960 -320 0 0 0.22 0.22 {}
T {Reset switch} 1960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MSW l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l109 lab=iin}
C {lab_pin.sym} 1980 -200 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 2020 -170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2020 -200 0 1 {name=l112 lab=vss}
T {discharges 2.67 pF to under 1 mV within the shortest reset} 2090 -212 0 0 0.18 0.18 {}
T {----------------------------------------} 2560 -320 0 0 0.22 0.22 {}
T {Shortest reset and switch drive} 2560 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 2560 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=MSP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l113 lab=vlg}
C {lab_pin.sym} 2580 -200 0 0 {name=l114 lab=n1}
C {lab_pin.sym} 2620 -170 0 1 {name=l115 lab=s}
C {lab_pin.sym} 2620 -200 0 1 {name=l116 lab=vlg}
T {fires s while the comparator is high} 2690 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -60 0 0 {name=MSL l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -90 0 1 {name=l117 lab=vlg}
C {lab_pin.sym} 2580 -60 0 0 {name=l118 lab=lkb}
C {lab_pin.sym} 2620 -30 0 1 {name=l119 lab=s}
C {lab_pin.sym} 2620 -60 0 1 {name=l120 lab=vlg}
T {lockout holds the reset on} 2690 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 80 0 0 {name=MSD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 50 0 1 {name=l121 lab=s}
C {lab_pin.sym} 2580 80 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 2620 110 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2620 80 0 1 {name=l124 lab=vss}
T {about 4 uA: s falls a few ns after fire ends} 2690 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 220 0 0 {name=MQN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 190 0 1 {name=l125 lab=sb}
C {lab_pin.sym} 2580 220 0 0 {name=l126 lab=s}
C {lab_pin.sym} 2620 250 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2620 220 0 1 {name=l128 lab=vss}
T {sb = not s} 2690 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 360 0 0 {name=MQP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l129 lab=vlg}
C {lab_pin.sym} 2580 360 0 0 {name=l130 lab=s}
C {lab_pin.sym} 2620 390 0 1 {name=l131 lab=sb}
C {lab_pin.sym} 2620 360 0 1 {name=l132 lab=vlg}
T {same as MQN} 2690 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=MDN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l133 lab=rst}
C {lab_pin.sym} 2580 500 0 0 {name=l134 lab=sb}
C {lab_pin.sym} 2620 530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2620 500 0 1 {name=l136 lab=vss}
T {switch driver} 2690 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 640 0 0 {name=MDP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l137 lab=vlg}
C {lab_pin.sym} 2580 640 0 0 {name=l138 lab=sb}
C {lab_pin.sym} 2620 670 0 1 {name=l139 lab=rst}
C {lab_pin.sym} 2620 640 0 1 {name=l140 lab=vlg}
T {fast rise into the switch gate} 2690 628 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 780 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l141 lab=rb}
C {lab_pin.sym} 2580 780 0 0 {name=l142 lab=rst}
C {lab_pin.sym} 2620 810 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2620 780 0 1 {name=l144 lab=vss}
T {rb = not rst, high at the DC point} 2690 768 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 920 0 0 {name=MRP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 890 0 1 {name=l145 lab=vlg}
C {lab_pin.sym} 2580 920 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 2620 950 0 1 {name=l147 lab=rb}
C {lab_pin.sym} 2620 920 0 1 {name=l148 lab=vlg}
T {same as MRN} 2690 908 0 0 0.18 0.18 {}
T {----------------------------------------} 3160 -320 0 0 0.22 0.22 {}
T {Hold-off} 3160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 3160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -200 0 0 {name=MHC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l149 lab=vlg}
C {lab_pin.sym} 3180 -200 0 0 {name=l150 lab=pr}
C {lab_pin.sym} 3220 -170 0 1 {name=l151 lab=h1}
C {lab_pin.sym} 3220 -200 0 1 {name=l152 lab=vlg}
T {four MRD units in series, 0.25 uA} 3290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -60 0 0 {name=MHC2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -90 0 1 {name=l153 lab=h1}
C {lab_pin.sym} 3180 -60 0 0 {name=l154 lab=pr}
C {lab_pin.sym} 3220 -30 0 1 {name=l155 lab=h2}
C {lab_pin.sym} 3220 -60 0 1 {name=l156 lab=vlg}
T {same as MHC1} 3290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 80 0 0 {name=MHC3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 50 0 1 {name=l157 lab=h2}
C {lab_pin.sym} 3180 80 0 0 {name=l158 lab=pr}
C {lab_pin.sym} 3220 110 0 1 {name=l159 lab=h3}
C {lab_pin.sym} 3220 80 0 1 {name=l160 lab=vlg}
T {same as MHC1} 3290 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 220 0 0 {name=MHC4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 190 0 1 {name=l161 lab=h3}
C {lab_pin.sym} 3180 220 0 0 {name=l162 lab=pr}
C {lab_pin.sym} 3220 250 0 1 {name=l163 lab=h}
C {lab_pin.sym} 3220 220 0 1 {name=l164 lab=vlg}
T {same as MHC1, charges h after the reset} 3290 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 360 0 0 {name=MHDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l165 lab=hd}
C {lab_pin.sym} 3180 360 0 0 {name=l166 lab=rb}
C {lab_pin.sym} 3220 390 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3220 360 0 1 {name=l168 lab=vss}
T {hd = not rb, low at the DC point} 3290 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 500 0 0 {name=MHDP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 1 {name=l169 lab=vlg}
C {lab_pin.sym} 3180 500 0 0 {name=l170 lab=rb}
C {lab_pin.sym} 3220 530 0 1 {name=l171 lab=hd}
C {lab_pin.sym} 3220 500 0 1 {name=l172 lab=vlg}
T {same as MHDN} 3290 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 640 0 0 {name=MHD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 610 0 1 {name=l173 lab=h}
C {lab_pin.sym} 3180 640 0 0 {name=l174 lab=hd}
C {lab_pin.sym} 3220 670 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3220 640 0 1 {name=l176 lab=vss}
T {empties h during the reset} 3290 628 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3200 780 0 0 {name=CH w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 750 0 1 {name=l177 lab=h}
C {lab_pin.sym} 3200 810 0 1 {name=l178 lab=vss}
T {576 to 985 ns from empty to the MHN threshold over the corners, rate cap 1.0 to 1.7 MHz} 3290 768 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 920 0 0 {name=MHN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 890 0 1 {name=l179 lab=hb}
C {lab_pin.sym} 3180 920 0 0 {name=l180 lab=h}
C {lab_pin.sym} 3220 950 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3220 920 0 1 {name=l182 lab=vss}
T {ends the hold-off at its threshold} 3290 908 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1060 0 0 {name=MHL1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1030 0 1 {name=l183 lab=vlg}
C {lab_pin.sym} 3180 1060 0 0 {name=l184 lab=pr}
C {lab_pin.sym} 3220 1090 0 1 {name=l185 lab=k1}
C {lab_pin.sym} 3220 1060 0 1 {name=l186 lab=vlg}
T {four MRD units in series, 0.25 uA} 3290 1048 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1200 0 0 {name=MHL2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l187 lab=k1}
C {lab_pin.sym} 3180 1200 0 0 {name=l188 lab=pr}
C {lab_pin.sym} 3220 1230 0 1 {name=l189 lab=k2}
C {lab_pin.sym} 3220 1200 0 1 {name=l190 lab=vlg}
T {same as MHL1} 3290 1188 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1340 0 0 {name=MHL3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1310 0 1 {name=l191 lab=k2}
C {lab_pin.sym} 3180 1340 0 0 {name=l192 lab=pr}
C {lab_pin.sym} 3220 1370 0 1 {name=l193 lab=k3}
C {lab_pin.sym} 3220 1340 0 1 {name=l194 lab=vlg}
T {same as MHL1} 3290 1328 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1480 0 0 {name=MHL4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1450 0 1 {name=l195 lab=k3}
C {lab_pin.sym} 3180 1480 0 0 {name=l196 lab=pr}
C {lab_pin.sym} 3220 1510 0 1 {name=l197 lab=hb}
C {lab_pin.sym} 3220 1480 0 1 {name=l198 lab=vlg}
T {same as MHL1} 3290 1468 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1620 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1590 0 1 {name=l199 lab=en}
C {lab_pin.sym} 3180 1620 0 0 {name=l200 lab=hb}
C {lab_pin.sym} 3220 1650 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 3220 1620 0 1 {name=l202 lab=vss}
T {en = not hb} 3290 1608 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1760 0 0 {name=MEP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1730 0 1 {name=l203 lab=vlg}
C {lab_pin.sym} 3180 1760 0 0 {name=l204 lab=hb}
C {lab_pin.sym} 3220 1790 0 1 {name=l205 lab=en}
C {lab_pin.sym} 3220 1760 0 1 {name=l206 lab=vlg}
T {same as MEN} 3290 1748 0 0 0.18 0.18 {}
T {----------------------------------------} 3760 -320 0 0 0.22 0.22 {}
T {Rail lockout} 3760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 3760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -200 0 0 {name=MPL l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l207 lab=vdda}
C {lab_pin.sym} 3780 -200 0 0 {name=l208 lab=vdds}
C {lab_pin.sym} 3820 -170 0 1 {name=l209 lab=lkc}
C {lab_pin.sym} 3820 -200 0 1 {name=l210 lab=vdda}
T {conducts when vdds is 0.8 V below vdda} 3890 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -60 0 0 {name=MLC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -90 0 1 {name=l211 lab=lkc}
C {lab_pin.sym} 3780 -60 0 0 {name=l212 lab=pr}
C {lab_pin.sym} 3820 -30 0 1 {name=l213 lab=lkd}
C {lab_pin.sym} 3820 -60 0 1 {name=l214 lab=vdda}
T {cascode keeps MPL gate-drain under 3.3 V} 3890 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 80 0 0 {name=MND l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 50 0 1 {name=l215 lab=lkd}
C {lab_pin.sym} 3780 80 0 0 {name=l216 lab=lkd}
C {lab_pin.sym} 3820 110 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 3820 80 0 1 {name=l218 lab=vss}
T {mirror input} 3890 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 220 0 0 {name=MNM l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 190 0 1 {name=l219 lab=lkb}
C {lab_pin.sym} 3780 220 0 0 {name=l220 lab=lkd}
C {lab_pin.sym} 3820 250 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 3820 220 0 1 {name=l222 lab=vss}
T {pulls lkb low against 0.25 uA} 3890 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 360 0 0 {name=MLL1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 330 0 1 {name=l223 lab=vlg}
C {lab_pin.sym} 3780 360 0 0 {name=l224 lab=pr}
C {lab_pin.sym} 3820 390 0 1 {name=l225 lab=j1}
C {lab_pin.sym} 3820 360 0 1 {name=l226 lab=vlg}
T {four MRD units in series, 0.25 uA} 3890 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 500 0 0 {name=MLL2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 470 0 1 {name=l227 lab=j1}
C {lab_pin.sym} 3780 500 0 0 {name=l228 lab=pr}
C {lab_pin.sym} 3820 530 0 1 {name=l229 lab=j2}
C {lab_pin.sym} 3820 500 0 1 {name=l230 lab=vlg}
T {same as MLL1} 3890 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 640 0 0 {name=MLL3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 610 0 1 {name=l231 lab=j2}
C {lab_pin.sym} 3780 640 0 0 {name=l232 lab=pr}
C {lab_pin.sym} 3820 670 0 1 {name=l233 lab=j3}
C {lab_pin.sym} 3820 640 0 1 {name=l234 lab=vlg}
T {same as MLL1} 3890 628 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 780 0 0 {name=MLL4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 750 0 1 {name=l235 lab=j3}
C {lab_pin.sym} 3780 780 0 0 {name=l236 lab=pr}
C {lab_pin.sym} 3820 810 0 1 {name=l237 lab=lkb}
C {lab_pin.sym} 3820 780 0 1 {name=l238 lab=vlg}
T {same as MLL1} 3890 768 0 0 0.18 0.18 {}
T {----------------------------------------} 4360 -320 0 0 0.22 0.22 {}
T {Output stage on vddd} 4360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 4360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -200 0 0 {name=MO1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 1 {name=l239 lab=pulseb}
C {lab_pin.sym} 4380 -200 0 0 {name=l240 lab=rst}
C {lab_pin.sym} 4420 -170 0 1 {name=l241 lab=g7}
C {lab_pin.sym} 4420 -200 0 1 {name=l242 lab=vss}
T {pulseb = nand(rst, lkb, sense_en), held high in lockout and while parked} 4490 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -60 0 0 {name=MO1M l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -90 0 1 {name=l243 lab=g8}
C {lab_pin.sym} 4380 -60 0 0 {name=l244 lab=lkb}
C {lab_pin.sym} 4420 -30 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 4420 -60 0 1 {name=l246 lab=vss}
T {foot of the stack, so lkb's drift with vlg couples into vss and not into a floating node} 4490 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 80 0 0 {name=MO1P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 50 0 1 {name=l247 lab=vddd}
C {lab_pin.sym} 4380 80 0 0 {name=l248 lab=rst}
C {lab_pin.sym} 4420 110 0 1 {name=l249 lab=pulseb}
C {lab_pin.sym} 4420 80 0 1 {name=l250 lab=vddd}
T {wide for 1.08 V drive} 4490 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 220 0 0 {name=MO1Q l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 190 0 1 {name=l251 lab=vddd}
C {lab_pin.sym} 4380 220 0 0 {name=l252 lab=lkb}
C {lab_pin.sym} 4420 250 0 1 {name=l253 lab=pulseb}
C {lab_pin.sym} 4420 220 0 1 {name=l254 lab=vddd}
T {same as MO1P} 4490 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 360 0 0 {name=MO2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 330 0 1 {name=l255 lab=pulse}
C {lab_pin.sym} 4380 360 0 0 {name=l256 lab=pulseb}
C {lab_pin.sym} 4420 390 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 4420 360 0 1 {name=l258 lab=vss}
T {drives about 5 fF} 4490 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 500 0 0 {name=MO2P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 470 0 1 {name=l259 lab=vddd}
C {lab_pin.sym} 4380 500 0 0 {name=l260 lab=pulseb}
C {lab_pin.sym} 4420 530 0 1 {name=l261 lab=pulse}
C {lab_pin.sym} 4420 500 0 1 {name=l262 lab=vddd}
T {same as MO2N} 4490 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 640 0 0 {name=MO1E l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 610 0 1 {name=l900 lab=g7}
C {lab_pin.sym} 4380 640 0 0 {name=l901 lab=sense_en}
C {lab_pin.sym} 4420 670 0 1 {name=l902 lab=g8}
C {lab_pin.sym} 4420 640 0 1 {name=l903 lab=vss}
T {middle of the stack: sense_en at its own vddd levels gates the output} 4490 628 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 780 0 0 {name=MO1S l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 750 0 1 {name=l904 lab=vddd}
C {lab_pin.sym} 4380 780 0 0 {name=l905 lab=sense_en}
C {lab_pin.sym} 4420 810 0 1 {name=l906 lab=pulseb}
C {lab_pin.sym} 4420 780 0 1 {name=l907 lab=vddd}
T {holds pulse low while parked, through the vddd ramp too, whatever rst does; same as MO1P} 4490 768 0 0 0.18 0.18 {}
T {----------------------------------------} 4960 -320 0 0 0.22 0.22 {}
T {Mode level shifter} 4960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 4960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -200 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 1 {name=l263 lab=senb}
C {lab_pin.sym} 4980 -200 0 0 {name=l264 lab=sense_en}
C {lab_pin.sym} 5020 -170 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 5020 -200 0 1 {name=l266 lab=vss}
T {senb = not sense_en on vddd} 5090 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -60 0 0 {name=MIP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -90 0 1 {name=l267 lab=vddd}
C {lab_pin.sym} 4980 -60 0 0 {name=l268 lab=sense_en}
C {lab_pin.sym} 5020 -30 0 1 {name=l269 lab=senb}
C {lab_pin.sym} 5020 -60 0 1 {name=l270 lab=vddd}
T {same as MIN} 5090 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 80 0 0 {name=MLS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 50 0 1 {name=l271 lab=x1}
C {lab_pin.sym} 4980 80 0 0 {name=l272 lab=sense_en}
C {lab_pin.sym} 5020 110 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 5020 80 0 1 {name=l274 lab=vss}
T {overcomes MLP1 from 1.08 V at ss, -40 C} 5090 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 220 0 0 {name=MLS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 190 0 1 {name=l275 lab=x2}
C {lab_pin.sym} 4980 220 0 0 {name=l276 lab=senb}
C {lab_pin.sym} 5020 250 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 5020 220 0 1 {name=l278 lab=vss}
T {same as MLS1} 5090 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 360 0 0 {name=MLP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 330 0 1 {name=l279 lab=vlg}
C {lab_pin.sym} 4980 360 0 0 {name=l280 lab=x2}
C {lab_pin.sym} 5020 390 0 1 {name=l281 lab=x1}
C {lab_pin.sym} 5020 360 0 1 {name=l282 lab=vlg}
T {weak cross-coupled pull-up on vlg} 5090 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 500 0 0 {name=MLP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 470 0 1 {name=l283 lab=vlg}
C {lab_pin.sym} 4980 500 0 0 {name=l284 lab=x1}
C {lab_pin.sym} 5020 530 0 1 {name=l285 lab=x2}
C {lab_pin.sym} 5020 500 0 1 {name=l286 lab=vlg}
T {same as MLP1} 5090 488 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5000 640 0 0 {name=CX1 w=5u l=5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 5000 610 0 1 {name=l287 lab=x1}
C {lab_pin.sym} 5000 670 0 1 {name=l288 lab=vss}
T {keeps x1 within 0.3 V of vss through the sense_en edge} 5090 628 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5000 780 0 0 {name=CX2 w=5u l=5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 5000 750 0 1 {name=l289 lab=x2}
C {lab_pin.sym} 5000 810 0 1 {name=l290 lab=vss}
T {same as CX1} 5090 768 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 920 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 890 0 1 {name=l291 lab=mb}
C {lab_pin.sym} 4980 920 0 0 {name=l292 lab=x2}
C {lab_pin.sym} 5020 950 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 5020 920 0 1 {name=l294 lab=vss}
T {mb = not x2, high when parked} 5090 908 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 1060 0 0 {name=MBP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1030 0 1 {name=l295 lab=vlg}
C {lab_pin.sym} 4980 1060 0 0 {name=l296 lab=x2}
C {lab_pin.sym} 5020 1090 0 1 {name=l297 lab=mb}
C {lab_pin.sym} 5020 1060 0 1 {name=l298 lab=vlg}
T {same as MBN} 5090 1048 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 1200 0 0 {name=MMN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1170 0 1 {name=l299 lab=m}
C {lab_pin.sym} 4980 1200 0 0 {name=l300 lab=mb}
C {lab_pin.sym} 5020 1230 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 5020 1200 0 1 {name=l302 lab=vss}
T {m = not mb, high when counting} 5090 1188 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 1340 0 0 {name=MMP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1310 0 1 {name=l303 lab=vlg}
C {lab_pin.sym} 4980 1340 0 0 {name=l304 lab=mb}
C {lab_pin.sym} 5020 1370 0 1 {name=l305 lab=m}
C {lab_pin.sym} 5020 1340 0 1 {name=l306 lab=vlg}
T {same as MMN} 5090 1328 0 0 0.18 0.18 {}
T {----------------------------------------} 5560 -320 0 0 0.22 0.22 {}
T {Parking} 5560 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 5560 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -200 0 0 {name=MPK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 1 {name=l307 lab=iin}
C {lab_pin.sym} 5580 -200 0 0 {name=l308 lab=mb}
C {lab_pin.sym} 5620 -170 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 5620 -200 0 1 {name=l310 lab=vss}
T {holds iin at vss and takes the copy current} 5690 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -60 0 0 {name=MFO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -90 0 1 {name=l311 lab=vlg}
C {lab_pin.sym} 5580 -60 0 0 {name=l312 lab=m}
C {lab_pin.sym} 5620 -30 0 1 {name=l313 lab=out2}
C {lab_pin.sym} 5620 -60 0 1 {name=l314 lab=vlg}
T {holds the comparator output in its low state} 5690 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 80 0 0 {name=MFX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 50 0 1 {name=l315 lab=xb}
C {lab_pin.sym} 5580 80 0 0 {name=l316 lab=mb}
C {lab_pin.sym} 5620 110 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 5620 80 0 1 {name=l318 lab=vss}
T {holds xb at vss with the tail off} 5690 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 220 0 0 {name=MFL l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 190 0 1 {name=l319 lab=vlg}
C {lab_pin.sym} 5580 220 0 0 {name=l320 lab=m}
C {lab_pin.sym} 5620 250 0 1 {name=l321 lab=lkb}
C {lab_pin.sym} 5620 220 0 1 {name=l322 lab=vlg}
T {holds the lockout released} 5690 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 360 0 0 {name=MFH l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 330 0 1 {name=l323 lab=vlg}
C {lab_pin.sym} 5580 360 0 0 {name=l324 lab=m}
C {lab_pin.sym} 5620 390 0 1 {name=l325 lab=h}
C {lab_pin.sym} 5620 360 0 1 {name=l326 lab=vlg}
T {leaves the hold-off expired for the exit} 5690 348 0 0 0.18 0.18 {}
T {----------------------------------------} 6160 -320 0 0 0.22 0.22 {}
T {Integrator and wire loads} 6160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 6160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 6200 -200 0 0 {name=CI w=41.6u l=41.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 6200 -230 0 1 {name=l327 lab=iin}
C {lab_pin.sym} 6200 -170 0 1 {name=l328 lab=vss}
T {2.67 pF at iin with parasitics} 6290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 6200 -60 0 0 {name=CWIIN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 6200 -90 0 1 {name=l329 lab=iin}
C {lab_pin.sym} 6200 -30 0 1 {name=l330 lab=vss}
T {wire estimate} 6290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 6200 80 0 0 {name=CWVTH model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6200 50 0 1 {name=l331 lab=vth}
C {lab_pin.sym} 6200 110 0 1 {name=l332 lab=vss}
T {wire estimate} 6290 68 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 6200 220 0 0 {name=CWVBN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 6200 190 0 1 {name=l333 lab=vbn}
C {lab_pin.sym} 6200 250 0 1 {name=l334 lab=vss}
T {wire estimate} 6290 208 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 6200 360 0 0 {name=CWRST model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6200 330 0 1 {name=l335 lab=rst}
C {lab_pin.sym} 6200 390 0 1 {name=l336 lab=vss}
T {wire estimate} 6290 348 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 6200 500 0 0 {name=CWVLG model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6200 470 0 1 {name=l337 lab=vlg}
C {lab_pin.sym} 6200 530 0 1 {name=l338 lab=vss}
T {wire estimate} 6290 488 0 0 0.18 0.18 {}
