v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -40 -420 0 0 0.30 0.30 {}
T {ensor_ota.sch  Two-stage Miller OTA for the Banba core} -40 -395 0 0 0.30 0.30 {}
T {============================================================} -40 -370 0 0 0.30 0.30 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdds}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=inp}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 40 0 0 {name=p5 lab=out}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vbn}
T {----------------------------------------} 160 -320 0 0 0.22 0.22 {}
T {Bias} 160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MNB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=nbs}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
T {two stacked vbn units, 0.5 uA} 290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MNB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=nbs}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vss}
T {two stacked vbn units, 0.5 uA} 290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=MPB l=10u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 180 80 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 220 50 0 1 {name=l11 lab=vdds}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=vdds}
T {PMOS bias diode, leg density} 290 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MPC l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l13 lab=vcn}
C {lab_pin.sym} 180 220 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 220 190 0 1 {name=l15 lab=vdds}
C {lab_pin.sym} 220 220 0 1 {name=l16 lab=vdds}
T {0.25 uA for the cascode gate} 290 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 360 0 0 {name=MNC l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=vss}
T {long diode, vcn near 1.1 V} 290 348 0 0 0.18 0.18 {}
T {----------------------------------------} 760 -320 0 0 0.22 0.22 {}
T {Input pair} 760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MT l=10u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 820 -230 0 1 {name=l23 lab=vdds}
C {lab_pin.sym} 820 -200 0 1 {name=l24 lab=vdds}
T {tail 1.0 uA} 890 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=M1 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=f1}
C {lab_pin.sym} 780 -60 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 820 -90 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 820 -60 0 1 {name=l28 lab=tail}
T {200 um2 in weak inversion, 0.45 mV sigma} 890 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=M2 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l29 lab=f2}
C {lab_pin.sym} 780 80 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 820 50 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 820 80 0 1 {name=l32 lab=tail}
T {matched to M1} 890 68 0 0 0.18 0.18 {}
T {----------------------------------------} 1360 -320 0 0 0.22 0.22 {}
T {Folding} 1360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MN1[2:0] l=20u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l33 lab=f1}
C {lab_pin.sym} 1380 -200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1420 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l36 lab=vss}
T {three 60 um2 units, 1.0 uA} 1490 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MN2[2:0] l=20u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l37 lab=f2}
C {lab_pin.sym} 1380 -60 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1420 -30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -60 0 1 {name=l40 lab=vss}
T {matched to MN1} 1490 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 80 0 0 {name=MC1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l41 lab=g1}
C {lab_pin.sym} 1380 80 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 1420 110 0 1 {name=l43 lab=f1}
C {lab_pin.sym} 1420 80 0 1 {name=l44 lab=vss}
T {cascode, 0.13 V saturation} 1490 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 220 0 0 {name=MC2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 1380 220 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1420 250 0 1 {name=l47 lab=f2}
C {lab_pin.sym} 1420 220 0 1 {name=l48 lab=vss}
T {matched to MC1} 1490 208 0 0 0.18 0.18 {}
T {----------------------------------------} 1960 -320 0 0 0.22 0.22 {}
T {Load and output stage} 1960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MP1 l=8u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l49 lab=g1}
C {lab_pin.sym} 1980 -200 0 0 {name=l50 lab=g1}
C {lab_pin.sym} 2020 -230 0 1 {name=l51 lab=vdds}
C {lab_pin.sym} 2020 -200 0 1 {name=l52 lab=vdds}
T {mirror: 160 um2, density of MO} 2090 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -60 0 0 {name=MP2 l=8u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 1980 -60 0 0 {name=l54 lab=g1}
C {lab_pin.sym} 2020 -90 0 1 {name=l55 lab=vdds}
C {lab_pin.sym} 2020 -60 0 1 {name=l56 lab=vdds}
T {matched to MP1} 2090 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=MO l=8u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1980 80 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 2020 50 0 1 {name=l59 lab=vdds}
C {lab_pin.sym} 2020 80 0 1 {name=l60 lab=vdds}
T {weak inversion: gm well above the vbn feedback} 2090 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 220 0 0 {name=MOS[2:0] l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1980 220 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 2020 250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2020 220 0 1 {name=l64 lab=vss}
T {three vbn units, 3 uA: slews vgp down at start-up} 2090 208 0 0 0.18 0.18 {}
T {----------------------------------------} 2560 -320 0 0 0.22 0.22 {}
T {Compensation} 2560 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 2560 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2600 -200 0 0 {name=RZ w=0.5u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -230 0 1 {name=l65 lab=out}
C {lab_pin.sym} 2600 -170 0 1 {name=l66 lab=nz}
T {nulling resistor, 160 kohm} 2690 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -60 0 0 {name=CC w=44u l=44u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 -90 0 1 {name=l67 lab=n1}
C {lab_pin.sym} 2600 -30 0 1 {name=l68 lab=nz}
T {Miller 2.9 pF for 65 deg margin} 2690 -72 0 0 0.18 0.18 {}
