v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -40 -420 0 0 0.30 0.30 {}
T {ensor_startup.sch  Start-up released by a ratio of core currents} -40 -395 0 0 0.30 0.30 {}
T {============================================================} -40 -370 0 0 0.30 0.30 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdds}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vgp}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=vb}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vbn}
T {----------------------------------------} 160 -320 0 0 0.22 0.22 {}
T {Replica legs} 160 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 160 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MR l=25u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=det}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=vgp}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=vdds}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdds}
T {about 1/19 of MPA or MPB: the release ratio} 290 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MRH l=25u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=det}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=vgp}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=hys}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdds}
T {same as MR: doubles the pull-up while injecting} 290 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=MSW l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l9 lab=hys}
C {lab_pin.sym} 180 80 0 0 {name=l10 lab=kick}
C {lab_pin.sym} 220 50 0 1 {name=l11 lab=vdds}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=vdds}
T {on only while kick is low} 290 68 0 0 0.18 0.18 {}
T {----------------------------------------} 760 -320 0 0 0.22 0.22 {}
T {Weak pull-up} 760 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 760 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MS1 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l13 lab=vst}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=vst}
C {lab_pin.sym} 820 -230 0 1 {name=l15 lab=vdds}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=vdds}
T {diode of a 20 to 150 nA reference} 890 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=MS2 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 780 -60 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 -90 0 1 {name=l19 lab=vst}
C {lab_pin.sym} 820 -60 0 1 {name=l20 lab=vdds}
T {long: sets the reference, gate 3.0 V at most} 890 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=MS3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l21 lab=det}
C {lab_pin.sym} 780 80 0 0 {name=l22 lab=vst}
C {lab_pin.sym} 820 50 0 1 {name=l23 lab=vdds}
C {lab_pin.sym} 820 80 0 1 {name=l24 lab=vdds}
T {1/8 of MS1: holds det high with the core off} 890 68 0 0 0.18 0.18 {}
T {----------------------------------------} 1360 -320 0 0 0.22 0.22 {}
T {Replica diodes and clamp} 1360 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1360 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=QR[7:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1420 -230 0 1 {name=l25 lab=det}
C {lab_pin.sym} 1380 -200 0 0 {name=l26 lab=vb}
C {lab_pin.sym} 1420 -170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l28 lab=vss}
T {as Q1: 8 units, margin 5 when cold, 10 when hot} 1490 -212 0 0 0.18 0.18 {}
T {selft=0 as in the core} 1490 -197 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MCL l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l29 lab=vdds}
C {lab_pin.sym} 1380 -60 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=det}
C {lab_pin.sym} 1420 -60 0 1 {name=l32 lab=vss}
T {clamps det near 0.15 V, QR out of deep saturation} 1490 -72 0 0 0.18 0.18 {}
T {----------------------------------------} 1960 -320 0 0 0.22 0.22 {}
T {Injection} 1960 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 1960 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MKC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l33 lab=kick}
C {lab_pin.sym} 1980 -200 0 0 {name=l34 lab=vgp}
C {lab_pin.sym} 2020 -170 0 1 {name=l35 lab=kx}
C {lab_pin.sym} 2020 -200 0 1 {name=l36 lab=vss}
T {cascode: MKB drain below vgp once released} 2090 -212 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MKB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 1 {name=l37 lab=kx}
C {lab_pin.sym} 1980 -60 0 0 {name=l38 lab=det}
C {lab_pin.sym} 2020 -30 0 1 {name=l39 lab=vb}
C {lab_pin.sym} 2020 -60 0 1 {name=l40 lab=vss}
T {injects into vb: OTA sees vb above va} 2090 -72 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=MKD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l41 lab=kick}
C {lab_pin.sym} 1980 80 0 0 {name=l42 lab=kick}
C {lab_pin.sym} 2020 50 0 1 {name=l43 lab=vdds}
C {lab_pin.sym} 2020 80 0 1 {name=l44 lab=vdds}
T {diode carries the vb injection} 2090 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 220 0 0 {name=MKV l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 1980 220 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 2020 190 0 1 {name=l47 lab=vdds}
C {lab_pin.sym} 2020 220 0 1 {name=l48 lab=vdds}
T {1:1 copy into vbn: bias follows the injection} 2090 208 0 0 0.18 0.18 {}
T {----------------------------------------} 2560 -320 0 0 0.22 0.22 {}
T {Power-on coupling} 2560 -300 0 0 0.22 0.22 {}
T {----------------------------------------} 2560 -280 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -200 0 0 {name=CK w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 1 {name=l49 lab=det}
C {lab_pin.sym} 2600 -170 0 1 {name=l50 lab=vdds}
T {150 fF: det follows the supply ramp, injection starts early} 2690 -212 0 0 0.18 0.18 {}
