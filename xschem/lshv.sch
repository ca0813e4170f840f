v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
T {IN inverted on VDDL, minimum thin oxide} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {4u/0.45u pull-downs overpower the
latch with only 1.08 V of gate drive (ss)} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M5 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=XB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {weak 0.5u/0.8u latch, loses to the
pull-down by a wide margin at ss and 3.6 V} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M6 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=X}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {2u/1u drivers: 0.4 ns edges into 20 fF,
under 1 ns into a 50 fF row line} -100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=OUTB}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=X}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=X}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
