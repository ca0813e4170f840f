v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 20 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 600 -60 0 0 {name=p2 lab=NBIAS1}
C {opin.sym} 600 -120 0 0 {name=p3 lab=NBIAS2}
C {iopin.sym} -400 -400 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 200 0 1 {name=p5 lab=VSS}
N -400 -400 0 -400 {}
N 0 -400 30 -400 {}
N 30 -400 220 -400 {}
N 220 -400 250 -400 {}
N 250 -400 420 -400 {}
N 420 -400 450 -400 {}
N -400 200 -230 200 {}
N -230 200 -200 200 {}
N -200 200 0 200 {}
N 0 200 30 200 {}
N 30 200 100 200 {}
N 100 200 220 200 {}
N 220 200 420 200 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -180 100 0 1 {name=MN0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 20 -200 20 {}
N -200 20 -100 20 {}
N -200 70 -200 20 {}
N -100 20 -100 100 {}
N -160 100 -100 100 {}
N -100 100 -40 100 {}
N -200 130 -200 200 {}
N -200 100 -230 100 {}
N -230 100 -230 200 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 100 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 -200 0 70 {}
N 0 130 0 200 {}
N 0 100 30 100 {}
N 30 100 30 200 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -20 -300 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -330 0 -400 {}
N 0 -300 30 -300 {}
N 30 -300 30 -400 {}
N -40 -300 -60 -300 {}
N -60 -300 -60 -240 {}
N -60 -240 0 -240 {}
N 0 -270 0 -240 {}
N 0 -240 0 -200 {}
N 0 -200 100 -200 {}
N 100 -200 160 -200 {}
N 160 -200 360 -200 {}
C {lab_wire.sym} 60 -200 0 0 {name=l1 lab=PGATE}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 160 -200 160 -300 {}
N 160 -300 180 -300 {}
N 220 -330 220 -400 {}
N 220 -300 250 -300 {}
N 250 -300 250 -400 {}
N 220 -270 220 -60 {}
N 220 -60 220 -30 {}
N 220 -60 600 -60 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 360 -200 360 -300 {}
N 360 -300 380 -300 {}
N 420 -330 420 -400 {}
N 420 -300 450 -300 {}
N 450 -300 450 -400 {}
N 420 -270 420 -120 {}
N 420 -120 420 -30 {}
N 420 -120 600 -120 {}

C {sg13g2_pr/cap_cpara.sym} 100 0 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
N 100 -200 100 -30 {}
N 100 30 100 200 {}
C {sg13g2_pr/cap_cpara.sym} 220 0 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
N 220 30 220 200 {}
C {sg13g2_pr/cap_cpara.sym} 420 0 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
N 420 30 420 200 {}

T {Bench current taken once, 4/4 um.
L = 4 um keeps each copy within 2.6%
(5.09 to 5.13 uA over 3.0 to 3.6 V).} -300 230 0 0 0.25 0.25 {}
T {PMOS 1:1 copies, 8/4 um,
one per buffer diode.} 160 -480 0 0 0.25 0.25 {}
T {Wire loads: gate line and
the runs to both buffers} 120 230 0 0 0.25 0.25 {}
