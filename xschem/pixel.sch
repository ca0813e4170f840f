v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -720 0 0 {name=p1 lab=DATA}
C {ipin.sym} 40 -350 0 0 {name=p2 lab=RAMP}
C {iopin.sym} 2560 -580 0 0 {name=p3 lab=SENSE}
C {ipin.sym} 40 -150 0 0 {name=p4 lab=KICK}
C {ipin.sym} -160 -1020 0 0 {name=p5 lab=WR}
C {ipin.sym} -160 -980 0 0 {name=p6 lab=WRB}
C {ipin.sym} -160 -940 0 0 {name=p7 lab=SEL}
C {ipin.sym} -160 -900 0 0 {name=p8 lab=SELB}
C {ipin.sym} -160 -820 0 0 {name=p9 lab=AZ}
C {ipin.sym} -160 -780 0 0 {name=p10 lab=AZB}
C {ipin.sym} -160 -740 0 0 {name=p11 lab=EM}
C {ipin.sym} -160 -700 0 0 {name=p12 lab=ARMB}
C {opin.sym} 2560 -300 0 0 {name=p13 lab=ANODE}
C {iopin.sym} 40 -1100 0 1 {name=p14 lab=VDD}
C {iopin.sym} 40 -100 0 1 {name=p15 lab=VSS}
T {row lines} -230 -1060 0 0 0.25 0.25 {}
T {global lines} -230 -860 0 0 0.25 0.25 {}
N 40 -1100 200 -1100 {}
N 200 -1100 620 -1100 {}
N 620 -1100 730 -1100 {}
N 730 -1100 1020 -1100 {}
N 1020 -1100 1360 -1100 {}
N 1360 -1100 1660 -1100 {}
N 1660 -1100 1860 -1100 {}
N 1860 -1100 2020 -1100 {}
N 2020 -1100 2260 -1100 {}
N 2260 -1100 2440 -1100 {}
N 40 -100 1020 -100 {}
N 1020 -100 1260 -100 {}
N 1260 -100 1520 -100 {}
N 1520 -100 1660 -100 {}
N 1660 -100 1860 -100 {}
N 1860 -100 2260 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -800 3 0 {name=M_dp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -640 1 0 {name=M_dn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -780 1 0 {name=l1 lab=WRB}
N 200 -660 200 -710 {}
C {lab_pin.sym} 200 -710 1 0 {name=l2 lab=WR}
N 200 -820 200 -1100 {}
N 40 -720 170 -720 {}
N 170 -820 170 -720 {}
N 170 -720 170 -620 {}
T {S_d, minimum size settles P in a few ns} 350 -800 0 0 0.2 0.2 {}
N 200 -620 200 -530 {}
N 200 -530 200 -440 {}
C {lab_pin.sym} 200 -530 1 0 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -420 1 1 {name=M_rn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -270 3 1 {name=M_rp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -400 1 0 {name=l4 lab=WRB}
N 200 -290 200 -340 {}
C {lab_pin.sym} 200 -340 1 0 {name=l5 lab=WR}
N 200 -250 200 -200 {}
C {lab_pin.sym} 200 -200 1 0 {name=l6 lab=VDD}
N 40 -350 170 -350 {}
N 170 -440 170 -350 {}
N 170 -350 170 -250 {}
T {S_r, minimum size} 250 -240 0 0 0.2 0.2 {}
N 230 -820 230 -620 {}
N 230 -620 230 -560 {}
N 230 -560 230 -440 {}
N 230 -440 230 -250 {}
N 230 -560 290 -560 {}
C {lab_wire.sym} 270 -560 0 0 {name=l7 lab=P}
C {sg13g2_pr/cap_cmim.sym} 320 -560 3 1 {name=C_c model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {55 fF. X on the bottom plate, so P
shields it from the anode} 350 -650 0 0 0.2 0.2 {}
N 350 -560 460 -560 {}
N 460 -560 560 -560 {}
N 560 -560 940 -560 {}
C {lab_wire.sym} 530 -560 0 0 {name=l8 lab=X}
C {sg13g2_pr/cap_cmim.sym} 460 -470 2 0 {name=C_k model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N 460 -560 460 -500 {}
N 460 -440 460 -150 {}
N 40 -150 460 -150 {}
T {Smallest MIM the rules allow (1.30 um2),
2.15 fF. The 1.2 V kick gives a
pedestal of 46.9 mV} 480 -300 0 0 0.2 0.2 {}
N 560 -560 560 -860 {}
N 560 -860 590 -860 {}
N 590 -860 650 -860 {}
N 650 -860 700 -860 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -940 1 1 {name=M_zxd l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 590 -960 590 -860 {}
N 650 -960 650 -860 {}
C {lab_pin.sym} 620 -920 1 0 {name=l9 lab=WR}
N 620 -960 620 -1100 {}
T {half-size dummy} 450 -990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 -840 1 1 {name=M_zx l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -820 1 0 {name=l10 lab=WRB}
N 730 -860 730 -1100 {}
T {S_az X side. A PMOS on WRB opens before
S_r moves P, whatever the skew between
WR and WRB} 580 -740 0 0 0.2 0.2 {}
N 760 -860 800 -860 {}
N 800 -860 860 -860 {}
N 860 -860 900 -860 {}
C {lab_wire.sym} 780 -860 0 0 {name=l11 lab=MID}
C {sg13g2_pr/sg13_hv_nmos.sym} 830 -940 3 0 {name=M_zyd l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 -960 800 -860 {}
N 860 -960 860 -860 {}
C {lab_pin.sym} 830 -920 1 0 {name=l12 lab=AZB}
N 830 -960 830 -1020 {}
C {lab_pin.sym} 830 -1020 1 0 {name=l13 lab=VSS}
T {dummy at 2/3 of the switch rather than
half, because nearly all the channel
charge lands on X} 1060 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -840 3 0 {name=M_zy l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -820 1 0 {name=l14 lab=AZ}
N 930 -860 930 -1000 {}
C {lab_pin.sym} 930 -1000 1 0 {name=l15 lab=VSS}
T {S_az Y side, opens 40 ns before WR} 580 -670 0 0 0.2 0.2 {}
N 960 -860 1100 -860 {}
N 1100 -860 1100 -560 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -620 0 0 {name=M_ip l=7u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=M_in l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 -620 940 -620 {}
N 940 -620 940 -560 {}
N 940 -560 940 -500 {}
N 940 -500 980 -500 {}
N 1020 -590 1020 -560 {}
N 1020 -560 1020 -530 {}
N 1020 -650 1020 -680 {}
N 1020 -620 1050 -620 {}
N 1050 -620 1050 -680 {}
N 1050 -680 1020 -680 {}
N 1020 -680 1020 -1100 {}
N 1020 -470 1020 -440 {}
N 1020 -500 1050 -500 {}
N 1050 -500 1050 -440 {}
N 1050 -440 1020 -440 {}
N 1020 -440 1020 -100 {}
T {inv1: 1.0 uA at the trip and a gain of
410 (tt). Long and narrow because it
conducts all frame. Y lags X by about
260 ns at the trip, part of the
systematic offset} 620 -420 0 0 0.2 0.2 {}
N 1020 -560 1100 -560 {}
N 1100 -560 1180 -560 {}
C {lab_wire.sym} 1070 -560 0 0 {name=l16 lab=Y}
N 1180 -700 1180 -560 {}
N 1180 -560 1180 -500 {}
N 1180 -700 1220 -700 {}
N 1180 -500 1220 -500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -820 0 0 {name=M_ce l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -820 0 0 {name=l17 lab=ARMB}
N 1360 -850 1360 -880 {}
N 1360 -820 1390 -820 {}
N 1390 -820 1390 -880 {}
N 1390 -880 1360 -880 {}
N 1360 -880 1360 -1100 {}
T {CLR = NOR(ARMB, Y and CLRB). ARMB falls
1 us before EM rises, so a black pixel sets
CLR before EM can raise the anode. The first
fall of Y sets it, ARMB high clears it} 1400 -1000 0 0 0.2 0.2 {}
N 1360 -790 1360 -760 {}
N 1260 -760 1360 -760 {}
N 1360 -760 1520 -760 {}
N 1260 -730 1260 -760 {}
N 1520 -730 1520 -760 {}
C {lab_wire.sym} 1300 -760 0 0 {name=l18 lab=N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -700 0 0 {name=M_cy l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1260 -700 1320 -700 {}
C {lab_pin.sym} 1320 -700 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 0 {name=M_cf l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -700 0 0 {name=l20 lab=CLRB}
N 1520 -700 1560 -700 {}
N 1560 -700 1560 -880 {}
N 1560 -880 1390 -880 {}
N 1260 -670 1260 -600 {}
N 1520 -670 1520 -600 {}
N 1260 -600 1520 -600 {}
N 1520 -600 1580 -600 {}
C {lab_wire.sym} 1400 -600 0 0 {name=l21 lab=CLR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -500 0 0 {name=M_ny l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1260 -600 1260 -530 {}
N 1260 -500 1320 -500 {}
C {lab_pin.sym} 1320 -500 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -380 0 0 {name=M_nf l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 0 {name=l23 lab=CLRB}
N 1260 -470 1260 -410 {}
C {lab_wire.sym} 1260 -440 0 0 {name=l24 lab=N2}
N 1260 -350 1260 -320 {}
N 1260 -380 1290 -380 {}
N 1290 -380 1290 -320 {}
N 1290 -320 1260 -320 {}
N 1260 -320 1260 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -500 0 0 {name=M_ne l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l25 lab=ARMB}
N 1520 -600 1520 -530 {}
N 1520 -470 1520 -440 {}
N 1520 -500 1550 -500 {}
N 1550 -500 1550 -440 {}
N 1550 -440 1520 -440 {}
N 1520 -440 1520 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -660 0 0 {name=M_bp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -540 0 0 {name=M_bn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 -660 1580 -660 {}
N 1580 -660 1580 -600 {}
N 1580 -600 1580 -540 {}
N 1580 -540 1620 -540 {}
N 1660 -690 1660 -720 {}
N 1660 -660 1690 -660 {}
N 1690 -660 1690 -720 {}
N 1690 -720 1660 -720 {}
N 1660 -720 1660 -1100 {}
N 1660 -510 1660 -480 {}
N 1660 -540 1690 -540 {}
N 1690 -540 1690 -480 {}
N 1690 -480 1660 -480 {}
N 1660 -480 1660 -100 {}
N 1660 -630 1660 -600 {}
N 1660 -600 1660 -570 {}
N 1660 -600 1740 -600 {}
C {lab_wire.sym} 1710 -600 0 0 {name=l26 lab=CLRB}
T {CLRB inverter} 1580 -440 0 0 0.2 0.2 {}
N 1740 -760 1740 -600 {}
N 1740 -600 1740 -480 {}
N 1740 -760 1820 -760 {}
N 1740 -480 1820 -480 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -760 0 0 {name=M_gc l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 -790 1860 -820 {}
N 1860 -760 1890 -760 {}
N 1890 -760 1890 -820 {}
N 1890 -820 1860 -820 {}
N 1860 -820 1860 -1100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -760 0 0 {name=M_gp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -760 0 0 {name=l27 lab=EM}
N 2020 -790 2020 -820 {}
N 2020 -760 2050 -760 {}
N 2050 -760 2050 -820 {}
N 2050 -820 2020 -820 {}
N 2020 -820 2020 -1100 {}
T {GATE = NAND(EM, CLRB). The latch never
sees the anode load, which would share
its charge with CLRB} 1880 -1000 0 0 0.2 0.2 {}
N 1860 -730 1860 -680 {}
N 2020 -730 2020 -680 {}
N 1860 -680 2020 -680 {}
N 2020 -680 2180 -680 {}
C {lab_wire.sym} 2100 -680 0 0 {name=l28 lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -600 0 0 {name=M_ge l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -600 0 0 {name=l29 lab=EM}
N 1860 -680 1860 -630 {}
N 1860 -600 1920 -600 {}
C {lab_pin.sym} 1920 -600 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -480 0 0 {name=M_gn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 -570 1860 -510 {}
C {lab_wire.sym} 1860 -540 0 0 {name=l31 lab=N3}
N 1860 -450 1860 -420 {}
N 1860 -480 1890 -480 {}
N 1890 -480 1890 -420 {}
N 1890 -420 1860 -420 {}
N 1860 -420 1860 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -740 0 0 {name=M_op l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -620 0 0 {name=M_on l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2220 -740 2180 -740 {}
N 2180 -740 2180 -680 {}
N 2180 -680 2180 -620 {}
N 2180 -620 2220 -620 {}
N 2260 -770 2260 -800 {}
N 2260 -740 2290 -740 {}
N 2290 -740 2290 -800 {}
N 2290 -800 2260 -800 {}
N 2260 -800 2260 -1100 {}
N 2260 -590 2260 -560 {}
N 2260 -620 2290 -620 {}
N 2290 -620 2290 -560 {}
N 2290 -560 2260 -560 {}
N 2260 -560 2260 -100 {}
T {output PMOS, 100 nA drops a few mV} 2120 -880 0 0 0.2 0.2 {}
N 2260 -710 2260 -680 {}
N 2260 -680 2260 -650 {}
N 2260 -680 2340 -680 {}
N 2340 -680 2410 -680 {}
N 2340 -680 2340 -300 {}
N 2340 -300 2560 -300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -660 1 1 {name=M_sp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -480 3 1 {name=M_sn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -640 1 0 {name=l32 lab=SELB}
N 2440 -500 2440 -560 {}
C {lab_pin.sym} 2440 -560 1 0 {name=l33 lab=SEL}
N 2440 -680 2440 -1100 {}
N 2440 -460 2440 -380 {}
C {lab_pin.sym} 2440 -380 1 0 {name=l34 lab=VSS}
N 2410 -680 2410 -460 {}
N 2470 -680 2470 -580 {}
N 2470 -580 2470 -460 {}
N 2470 -580 2560 -580 {}
T {S_s, minimum size} 2480 -740 0 0 0.2 0.2 {}
