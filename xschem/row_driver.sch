v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=pl}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=ph}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=wl_en}
C {devices/ipin.sym} -300 130 0 0 {name=p12 lab=wl_arm}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=rfp}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=rfa}
C {devices/opin.sym} -300 -50 0 0 {name=p6 lab=wl}
C {devices/opin.sym} -300 -20 0 0 {name=p7 lab=wlb}
C {devices/opin.sym} -300 10 0 0 {name=p8 lab=rf}
C {devices/opin.sym} -300 40 0 0 {name=p9 lab=rfb}
C {devices/iopin.sym} -300 70 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=wl_n}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=wl_en}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {M1 w=0.6u l=0.13u: wordline nand3 pull-up} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=wl_n}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 lab=pl}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {M2 w=0.6u l=0.13u: wordline nand3 pull-up} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=wl_n}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 lab=ph}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {M3 w=0.6u l=0.13u: wordline nand3 pull-up} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=wl_n}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=wl_n_s1}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=wl_en}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {M4 w=1u l=0.13u: wordline nand3 stack of three, pulls the 6 um gate of M7 down within a few hundred ps} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=wl_n_s1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l18 lab=wl_n_s2}
C {devices/lab_pin.sym} -20 160 0 1 {name=l19 lab=pl}
C {devices/lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {M5 w=1u l=0.13u: wordline nand3 stack of three, pulls the 6 um gate of M7 down within a few hundred ps} -60 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 0 {name=l21 lab=wl_n_s2}
C {devices/lab_pin.sym} 280 190 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 240 160 0 1 {name=l23 lab=ph}
C {devices/lab_pin.sym} 280 160 0 0 {name=l24 lab=vss}
T {M6 w=1u l=0.13u: wordline nand3 stack of three, pulls the 6 um gate of M7 down within a few hundred ps} 200 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l25 lab=wl_en}
C {devices/lab_pin.sym} 540 190 0 0 {name=l26 lab=wl_p}
C {devices/lab_pin.sym} 500 160 0 1 {name=l27 lab=wl_n}
C {devices/lab_pin.sym} 540 160 0 0 {name=l28 lab=vdd}
T {M7 w=6u l=0.13u: every row hangs this source on wl_en, which every access charges, so only as wide as a wl rise short against the tick needs. In standby it has no voltage across it and does not leak} 460 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M8 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 0 {name=l29 lab=wl}
C {devices/lab_pin.sym} 800 190 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 760 160 0 1 {name=l31 lab=wl_n}
C {devices/lab_pin.sym} 800 160 0 0 {name=l32 lab=vss}
T {M8 w=2.5u l=0.13u: wl fall into 16 cells} 720 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=wl_en}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 lab=wl_d_p}
C {devices/lab_pin.sym} -20 320 0 1 {name=l35 lab=wl_n}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {M9 w=1.5u l=0.13u: predriver of wlb, source on wl_en so it does not leak in standby} -60 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M10 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l37 lab=wl_d}
C {devices/lab_pin.sym} 280 350 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 240 320 0 1 {name=l39 lab=wl_n}
C {devices/lab_pin.sym} 280 320 0 0 {name=l40 lab=vss}
T {M10 w=0.75u l=0.13u: predriver of wlb, matches M9} 200 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 540 350 0 0 {name=l42 lab=wlb}
C {devices/lab_pin.sym} 500 320 0 1 {name=l43 lab=wl_d}
C {devices/lab_pin.sym} 540 320 0 0 {name=l44 lab=vdd}
T {M11 w=2u l=0.13u: wlb rise, 16 M6 gates} 460 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l45 lab=wlb}
C {devices/lab_pin.sym} 800 350 0 0 {name=l46 lab=wlb_s}
C {devices/lab_pin.sym} 760 320 0 1 {name=l47 lab=wl_d}
C {devices/lab_pin.sym} 800 320 0 0 {name=l48 lab=vss}
T {M12 w=3u l=0.13u: wlb fall with wl rise, 16 M6 gates. Stacked with M25 because it is off with vdd across it in standby} 720 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=rf_n}
C {devices/lab_pin.sym} -20 480 0 1 {name=l51 lab=rfp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
T {M13 w=0.6u l=0.13u: refresh nand3 pull-up} -60 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 280 510 0 0 {name=l54 lab=rf_n}
C {devices/lab_pin.sym} 240 480 0 1 {name=l55 lab=pl}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vdd}
T {M14 w=0.6u l=0.13u: refresh nand3 pull-up} 200 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 540 510 0 0 {name=l58 lab=rf_n}
C {devices/lab_pin.sym} 500 480 0 1 {name=l59 lab=ph}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vdd}
T {M15 w=0.6u l=0.13u: refresh nand3 pull-up} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=rf_n}
C {devices/lab_pin.sym} 800 510 0 0 {name=l62 lab=rf_n_s1}
C {devices/lab_pin.sym} 760 480 0 1 {name=l63 lab=rfp}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vss}
T {M16 w=1.2u l=0.13u: refresh nand3 stack of three, twice the pull-up width} 720 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l65 lab=rf_n_s1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l66 lab=rf_n_s2}
C {devices/lab_pin.sym} -20 640 0 1 {name=l67 lab=pl}
C {devices/lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
T {M17 w=1.2u l=0.13u: refresh nand3 stack of three, twice the pull-up width} -60 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l69 lab=rf_n_s2}
C {devices/lab_pin.sym} 280 670 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 240 640 0 1 {name=l71 lab=ph}
C {devices/lab_pin.sym} 280 640 0 0 {name=l72 lab=vss}
T {M18 w=1.2u l=0.13u: refresh nand3 stack of three, twice the pull-up width} 200 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l73 lab=wlb_s}
C {devices/lab_pin.sym} 20 990 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} -20 960 0 1 {name=l75 lab=wl_d}
C {devices/lab_pin.sym} 20 960 0 0 {name=l76 lab=vss}
T {M25 w=3u l=0.13u: lower device of the wlb pull-down stack} -60 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l78 lab=rfa_n}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l79 lab=rfa}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l80 lab=vdd}
T {M19 w=0.3u l=0.13u: rfa inverter} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l81 lab=rfa_n}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l82 lab=rfa_n_s}
C {devices/lab_pin.sym} 240 1200 0 1 {name=l83 lab=rfa}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l84 lab=vss}
T {M20 w=0.3u l=0.13u: rfa inverter, stacked with M21 against standby leakage} 200 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l85 lab=rfa_n_s}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l87 lab=rfa}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l88 lab=vss}
T {M21 w=0.3u l=0.13u: lower device of the rfa inverter stack} 460 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=M22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l89 lab=rfa}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 760 1200 0 1 {name=l91 lab=rfa_n}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l92 lab=vdd}
T {M22 w=3u l=0.13u: en from rfa, which supplies the line charge. Source on rfa, so no standby leakage} 720 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l93 lab=rfp}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} -20 1360 0 1 {name=l95 lab=rf_n}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l96 lab=vdd}
T {M23 w=3u l=0.13u: en from rfp on the selected row. Source on rfp, so no standby leakage} -60 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1360 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1330 0 0 {name=l97 lab=en}
C {devices/lab_pin.sym} 280 1390 0 0 {name=l98 lab=en_s}
C {devices/lab_pin.sym} 240 1360 0 1 {name=l99 lab=rf_n}
C {devices/lab_pin.sym} 280 1360 0 0 {name=l100 lab=vss}
T {M24 w=0.6u l=0.13u: en pull-down, on in standby} 200 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1360 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l101 lab=en_s}
C {devices/lab_pin.sym} 540 1390 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 500 1360 0 1 {name=l103 lab=rfa_n}
C {devices/lab_pin.sym} 540 1360 0 0 {name=l104 lab=vss}
T {M26 w=0.6u l=0.13u: en pull-down, on in standby} 460 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1360 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 800 1390 0 0 {name=l106 lab=en_n}
C {devices/lab_pin.sym} 760 1360 0 1 {name=l107 lab=en}
C {devices/lab_pin.sym} 800 1360 0 0 {name=l108 lab=vdd}
T {M27 w=1u l=0.13u: en inverter pull-up} 720 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l109 lab=en_n}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l110 lab=en_n_s}
C {devices/lab_pin.sym} -20 1520 0 1 {name=l111 lab=en}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l112 lab=vss}
T {M28 w=2u l=0.13u: en_n sinks the rfb line through M55, stacked with M29} -60 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1520 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1490 0 0 {name=l113 lab=en_n_s}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 240 1520 0 1 {name=l115 lab=en}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l116 lab=vss}
T {M29 w=2u l=0.13u: lower device of the en_n stack} 200 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1520 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1490 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 540 1550 0 0 {name=l118 lab=n1}
C {devices/lab_pin.sym} 500 1520 0 1 {name=l119 lab=en}
C {devices/lab_pin.sym} 540 1520 0 0 {name=l120 lab=vdd}
T {M30 w=0.3u l=0.13u: rf level detect nand2} 460 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1520 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1490 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 800 1550 0 0 {name=l122 lab=n1}
C {devices/lab_pin.sym} 760 1520 0 1 {name=l123 lab=rf}
C {devices/lab_pin.sym} 800 1520 0 0 {name=l124 lab=vdd}
T {M31 w=0.3u l=0.13u: rf level detect nand2} 720 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=M32 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l125 lab=n1}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l126 lab=n1_s}
C {devices/lab_pin.sym} -20 1680 0 1 {name=l127 lab=rf}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l128 lab=vss}
T {M32 w=0.3u l=0.5u: long, so n1 falls only once rf is near vdd} -60 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1680 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l129 lab=n1_s}
C {devices/lab_pin.sym} 280 1710 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 240 1680 0 1 {name=l131 lab=en}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l132 lab=vss}
T {M33 w=0.3u l=0.13u: rf level detect nand2 stack} 200 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1680 0 0 {name=M34 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1650 0 0 {name=l133 lab=en}
C {devices/lab_pin.sym} 540 1710 0 0 {name=l134 lab=n2}
C {devices/lab_pin.sym} 500 1680 0 1 {name=l135 lab=n1}
C {devices/lab_pin.sym} 540 1680 0 0 {name=l136 lab=vdd}
T {M34 w=0.3u l=1u: long for delay, source on en} 460 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1680 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l137 lab=n2}
C {devices/lab_pin.sym} 800 1710 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 760 1680 0 1 {name=l139 lab=n1}
C {devices/lab_pin.sym} 800 1680 0 0 {name=l140 lab=vss}
T {M35 w=0.3u l=0.13u: delay inverter} 720 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l142 lab=n3}
C {devices/lab_pin.sym} -20 1840 0 1 {name=l143 lab=n2}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l144 lab=vdd}
T {M36 w=0.5u l=0.13u: turns M50 off before the kick} -60 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1840 0 0 {name=M37 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1810 0 0 {name=l145 lab=n3}
C {devices/lab_pin.sym} 280 1870 0 0 {name=l146 lab=en_n}
C {devices/lab_pin.sym} 240 1840 0 1 {name=l147 lab=n2}
C {devices/lab_pin.sym} 280 1840 0 0 {name=l148 lab=vss}
T {M37 w=0.3u l=0.5u: long for delay, source on en_n so it does not leak in standby} 200 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1840 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1810 0 0 {name=l149 lab=en}
C {devices/lab_pin.sym} 540 1870 0 0 {name=l150 lab=en_d}
C {devices/lab_pin.sym} 500 1840 0 1 {name=l151 lab=n3}
C {devices/lab_pin.sym} 540 1840 0 0 {name=l152 lab=vdd}
T {M38 w=1.5u l=0.13u: kicks C1 up, source on en} 460 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1840 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1810 0 0 {name=l153 lab=en_d}
C {devices/lab_pin.sym} 800 1870 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 760 1840 0 1 {name=l155 lab=n3}
C {devices/lab_pin.sym} 800 1840 0 0 {name=l156 lab=vss}
T {M39 w=1u l=0.13u: returns C1} 720 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M40 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l158 lab=kb}
C {devices/lab_pin.sym} -20 2000 0 1 {name=l159 lab=en_d}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l160 lab=vdd}
T {M40 w=1.5u l=0.13u: returns C2} -60 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2000 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1970 0 0 {name=l161 lab=kb}
C {devices/lab_pin.sym} 280 2030 0 0 {name=l162 lab=en_n}
C {devices/lab_pin.sym} 240 2000 0 1 {name=l163 lab=en_d}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l164 lab=vss}
T {M41 w=1.5u l=0.13u: kicks C2 down after C1, source on en_n} 200 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l166 lab=r_p}
C {devices/lab_pin.sym} 500 2000 0 1 {name=l167 lab=en}
C {devices/lab_pin.sym} 540 2000 0 0 {name=l168 lab=vdd}
T {M42 w=0.5u l=0.13u: release nor2, rises only once en_d is low} 460 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l169 lab=r_p}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l170 lab=r}
C {devices/lab_pin.sym} 760 2000 0 1 {name=l171 lab=en_d}
C {devices/lab_pin.sym} 800 2000 0 0 {name=l172 lab=vdd}
T {M43 w=0.5u l=0.13u: release nor2} 720 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=M44 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l173 lab=r}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} -20 2160 0 1 {name=l175 lab=en}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l176 lab=vss}
T {M44 w=0.2u l=0.13u: release nor2, narrow for leakage} -60 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2160 0 0 {name=M45 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l177 lab=r}
C {devices/lab_pin.sym} 280 2190 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 240 2160 0 1 {name=l179 lab=en_d}
C {devices/lab_pin.sym} 280 2160 0 0 {name=l180 lab=vss}
T {M45 w=0.2u l=0.13u: release nor2, narrow for leakage} 200 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2160 0 0 {name=M46 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 540 2190 0 0 {name=l182 lab=r_n}
C {devices/lab_pin.sym} 500 2160 0 1 {name=l183 lab=r}
C {devices/lab_pin.sym} 540 2160 0 0 {name=l184 lab=vdd}
T {M46 w=0.5u l=0.18u: release inverter, 0.18 um because it is off in standby} 460 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2160 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l185 lab=r_n}
C {devices/lab_pin.sym} 800 2190 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 760 2160 0 1 {name=l187 lab=r}
C {devices/lab_pin.sym} 800 2160 0 0 {name=l188 lab=vss}
T {M47 w=0.3u l=0.13u: release inverter} 720 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2320 0 0 {name=M50 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2290 0 0 {name=l189 lab=en}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l190 lab=rf}
C {devices/lab_pin.sym} -20 2320 0 1 {name=l191 lab=g_up}
C {devices/lab_pin.sym} 20 2320 0 0 {name=l192 lab=vdd}
T {M50 w=2.5u l=0.13u: rf to vdd from en} -60 2370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2320 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2290 0 0 {name=l193 lab=rf}
C {devices/lab_pin.sym} 280 2350 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 240 2320 0 1 {name=l195 lab=r}
C {devices/lab_pin.sym} 280 2320 0 0 {name=l196 lab=vss}
T {M51 w=1u l=0.13u: rf fall, waits for the end of the kick} 200 2370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2320 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2290 0 0 {name=l197 lab=rf}
C {devices/lab_pin.sym} 540 2350 0 0 {name=l198 lab=g_up}
C {devices/lab_pin.sym} 500 2320 0 1 {name=l199 lab=n3}
C {devices/lab_pin.sym} 540 2320 0 0 {name=l200 lab=vdd}
T {M52 w=0.3u l=0.13u: ties the M50 gate to rf during the boost} 460 2370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2320 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2290 0 0 {name=l201 lab=g_up}
C {devices/lab_pin.sym} 800 2350 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 760 2320 0 1 {name=l203 lab=r}
C {devices/lab_pin.sym} 800 2320 0 0 {name=l204 lab=vss}
T {M53 w=0.3u l=0.13u: M50 gate low until the kick, and again after it} 720 2370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2480 0 0 {name=C1 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2450 0 0 {name=l205 lab=rf}
C {devices/lab_pin.sym} 0 2510 0 0 {name=l206 lab=en_d}
T {C1 3.2u x 3.2u: bootstrap of rf} -60 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2480 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l207 lab=rfb_p}
C {devices/lab_pin.sym} 280 2510 0 0 {name=l208 lab=rfb}
C {devices/lab_pin.sym} 240 2480 0 1 {name=l209 lab=r_n}
C {devices/lab_pin.sym} 280 2480 0 0 {name=l210 lab=vdd}
T {M54 w=2u l=0.13u: rfb rise, waits for the end of the kick} 200 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2480 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2450 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 540 2510 0 0 {name=l212 lab=rfb_p}
C {devices/lab_pin.sym} 500 2480 0 1 {name=l213 lab=en}
C {devices/lab_pin.sym} 540 2480 0 0 {name=l214 lab=vdd}
T {M58 w=2u l=0.13u: in series with M54, turns off with en so rfb does not draw crowbar current while en_n pulls it down} 460 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2480 0 0 {name=M55 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2450 0 0 {name=l215 lab=rfb}
C {devices/lab_pin.sym} 800 2510 0 0 {name=l216 lab=en_n}
C {devices/lab_pin.sym} 760 2480 0 1 {name=l217 lab=g_dn}
C {devices/lab_pin.sym} 800 2480 0 0 {name=l218 lab=vss}
T {M55 w=1.5u l=0.13u: rfb to ground through en_n} 720 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l220 lab=g_dn}
C {devices/lab_pin.sym} -20 2640 0 1 {name=l221 lab=r_n}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l222 lab=vdd}
T {M56 w=0.3u l=0.13u: M55 gate high in standby and again after the kick} -60 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2640 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2610 0 0 {name=l223 lab=g_dn}
C {devices/lab_pin.sym} 280 2670 0 0 {name=l224 lab=rfb}
C {devices/lab_pin.sym} 240 2640 0 1 {name=l225 lab=en_d}
C {devices/lab_pin.sym} 280 2640 0 0 {name=l226 lab=vss}
T {M57 w=0.3u l=0.13u: ties the M55 gate to rfb during the boost} 200 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 2640 0 0 {name=C2 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2610 0 0 {name=l227 lab=rfb}
C {devices/lab_pin.sym} 520 2670 0 0 {name=l228 lab=kb}
T {C2 3.2u x 3.2u: bootstrap of rfb} 460 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l229 lab=wl_arm}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l230 lab=sel}
C {devices/lab_pin.sym} -20 2800 0 1 {name=l231 lab=sel_n}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l232 lab=vdd}
T {M64 w=0.3u l=0.13u: row select inverter, source on wl_arm so it does not leak in standby} -60 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2800 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2770 0 0 {name=l233 lab=sel}
C {devices/lab_pin.sym} 280 2830 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 240 2800 0 1 {name=l235 lab=sel_n}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l236 lab=vss}
T {M65 w=0.3u l=0.13u: row select inverter} 200 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2800 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2770 0 0 {name=l237 lab=n2}
C {devices/lab_pin.sym} 540 2830 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 500 2800 0 1 {name=l239 lab=sel}
C {devices/lab_pin.sym} 540 2800 0 0 {name=l240 lab=vss}
T {M59 w=0.15u l=0.13u: holds n2 low while the row is armed, so no kick is made then and one in place is undone through n3. Narrow, it only has to beat the long M34} 460 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2800 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2770 0 0 {name=l241 lab=g_up}
C {devices/lab_pin.sym} 800 2830 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 760 2800 0 1 {name=l243 lab=sel}
C {devices/lab_pin.sym} 800 2800 0 0 {name=l244 lab=vss}
T {M60 w=0.5u l=0.13u: M50 gate low while the row is armed, so rf is driven from en and does not float under the wordline edges} 720 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2960 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 20 2990 0 0 {name=l246 lab=g_dn}
C {devices/lab_pin.sym} -20 2960 0 1 {name=l247 lab=sel_n}
C {devices/lab_pin.sym} 20 2960 0 0 {name=l248 lab=vdd}
T {M61 w=0.3u l=0.13u: M55 gate high while the row is armed, so rfb is driven from en_n and does not float under the wordline edges} -60 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2960 0 0 {name=M62 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l257 lab=wl_p}
C {devices/lab_pin.sym} 800 2990 0 0 {name=l258 lab=wl}
C {devices/lab_pin.sym} 760 2960 0 1 {name=l259 lab=hold}
C {devices/lab_pin.sym} 800 2960 0 0 {name=l260 lab=vdd}
T {M62 w=12u l=0.13u: keeps the wordline down while a kick is in place, so wl rises only once M50 drives rf. Twice M7, so the pair still lifts wl within the tick} 720 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=M63 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 0 {name=l261 lab=wl_d_p}
C {devices/lab_pin.sym} 20 3150 0 0 {name=l262 lab=wl_d}
C {devices/lab_pin.sym} -20 3120 0 1 {name=l263 lab=hold}
C {devices/lab_pin.sym} 20 3120 0 0 {name=l264 lab=vdd}
T {M63 w=3u l=0.13u: keeps wlb up while a kick is in place, so wlb falls only once M55 drives rfb} -60 3170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3120 0 0 {name=M66 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 3090 0 0 {name=l400 lab=vdd}
C {devices/lab_pin.sym} 280 3150 0 0 {name=l401 lab=hold_n}
C {devices/lab_pin.sym} 240 3120 0 1 {name=l402 lab=en_d}
C {devices/lab_pin.sym} 280 3120 0 0 {name=l403 lab=vdd}
T {M66 w=0.15u l=0.13u: hold nand3, minimum so en_d and the kick are not slowed} 200 3170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3120 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3090 0 0 {name=l404 lab=hold_n}
C {devices/lab_pin.sym} 540 3150 0 0 {name=l405 lab=hold_s1}
C {devices/lab_pin.sym} 500 3120 0 1 {name=l406 lab=en_d}
C {devices/lab_pin.sym} 540 3120 0 0 {name=l407 lab=vss}
T {M67 w=0.3u l=0.13u: hold nand3 of en_d and the row address, so that only the addressed row charges the gates of M62 and M63 in a refresh} 460 3170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3120 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 3090 0 0 {name=l408 lab=en}
C {devices/lab_pin.sym} 800 3150 0 0 {name=l409 lab=hold}
C {devices/lab_pin.sym} 760 3120 0 1 {name=l410 lab=hold_n}
C {devices/lab_pin.sym} 800 3120 0 0 {name=l411 lab=vdd}
T {M68 w=0.6u l=0.13u: hold buffer, drives the gates of M62 and M63. Source on en so it does not leak in standby} 720 3170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3280 0 0 {name=M69 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3250 0 0 {name=l412 lab=hold}
C {devices/lab_pin.sym} 20 3310 0 0 {name=l413 lab=vss}
C {devices/lab_pin.sym} -20 3280 0 1 {name=l414 lab=hold_n}
C {devices/lab_pin.sym} 20 3280 0 0 {name=l415 lab=vss}
T {M69 w=0.6u l=0.13u: hold buffer} -60 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3280 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 3250 0 0 {name=l420 lab=vdd}
C {devices/lab_pin.sym} 280 3310 0 0 {name=l421 lab=hold_n}
C {devices/lab_pin.sym} 240 3280 0 1 {name=l422 lab=pl}
C {devices/lab_pin.sym} 280 3280 0 0 {name=l423 lab=vdd}
T {M70 w=0.15u l=0.13u: hold nand3} 200 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3280 0 0 {name=M71 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3250 0 0 {name=l424 lab=vdd}
C {devices/lab_pin.sym} 540 3310 0 0 {name=l425 lab=hold_n}
C {devices/lab_pin.sym} 500 3280 0 1 {name=l426 lab=ph}
C {devices/lab_pin.sym} 540 3280 0 0 {name=l427 lab=vdd}
T {M71 w=0.15u l=0.13u: hold nand3} 460 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3280 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 3250 0 0 {name=l428 lab=hold_s1}
C {devices/lab_pin.sym} 800 3310 0 0 {name=l429 lab=hold_s2}
C {devices/lab_pin.sym} 760 3280 0 1 {name=l430 lab=pl}
C {devices/lab_pin.sym} 800 3280 0 0 {name=l431 lab=vss}
T {M72 w=0.3u l=0.13u: hold nand3 stack} 720 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3440 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3410 0 0 {name=l432 lab=hold_s2}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l433 lab=en_n}
C {devices/lab_pin.sym} -20 3440 0 1 {name=l434 lab=ph}
C {devices/lab_pin.sym} 20 3440 0 0 {name=l435 lab=vss}
T {M73 w=0.3u l=0.13u: hold nand3 stack, source on en_n so it does not leak in standby} -60 3490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3440 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 3410 0 0 {name=l440 lab=vdd}
C {devices/lab_pin.sym} 280 3470 0 0 {name=l441 lab=g_dn}
C {devices/lab_pin.sym} 240 3440 0 1 {name=l442 lab=en}
C {devices/lab_pin.sym} 280 3440 0 0 {name=l443 lab=vdd}
T {M74 w=0.3u l=0.13u: M55 gate high as soon as en falls. Without it, a pulse that ends with no kick in place left the gate floating high while en_n rose under it and lifted it past vdd} 200 3490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3440 0 0 {name=M75 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3410 0 0 {name=l460 lab=wl_p}
C {devices/lab_pin.sym} 540 3470 0 0 {name=l461 lab=vss}
C {devices/lab_pin.sym} 500 3440 0 1 {name=l462 lab=wl_n}
C {devices/lab_pin.sym} 540 3440 0 0 {name=l463 lab=vss}
T {M75 w=0.15u l=0.13u: holds the node between M7 and M62 low while M7 is off, which M62 alone leaves floating at a threshold above vss} 460 3490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3440 0 0 {name=M76 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 3410 0 0 {name=l464 lab=wl_d_p}
C {devices/lab_pin.sym} 800 3470 0 0 {name=l465 lab=vss}
C {devices/lab_pin.sym} 760 3440 0 1 {name=l466 lab=wl_n}
C {devices/lab_pin.sym} 800 3440 0 0 {name=l467 lab=vss}
T {M76 w=0.15u l=0.13u: holds the node between M9 and M63 low while M9 is off} 720 3490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l501 lab=sel_n}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l502 lab=vdd}
C {devices/lab_pin.sym} -20 3600 0 1 {name=l503 lab=wl_arm}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l504 lab=vdd}
T {M77 w=0.3u l=0.13u: arm nand3 of wl_arm and the row address. The row is armed a wordline's delay ahead of its wordline, so a kick is taken back before wl rises} -60 3650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3600 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 3630 0 0 {name=l505 lab=sel_n}
C {devices/lab_pin.sym} 280 3570 0 0 {name=l506 lab=vdd}
C {devices/lab_pin.sym} 240 3600 0 1 {name=l507 lab=pl}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l508 lab=vdd}
T {M78 w=0.3u l=0.13u: arm nand3} 200 3650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3600 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l509 lab=sel_n}
C {devices/lab_pin.sym} 540 3570 0 0 {name=l510 lab=vdd}
C {devices/lab_pin.sym} 500 3600 0 1 {name=l511 lab=ph}
C {devices/lab_pin.sym} 540 3600 0 0 {name=l512 lab=vdd}
T {M79 w=0.3u l=0.13u: arm nand3} 460 3650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3600 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 3570 0 0 {name=l513 lab=sel_n}
C {devices/lab_pin.sym} 800 3630 0 0 {name=l514 lab=sel_s1}
C {devices/lab_pin.sym} 760 3600 0 1 {name=l515 lab=wl_arm}
C {devices/lab_pin.sym} 800 3600 0 0 {name=l516 lab=vss}
T {M80 w=0.6u l=0.13u: arm nand3 stack, wide enough that sel leads the undoing of a kick} 720 3650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3760 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3730 0 0 {name=l517 lab=sel_s1}
C {devices/lab_pin.sym} 20 3790 0 0 {name=l518 lab=sel_s2}
C {devices/lab_pin.sym} -20 3760 0 1 {name=l519 lab=pl}
C {devices/lab_pin.sym} 20 3760 0 0 {name=l520 lab=vss}
T {M81 w=0.6u l=0.13u: arm nand3 stack} -60 3810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3760 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 3730 0 0 {name=l521 lab=sel_s2}
C {devices/lab_pin.sym} 280 3790 0 0 {name=l522 lab=vss}
C {devices/lab_pin.sym} 240 3760 0 1 {name=l523 lab=ph}
C {devices/lab_pin.sym} 280 3760 0 0 {name=l524 lab=vss}
T {M82 w=0.6u l=0.13u: arm nand3 stack} 200 3810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3760 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 3730 0 0 {name=l600 lab=g_up}
C {devices/lab_pin.sym} 540 3790 0 0 {name=l601 lab=vss}
C {devices/lab_pin.sym} 500 3760 0 1 {name=l602 lab=n3}
C {devices/lab_pin.sym} 540 3760 0 0 {name=l603 lab=vss}
T {M83 w=0.3u l=0.13u: M50 gate held low whenever no kick is in place. Without it the gate floated once the row was disarmed, and a pulse ending under it pulled it to -0.33 V, 1.65 V from vdd at ff} 460 3810 0 0 0.15 0.15 {}
