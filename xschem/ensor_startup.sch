v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -40 -420 0 0 0.30 0.30 {}
T {ensor_startup.sch  Start-up released by a diode current replica} -40 -395 0 0 0.30 0.30 {}
T {============================================================} -40 -370 0 0 0.30 0.30 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdds}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vb}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=vbn}
T {----------------------------------------} 160 -320 0 0 0.22 0.22 {}
T {Weak pull-up} 160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=vst}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vst}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=vdds}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdds}
T {diode keeps MS2 gate below 3.3 V} 290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MS2 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=vst}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdds}
T {long: 10 to 50 nA reference} 290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=MS3 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l9 lab=det}
C {lab_pin.sym} 180 80 0 0 {name=l10 lab=vst}
C {lab_pin.sym} 220 50 0 1 {name=l11 lab=vdds}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=vdds}
T {copies MS1 onto det, small drain load} 290 68 0 0 0.18 0.18 {}
T {----------------------------------------} 760 -320 0 0 0.22 0.22 {}
T {Replica and clamp} 760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 820 -230 0 1 {name=l13 lab=det}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 820 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=vss}
T {one Q1 unit: release near 20 nA, selft=0 as in the core} 890 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -60 0 0 {name=MCL l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l17 lab=vdds}
C {lab_pin.sym} 780 -60 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=det}
C {lab_pin.sym} 820 -60 0 1 {name=l20 lab=vss}
T {clamp keeps QR out of saturation} 890 -72 0 0 0.18 0.18 {}
T {----------------------------------------} 1360 -320 0 0 0.22 0.22 {}
T {Kick} 1360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MKN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l21 lab=vdds}
C {lab_pin.sym} 1380 -200 0 0 {name=l22 lab=det}
C {lab_pin.sym} 1420 -170 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 1420 -200 0 1 {name=l24 lab=vss}
T {lifts vbn, so the OTA sink can slew vgp} 1490 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MKB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l25 lab=kick}
C {lab_pin.sym} 1380 -60 0 0 {name=l26 lab=det}
C {lab_pin.sym} 1420 -30 0 1 {name=l27 lab=vb}
C {lab_pin.sym} 1420 -60 0 1 {name=l28 lab=vss}
T {injects into vb: OTA sees vb above va} 1490 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 80 0 0 {name=MKD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l29 lab=kick}
C {lab_pin.sym} 1380 80 0 0 {name=l30 lab=kick}
C {lab_pin.sym} 1420 50 0 1 {name=l31 lab=vdds}
C {lab_pin.sym} 1420 80 0 1 {name=l32 lab=vdds}
T {diode carries the vb injection} 1490 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 220 0 0 {name=MKV l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 1380 220 0 0 {name=l34 lab=kick}
C {lab_pin.sym} 1420 190 0 1 {name=l35 lab=vdds}
C {lab_pin.sym} 1420 220 0 1 {name=l36 lab=vdds}
T {1:1 copy into vbn: bias follows the injection, not the det level} 1490 208 0 0 0.18 0.18 {}
