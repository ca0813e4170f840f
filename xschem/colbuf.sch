v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 -300 0 0 {name=p1 lab=IN}
C {opin.sym} 1000 -290 0 0 {name=p2 lab=OUT}
C {ipin.sym} -1000 -100 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -1000 -600 0 1 {name=p4 lab=VDD}
C {iopin.sym} -1000 80 0 1 {name=p5 lab=VSS}
N -1000 -600 -700 -600 {}
N -700 -600 -670 -600 {}
N -670 -600 -550 -600 {}
N -550 -600 -520 -600 {}
N -520 -600 -320 -600 {}
N -320 -600 -290 -600 {}
N -290 -600 0 -600 {}
N 0 -600 30 -600 {}
N 30 -600 370 -600 {}
N 370 -600 400 -600 {}
N 400 -600 800 -600 {}
N 800 -600 830 -600 {}
N -1000 80 -860 80 {}
N -860 80 -830 80 {}
N -830 80 -700 80 {}
N -700 80 -670 80 {}
N -670 80 -520 80 {}
N -520 80 -490 80 {}
N -490 80 -320 80 {}
N -320 80 -290 80 {}
N -290 80 240 80 {}
N 240 80 370 80 {}
N 370 80 400 80 {}
N 400 80 800 80 {}
N 800 80 830 80 {}
N 830 80 900 80 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -880 -20 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1000 -100 -920 -100 {}
N -920 -100 -860 -100 {}
N -860 -100 -760 -100 {}
N -760 -100 -580 -100 {}
N -920 -100 -920 -20 {}
N -920 -20 -900 -20 {}
N -860 -50 -860 -100 {}
N -860 10 -860 80 {}
N -860 -20 -830 -20 {}
N -830 -20 -830 80 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -540 -20 0 0 {name=MNT l=8u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -580 -100 -580 -20 {}
N -580 -20 -560 -20 {}
N -520 10 -520 80 {}
N -520 -20 -490 -20 {}
N -490 -20 -490 80 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -500 -500 0 1 {name=MPT l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -520 -530 -520 -600 {}
N -520 -500 -550 -500 {}
N -550 -500 -550 -600 {}
N -520 -470 -520 -440 {}
N -520 -440 -520 -50 {}
N -480 -500 -460 -500 {}
N -460 -500 -460 -440 {}
N -520 -440 -460 -440 {}
N -460 -440 -60 -440 {}
C {lab_wire.sym} -200 -440 0 0 {name=l1 lab=VPT}

C {sg13g2_pr/sg13_hv_nmos.sym} -720 -20 0 0 {name=MNP l=8u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -760 -100 -760 -20 {}
N -760 -20 -740 -20 {}
N -700 10 -700 80 {}
N -700 -20 -670 -20 {}
N -670 -20 -670 80 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -720 -500 0 0 {name=MPD l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -700 -530 -700 -600 {}
N -700 -500 -670 -500 {}
N -670 -500 -670 -600 {}
N -700 -470 -700 -440 {}
N -700 -440 -700 -50 {}
N -740 -500 -760 -500 {}
N -760 -500 -760 -440 {}
N -760 -440 -700 -440 {}
C {lab_wire.sym} -730 -440 0 0 {name=l2 lab=VCP}

C {sg13g2_pr/sg13_hv_pmos.sym} -340 -500 0 0 {name=MPN l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -460 -500 -360 -500 {}
N -320 -530 -320 -600 {}
N -320 -500 -290 -500 {}
N -290 -500 -290 -600 {}
N -320 -470 -320 -80 {}
N -320 -80 -320 -50 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -340 -20 0 0 {name=MND l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -360 -20 -380 -20 {}
N -380 -20 -380 -80 {}
N -380 -80 -320 -80 {}
N -320 10 -320 80 {}
N -320 -20 -290 -20 {}
N -290 -20 -290 80 {}
C {lab_wire.sym} -350 -80 0 0 {name=l3 lab=VCN}


C {sg13g2_pr/sg13_hv_pmos.sym} -20 -500 0 0 {name=MP0 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N -60 -440 -60 -500 {}
N -60 -500 -40 -500 {}
N 0 -530 0 -600 {}
N 0 -500 30 -500 {}
N 30 -500 30 -600 {}
N 0 -470 0 -400 {}
N -140 -400 -110 -400 {}
N -110 -400 0 -400 {}
N 0 -400 110 -400 {}
N 110 -400 140 -400 {}
C {lab_wire.sym} -60 -400 0 0 {name=l4 lab=TAIL}

C {sg13g2_pr/sg13_hv_pmos.sym} -160 -300 0 0 {name=MP1 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N -240 -300 -180 -300 {}
N -140 -330 -140 -400 {}
N -140 -300 -110 -300 {}
N -110 -300 -110 -400 {}
N -140 -270 -140 -80 {}
N -140 -80 240 -80 {}
N 240 -80 400 -80 {}
C {lab_wire.sym} 100 -80 0 0 {name=l5 lab=F1}

C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 1 {name=MP2 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 -300 220 -300 {}
C {lab_pin.sym} 220 -300 0 1 {name=l6 lab=OUT}
N 140 -330 140 -400 {}
N 140 -300 110 -300 {}
N 110 -300 110 -400 {}
N 140 -270 140 -140 {}
N 140 -140 800 -140 {}
C {lab_wire.sym} 620 -140 0 0 {name=l7 lab=F2}

C {sg13g2_pr/sg13_hv_nmos.sym} 420 -20 0 1 {name=MN1 l=8u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 -80 400 -50 {}
N 440 -20 480 -20 {}
C {lab_pin.sym} 480 -20 0 1 {name=l8 lab=NBIAS}
N 400 10 400 80 {}
N 400 -20 370 -20 {}
N 370 -20 370 80 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 780 -20 0 0 {name=MN2 l=8u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 -110 800 -50 {}
N 760 -20 720 -20 {}
C {lab_pin.sym} 720 -20 0 0 {name=l9 lab=NBIAS}
N 800 10 800 80 {}
N 800 -20 830 -20 {}
N 830 -20 830 80 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 420 -200 0 1 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 -290 400 -230 {}
N 440 -200 480 -200 {}
C {lab_pin.sym} 480 -200 0 1 {name=l10 lab=VCN}
N 400 -170 400 -80 {}
N 400 -200 320 -200 {}
C {lab_pin.sym} 320 -200 0 0 {name=l11 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 780 -200 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 -290 800 -230 {}
N 760 -200 720 -200 {}
C {lab_pin.sym} 720 -200 0 0 {name=l12 lab=VCN}
N 800 -170 800 -140 {}
N 800 -140 800 -110 {}
N 800 -200 880 -200 {}
C {lab_pin.sym} 880 -200 0 1 {name=l13 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 420 -500 0 1 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -530 400 -600 {}
N 400 -500 370 -500 {}
N 370 -500 370 -600 {}
N 400 -470 400 -410 {}
C {lab_wire.sym} 400 -440 0 0 {name=l14 lab=M1}
N 440 -500 560 -500 {}
N 560 -500 760 -500 {}
N 560 -500 560 -290 {}
N 400 -290 560 -290 {}
C {lab_wire.sym} 500 -290 0 0 {name=l15 lab=X}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 -500 0 0 {name=MP4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -530 800 -600 {}
N 800 -500 830 -500 {}
N 830 -500 830 -600 {}
N 800 -470 800 -410 {}
C {lab_wire.sym} 800 -440 0 0 {name=l16 lab=M2}

C {sg13g2_pr/sg13_hv_pmos.sym} 420 -380 0 1 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -350 400 -290 {}
N 440 -380 480 -380 {}
C {lab_pin.sym} 480 -380 0 1 {name=l17 lab=VCP}
N 400 -380 320 -380 {}
C {lab_pin.sym} 320 -380 0 0 {name=l18 lab=VDD}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 -380 0 0 {name=MP6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -350 800 -290 {}
N 800 -290 1000 -290 {}
N 760 -380 720 -380 {}
C {lab_pin.sym} 720 -380 0 0 {name=l19 lab=VCP}
N 800 -380 880 -380 {}
C {lab_pin.sym} 880 -380 0 1 {name=l20 lab=VDD}

C {sg13g2_pr/cap_cpara.sym} 0 -340 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
N 0 -400 0 -370 {}
N 0 -310 0 -280 {}
C {lab_pin.sym} 0 -280 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 -20 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
N 240 -80 240 -50 {}
N 240 10 240 80 {}
C {sg13g2_pr/cap_cpara.sym} 900 -80 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
N 800 -110 900 -110 {}
N 900 -50 900 80 {}

T {Bias: NBIAS diode 4/8 um takes the 5 uA from biasgen.
MNT, MNP 1.2/8 um copy 1.5 uA each.
MPT 20/2 um sets the tail gate VPT.} -960 110 0 0 0.25 0.25 {}
T {MPD 0.5/5 um: VCP sits about 0.5 V
below the mirror gate, so MP3/MP4
keep 0.5 V of Vsd at every corner.} -840 -700 0 0 0.25 0.25 {}
T {MND 0.5/10 um: VCN about 1.3 V holds the
folding nodes near 0.5 V, 0.15 V above
the sinks' saturation voltage.} -500 110 0 0 0.25 0.25 {}
T {Tail 80/2 um at 5.7 uA, weak inversion,
Vdsat 0.12 V: at ss, 3.0 V, 0 C it still has
0.22 V of Vsd with IN at 2.05 V.} -200 -700 0 0 0.25 0.25 {}
T {Input pair 50/1 um (W/L 50), deep weak inversion,
Vsg 0.73 V at ss 0 C, bulk on its own tail well.
100/2 um settled in 569 ns: its gate charge is
kicked into the DAC tree (up to 146 kohm)
while slewing. 50/1 um settles in 263 ns, offset sigma 1.4 mV.} -180 110 0 0 0.25 0.25 {}
T {Sinks 5.6/8 um at 7 uA: long L keeps their
mismatch near 0.55 mV at the input.
Cascodes 4/1 um at 4.3 uA.} 360 110 0 0 0.25 0.25 {}
T {Mirror 4/4 um, cascodes 4/1 um,
slew 5.7 V/us both ways into 1 pF.} 360 -700 0 0 0.25 0.25 {}
T {Wire loads on the
tail and folding nodes} 860 110 0 0 0.25 0.25 {}
