v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=IN}
C {opin.sym} 1560 -100 0 0 {name=p2 lab=OUT}
C {ipin.sym} 40 20 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} 40 -500 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 200 0 1 {name=p5 lab=VSS}
N 40 -500 420 -500 {}
N 420 -500 800 -500 {}
N 800 -500 1400 -500 {}
N 40 200 180 200 {}
N 180 200 420 200 {}
N 420 200 600 200 {}
N 600 200 740 200 {}
N 740 200 860 200 {}
N 860 200 1000 200 {}
N 1000 200 1400 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 1 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 20 180 20 {}
N 180 20 180 70 {}
N 180 20 260 20 {}
N 260 20 260 100 {}
N 220 100 260 100 {}
N 260 100 380 100 {}
N 180 130 180 160 {}
N 180 100 150 100 {}
N 150 100 150 160 {}
N 150 160 180 160 {}
N 180 160 180 200 {}
T {NBIAS diode, sinks the 5 uA from biasgen} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 130 420 160 {}
N 420 100 450 100 {}
N 450 100 450 160 {}
N 450 160 420 160 {}
N 420 160 420 200 {}
T {1.1 uA into the PMOS bias diode} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -400 0 1 {name=M3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -430 420 -460 {}
N 420 -400 390 -400 {}
N 390 -400 390 -460 {}
N 390 -460 420 -460 {}
N 420 -460 420 -500 {}
N 420 -370 420 -340 {}
N 420 -340 420 70 {}
N 420 -340 480 -340 {}
N 480 -340 480 -400 {}
N 460 -400 480 -400 {}
N 480 -400 760 -400 {}
C {lab_wire.sym} 620 -400 0 0 {name=l1 lab=PBIAS}
T {PMOS bias diode} 270 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -400 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -430 800 -460 {}
N 800 -400 830 -400 {}
N 830 -400 830 -460 {}
N 830 -460 800 -460 {}
N 800 -460 800 -500 {}
N 800 -370 800 -300 {}
T {tail 4.4 uA, W/L 20 keeps it
saturated with about 0.15 V} 740 -580 0 0 0.2 0.2 {}
N 600 -300 740 -300 {}
N 740 -300 800 -300 {}
N 800 -300 860 -300 {}
C {lab_wire.sym} 680 -300 0 0 {name=l2 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -200 0 0 {name=M5 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -240 600 200 {}
T {wire estimate, pair n-well included} 520 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 1 {name=M6 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 -300 740 -260 {}
N 740 -260 740 -230 {}
N 740 -200 770 -200 {}
N 770 -200 770 -260 {}
N 770 -260 740 -260 {}
N 680 -200 700 -200 {}
C {lab_pin.sym} 680 -200 0 0 {name=l3 lab=OUT}
N 740 -170 740 -20 {}
N 740 -20 740 20 {}
C {lab_wire.sym} 740 -100 0 0 {name=l4 lab=MIRROR}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 50 0 1 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 -300 860 -260 {}
N 860 -260 860 -230 {}
N 860 -200 830 -200 {}
N 830 -200 830 -260 {}
N 830 -260 860 -260 {}
N 900 -200 940 -200 {}
C {lab_pin.sym} 940 -200 0 1 {name=l5 lab=IN}
N 860 -170 860 -100 {}
N 860 -100 860 20 {}
T {pair 100u/2u (W/L 50) at 2.2 uA, deep weak inversion:
Vsg 0.72 V at ss and 0 C, so IN follows to 2.12 V at 3.0 V.
Own n-well on TAIL} 960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 50 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 -20 800 -20 {}
N 800 -20 800 50 {}
N 780 50 800 50 {}
N 800 50 820 50 {}
N 740 80 740 110 {}
N 740 50 710 50 {}
N 710 50 710 110 {}
N 710 110 740 110 {}
N 740 110 740 200 {}
T {NMOS mirror, strong inversion for low offset} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 50 0 0 {name=M9 l=2u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 80 860 110 {}
N 860 50 890 50 {}
N 890 50 890 110 {}
N 890 110 860 110 {}
N 860 110 860 200 {}
N 860 -100 1000 -100 {}
N 1000 -100 1100 -100 {}
C {lab_wire.sym} 940 -100 0 0 {name=l6 lab=FIRST}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -400 0 0 {name=M10 l=1u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -100 1000 100 {}
N 1000 160 1000 200 {}
T {wire estimate} 1010 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 -100 3 0 {name=R1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1100 -100 1150 -100 {}
N 1210 -100 1270 -100 {}
C {lab_wire.sym} 1250 -100 0 0 {name=l7 lab=ZERO}
T {20.7 kohm, above 1/gm of M9 (13.5 kohm at 9 uA,
3.3 kohm at 36 uA): left-half-plane zero near 5 MHz} 1020 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 3 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 1330 -100 1400 -100 {}
T {2 pF Miller cap: unity gain near 3 MHz,
so the lag on a 30 mV/us ramp is 1.4 mV} 1150 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 130 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N 1100 -100 1100 50 {}
N 1100 50 1360 50 {}
N 1400 80 1400 110 {}
N 1400 50 1430 50 {}
N 1430 50 1430 110 {}
N 1430 110 1400 110 {}
N 1400 110 1400 200 {}
T {16x the mirror W/L at 16x its current, so FIRST sits
at the mirror Vgs and the systematic offset is nil} 1200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -270 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
N 1400 -430 1400 -460 {}
N 1400 -400 1430 -400 {}
N 1430 -400 1430 -460 {}
N 1430 -460 1400 -460 {}
N 1400 -460 1400 -500 {}
N 1320 -400 1360 -400 {}
C {lab_pin.sym} 1320 -400 0 0 {name=l8 lab=PBIAS}
T {36 uA: the ramp line's 2 pF recovers through 1/gm of M9
in about 7 ns after the falling anodes kick it} 1300 -580 0 0 0.2 0.2 {}
N 1400 -370 1400 -100 {}
N 1400 -100 1400 20 {}
N 1400 -100 1560 -100 {}
