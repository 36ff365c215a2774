v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=pl}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=ph}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=wl_en}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=rfp}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=wl}
C {devices/opin.sym} -300 -50 0 0 {name=p6 lab=wlb}
C {devices/opin.sym} -300 -20 0 0 {name=p7 lab=rf}
C {devices/opin.sym} -300 10 0 0 {name=p8 lab=rfb}
C {devices/iopin.sym} -300 40 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 70 0 0 {name=p10 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=wl_n}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=wl_n_s1}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=wl_en}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {M4 w=2u l=0.13u: wordline nand3 stack of three, pulls the 12 um gate of M7 down fast} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=wl_n_s1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l18 lab=wl_n_s2}
C {devices/lab_pin.sym} -20 160 0 1 {name=l19 lab=pl}
C {devices/lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {M5 w=2u l=0.13u: wordline nand3 stack of three, pulls the 12 um gate of M7 down fast} -60 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 0 {name=l21 lab=wl_n_s2}
C {devices/lab_pin.sym} 280 190 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 240 160 0 1 {name=l23 lab=ph}
C {devices/lab_pin.sym} 280 160 0 0 {name=l24 lab=vss}
T {M6 w=2u l=0.13u: wordline nand3 stack of three, pulls the 12 um gate of M7 down fast} 200 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M7 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l25 lab=wl_en}
C {devices/lab_pin.sym} 540 190 0 0 {name=l26 lab=wl}
C {devices/lab_pin.sym} 500 160 0 1 {name=l27 lab=wl_n}
C {devices/lab_pin.sym} 540 160 0 0 {name=l28 lab=vdd}
T {M7 w=12u l=0.13u: wl rise near 200 ps at ss through the wl_en driver. The source is on wl_en, so in standby it has no voltage across it and does not leak} 460 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M8 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 0 {name=l29 lab=wl}
C {devices/lab_pin.sym} 800 190 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 760 160 0 1 {name=l31 lab=wl_n}
C {devices/lab_pin.sym} 800 160 0 0 {name=l32 lab=vss}
T {M8 w=2.5u l=0.13u: wl fall into 16 cells} 720 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=wl_en}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 lab=wl_d}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 0 {name=l73 lab=rfp}
C {devices/lab_pin.sym} 540 670 0 0 {name=l74 lab=rf}
C {devices/lab_pin.sym} 500 640 0 1 {name=l75 lab=rf_n}
C {devices/lab_pin.sym} 540 640 0 0 {name=l76 lab=vdd}
T {M19 w=2u l=0.13u: rf rise, 16 M8 gates. The source is on rfp, so in standby it does not leak} 460 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 640 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 0 {name=l77 lab=rf}
C {devices/lab_pin.sym} 800 670 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 760 640 0 1 {name=l79 lab=rf_n}
C {devices/lab_pin.sym} 800 640 0 0 {name=l80 lab=vss}
T {M20 w=1u l=0.13u: rf fall, 16 M8 gates} 720 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 lab=rfp}
C {devices/lab_pin.sym} 20 830 0 0 {name=l82 lab=rf_d}
C {devices/lab_pin.sym} -20 800 0 1 {name=l83 lab=rf_n}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {M21 w=1u l=0.13u: predriver of rfb, source on rfp so it does not leak in standby} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 0 {name=l85 lab=rf_d}
C {devices/lab_pin.sym} 280 830 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 240 800 0 1 {name=l87 lab=rf_n}
C {devices/lab_pin.sym} 280 800 0 0 {name=l88 lab=vss}
T {M22 w=0.5u l=0.13u: predriver of rfb} 200 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 540 830 0 0 {name=l90 lab=rfb}
C {devices/lab_pin.sym} 500 800 0 1 {name=l91 lab=rf_d}
C {devices/lab_pin.sym} 540 800 0 0 {name=l92 lab=vdd}
T {M23 w=1u l=0.13u: rfb rise, 16 M5 gates} 460 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l93 lab=rfb}
C {devices/lab_pin.sym} 800 830 0 0 {name=l94 lab=rfb_s}
C {devices/lab_pin.sym} 760 800 0 1 {name=l95 lab=rf_d}
C {devices/lab_pin.sym} 800 800 0 0 {name=l96 lab=vss}
T {M24 w=1u l=0.13u: rfb fall, 16 M5 gates. Stacked with M26 because it is off with vdd across it in standby} 720 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=wlb_s}
C {devices/lab_pin.sym} 20 990 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} -20 960 0 1 {name=l99 lab=wl_d}
C {devices/lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
T {M25 w=3u l=0.13u: lower device of the wlb pull-down stack} -60 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 0 {name=l101 lab=rfb_s}
C {devices/lab_pin.sym} 280 990 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 240 960 0 1 {name=l103 lab=rf_d}
C {devices/lab_pin.sym} 280 960 0 0 {name=l104 lab=vss}
T {M26 w=1u l=0.13u: lower device of the rfb pull-down stack} 200 1010 0 0 0.15 0.15 {}
