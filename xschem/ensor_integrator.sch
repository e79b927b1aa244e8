v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -40 -420 0 0 0.30 0.30 {}
T {ensor_integrator.sch  MIM integrator, comparator and reset timing} -40 -395 0 0 0.30 0.30 {}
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
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=pb}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
T {one vbn unit, 1 uA} 290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdda}
T {tail reference diode} 290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MNB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l9 lab=pr}
C {lab_pin.sym} 180 80 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 110 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=vss}
T {one vbn unit, 1 uA} 290 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MRD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l13 lab=vlg}
C {lab_pin.sym} 180 220 0 0 {name=l14 lab=pr}
C {lab_pin.sym} 220 250 0 1 {name=l15 lab=pr}
C {lab_pin.sym} 220 220 0 1 {name=l16 lab=vlg}
T {load reference diode on vlg} 290 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 360 0 0 {name=MLD[1:0] l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=vlg}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=vlg}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=vdda}
T {vlg 0.5 to 0.85 V below vdda keeps logic gates under 3.3 V} 290 348 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CLG w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l21 lab=vlg}
C {lab_pin.sym} 200 530 0 1 {name=l22 lab=vss}
T {1 pF holds vlg through each reset} 290 488 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 640 0 0 {name=CPR w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 610 0 1 {name=l23 lab=vlg}
C {lab_pin.sym} 200 670 0 1 {name=l24 lab=pr}
T {pr follows vlg steps, so MK current holds} 290 628 0 0 0.18 0.18 {}
T {----------------------------------------} 760 -320 0 0 0.22 0.22 {}
T {Comparator} 760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MT[7:0] l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=vdda}
T {8 uA tail: about 20 ns from crossing to reset} 890 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 780 -60 0 0 {name=l30 lab=iin}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=xa}
C {lab_pin.sym} 820 -60 0 1 {name=l32 lab=vdda}
T {bodies on vdda limit kickback into vth} 890 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 780 80 0 0 {name=l34 lab=vth}
C {lab_pin.sym} 820 110 0 1 {name=l35 lab=xb}
C {lab_pin.sym} 820 80 0 1 {name=l36 lab=vdda}
T {2 mV offset sigma, 0.35% of the threshold} 890 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 220 0 0 {name=ML1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l37 lab=xa}
C {lab_pin.sym} 780 220 0 0 {name=l38 lab=xa}
C {lab_pin.sym} 820 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l40 lab=vss}
T {mirror load} 890 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=ML2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l41 lab=xb}
C {lab_pin.sym} 780 360 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 820 390 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 360 0 1 {name=l44 lab=vss}
T {mirror load} 890 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l45 lab=cs2}
C {lab_pin.sym} 780 500 0 0 {name=l46 lab=xb}
C {lab_pin.sym} 820 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l48 lab=vss}
T {same as ML2 at the same 4 uA, no systematic offset} 890 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=MSC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l49 lab=out2}
C {lab_pin.sym} 780 640 0 0 {name=l50 lab=vlg}
C {lab_pin.sym} 820 670 0 1 {name=l51 lab=cs2}
C {lab_pin.sym} 820 640 0 1 {name=l52 lab=vss}
T {cascode keeps the Miller load off xb} 890 628 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=MK[3:0] l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l53 lab=vlg}
C {lab_pin.sym} 780 780 0 0 {name=l54 lab=pr}
C {lab_pin.sym} 820 810 0 1 {name=l55 lab=out2}
C {lab_pin.sym} 820 780 0 1 {name=l56 lab=vlg}
T {4 uA, output swings within vlg} 890 768 0 0 0.18 0.18 {}
T {----------------------------------------} 1360 -320 0 0 0.22 0.22 {}
T {Comparator output and blanking gate} 1360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MC1N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l57 lab=cmp}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=out2}
C {lab_pin.sym} 1420 -170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l60 lab=vss}
T {long to limit crowbar while out2 slews} 1490 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=MC1P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l61 lab=vlg}
C {lab_pin.sym} 1380 -60 0 0 {name=l62 lab=out2}
C {lab_pin.sym} 1420 -30 0 1 {name=l63 lab=cmp}
C {lab_pin.sym} 1420 -60 0 1 {name=l64 lab=vlg}
T {same as MC1N} 1490 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MG1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l77 lab=n1}
C {lab_pin.sym} 1380 500 0 0 {name=l78 lab=cmp}
C {lab_pin.sym} 1420 530 0 1 {name=l79 lab=g1}
C {lab_pin.sym} 1420 500 0 1 {name=l80 lab=vss}
T {n1 = nand(cmp, en)} 1490 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 640 0 0 {name=MG1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l81 lab=g1}
C {lab_pin.sym} 1380 640 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1420 670 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 640 0 1 {name=l84 lab=vss}
T {same as MG1A} 1490 628 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=MG1C l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l85 lab=vlg}
C {lab_pin.sym} 1380 780 0 0 {name=l86 lab=cmp}
C {lab_pin.sym} 1420 810 0 1 {name=l87 lab=n1}
C {lab_pin.sym} 1420 780 0 1 {name=l88 lab=vlg}
T {same as MG1A} 1490 768 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 920 0 0 {name=MG1D l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 890 0 1 {name=l89 lab=vlg}
C {lab_pin.sym} 1380 920 0 0 {name=l90 lab=en}
C {lab_pin.sym} 1420 950 0 1 {name=l91 lab=n1}
C {lab_pin.sym} 1420 920 0 1 {name=l92 lab=vlg}
T {same as MG1A} 1490 908 0 0 0.18 0.18 {}
T {----------------------------------------} 1960 -320 0 0 0.22 0.22 {}
T {Reset switch} 1960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MSW l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l157 lab=iin}
C {lab_pin.sym} 1980 -200 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 2020 -170 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2020 -200 0 1 {name=l160 lab=vss}
T {discharges 2.67 pF to under 1 mV within the shortest reset} 2090 -212 0 0 0.18 0.18 {}
T {----------------------------------------} 2560 -320 0 0 0.22 0.22 {}
T {Shortest reset and switch drive} 2560 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 2560 -280 0 0 0.22 0.22 {}
T {----------------------------------------} 3160 -320 0 0 0.22 0.22 {}
T {Hold-off} 3160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 3160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -200 0 0 {name=MHC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l189 lab=vlg}
C {lab_pin.sym} 3180 -200 0 0 {name=l190 lab=pr}
C {lab_pin.sym} 3220 -170 0 1 {name=l191 lab=h1}
C {lab_pin.sym} 3220 -200 0 1 {name=l192 lab=vlg}
T {four MRD units in series, 0.25 uA} 3290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -60 0 0 {name=MHC2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -90 0 1 {name=l193 lab=h1}
C {lab_pin.sym} 3180 -60 0 0 {name=l194 lab=pr}
C {lab_pin.sym} 3220 -30 0 1 {name=l195 lab=h2}
C {lab_pin.sym} 3220 -60 0 1 {name=l196 lab=vlg}
T {same as MHC1} 3290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 80 0 0 {name=MHC3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 50 0 1 {name=l197 lab=h2}
C {lab_pin.sym} 3180 80 0 0 {name=l198 lab=pr}
C {lab_pin.sym} 3220 110 0 1 {name=l199 lab=h3}
C {lab_pin.sym} 3220 80 0 1 {name=l200 lab=vlg}
T {same as MHC1} 3290 68 0 0 0.18 0.18 {}
T {----------------------------------------} 3760 -320 0 0 0.22 0.22 {}
T {Rail lockout} 3760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 3760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -200 0 0 {name=MPL l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l251 lab=vdda}
C {lab_pin.sym} 3780 -200 0 0 {name=l252 lab=vdds}
C {lab_pin.sym} 3820 -170 0 1 {name=l253 lab=lkd}
C {lab_pin.sym} 3820 -200 0 1 {name=l254 lab=vdda}
T {conducts when vdds is 0.8 V below vdda} 3890 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -60 0 0 {name=MND l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -90 0 1 {name=l255 lab=lkd}
C {lab_pin.sym} 3780 -60 0 0 {name=l256 lab=lkd}
C {lab_pin.sym} 3820 -30 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 3820 -60 0 1 {name=l258 lab=vss}
T {mirror input} 3890 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 80 0 0 {name=MNM l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 50 0 1 {name=l259 lab=lkb}
C {lab_pin.sym} 3780 80 0 0 {name=l260 lab=lkd}
C {lab_pin.sym} 3820 110 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 3820 80 0 1 {name=l262 lab=vss}
T {pulls lkb low against 0.25 uA} 3890 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 220 0 0 {name=MLL1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 190 0 1 {name=l263 lab=vlg}
C {lab_pin.sym} 3780 220 0 0 {name=l264 lab=pr}
C {lab_pin.sym} 3820 250 0 1 {name=l265 lab=j1}
C {lab_pin.sym} 3820 220 0 1 {name=l266 lab=vlg}
T {four MRD units in series, 0.25 uA} 3890 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 360 0 0 {name=MLL2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 330 0 1 {name=l267 lab=j1}
C {lab_pin.sym} 3780 360 0 0 {name=l268 lab=pr}
C {lab_pin.sym} 3820 390 0 1 {name=l269 lab=j2}
C {lab_pin.sym} 3820 360 0 1 {name=l270 lab=vlg}
T {same as MLL1} 3890 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 500 0 0 {name=MLL3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 470 0 1 {name=l271 lab=j2}
C {lab_pin.sym} 3780 500 0 0 {name=l272 lab=pr}
C {lab_pin.sym} 3820 530 0 1 {name=l273 lab=j3}
C {lab_pin.sym} 3820 500 0 1 {name=l274 lab=vlg}
T {same as MLL1} 3890 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 640 0 0 {name=MLL4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 610 0 1 {name=l275 lab=j3}
C {lab_pin.sym} 3780 640 0 0 {name=l276 lab=pr}
C {lab_pin.sym} 3820 670 0 1 {name=l277 lab=lkb}
C {lab_pin.sym} 3820 640 0 1 {name=l278 lab=vlg}
T {same as MLL1} 3890 628 0 0 0.18 0.18 {}
T {----------------------------------------} 4360 -320 0 0 0.22 0.22 {}
T {Output stage on vddd} 4360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 4360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -200 0 0 {name=MO1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 1 {name=l279 lab=pulseb}
C {lab_pin.sym} 4380 -200 0 0 {name=l280 lab=rst}
C {lab_pin.sym} 4420 -170 0 1 {name=l281 lab=g7}
C {lab_pin.sym} 4420 -200 0 1 {name=l282 lab=vss}
T {pulseb = nand(rst, lkb), held high in lockout} 4490 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -60 0 0 {name=MO1P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -90 0 1 {name=l283 lab=vddd}
C {lab_pin.sym} 4380 -60 0 0 {name=l284 lab=rst}
C {lab_pin.sym} 4420 -30 0 1 {name=l285 lab=pulseb}
C {lab_pin.sym} 4420 -60 0 1 {name=l286 lab=vddd}
T {wide for 1.08 V drive} 4490 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 80 0 0 {name=MO2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 50 0 1 {name=l287 lab=pulse}
C {lab_pin.sym} 4380 80 0 0 {name=l288 lab=pulseb}
C {lab_pin.sym} 4420 110 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 4420 80 0 1 {name=l290 lab=vss}
T {drives about 5 fF} 4490 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 220 0 0 {name=MO2P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 190 0 1 {name=l291 lab=vddd}
C {lab_pin.sym} 4380 220 0 0 {name=l292 lab=pulseb}
C {lab_pin.sym} 4420 250 0 1 {name=l293 lab=pulse}
C {lab_pin.sym} 4420 220 0 1 {name=l294 lab=vddd}
T {same as MO2N} 4490 208 0 0 0.18 0.18 {}
T {----------------------------------------} 4960 -320 0 0 0.22 0.22 {}
T {Integrator and wire loads} 4960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 4960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 5000 -200 0 0 {name=CI w=41.6u l=41.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 5000 -230 0 1 {name=l295 lab=iin}
C {lab_pin.sym} 5000 -170 0 1 {name=l296 lab=vss}
T {2.67 pF at iin with parasitics} 5090 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 5000 -60 0 0 {name=CWIIN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 5000 -90 0 1 {name=l297 lab=iin}
C {lab_pin.sym} 5000 -30 0 1 {name=l298 lab=vss}
T {wire estimate} 5090 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 5000 80 0 0 {name=CWVTH model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5000 50 0 1 {name=l299 lab=vth}
C {lab_pin.sym} 5000 110 0 1 {name=l300 lab=vss}
T {wire estimate} 5090 68 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 5000 220 0 0 {name=CWVBN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 5000 190 0 1 {name=l301 lab=vbn}
C {lab_pin.sym} 5000 250 0 1 {name=l302 lab=vss}
T {wire estimate} 5090 208 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 5000 360 0 0 {name=CWRST model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5000 330 0 1 {name=l303 lab=rst}
C {lab_pin.sym} 5000 390 0 1 {name=l304 lab=vss}
T {wire estimate} 5090 348 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 5000 500 0 0 {name=CWVLG model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5000 470 0 1 {name=l305 lab=vlg}
C {lab_pin.sym} 5000 530 0 1 {name=l306 lab=vss}
T {wire estimate} 5090 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 360 0 0 {name=MO1M l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 330 0 1 {name=l307 lab=g7}
C {lab_pin.sym} 4380 360 0 0 {name=l308 lab=lkb}
C {lab_pin.sym} 4420 390 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 4420 360 0 1 {name=l310 lab=vss}
T {series with MO1N, lkb gates the output} 4490 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 500 0 0 {name=MO1Q l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 470 0 1 {name=l311 lab=vddd}
C {lab_pin.sym} 4380 500 0 0 {name=l312 lab=lkb}
C {lab_pin.sym} 4420 530 0 1 {name=l313 lab=pulseb}
C {lab_pin.sym} 4420 500 0 1 {name=l314 lab=vddd}
T {same as MO1P} 4490 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=MSP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l901 lab=vlg}
C {lab_pin.sym} 2580 -200 0 0 {name=l902 lab=n1}
C {lab_pin.sym} 2620 -170 0 1 {name=l903 lab=s}
C {lab_pin.sym} 2620 -200 0 1 {name=l904 lab=vlg}
T {fires s while the comparator is high} 2690 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -60 0 0 {name=MSL l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -90 0 1 {name=l905 lab=vlg}
C {lab_pin.sym} 2580 -60 0 0 {name=l906 lab=lkb}
C {lab_pin.sym} 2620 -30 0 1 {name=l907 lab=s}
C {lab_pin.sym} 2620 -60 0 1 {name=l908 lab=vlg}
T {lockout holds the reset on} 2690 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 80 0 0 {name=MSD l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 50 0 1 {name=l909 lab=s}
C {lab_pin.sym} 2580 80 0 0 {name=l910 lab=vbn}
C {lab_pin.sym} 2620 110 0 1 {name=l911 lab=vss}
C {lab_pin.sym} 2620 80 0 1 {name=l912 lab=vss}
T {2 uA: s falls a few ns after fire ends} 2690 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 220 0 0 {name=MQN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 190 0 1 {name=l913 lab=sb}
C {lab_pin.sym} 2580 220 0 0 {name=l914 lab=s}
C {lab_pin.sym} 2620 250 0 1 {name=l915 lab=vss}
C {lab_pin.sym} 2620 220 0 1 {name=l916 lab=vss}
T {sb = not s} 2690 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 360 0 0 {name=MQP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l917 lab=vlg}
C {lab_pin.sym} 2580 360 0 0 {name=l918 lab=s}
C {lab_pin.sym} 2620 390 0 1 {name=l919 lab=sb}
C {lab_pin.sym} 2620 360 0 1 {name=l920 lab=vlg}
T {same as MQN} 2690 348 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=MDN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l921 lab=rst}
C {lab_pin.sym} 2580 500 0 0 {name=l922 lab=sb}
C {lab_pin.sym} 2620 530 0 1 {name=l923 lab=vss}
C {lab_pin.sym} 2620 500 0 1 {name=l924 lab=vss}
T {switch driver} 2690 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 640 0 0 {name=MDP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l925 lab=vlg}
C {lab_pin.sym} 2580 640 0 0 {name=l926 lab=sb}
C {lab_pin.sym} 2620 670 0 1 {name=l927 lab=rst}
C {lab_pin.sym} 2620 640 0 1 {name=l928 lab=vlg}
T {fast rise into the switch gate} 2690 628 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 780 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l929 lab=rb}
C {lab_pin.sym} 2580 780 0 0 {name=l930 lab=rst}
C {lab_pin.sym} 2620 810 0 1 {name=l931 lab=vss}
C {lab_pin.sym} 2620 780 0 1 {name=l932 lab=vss}
T {rb = not rst, high at the DC point} 2690 768 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 920 0 0 {name=MRP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 890 0 1 {name=l933 lab=vlg}
C {lab_pin.sym} 2580 920 0 0 {name=l934 lab=rst}
C {lab_pin.sym} 2620 950 0 1 {name=l935 lab=rb}
C {lab_pin.sym} 2620 920 0 1 {name=l936 lab=vlg}
T {same as MRN} 2690 908 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1060 0 0 {name=MPU l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1030 0 1 {name=l937 lab=vlg}
C {lab_pin.sym} 2580 1060 0 0 {name=l938 lab=rb}
C {lab_pin.sym} 2620 1090 0 1 {name=l939 lab=out2}
C {lab_pin.sym} 2620 1060 0 1 {name=l940 lab=vlg}
T {lifts out2 once the reset is full, so cmp falls early} 2690 1048 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 220 0 0 {name=MHC4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 190 0 1 {name=l941 lab=h3}
C {lab_pin.sym} 3180 220 0 0 {name=l942 lab=pr}
C {lab_pin.sym} 3220 250 0 1 {name=l943 lab=h}
C {lab_pin.sym} 3220 220 0 1 {name=l944 lab=vlg}
T {same as MHC1, charges h after the reset} 3290 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 640 0 0 {name=MHN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 610 0 1 {name=l951 lab=hb}
C {lab_pin.sym} 3180 640 0 0 {name=l952 lab=h}
C {lab_pin.sym} 3220 670 0 1 {name=l953 lab=vss}
C {lab_pin.sym} 3220 640 0 1 {name=l954 lab=vss}
T {ends the hold-off at its threshold} 3290 628 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 780 0 0 {name=MHL1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 750 0 1 {name=l955 lab=vlg}
C {lab_pin.sym} 3180 780 0 0 {name=l956 lab=pr}
C {lab_pin.sym} 3220 810 0 1 {name=l957 lab=k1}
C {lab_pin.sym} 3220 780 0 1 {name=l958 lab=vlg}
T {four MRD units in series, 0.25 uA} 3290 768 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 920 0 0 {name=MHL2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 890 0 1 {name=l959 lab=k1}
C {lab_pin.sym} 3180 920 0 0 {name=l960 lab=pr}
C {lab_pin.sym} 3220 950 0 1 {name=l961 lab=k2}
C {lab_pin.sym} 3220 920 0 1 {name=l962 lab=vlg}
T {same as MHL1} 3290 908 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1060 0 0 {name=MHL3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1030 0 1 {name=l963 lab=k2}
C {lab_pin.sym} 3180 1060 0 0 {name=l964 lab=pr}
C {lab_pin.sym} 3220 1090 0 1 {name=l965 lab=k3}
C {lab_pin.sym} 3220 1060 0 1 {name=l966 lab=vlg}
T {same as MHL1} 3290 1048 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1200 0 0 {name=MHL4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l967 lab=k3}
C {lab_pin.sym} 3180 1200 0 0 {name=l968 lab=pr}
C {lab_pin.sym} 3220 1230 0 1 {name=l969 lab=hb}
C {lab_pin.sym} 3220 1200 0 1 {name=l970 lab=vlg}
T {same as MHL1} 3290 1188 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1340 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1310 0 1 {name=l971 lab=en}
C {lab_pin.sym} 3180 1340 0 0 {name=l972 lab=hb}
C {lab_pin.sym} 3220 1370 0 1 {name=l973 lab=vss}
C {lab_pin.sym} 3220 1340 0 1 {name=l974 lab=vss}
T {en = not hb} 3290 1328 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1480 0 0 {name=MEP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1450 0 1 {name=l975 lab=vlg}
C {lab_pin.sym} 3180 1480 0 0 {name=l976 lab=hb}
C {lab_pin.sym} 3220 1510 0 1 {name=l977 lab=en}
C {lab_pin.sym} 3220 1480 0 1 {name=l978 lab=vlg}
T {same as MEN} 3290 1468 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1400 80 0 0 {name=CPF w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 50 0 1 {name=l981 lab=n1}
C {lab_pin.sym} 1400 110 0 1 {name=l982 lab=out2}
T {96 fF from n1: positive feedback on edges only; 24 fF left the extracted whole circuit resting at DC} 1490 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 360 0 0 {name=MHD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l991 lab=h}
C {lab_pin.sym} 3180 360 0 0 {name=l992 lab=rst}
C {lab_pin.sym} 3220 390 0 1 {name=l993 lab=vss}
C {lab_pin.sym} 3220 360 0 1 {name=l994 lab=vss}
T {empties h during the reset} 3290 348 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3200 500 0 0 {name=CH w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 470 0 1 {name=l995 lab=h}
C {lab_pin.sym} 3200 530 0 1 {name=l996 lab=vss}
T {576 to 985 ns from empty to the MHN threshold over the corners, rate cap 1.0 to 1.7 MHz} 3290 488 0 0 0.18 0.18 {}
