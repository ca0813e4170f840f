v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -150 0 0 {name=p1 lab=IN}
C {opin.sym} 1120 -150 0 0 {name=p2 lab=OUT}
C {opin.sym} 1500 -150 0 0 {name=p3 lab=OUTB}
C {iopin.sym} 40 -400 0 1 {name=p4 lab=VDDL}
C {iopin.sym} 40 -500 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 200 0 1 {name=p6 lab=VSS}
N 40 -500 600 -500 {}
N 600 -500 800 -500 {}
N 800 -500 1040 -500 {}
N 1040 -500 1400 -500 {}
N 40 -400 220 -400 {}
N 40 200 220 200 {}
N 220 200 600 200 {}
N 600 200 800 200 {}
N 800 200 1040 200 {}
N 1040 200 1400 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -330 220 -360 {}
N 220 -300 250 -300 {}
N 250 -300 250 -360 {}
N 250 -360 220 -360 {}
N 220 -360 220 -400 {}
T {IN inverted on VDDL, minimum thin oxide} 260 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 30 220 60 {}
N 220 0 250 0 {}
N 250 0 250 60 {}
N 250 60 220 60 {}
N 220 60 220 200 {}
N 40 -150 140 -150 {}
N 180 -300 140 -300 {}
N 140 -300 140 -150 {}
N 140 -150 140 0 {}
N 140 0 180 0 {}
N 220 -270 220 -150 {}
N 220 -150 220 -30 {}
N 220 -150 500 -150 {}
N 500 -150 500 50 {}
N 500 50 560 50 {}
C {lab_wire.sym} 300 -150 0 0 {name=l1 lab=INB}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 50 0 1 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 -380 600 -410 {}
N 600 -350 570 -350 {}
N 570 -350 570 -410 {}
N 570 -410 600 -410 {}
N 600 -410 600 -500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 50 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 -380 800 -410 {}
N 800 -350 830 -350 {}
N 830 -350 830 -410 {}
N 830 -410 800 -410 {}
N 800 -410 800 -500 {}
T {weak 0.5u/0.8u latch, loses to the
pull-down by a wide margin at ss and 3.6 V} 560 -580 0 0 0.2 0.2 {}
N 640 -350 660 -350 {}
N 660 -350 660 -200 {}
N 660 -200 800 -200 {}
N 760 -350 740 -350 {}
N 740 -350 740 -250 {}
N 740 -250 600 -250 {}
N 600 -320 600 -250 {}
N 600 -250 600 20 {}
N 800 -320 800 -200 {}
N 800 -200 800 20 {}
C {lab_wire.sym} 620 -250 0 0 {name=l2 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -350 0 0 {name=M5 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 80 600 110 {}
N 600 50 630 50 {}
N 630 50 630 110 {}
N 630 110 600 110 {}
N 600 110 600 200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -350 0 1 {name=M6 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 80 800 110 {}
N 800 50 770 50 {}
N 770 50 770 110 {}
N 770 110 800 110 {}
N 800 110 800 200 {}
N 840 50 880 50 {}
C {lab_pin.sym} 880 50 0 1 {name=l3 lab=IN}
T {4u/0.45u pull-downs overpower the
latch with only 1.08 V of gate drive (ss)} 560 230 0 0 0.2 0.2 {}
N 800 -200 960 -200 {}
C {lab_wire.sym} 900 -200 0 0 {name=l4 lab=XB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -350 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1040 -380 1040 -410 {}
N 1040 -350 1070 -350 {}
N 1070 -350 1070 -410 {}
N 1070 -410 1040 -410 {}
N 1040 -410 1040 -500 {}
T {2u/1u drivers: 0.4 ns edges into 20 fF,
under 1 ns into a 50 fF row line} 1000 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 50 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 80 1040 110 {}
N 1040 50 1070 50 {}
N 1070 50 1070 110 {}
N 1070 110 1040 110 {}
N 1040 110 1040 200 {}
N 1000 -350 960 -350 {}
N 960 -350 960 -200 {}
N 960 -200 960 50 {}
N 960 50 1000 50 {}
N 1040 -320 1040 -150 {}
N 1040 -150 1040 20 {}
N 1040 -150 1120 -150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -350 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 -380 1400 -410 {}
N 1400 -350 1430 -350 {}
N 1430 -350 1430 -410 {}
N 1430 -410 1400 -410 {}
N 1400 -410 1400 -500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 50 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 80 1400 110 {}
N 1400 50 1430 50 {}
N 1430 50 1430 110 {}
N 1430 110 1400 110 {}
N 1400 110 1400 200 {}
N 1360 -350 1320 -350 {}
N 1320 -350 1320 -150 {}
N 1320 -150 1320 50 {}
N 1320 50 1360 50 {}
N 1280 -150 1320 -150 {}
C {lab_pin.sym} 1280 -150 0 0 {name=l5 lab=X}
N 1400 -320 1400 -150 {}
N 1400 -150 1400 20 {}
N 1400 -150 1500 -150 {}
