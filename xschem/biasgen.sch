v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 -140 0 0 {name=p2 lab=NBIAS1}
C {opin.sym} -400 -80 0 0 {name=p3 lab=NBIAS2}
C {iopin.sym} -400 -20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=MN0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -220 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -180 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=PGATE}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=PGATE}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=PGATE}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l13 lab=NBIAS1}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=PGATE}
C {lab_pin.sym} 220 -130 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l17 lab=NBIAS2}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=PGATE}
C {lab_pin.sym} 420 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l21 lab=PGATE}
C {lab_pin.sym} 0 30 0 1 {name=l22 lab=VSS}
T {Bench current taken once, 4/4 um.
L = 4 um keeps each copy within 2.6%
(5.09 to 5.13 uA over 3.0 to 3.6 V).} -260 260 0 0 0.25 0.25 {}
T {PMOS 1:1 copies, 8/4 um,
one per buffer diode.} 120 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l23 lab=NBIAS1}
C {lab_pin.sym} 200 30 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l25 lab=NBIAS2}
C {lab_pin.sym} 400 30 0 1 {name=l26 lab=VSS}
T {Wire loads: gate line and
the runs to both buffers} 40 60 0 0 0.25 0.25 {}
