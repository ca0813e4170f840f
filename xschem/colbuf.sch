v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -900 -240 0 0 {name=p2 lab=OUT}
C {ipin.sym} -900 -180 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -900 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -900 -60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 300 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 270 0 1 {name=l1 lab=NBIAS}
C {lab_pin.sym} -720 300 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} -680 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -680 300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -550 300 0 0 {name=MNT l=8u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -530 270 0 1 {name=l5 lab=VPT}
C {lab_pin.sym} -570 300 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} -530 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -530 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -550 -200 0 0 {name=MPT l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -530 -170 0 1 {name=l9 lab=VPT}
C {lab_pin.sym} -570 -200 0 0 {name=l10 lab=VPT}
C {lab_pin.sym} -530 -230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -530 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=MNP l=8u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l13 lab=VCP}
C {lab_pin.sym} -420 300 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} -380 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=MPD l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 1 {name=l17 lab=VCP}
C {lab_pin.sym} -420 -200 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} -380 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -380 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 -200 0 0 {name=MPN l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -170 0 1 {name=l21 lab=VCN}
C {lab_pin.sym} -270 -200 0 0 {name=l22 lab=VPT}
C {lab_pin.sym} -230 -230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -230 -200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 300 0 0 {name=MND l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 270 0 1 {name=l25 lab=VCN}
C {lab_pin.sym} -270 300 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} -230 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -230 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP0 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} -20 -300 0 0 {name=l30 lab=VPT}
C {lab_pin.sym} 20 -330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -150 0 0 {name=MP1 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -120 0 1 {name=l33 lab=F1}
C {lab_pin.sym} -100 -150 0 0 {name=l34 lab=IN}
C {lab_pin.sym} -60 -180 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} -60 -150 0 1 {name=l36 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -150 0 0 {name=MP2 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -120 0 1 {name=l37 lab=F2}
C {lab_pin.sym} 60 -150 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 100 -180 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 100 -150 0 1 {name=l40 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN1 l=8u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l41 lab=F1}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 220 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 300 0 0 {name=MN2 l=8u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 270 0 1 {name=l45 lab=F2}
C {lab_pin.sym} 330 300 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 370 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 370 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l49 lab=X}
C {lab_pin.sym} 180 150 0 0 {name=l50 lab=VCN}
C {lab_pin.sym} 220 180 0 1 {name=l51 lab=F1}
C {lab_pin.sym} 220 150 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 150 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 120 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 330 150 0 0 {name=l54 lab=VCN}
C {lab_pin.sym} 370 180 0 1 {name=l55 lab=F2}
C {lab_pin.sym} 370 150 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l57 lab=M1}
C {lab_pin.sym} 180 -300 0 0 {name=l58 lab=X}
C {lab_pin.sym} 220 -330 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -300 0 0 {name=MP4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -270 0 1 {name=l61 lab=M2}
C {lab_pin.sym} 330 -300 0 0 {name=l62 lab=X}
C {lab_pin.sym} 370 -330 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 370 -300 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 1 {name=l65 lab=X}
C {lab_pin.sym} 180 -150 0 0 {name=l66 lab=VCP}
C {lab_pin.sym} 220 -180 0 1 {name=l67 lab=M1}
C {lab_pin.sym} 220 -150 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -150 0 0 {name=MP6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -120 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 330 -150 0 0 {name=l70 lab=VCP}
C {lab_pin.sym} 370 -180 0 1 {name=l71 lab=M2}
C {lab_pin.sym} 370 -150 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l73 lab=TAIL}
C {lab_pin.sym} 500 30 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 0 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l75 lab=F1}
C {lab_pin.sym} 560 30 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 0 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l77 lab=F2}
C {lab_pin.sym} 620 30 0 1 {name=l78 lab=VSS}
T {Bias: NBIAS diode 4/8 um takes the 5 uA from biasgen.
MNT, MNP 1.2/8 um copy 1.5 uA each.
MPT 20/2 um sets the tail gate VPT.} -760 380 0 0 0.25 0.25 {}
T {MPD 0.5/5 um: VCP sits about 0.5 V
below the mirror gate, so MP3/MP4
keep 0.5 V of Vsd at every corner.} -480 -330 0 0 0.25 0.25 {}
T {MND 0.5/10 um: VCN about 1.3 V holds the
folding nodes near 0.5 V, 0.15 V above
the sinks' saturation voltage.} -330 380 0 0 0.25 0.25 {}
T {Tail 80/2 um at 5.7 uA, weak inversion,
Vdsat 0.12 V: at ss, 3.0 V, 0 C it still has
0.22 V of Vsd with IN at 2.05 V.} -120 -420 0 0 0.25 0.25 {}
T {Input pair 50/1 um (W/L 50), deep weak inversion,
Vsg 0.73 V at ss 0 C, bulk on its own tail well.
100/2 um settled in 569 ns: its gate charge is
kicked into the DAC tree (up to 146 kohm)
while slewing. 50/1 um settles in 263 ns, offset sigma 1.4 mV.} -200 -60 0 0 0.25 0.25 {}
T {Sinks 5.6/8 um at 7 uA: long L keeps their
mismatch near 0.55 mV at the input.
Cascodes 4/1 um at 4.3 uA.} 160 380 0 0 0.25 0.25 {}
T {Mirror 4/4 um, cascodes 4/1 um,
slew 5.7 V/us both ways into 1 pF.} 160 -420 0 0 0.25 0.25 {}
T {Wire loads on the
tail and folding nodes} 480 60 0 0 0.25 0.25 {}
