v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 1580 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -360 0 0 {name=p2 lab=CLK}
C {opin.sym} 4100 -380 0 0 {name=p3 lab=OUT}
C {iopin.sym} 40 -600 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 -540 0 1 {name=p5 lab=VDDL}
C {iopin.sym} 40 240 0 1 {name=p6 lab=VSS}
N 40 -600 520 -600 {}
N 520 -600 720 -600 {}
N 720 -600 1200 -600 {}
N 1200 -600 1440 -600 {}
N 1440 -600 1600 -600 {}
N 1600 -600 1700 -600 {}
N 1700 -600 2100 -600 {}
N 2100 -600 2200 -600 {}
N 2200 -600 2360 -600 {}
N 2360 -600 2500 -600 {}
N 2500 -600 3000 -600 {}
N 3000 -600 3100 -600 {}
N 3100 -600 3400 -600 {}
N 3400 -600 3500 -600 {}
N 40 240 220 240 {}
N 220 240 520 240 {}
N 520 240 720 240 {}
N 720 240 1200 240 {}
N 1200 240 1300 240 {}
N 1300 240 1900 240 {}
N 1900 240 2500 240 {}
N 2500 240 2620 240 {}
N 2620 240 2740 240 {}
N 2740 240 2840 240 {}
N 2840 240 3100 240 {}
N 3100 240 3500 240 {}
N 3500 240 3780 240 {}
N 3780 240 3980 240 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CLK inverted on VDDL} 240 -200 0 0 0.2 0.2 {}
N 40 -540 220 -540 {}
N 220 -540 220 -480 {}
N 220 -480 220 -450 {}
N 220 -420 250 -420 {}
N 250 -420 250 -480 {}
N 250 -480 220 -480 {}
N 40 -360 140 -360 {}
N 180 -420 140 -420 {}
N 140 -420 140 -360 {}
N 140 -360 140 -300 {}
N 140 -300 180 -300 {}
N 220 -390 220 -360 {}
N 220 -360 220 -330 {}
N 220 -300 250 -300 {}
N 250 -300 250 -240 {}
N 250 -240 220 -240 {}
N 220 -270 220 -240 {}
N 220 -240 220 240 {}
N 220 -360 400 -360 {}
C {lab_wire.sym} 320 -360 0 0 {name=l1 lab=CLKB}
N 400 -360 400 -100 {}
N 400 -100 480 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak latch of the clock shifter} 770 -500 0 0 0.2 0.2 {}
N 520 -510 520 -540 {}
N 520 -540 520 -600 {}
N 520 -480 490 -480 {}
N 490 -480 490 -540 {}
N 490 -540 520 -540 {}
N 720 -510 720 -540 {}
N 720 -540 720 -600 {}
N 720 -480 750 -480 {}
N 750 -480 750 -540 {}
N 750 -540 720 -540 {}
N 520 -450 520 -400 {}
N 520 -400 520 -130 {}
N 720 -450 720 -380 {}
N 720 -380 720 -300 {}
N 720 -300 720 -130 {}
N 520 -400 620 -400 {}
N 620 -400 620 -480 {}
N 620 -480 680 -480 {}
N 720 -380 600 -380 {}
N 600 -380 600 -480 {}
N 600 -480 560 -480 {}
C {lab_wire.sym} 570 -400 0 0 {name=l2 lab=SHIFT}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -480 0 0 {name=M5 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -480 0 1 {name=M6 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l3 lab=CLK}
T {2u/0.45u pull-downs beat the 0.3u/0.8u
latch with 1.08 V of gate drive} 770 -60 0 0 0.2 0.2 {}
N 520 -100 550 -100 {}
N 550 -100 550 -40 {}
N 550 -40 520 -40 {}
N 520 -70 520 -40 {}
N 520 -40 520 240 {}
N 720 -100 750 -100 {}
N 750 -100 750 -40 {}
N 750 -40 720 -40 {}
N 720 -70 720 -40 {}
N 720 -40 720 240 {}
N 720 -300 1100 -300 {}
C {lab_wire.sym} 900 -300 0 0 {name=l4 lab=SHIFTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -420 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -240 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {CLKH driver: about 1 ns edges into the
tail and the four precharge gates} 1320 -170 0 0 0.2 0.2 {}
N 1160 -420 1100 -420 {}
N 1100 -420 1100 -300 {}
N 1100 -300 1100 -240 {}
N 1100 -240 1160 -240 {}
N 1200 -450 1200 -480 {}
N 1200 -480 1200 -600 {}
N 1200 -420 1230 -420 {}
N 1230 -420 1230 -480 {}
N 1230 -480 1200 -480 {}
N 1200 -390 1200 -330 {}
N 1200 -330 1200 -270 {}
N 1200 -240 1230 -240 {}
N 1230 -240 1230 -180 {}
N 1230 -180 1200 -180 {}
N 1200 -210 1200 -180 {}
N 1200 -180 1200 240 {}
N 1200 -330 1300 -330 {}
C {lab_wire.sym} 1260 -330 0 0 {name=l5 lab=CLKH}
N 1300 -330 1300 100 {}
N 1300 100 1300 130 {}
N 1300 100 1860 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 100 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wire estimate} 1320 150 0 0 0.2 0.2 {}
N 1300 190 1300 240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -480 0 0 {name=l6 lab=CLKH}
N 1440 -510 1440 -540 {}
N 1440 -540 1440 -600 {}
N 1440 -480 1470 -480 {}
N 1470 -480 1470 -540 {}
N 1470 -540 1440 -540 {}
N 1440 -450 1440 -200 {}
N 1440 -200 1700 -200 {}
C {lab_wire.sym} 1560 -200 0 0 {name=l7 lab=P}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -100 0 1 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -480 0 0 {name=l8 lab=CLKH}
T {precharge, minimum} 1460 -590 0 0 0.2 0.2 {}
N 1600 -510 1600 -540 {}
N 1600 -540 1600 -600 {}
N 1600 -480 1630 -480 {}
N 1630 -480 1630 -540 {}
N 1630 -540 1600 -540 {}
N 1600 -450 1600 -400 {}
N 1600 -400 1700 -400 {}
C {lab_wire.sym} 1660 -400 0 0 {name=l9 lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -300 0 1 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -300 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {regenerating pair, minimum for power} 1740 -590 0 0 0.2 0.2 {}
N 1700 -510 1700 -540 {}
N 1700 -540 1700 -600 {}
N 1700 -480 1670 -480 {}
N 1670 -480 1670 -540 {}
N 1670 -540 1700 -540 {}
N 2100 -510 2100 -540 {}
N 2100 -540 2100 -600 {}
N 2100 -480 2130 -480 {}
N 2130 -480 2130 -540 {}
N 2130 -540 2100 -540 {}
N 1700 -450 1700 -400 {}
N 1700 -400 1700 -330 {}
N 2100 -450 2100 -380 {}
N 2100 -380 2100 -330 {}
N 1700 -400 2000 -400 {}
N 2000 -480 2000 -400 {}
N 2000 -400 2000 -300 {}
N 2000 -480 2060 -480 {}
N 2000 -300 2060 -300 {}
N 1800 -380 2100 -380 {}
N 1800 -480 1800 -380 {}
N 1800 -380 1800 -300 {}
N 1740 -480 1800 -480 {}
N 1740 -300 1800 -300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -480 0 1 {name=M14 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -480 0 0 {name=M15 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {regenerating pair, minimum for power} 1720 -260 0 0 0.2 0.2 {}
N 1700 -300 1670 -300 {}
C {lab_pin.sym} 1670 -300 0 0 {name=l10 lab=VSS}
N 2100 -300 2130 -300 {}
C {lab_pin.sym} 2130 -300 0 1 {name=l11 lab=VSS}
N 1700 -270 1700 -200 {}
N 1700 -200 1700 -130 {}
N 2100 -270 2100 -200 {}
N 2100 -200 2100 -130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -480 0 0 {name=M16 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -480 0 1 {name=l12 lab=CLKH}
N 2200 -510 2200 -540 {}
N 2200 -540 2200 -600 {}
N 2200 -480 2170 -480 {}
N 2170 -480 2170 -540 {}
N 2170 -540 2200 -540 {}
N 2200 -450 2200 -380 {}
N 2200 -380 2100 -380 {}
C {lab_wire.sym} 2160 -380 0 0 {name=l13 lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -480 0 1 {name=M17 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -480 0 1 {name=l14 lab=CLKH}
N 2360 -510 2360 -540 {}
N 2360 -540 2360 -600 {}
N 2360 -480 2330 -480 {}
N 2330 -480 2330 -540 {}
N 2330 -540 2360 -540 {}
N 2360 -450 2360 -200 {}
N 2360 -200 2100 -200 {}
C {lab_wire.sym} 2250 -200 0 0 {name=l15 lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -480 0 0 {name=M18 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -480 0 1 {name=M19 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inputs 1u/0.45u: offset is far inside
the 0.2 V margin, so kept small for power} 2160 -80 0 0 0.2 0.2 {}
N 1580 -100 1660 -100 {}
N 1700 -100 1730 -100 {}
C {lab_pin.sym} 1730 -100 0 1 {name=l16 lab=VSS}
N 2100 -100 2070 -100 {}
C {lab_pin.sym} 2070 -100 0 0 {name=l17 lab=VSS}
N 1700 -70 1700 0 {}
N 2100 -70 2100 0 {}
N 1700 0 1900 0 {}
N 1900 0 2100 0 {}
C {lab_wire.sym} 1800 0 0 0 {name=l18 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -480 0 1 {name=M20 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 1u: decides in 2 ns at ss
with 0.2 V of input} 1950 90 0 0 0.2 0.2 {}
N 1900 0 1900 70 {}
N 1900 100 1930 100 {}
N 1930 100 1930 160 {}
N 1930 160 1900 160 {}
N 1900 130 1900 160 {}
N 1900 160 1900 240 {}
N 2140 -100 2500 -100 {}
C {lab_wire.sym} 2300 -100 0 0 {name=l19 lab=REF}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -480 0 0 {name=M21 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 x 1.0 Mohm rppd, 1.65 uA at 3.3 V} 2520 -320 0 0 0.2 0.2 {}
N 2500 -600 2500 -330 {}
N 2500 -270 2500 -100 {}
N 2500 -100 2500 50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 -300 0 1 {name=M22 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2500 110 2500 240 {}
N 2500 -100 2620 -100 {}
N 2620 -100 2620 50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -160 0 0 {name=M23 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {300 fF holds REF within 5 mV of
VDD/2 against kickback} 2640 -70 0 0 0.2 0.2 {}
N 2620 110 2620 240 {}
C {lab_pin.sym} 2740 0 1 0 {name=l20 lab=OUTP}
N 2740 0 2740 50 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -480 0 0 {name=M24 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2740 110 2740 240 {}
C {lab_pin.sym} 2840 0 1 0 {name=l21 lab=OUTN}
N 2840 0 2840 50 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -480 0 1 {name=M25 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2840 110 2840 240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 -300 0 0 {name=M26 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -480 0 0 {name=l22 lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -160 0 1 {name=M27 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3000 -510 3000 -540 {}
N 3000 -540 3000 -600 {}
N 3000 -480 3030 -480 {}
N 3030 -480 3030 -540 {}
N 3030 -540 3000 -540 {}
N 3100 -510 3100 -540 {}
N 3100 -540 3100 -600 {}
N 3100 -480 3070 -480 {}
N 3070 -480 3070 -540 {}
N 3070 -540 3100 -540 {}
N 3000 -450 3000 -400 {}
N 3000 -400 3100 -400 {}
N 3100 -450 3100 -400 {}
N 3100 -400 3100 -360 {}
N 3100 -360 3100 -330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -460 0 0 {name=M28 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -300 0 0 {name=l23 lab=OUTN}
N 3100 -300 3130 -300 {}
C {lab_pin.sym} 3130 -300 0 1 {name=l24 lab=VSS}
N 3100 -270 3100 -190 {}
C {lab_wire.sym} 3100 -220 0 0 {name=l25 lab=RESET}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -300 0 0 {name=M29 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3100 -160 3070 -160 {}
N 3070 -160 3070 -100 {}
N 3070 -100 3100 -100 {}
N 3100 -130 3100 -100 {}
N 3100 -100 3100 240 {}
N 3140 -480 3200 -480 {}
N 3200 -480 3200 -400 {}
N 3200 -400 3200 -160 {}
N 3140 -160 3200 -160 {}
N 3100 -360 3300 -360 {}
C {lab_wire.sym} 3150 -360 0 0 {name=l26 lab=HOLDB}
T {NAND set-reset latch holds the decision
while CLK is low} 3150 20 0 0 0.2 0.2 {}
N 3300 -480 3300 -360 {}
N 3300 -360 3300 -160 {}
N 3300 -480 3360 -480 {}
N 3300 -160 3460 -160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -460 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 -300 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -480 0 1 {name=l27 lab=OUTP}
N 3400 -510 3400 -540 {}
N 3400 -540 3400 -600 {}
N 3400 -480 3430 -480 {}
N 3430 -480 3430 -540 {}
N 3430 -540 3400 -540 {}
N 3500 -510 3500 -540 {}
N 3500 -540 3500 -600 {}
N 3500 -480 3470 -480 {}
N 3470 -480 3470 -540 {}
N 3470 -540 3500 -540 {}
N 3400 -450 3400 -400 {}
N 3200 -400 3400 -400 {}
N 3400 -400 3500 -400 {}
N 3500 -450 3500 -400 {}
N 3500 -400 3500 -330 {}
C {sg13g2_pr/rppd.sym} 2500 -300 0 0 {name=R1 w=0.5u l=97u b=19 model=rppd body=VSS spiceprefix=X m=1}
C {lab_pin.sym} 3540 -300 0 1 {name=l28 lab=OUTP}
N 3500 -300 3470 -300 {}
C {lab_pin.sym} 3470 -300 0 0 {name=l29 lab=VSS}
N 3500 -270 3500 -190 {}
C {lab_wire.sym} 3500 -220 0 0 {name=l30 lab=SET}
C {sg13g2_pr/rppd.sym} 2500 80 0 0 {name=R2 w=0.5u l=97u b=19 model=rppd body=VSS spiceprefix=X m=1}
N 3500 -160 3530 -160 {}
N 3530 -160 3530 -100 {}
N 3530 -100 3500 -100 {}
N 3500 -130 3500 -100 {}
N 3500 -100 3500 240 {}
N 3500 -400 3700 -400 {}
C {lab_wire.sym} 3620 -400 0 0 {name=l31 lab=HOLD}
N 3700 -460 3700 -400 {}
N 3700 -400 3700 -300 {}
N 3700 -460 3740 -460 {}
N 3700 -300 3740 -300 {}
C {lab_pin.sym} 3720 -560 0 0 {name=l32 lab=VDDL}
N 3720 -560 3780 -560 {}
N 3780 -560 3980 -560 {}
C {sg13g2_pr/cap_cmim.sym} 2620 80 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 160 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {thick oxide on VDDL takes the VDD-level
HOLD and gives 0 to VDDL} 3620 -650 0 0 0.2 0.2 {}
N 3780 -490 3780 -520 {}
N 3780 -520 3780 -560 {}
N 3780 -460 3810 -460 {}
N 3810 -460 3810 -520 {}
N 3810 -520 3780 -520 {}
N 3780 -430 3780 -380 {}
N 3780 -380 3780 -330 {}
N 3780 -300 3810 -300 {}
N 3810 -300 3810 -240 {}
N 3810 -240 3780 -240 {}
N 3780 -270 3780 -240 {}
N 3780 -240 3780 240 {}
N 3780 -380 3880 -380 {}
C {lab_wire.sym} 3840 -380 0 0 {name=l33 lab=OUTL}
N 3880 -460 3880 -380 {}
N 3880 -380 3880 -300 {}
N 3880 -460 3940 -460 {}
N 3880 -300 3940 -300 {}
C {sg13g2_pr/cap_cpara.sym} 2740 80 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2840 80 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {output inverter on VDDL} 4000 -200 0 0 0.2 0.2 {}
N 3980 -490 3980 -520 {}
N 3980 -520 3980 -560 {}
N 3980 -460 4010 -460 {}
N 4010 -460 4010 -520 {}
N 4010 -520 3980 -520 {}
N 3980 -430 3980 -380 {}
N 3980 -380 3980 -330 {}
N 3980 -300 4010 -300 {}
N 4010 -300 4010 -240 {}
N 4010 -240 3980 -240 {}
N 3980 -270 3980 -240 {}
N 3980 -240 3980 240 {}
N 3980 -380 4100 -380 {}
