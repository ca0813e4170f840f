v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1400 0 0 {name=p1 lab=DATA}
C {ipin.sym} -600 -1360 0 0 {name=p2 lab=RAMP}
C {iopin.sym} -600 -1320 0 0 {name=p3 lab=SENSE}
C {ipin.sym} -600 -1280 0 0 {name=p4 lab=KICK}
C {ipin.sym} -600 -1240 0 0 {name=p5 lab=WR}
C {ipin.sym} -600 -1200 0 0 {name=p6 lab=WRB}
C {ipin.sym} -600 -1160 0 0 {name=p7 lab=SEL}
C {ipin.sym} -600 -1120 0 0 {name=p8 lab=SELB}
C {ipin.sym} -600 -1080 0 0 {name=p9 lab=AZ}
C {ipin.sym} -600 -1040 0 0 {name=p10 lab=AZB}
C {ipin.sym} -600 -1000 0 0 {name=p11 lab=EM}
C {ipin.sym} -600 -960 0 0 {name=p12 lab=EMB}
C {opin.sym} -600 -920 0 0 {name=p13 lab=ANODE}
C {iopin.sym} -600 -880 0 0 {name=p14 lab=VDD}
C {iopin.sym} -600 -840 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -1050 0 0 {name=C_c model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -1080 0 1 {name=l1 lab=P}
C {lab_pin.sym} 0 -1020 0 1 {name=l2 lab=X}
T {55 fF. X on the bottom plate, so P
shields it from the anode} 90 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -880 0 0 {name=C_k model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -910 0 1 {name=l3 lab=KICK}
C {lab_pin.sym} 0 -850 0 1 {name=l4 lab=X}
T {MIM minimum, 2.13 fF. The 1.2 V kick
gives a pedestal of 46.5 mV} 90 -905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -710 0 0 {name=C_x model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -740 0 1 {name=l5 lab=X}
C {lab_pin.sym} 0 -680 0 1 {name=l6 lab=VSS}
T {X wiring, estimate} 90 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -540 0 0 {name=C_y model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -570 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 0 -510 0 1 {name=l8 lab=VSS}
T {Y wiring, estimate} 90 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -370 0 0 {name=C_a model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 -400 0 1 {name=l9 lab=ANODE}
C {lab_pin.sym} 0 -340 0 1 {name=l10 lab=VSS}
T {anode electrode 5 fF, wiring 1 fF} 90 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1050 0 0 {name=M_dn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1080 0 1 {name=l11 lab=P}
C {lab_pin.sym} 580 -1050 0 0 {name=l12 lab=WR}
C {lab_pin.sym} 620 -1020 0 1 {name=l13 lab=DATA}
C {lab_pin.sym} 620 -1050 0 1 {name=l14 lab=VSS}
T {S_d, minimum size settles P in a few ns} 690 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -880 0 0 {name=M_dp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -850 0 1 {name=l15 lab=P}
C {lab_pin.sym} 580 -880 0 0 {name=l16 lab=WRB}
C {lab_pin.sym} 620 -910 0 1 {name=l17 lab=DATA}
C {lab_pin.sym} 620 -880 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -710 0 0 {name=M_rn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -740 0 1 {name=l19 lab=P}
C {lab_pin.sym} 580 -710 0 0 {name=l20 lab=WRB}
C {lab_pin.sym} 620 -680 0 1 {name=l21 lab=RAMP}
C {lab_pin.sym} 620 -710 0 1 {name=l22 lab=VSS}
T {S_r, minimum size} 690 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -540 0 0 {name=M_rp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l23 lab=P}
C {lab_pin.sym} 580 -540 0 0 {name=l24 lab=WR}
C {lab_pin.sym} 620 -570 0 1 {name=l25 lab=RAMP}
C {lab_pin.sym} 620 -540 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1050 0 0 {name=M_zx l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1020 0 1 {name=l27 lab=X}
C {lab_pin.sym} 1180 -1050 0 0 {name=l28 lab=WRB}
C {lab_pin.sym} 1220 -1080 0 1 {name=l29 lab=MID}
C {lab_pin.sym} 1220 -1050 0 1 {name=l30 lab=VDD}
T {S_az X side. A PMOS on WRB opens before
S_r moves P, whatever the skew between
WR and WRB} 1290 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -880 0 0 {name=M_zxd l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -850 0 1 {name=l31 lab=X}
C {lab_pin.sym} 1180 -880 0 0 {name=l32 lab=WR}
C {lab_pin.sym} 1220 -910 0 1 {name=l33 lab=X}
C {lab_pin.sym} 1220 -880 0 1 {name=l34 lab=VDD}
T {half-size dummy} 1290 -905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -710 0 0 {name=M_zy l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -740 0 1 {name=l35 lab=MID}
C {lab_pin.sym} 1180 -710 0 0 {name=l36 lab=AZ}
C {lab_pin.sym} 1220 -680 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 1220 -710 0 1 {name=l38 lab=VSS}
T {S_az Y side, opens 40 ns before WR} 1290 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -540 0 0 {name=M_zyd l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l39 lab=MID}
C {lab_pin.sym} 1180 -540 0 0 {name=l40 lab=AZB}
C {lab_pin.sym} 1220 -510 0 1 {name=l41 lab=MID}
C {lab_pin.sym} 1220 -540 0 1 {name=l42 lab=VSS}
T {dummy at 2/3 of the switch rather than
half, because nearly all the channel
charge lands on X} 1290 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1050 0 0 {name=M_ip l=7u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1020 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 1780 -1050 0 0 {name=l44 lab=X}
C {lab_pin.sym} 1820 -1080 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1820 -1050 0 1 {name=l46 lab=VDD}
T {inv1: 1.0 uA at the trip and a gain of
410 (tt). Long and narrow because it
conducts all frame. Y lags X by about
260 ns at the trip, part of the
systematic offset} 1890 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -880 0 0 {name=M_in l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -910 0 1 {name=l47 lab=Y}
C {lab_pin.sym} 1780 -880 0 0 {name=l48 lab=X}
C {lab_pin.sym} 1820 -850 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1820 -880 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1050 0 0 {name=M_ce l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1020 0 1 {name=l51 lab=N1}
C {lab_pin.sym} 2380 -1050 0 0 {name=l52 lab=EMB}
C {lab_pin.sym} 2420 -1080 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2420 -1050 0 1 {name=l54 lab=VDD}
T {CLR = NOR(EMB, Y and CLRB). The first
fall of Y sets it, EM low clears it} 2490 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -880 0 0 {name=M_cy l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -850 0 1 {name=l55 lab=CLR}
C {lab_pin.sym} 2380 -880 0 0 {name=l56 lab=Y}
C {lab_pin.sym} 2420 -910 0 1 {name=l57 lab=N1}
C {lab_pin.sym} 2420 -880 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -710 0 0 {name=M_cf l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -680 0 1 {name=l59 lab=CLR}
C {lab_pin.sym} 2380 -710 0 0 {name=l60 lab=CLRB}
C {lab_pin.sym} 2420 -740 0 1 {name=l61 lab=N1}
C {lab_pin.sym} 2420 -710 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -540 0 0 {name=M_ne l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 1 {name=l63 lab=CLR}
C {lab_pin.sym} 2380 -540 0 0 {name=l64 lab=EMB}
C {lab_pin.sym} 2420 -510 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2420 -540 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -370 0 0 {name=M_ny l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -400 0 1 {name=l67 lab=CLR}
C {lab_pin.sym} 2380 -370 0 0 {name=l68 lab=Y}
C {lab_pin.sym} 2420 -340 0 1 {name=l69 lab=N2}
C {lab_pin.sym} 2420 -370 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -200 0 0 {name=M_nf l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l71 lab=N2}
C {lab_pin.sym} 2380 -200 0 0 {name=l72 lab=CLRB}
C {lab_pin.sym} 2420 -170 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1050 0 0 {name=M_bp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1020 0 1 {name=l75 lab=CLRB}
C {lab_pin.sym} 2980 -1050 0 0 {name=l76 lab=CLR}
C {lab_pin.sym} 3020 -1080 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 3020 -1050 0 1 {name=l78 lab=VDD}
T {CLRB inverter} 3090 -1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -880 0 0 {name=M_bn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -910 0 1 {name=l79 lab=CLRB}
C {lab_pin.sym} 2980 -880 0 0 {name=l80 lab=CLR}
C {lab_pin.sym} 3020 -850 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 3020 -880 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -710 0 0 {name=M_gp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -680 0 1 {name=l83 lab=GATE}
C {lab_pin.sym} 2980 -710 0 0 {name=l84 lab=EM}
C {lab_pin.sym} 3020 -740 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 3020 -710 0 1 {name=l86 lab=VDD}
T {GATE = NAND(EM, CLRB). The latch never
sees the anode load, which would share
its charge with CLRB} 3090 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -540 0 0 {name=M_gc l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -510 0 1 {name=l87 lab=GATE}
C {lab_pin.sym} 2980 -540 0 0 {name=l88 lab=CLRB}
C {lab_pin.sym} 3020 -570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 3020 -540 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -370 0 0 {name=M_ge l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -400 0 1 {name=l91 lab=GATE}
C {lab_pin.sym} 2980 -370 0 0 {name=l92 lab=EM}
C {lab_pin.sym} 3020 -340 0 1 {name=l93 lab=N3}
C {lab_pin.sym} 3020 -370 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=M_gn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l95 lab=N3}
C {lab_pin.sym} 2980 -200 0 0 {name=l96 lab=CLRB}
C {lab_pin.sym} 3020 -170 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 3020 -200 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -30 0 0 {name=M_op l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 0 0 1 {name=l99 lab=ANODE}
C {lab_pin.sym} 2980 -30 0 0 {name=l100 lab=GATE}
C {lab_pin.sym} 3020 -60 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 3020 -30 0 1 {name=l102 lab=VDD}
T {output PMOS, 100 nA drops a few mV} 3090 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 140 0 0 {name=M_on l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 110 0 1 {name=l103 lab=ANODE}
C {lab_pin.sym} 2980 140 0 0 {name=l104 lab=GATE}
C {lab_pin.sym} 3020 170 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3020 140 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 310 0 0 {name=M_sn l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 280 0 1 {name=l107 lab=ANODE}
C {lab_pin.sym} 2980 310 0 0 {name=l108 lab=SEL}
C {lab_pin.sym} 3020 340 0 1 {name=l109 lab=SENSE}
C {lab_pin.sym} 3020 310 0 1 {name=l110 lab=VSS}
T {S_s, minimum size} 3090 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 480 0 0 {name=M_sp l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 510 0 1 {name=l111 lab=ANODE}
C {lab_pin.sym} 2980 480 0 0 {name=l112 lab=SELB}
C {lab_pin.sym} 3020 450 0 1 {name=l113 lab=SENSE}
C {lab_pin.sym} 3020 480 0 1 {name=l114 lab=VDD}
T {Storage and kick} -40 -1200 0 0 0.3 0.3 {}
T {Data and ramp switches} 560 -1200 0 0 0.3 0.3 {}
T {Auto-zero switches} 1160 -1200 0 0 0.3 0.3 {}
T {Comparator inverter} 1760 -1200 0 0 0.3 0.3 {}
T {Clear latch} 2360 -1200 0 0 0.3 0.3 {}
T {Output and sense} 2960 -1200 0 0 0.3 0.3 {}
