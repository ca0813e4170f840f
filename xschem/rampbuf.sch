v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {NBIAS diode, sinks the 5 uA from biasgen} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=PBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {1.1 uA into the PMOS bias diode} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=PBIAS}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {PMOS bias diode} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {tail 4.4 uA, W/L 20 keeps it
saturated with about 0.15 V} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M5 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=MIRROR}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=TAIL}
T {pair 100u/2u (W/L 50) at 2.2 uA, deep weak inversion:
Vsg 0.72 V at ss and 0 C, so IN follows to 2.12 V at 3.0 V.
Own n-well on TAIL} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M6 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=FIRST}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=MIRROR}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=MIRROR}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {NMOS mirror, strong inversion for low offset} -100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=FIRST}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=MIRROR}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=FIRST}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {4x the mirror W/L at 4x its current, so FIRST sits
at the mirror Vgs and the systematic offset is nil} 700 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M10 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=PBIAS}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VDD}
T {9 uA: 7 uA lowered the output pole
and gave 55 deg at ff with 2 pF} 1100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l41 lab=FIRST}
C {lab_pin.sym} 1600 330 0 1 {name=l42 lab=ZERO}
T {20.7 kohm, above 1/gm of M9 (13.5 kohm): left-half-plane
zero near 5 MHz, 66 deg at ff instead of 47 deg with 10 kohm} 1500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l43 lab=ZERO}
C {lab_pin.sym} 2000 330 0 1 {name=l44 lab=OUT}
T {2 pF Miller cap: unity gain near 3 MHz,
so the lag on a 30 mV/us ramp is 1.4 mV} 1900 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l45 lab=FIRST}
C {lab_pin.sym} 0 630 0 1 {name=l46 lab=VSS}
T {wire estimate} -100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 400 630 0 1 {name=l48 lab=VSS}
T {wire estimate, pair n-well included} 300 660 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 80 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
