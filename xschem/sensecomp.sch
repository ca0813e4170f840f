v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
T {CLK inverted on VDDL} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=SHIFTB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {2u/0.45u pull-downs beat the 0.3u/0.8u
latch with 1.08 V of gate drive} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=SHIFT}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M5 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=SHIFTB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=SHIFT}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {weak latch of the clock shifter} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M6 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=SHIFT}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=SHIFTB}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=CLKH}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=SHIFTB}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {CLKH driver: about 1 ns edges into the
tail and the four precharge gates} -100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=CLKH}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=SHIFTB}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=CLKH}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {tail 1u: decides in 2 ns at ss
with 0.2 V of input} 700 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=P}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {inputs 1u/0.45u: offset is far inside
the 0.2 V margin, so kept small for power} 1100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=REF}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=P}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
T {regenerating pair, minimum for power} 1900 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=Q}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M14 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 420 570 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {regenerating pair, minimum for power} 300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M15 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=OUTP}
C {lab_pin.sym} 820 570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M16 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=CLKH}
C {lab_pin.sym} 1220 570 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VDD}
T {precharge, minimum} 1100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=M17 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=CLKH}
C {lab_pin.sym} 1620 570 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=M18 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l69 lab=P}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=CLKH}
C {lab_pin.sym} 2020 570 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M19 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=Q}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=CLKH}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=M20 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l77 lab=HOLD}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=OUTP}
C {lab_pin.sym} 420 870 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VDD}
T {NAND set-reset latch holds the decision
while CLK is low} 300 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=M21 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l81 lab=HOLD}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=HOLDB}
C {lab_pin.sym} 820 870 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=M22 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=HOLD}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=OUTP}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=SET}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=M23 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l89 lab=SET}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=HOLDB}
C {lab_pin.sym} 1620 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=M24 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l93 lab=HOLDB}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=OUTN}
C {lab_pin.sym} 2020 870 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M25 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=HOLDB}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=HOLD}
C {lab_pin.sym} 20 1170 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M26 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l101 lab=HOLDB}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=OUTN}
C {lab_pin.sym} 420 1230 0 1 {name=l103 lab=RESET}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=M27 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l105 lab=RESET}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=HOLD}
C {lab_pin.sym} 820 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=M28 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l109 lab=OUTL}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=HOLD}
C {lab_pin.sym} 1220 1170 0 1 {name=l111 lab=VDDL}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=VDDL}
T {thick oxide on VDDL takes the VDD-level
HOLD and gives 0 to VDDL} 1100 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=M29 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l113 lab=OUTL}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=HOLD}
C {lab_pin.sym} 1620 1230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=OUTL}
C {lab_pin.sym} 2020 1170 0 1 {name=l119 lab=VDDL}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=VDDL}
T {output inverter on VDDL} 1900 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=OUT}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=OUTL}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R1 w=0.5u l=97u b=19 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 400 1530 0 1 {name=l126 lab=REF}
T {2 x 1.0 Mohm rppd, 1.65 uA at 3.3 V} 300 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=R2 w=0.5u l=97u b=19 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 800 1470 0 1 {name=l127 lab=REF}
C {lab_pin.sym} 800 1530 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l129 lab=REF}
C {lab_pin.sym} 1200 1530 0 1 {name=l130 lab=VSS}
T {300 fF holds REF within 5 mV of
VDD/2 against kickback} 1100 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l131 lab=CLKH}
C {lab_pin.sym} 1600 1530 0 1 {name=l132 lab=VSS}
T {wire estimate} 1500 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l133 lab=OUTP}
C {lab_pin.sym} 2000 1530 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l135 lab=OUTN}
C {lab_pin.sym} 0 1830 0 1 {name=l136 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CLK}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
