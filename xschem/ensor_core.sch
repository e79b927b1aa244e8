v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -40 -420 0 0 0.30 0.30 {}
T {ensor_core.sch  Banba core with bipolar array and bias} -40 -395 0 0 0.30 0.30 {}
T {============================================================} -40 -370 0 0 0.30 0.30 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdds}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vgp}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=va}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vb}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vref}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vbn}
T {----------------------------------------} 160 -320 0 0 0.22 0.22 {}
T {Current legs} 160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPA l=10u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=da}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vgp}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=vdds}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdds}
T {leg: 80 um2 at 0.45 V overdrive, 0.2% match} 290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MPB l=10u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=db}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=vgp}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=vdds}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdds}
T {same as MPA} 290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=MPR l=10u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l9 lab=dr}
C {lab_pin.sym} 180 80 0 0 {name=l10 lab=vgp}
C {lab_pin.sym} 220 50 0 1 {name=l11 lab=vdds}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=vdds}
T {two legs into R3: halves R3 C for start-up} 290 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MPN l=10u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l13 lab=dn}
C {lab_pin.sym} 180 220 0 0 {name=l14 lab=vgp}
C {lab_pin.sym} 220 190 0 1 {name=l15 lab=vdds}
C {lab_pin.sym} 220 220 0 1 {name=l16 lab=vdds}
T {0.4 of a leg, 1.0 uA for vbn} 290 208 0 0 0.18 0.18 {}
T {----------------------------------------} 760 -320 0 0 0.22 0.22 {}
T {Cascodes} 760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MCA l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l17 lab=va}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 820 -230 0 1 {name=l19 lab=da}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=vdds}
T {wide and short: 0.16 V saturation} 890 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=MCB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 780 -60 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 820 -90 0 1 {name=l23 lab=db}
C {lab_pin.sym} 820 -60 0 1 {name=l24 lab=vdds}
T {wide and short: 0.16 V saturation} 890 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=MCR l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l25 lab=vref}
C {lab_pin.sym} 780 80 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 820 50 0 1 {name=l27 lab=dr}
C {lab_pin.sym} 820 80 0 1 {name=l28 lab=vdds}
T {scaled with MPR} 890 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 220 0 0 {name=MCN l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 780 220 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 820 190 0 1 {name=l31 lab=dn}
C {lab_pin.sym} 820 220 0 1 {name=l32 lab=vdds}
T {scaled with MPN} 890 208 0 0 0.18 0.18 {}
T {----------------------------------------} 1360 -320 0 0 0.22 0.22 {}
T {Cascode gate and NMOS bias} 1360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MCD l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l33 lab=vcp}
C {lab_pin.sym} 1380 -200 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 1420 -230 0 1 {name=l35 lab=vdds}
C {lab_pin.sym} 1420 -200 0 1 {name=l36 lab=vdds}
T {long diode: vcp 1.5 to 1.8 V below vdds} 1490 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MNC1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l37 lab=vcp}
C {lab_pin.sym} 1380 -60 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1420 -30 0 1 {name=l39 lab=ncs}
C {lab_pin.sym} 1420 -60 0 1 {name=l40 lab=vss}
T {two stacked units, 0.5 uA} 1490 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 80 0 0 {name=MNC2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l41 lab=ncs}
C {lab_pin.sym} 1380 80 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1420 110 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 80 0 1 {name=l44 lab=vss}
T {two stacked units, 0.5 uA} 1490 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 220 0 0 {name=MND l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 1380 220 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1420 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1420 220 0 1 {name=l48 lab=vss}
T {bias unit shared with the sensor} 1490 208 0 0 0.18 0.18 {}
T {----------------------------------------} 1960 -320 0 0 0.22 0.22 {}
T {Resistors} 1960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=R1 w=1u l=207u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -230 0 1 {name=l49 lab=va}
C {lab_pin.sym} 2000 -170 0 1 {name=l50 lab=ve}
T {PTAT: 6 units of 34.5u, R2/R1 = 7.83 for zero TC} 2090 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2000 -60 0 0 {name=R2A w=1u l=1621.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -90 0 1 {name=l51 lab=va}
C {lab_pin.sym} 2000 -30 0 1 {name=l52 lab=vss}
T {CTAT: 47 units, interdigitated with R2B} 2090 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2000 80 0 0 {name=R2B w=1u l=1621.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 50 0 1 {name=l53 lab=vb}
C {lab_pin.sym} 2000 110 0 1 {name=l54 lab=vss}
T {CTAT: 47 units, interdigitated with R2A} 2090 68 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2000 220 0 0 {name=R3[1:0] w=1u l=931.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 190 0 1 {name=l55 lab=vref}
C {lab_pin.sym} 2000 250 0 1 {name=l56 lab=vss}
T {two strings of 27 units in parallel: 0.6 V at 5 uA} 2090 208 0 0 0.18 0.18 {}
T {----------------------------------------} 2560 -320 0 0 0.22 0.22 {}
T {Bipolar array} 2560 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 2560 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 2600 -200 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2620 -230 0 1 {name=l57 lab=vb}
C {lab_pin.sym} 2580 -200 0 0 {name=l58 lab=vb}
C {lab_pin.sym} 2620 -170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2620 -200 0 1 {name=l60 lab=vss}
T {8 units, each its own area draw} 2690 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 2600 -60 0 0 {name=Q2[63:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2620 -90 0 1 {name=l61 lab=ve}
C {lab_pin.sym} 2580 -60 0 0 {name=l62 lab=ve}
C {lab_pin.sym} 2620 -30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2620 -60 0 1 {name=l64 lab=vss}
T {64 units, 8 times Q1} 2690 -72 0 0 0.18 0.18 {}
T {selft=0 on every unit: self-heating is under 1 mK at 0.3 uA,} 2690 -40 0 0 0.18 0.18 {}
T {and the thermal node stalls the operating point} 2690 -25 0 0 0.18 0.18 {}
T {----------------------------------------} 3160 -320 0 0 0.22 0.22 {}
T {Decoupling} 3160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 3160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -200 0 0 {name=CREF[1:0] w=44u l=44u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3200 -230 0 1 {name=l65 lab=vref}
C {lab_pin.sym} 3200 -170 0 1 {name=l66 lab=vss}
T {5.8 pF against comparator kickback} 3290 -212 0 0 0.18 0.18 {}
