v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {String: 256 rppd units of 1 x 3.6 um, about 1 kohm each.
Tap k sits k units above VREFL, so code 0 gives VREFL
and code 255 gives VREFH less one LSB.
Units of 0.5 x 1.7 um had the same resistance, but their
mismatch gave up to 0.48 LSB of INL. Four times the area
brings it to 0.23 LSB.} -1180 120 0 0 0.3 0.3 {}
T {Upper half: PMOS switches 2 / 0.45 um with the n-well on VREFH.
On a VDD well the 1.9 V of Vsb nearly turned off the 1.4 V taps
(1.1 Mohm at code 128). Now code 128 sees 128 kohm (146 kohm at slow).} -560 -560 0 0 0.3 0.3 {}
T {Lower half: NMOS switches 1 / 0.45 um. Taps of 0.8 to 1.4 V leave a Vgs of 1.6 V
or more at VDD 3.0 V, and code 127 sees 85 kohm (97 kohm at slow) with the string.} -560 450 0 0 0.3 0.3 {}
T {Each level of a half tree is one arrayed instance. The two switches
of a pair share a drain, so the drain bus names every node twice
(L1[63:0]*2), and the gates alternate (64*(B0,BB0)) so that the
odd tap of each pair is chosen when its bit is 1.} -560 -60 0 0 0.3 0.3 {}
T {Root transmission gates 2 / 0.45 um,
B7 picks the half.} 1520 -400 0 0 0.3 0.3 {}
T {Estimated wire loads: the output line
to colbuf and the two half-tree roots} 1990 100 0 0 0.3 0.3 {}
N -600 -400 -440 -400 {lab=VREFH}
N -440 -400 -140 -400 {lab=VREFH}
N -140 -400 160 -400 {lab=VREFH}
N 160 -400 460 -400 {lab=VREFH}
N 460 -400 760 -400 {lab=VREFH}
N 760 -400 1060 -400 {lab=VREFH}
N 1060 -400 1360 -400 {lab=VREFH}
N -480 -300 -440 -300 {lab=VREFH}
N -440 -400 -440 -300 {lab=VREFH}
N -180 -300 -140 -300 {lab=VREFH}
N -140 -400 -140 -300 {lab=VREFH}
N 120 -300 160 -300 {lab=VREFH}
N 160 -400 160 -300 {lab=VREFH}
N 420 -300 460 -300 {lab=VREFH}
N 460 -400 460 -300 {lab=VREFH}
N 720 -300 760 -300 {lab=VREFH}
N 760 -400 760 -300 {lab=VREFH}
N 1020 -300 1060 -300 {lab=VREFH}
N 1060 -400 1060 -300 {lab=VREFH}
N 1320 -300 1360 -300 {lab=VREFH}
N 1360 -400 1360 -300 {lab=VREFH}
N -600 400 -440 400 {lab=VSS}
N -440 400 -140 400 {lab=VSS}
N -140 400 160 400 {lab=VSS}
N 160 400 460 400 {lab=VSS}
N 460 400 760 400 {lab=VSS}
N 760 400 1060 400 {lab=VSS}
N 1060 400 1360 400 {lab=VSS}
N 1360 400 1450 400 {lab=VSS}
N -480 300 -440 300 {lab=VSS}
N -440 300 -440 400 {lab=VSS}
N -180 300 -140 300 {lab=VSS}
N -140 300 -140 400 {lab=VSS}
N 120 300 160 300 {lab=VSS}
N 160 300 160 400 {lab=VSS}
N 420 300 460 300 {lab=VSS}
N 460 300 460 400 {lab=VSS}
N 720 300 760 300 {lab=VSS}
N 760 300 760 400 {lab=VSS}
N 1020 300 1060 300 {lab=VSS}
N 1060 300 1060 400 {lab=VSS}
N 1320 300 1360 300 {lab=VSS}
N 1360 300 1360 400 {lab=VSS}
N 1450 290 1450 400 {lab=VSS}
N -800 -70 -800 -30 {bus=true lab=VREFH,TAP[255:1]}
N -800 30 -800 70 {bus=true lab=TAP[255:1],VREFL}
N -480 -350 -480 -330 {bus=true lab=TAP[255:128]}
N -560 -350 -480 -350 {bus=true lab=TAP[255:128]}
N -560 -300 -520 -300 {lab=64*(BB0,B0)}
N -480 -270 -480 -240 {bus=true lab=H1[63:0]*2}
N -480 -240 -420 -240 {bus=true lab=H1[63:0]*2}
N -180 -350 -180 -330 {bus=true lab=H1[63:0]}
N -260 -350 -180 -350 {bus=true lab=H1[63:0]}
N -260 -300 -220 -300 {lab=32*(BB1,B1)}
N -180 -270 -180 -240 {bus=true lab=H2[31:0]*2}
N -180 -240 -120 -240 {bus=true lab=H2[31:0]*2}
N 120 -350 120 -330 {bus=true lab=H2[31:0]}
N 40 -350 120 -350 {bus=true lab=H2[31:0]}
N 40 -300 80 -300 {lab=16*(BB2,B2)}
N 120 -270 120 -240 {bus=true lab=H3[15:0]*2}
N 120 -240 180 -240 {bus=true lab=H3[15:0]*2}
N 420 -350 420 -330 {bus=true lab=H3[15:0]}
N 340 -350 420 -350 {bus=true lab=H3[15:0]}
N 340 -300 380 -300 {lab=8*(BB3,B3)}
N 420 -270 420 -240 {bus=true lab=H4[7:0]*2}
N 420 -240 480 -240 {bus=true lab=H4[7:0]*2}
N 720 -350 720 -330 {bus=true lab=H4[7:0]}
N 640 -350 720 -350 {bus=true lab=H4[7:0]}
N 640 -300 680 -300 {lab=4*(BB4,B4)}
N 720 -270 720 -240 {bus=true lab=H5[3:0]*2}
N 720 -240 780 -240 {bus=true lab=H5[3:0]*2}
N 1020 -350 1020 -330 {bus=true lab=H5[3:0]}
N 940 -350 1020 -350 {bus=true lab=H5[3:0]}
N 940 -300 980 -300 {lab=2*(BB5,B5)}
N 1020 -270 1020 -240 {bus=true lab=H6[1:0]*2}
N 1020 -240 1080 -240 {bus=true lab=H6[1:0]*2}
N 1320 -350 1320 -330 {bus=true lab=H6[1:0]}
N 1240 -350 1320 -350 {bus=true lab=H6[1:0]}
N 1240 -300 1280 -300 {lab=BB6,B6}
N 1320 -270 1320 -230 {lab=HIGH}
N 1320 -230 1820 -230 {lab=HIGH}
N -480 330 -480 350 {bus=true lab=TAP[127:1],VREFL}
N -560 350 -480 350 {bus=true lab=TAP[127:1],VREFL}
N -560 300 -520 300 {lab=64*(B0,BB0)}
N -480 240 -480 270 {bus=true lab=L1[63:0]*2}
N -480 240 -420 240 {bus=true lab=L1[63:0]*2}
N -180 330 -180 350 {bus=true lab=L1[63:0]}
N -260 350 -180 350 {bus=true lab=L1[63:0]}
N -260 300 -220 300 {lab=32*(B1,BB1)}
N -180 240 -180 270 {bus=true lab=L2[31:0]*2}
N -180 240 -120 240 {bus=true lab=L2[31:0]*2}
N 120 330 120 350 {bus=true lab=L2[31:0]}
N 40 350 120 350 {bus=true lab=L2[31:0]}
N 40 300 80 300 {lab=16*(B2,BB2)}
N 120 240 120 270 {bus=true lab=L3[15:0]*2}
N 120 240 180 240 {bus=true lab=L3[15:0]*2}
N 420 330 420 350 {bus=true lab=L3[15:0]}
N 340 350 420 350 {bus=true lab=L3[15:0]}
N 340 300 380 300 {lab=8*(B3,BB3)}
N 420 240 420 270 {bus=true lab=L4[7:0]*2}
N 420 240 480 240 {bus=true lab=L4[7:0]*2}
N 720 330 720 350 {bus=true lab=L4[7:0]}
N 640 350 720 350 {bus=true lab=L4[7:0]}
N 640 300 680 300 {lab=4*(B4,BB4)}
N 720 240 720 270 {bus=true lab=L5[3:0]*2}
N 720 240 780 240 {bus=true lab=L5[3:0]*2}
N 1020 330 1020 350 {bus=true lab=L5[3:0]}
N 940 350 1020 350 {bus=true lab=L5[3:0]}
N 940 300 980 300 {lab=2*(B5,BB5)}
N 1020 240 1020 270 {bus=true lab=L6[1:0]*2}
N 1020 240 1080 240 {bus=true lab=L6[1:0]*2}
N 1320 330 1320 350 {bus=true lab=L6[1:0]}
N 1240 350 1320 350 {bus=true lab=L6[1:0]}
N 1240 300 1280 300 {lab=B6,BB6}
N 1320 230 1320 270 {lab=LOW}
N 1320 230 1820 230 {lab=LOW}
N 1580 170 1960 170 {lab=OUT}
N 1960 0 1960 170 {lab=OUT}
N 1580 -170 1960 -170 {lab=OUT}
N 1960 -170 1960 0 {lab=OUT}
N 1960 0 2100 0 {lab=OUT}
N 1580 -200 1640 -200 {lab=VSS}
N 1580 200 1640 200 {lab=VSS}
N 1820 -200 1880 -200 {lab=VDD}
N 1820 200 1880 200 {lab=VDD}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=VREFH}
C {ipin.sym} -1120 100 0 0 {name=p2 lab=VREFL}
C {ipin.sym} -1120 -160 0 0 {name=p3 lab=B[7..0]}
C {ipin.sym} -1120 -120 0 0 {name=p4 lab=BB[7..0]}
C {opin.sym} 2100 0 0 0 {name=p5 lab=OUT}
C {iopin.sym} 2100 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 400 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} -800 0 0 0 {name=R[255:0] w=1u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -70 0 0 {name=l1 lab=VREFH,TAP[255:1]}
C {lab_pin.sym} -800 70 0 0 {name=l2 lab=TAP[255:1],VREFL}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -300 0 0 {name=MP0[127:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -350 0 0 {name=l3 lab=TAP[255:128]}
C {lab_pin.sym} -560 -300 0 0 {name=l4 lab=64*(BB0,B0)}
C {lab_pin.sym} -420 -240 0 1 {name=l5 lab=H1[63:0]*2}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MP1[63:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -350 0 0 {name=l6 lab=H1[63:0]}
C {lab_pin.sym} -260 -300 0 0 {name=l7 lab=32*(BB1,B1)}
C {lab_pin.sym} -120 -240 0 1 {name=l8 lab=H2[31:0]*2}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MP2[31:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -350 0 0 {name=l9 lab=H2[31:0]}
C {lab_pin.sym} 40 -300 0 0 {name=l10 lab=16*(BB2,B2)}
C {lab_pin.sym} 180 -240 0 1 {name=l11 lab=H3[15:0]*2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP3[15:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -350 0 0 {name=l12 lab=H3[15:0]}
C {lab_pin.sym} 340 -300 0 0 {name=l13 lab=8*(BB3,B3)}
C {lab_pin.sym} 480 -240 0 1 {name=l14 lab=H4[7:0]*2}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MP4[7:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -350 0 0 {name=l15 lab=H4[7:0]}
C {lab_pin.sym} 640 -300 0 0 {name=l16 lab=4*(BB4,B4)}
C {lab_pin.sym} 780 -240 0 1 {name=l17 lab=H5[3:0]*2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP5[3:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -350 0 0 {name=l18 lab=H5[3:0]}
C {lab_pin.sym} 940 -300 0 0 {name=l19 lab=2*(BB5,B5)}
C {lab_pin.sym} 1080 -240 0 1 {name=l20 lab=H6[1:0]*2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MP6[1:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -350 0 0 {name=l21 lab=H6[1:0]}
C {lab_pin.sym} 1240 -300 0 0 {name=l22 lab=BB6,B6}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 300 0 0 {name=MN0[127:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -560 350 0 0 {name=l23 lab=TAP[127:1],VREFL}
C {lab_pin.sym} -560 300 0 0 {name=l24 lab=64*(B0,BB0)}
C {lab_pin.sym} -420 240 0 1 {name=l25 lab=L1[63:0]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=MN1[63:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -260 350 0 0 {name=l26 lab=L1[63:0]}
C {lab_pin.sym} -260 300 0 0 {name=l27 lab=32*(B1,BB1)}
C {lab_pin.sym} -120 240 0 1 {name=l28 lab=L2[31:0]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MN2[31:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 350 0 0 {name=l29 lab=L2[31:0]}
C {lab_pin.sym} 40 300 0 0 {name=l30 lab=16*(B2,BB2)}
C {lab_pin.sym} 180 240 0 1 {name=l31 lab=L3[15:0]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN3[15:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 350 0 0 {name=l32 lab=L3[15:0]}
C {lab_pin.sym} 340 300 0 0 {name=l33 lab=8*(B3,BB3)}
C {lab_pin.sym} 480 240 0 1 {name=l34 lab=L4[7:0]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MN4[7:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 350 0 0 {name=l35 lab=L4[7:0]}
C {lab_pin.sym} 640 300 0 0 {name=l36 lab=4*(B4,BB4)}
C {lab_pin.sym} 780 240 0 1 {name=l37 lab=L5[3:0]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MN5[3:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 350 0 0 {name=l38 lab=L5[3:0]}
C {lab_pin.sym} 940 300 0 0 {name=l39 lab=2*(B5,BB5)}
C {lab_pin.sym} 1080 240 0 1 {name=l40 lab=L6[1:0]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MN6[1:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 350 0 0 {name=l41 lab=L6[1:0]}
C {lab_pin.sym} 1240 300 0 0 {name=l42 lab=B6,BB6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -200 2 1 {name=MNROOTH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -200 0 0 {name=l43 lab=B7}
C {lab_pin.sym} 1640 -200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MPROOTH l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l45 lab=BB7}
C {lab_pin.sym} 1880 -200 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=MNROOTL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l47 lab=BB7}
C {lab_pin.sym} 1640 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 2 1 {name=MPROOTL l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l49 lab=B7}
C {lab_pin.sym} 1880 200 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2020 30 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2020 60 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1450 260 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_wire.sym} 1390 230 0 0 {name=l53 lab=LOW}
C {sg13g2_pr/cap_cpara.sym} 1450 -200 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_wire.sym} 1390 -230 0 0 {name=l54 lab=HIGH}
C {lab_pin.sym} 1450 -170 0 0 {name=l52 lab=VSS}
