v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a1}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=a0}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=p0}
C {devices/opin.sym} -300 -110 0 0 {name=p4 lab=p1}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=p2}
C {devices/opin.sym} -300 -50 0 0 {name=p6 lab=p3}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 10 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=a0b}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=a0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {M1 w=0.6u l=0.18u: input complement, drives two nand inputs, 0.18 um against leakage} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=a0b}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 lab=a0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {M2 w=0.3u l=0.13u: input complement} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=a1b}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 lab=a1}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {M3 w=0.6u l=0.18u: input complement, drives two nand inputs, 0.18 um against leakage} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=a1b}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=a1}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {M4 w=0.3u l=0.13u: input complement} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M5 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 0 {name=l18 lab=p0b}
C {devices/lab_pin.sym} -20 160 0 1 {name=l19 lab=a1b}
C {devices/lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
T {M5 w=0.6u l=0.18u: nand2 pull-up, 0.18 um against leakage} -60 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=M6 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 190 0 0 {name=l22 lab=p0b}
C {devices/lab_pin.sym} 240 160 0 1 {name=l23 lab=a0b}
C {devices/lab_pin.sym} 280 160 0 0 {name=l24 lab=vdd}
T {M6 w=0.6u l=0.18u: nand2 pull-up, 0.18 um against leakage} 200 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l25 lab=p0b}
C {devices/lab_pin.sym} 540 190 0 0 {name=l26 lab=s0}
C {devices/lab_pin.sym} 500 160 0 1 {name=l27 lab=a1b}
C {devices/lab_pin.sym} 540 160 0 0 {name=l28 lab=vss}
T {M7 w=0.5u l=0.13u: nand2 stack, narrow because the lines have a whole tick to settle} 460 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 0 {name=l29 lab=s0}
C {devices/lab_pin.sym} 800 190 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 760 160 0 1 {name=l31 lab=a0b}
C {devices/lab_pin.sym} 800 160 0 0 {name=l32 lab=vss}
T {M8 w=0.5u l=0.13u: nand2 stack} 720 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M9 l=0.18u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 lab=p0}
C {devices/lab_pin.sym} -20 320 0 1 {name=l35 lab=p0b}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {M9 w=1.5u l=0.18u: drives 8 row driver gates and 84 um of line within a tick. Three of the four are off in standby, so 0.18 um} -60 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l37 lab=p0}
C {devices/lab_pin.sym} 280 350 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 240 320 0 1 {name=l39 lab=p0b}
C {devices/lab_pin.sym} 280 320 0 0 {name=l40 lab=vss}
T {M10 w=0.6u l=0.13u: drives 8 row driver gates and 84 um of line within a tick} 200 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M11 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 540 350 0 0 {name=l42 lab=p1b}
C {devices/lab_pin.sym} 500 320 0 1 {name=l43 lab=a1b}
C {devices/lab_pin.sym} 540 320 0 0 {name=l44 lab=vdd}
T {M11 w=0.6u l=0.18u: nand2 pull-up, 0.18 um against leakage} 460 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=M12 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 800 350 0 0 {name=l46 lab=p1b}
C {devices/lab_pin.sym} 760 320 0 1 {name=l47 lab=a0}
C {devices/lab_pin.sym} 800 320 0 0 {name=l48 lab=vdd}
T {M12 w=0.6u l=0.18u: nand2 pull-up, 0.18 um against leakage} 720 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=p1b}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=s1}
C {devices/lab_pin.sym} -20 480 0 1 {name=l51 lab=a1b}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {M13 w=0.5u l=0.13u: nand2 stack, narrow because the lines have a whole tick to settle} -60 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 280 510 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 240 480 0 1 {name=l55 lab=a0}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vss}
T {M14 w=0.5u l=0.13u: nand2 stack} 200 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=M15 l=0.18u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 540 510 0 0 {name=l58 lab=p1}
C {devices/lab_pin.sym} 500 480 0 1 {name=l59 lab=p1b}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vdd}
T {M15 w=1.5u l=0.18u: drives 8 row driver gates and 84 um of line within a tick. Three of the four are off in standby, so 0.18 um} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=p1}
C {devices/lab_pin.sym} 800 510 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 760 480 0 1 {name=l63 lab=p1b}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vss}
T {M16 w=0.6u l=0.13u: drives 8 row driver gates and 84 um of line within a tick} 720 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M17 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 0 {name=l66 lab=p2b}
C {devices/lab_pin.sym} -20 640 0 1 {name=l67 lab=a1}
C {devices/lab_pin.sym} 20 640 0 0 {name=l68 lab=vdd}
T {M17 w=0.6u l=0.18u: nand2 pull-up, 0.18 um against leakage} -60 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 640 0 0 {name=M18 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 280 670 0 0 {name=l70 lab=p2b}
C {devices/lab_pin.sym} 240 640 0 1 {name=l71 lab=a0b}
C {devices/lab_pin.sym} 280 640 0 0 {name=l72 lab=vdd}
T {M18 w=0.6u l=0.18u: nand2 pull-up, 0.18 um against leakage} 200 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 0 {name=l73 lab=p2b}
C {devices/lab_pin.sym} 540 670 0 0 {name=l74 lab=s2}
C {devices/lab_pin.sym} 500 640 0 1 {name=l75 lab=a1}
C {devices/lab_pin.sym} 540 640 0 0 {name=l76 lab=vss}
T {M19 w=0.5u l=0.13u: nand2 stack, narrow because the lines have a whole tick to settle} 460 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 640 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 0 {name=l77 lab=s2}
C {devices/lab_pin.sym} 800 670 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 760 640 0 1 {name=l79 lab=a0b}
C {devices/lab_pin.sym} 800 640 0 0 {name=l80 lab=vss}
T {M20 w=0.5u l=0.13u: nand2 stack} 720 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M21 l=0.18u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l82 lab=p2}
C {devices/lab_pin.sym} -20 800 0 1 {name=l83 lab=p2b}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {M21 w=1.5u l=0.18u: drives 8 row driver gates and 84 um of line within a tick. Three of the four are off in standby, so 0.18 um} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 0 {name=l85 lab=p2}
C {devices/lab_pin.sym} 280 830 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 240 800 0 1 {name=l87 lab=p2b}
C {devices/lab_pin.sym} 280 800 0 0 {name=l88 lab=vss}
T {M22 w=0.6u l=0.13u: drives 8 row driver gates and 84 um of line within a tick} 200 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=M23 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 540 830 0 0 {name=l90 lab=p3b}
C {devices/lab_pin.sym} 500 800 0 1 {name=l91 lab=a1}
C {devices/lab_pin.sym} 540 800 0 0 {name=l92 lab=vdd}
T {M23 w=0.6u l=0.18u: nand2 pull-up, 0.18 um against leakage} 460 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=M24 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 800 830 0 0 {name=l94 lab=p3b}
C {devices/lab_pin.sym} 760 800 0 1 {name=l95 lab=a0}
C {devices/lab_pin.sym} 800 800 0 0 {name=l96 lab=vdd}
T {M24 w=0.6u l=0.18u: nand2 pull-up, 0.18 um against leakage} 720 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=p3b}
C {devices/lab_pin.sym} 20 990 0 0 {name=l98 lab=s3}
C {devices/lab_pin.sym} -20 960 0 1 {name=l99 lab=a1}
C {devices/lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
T {M25 w=0.5u l=0.13u: nand2 stack, narrow because the lines have a whole tick to settle} -60 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 0 {name=l101 lab=s3}
C {devices/lab_pin.sym} 280 990 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 240 960 0 1 {name=l103 lab=a0}
C {devices/lab_pin.sym} 280 960 0 0 {name=l104 lab=vss}
T {M26 w=0.5u l=0.13u: nand2 stack} 200 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=M27 l=0.18u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 540 990 0 0 {name=l106 lab=p3}
C {devices/lab_pin.sym} 500 960 0 1 {name=l107 lab=p3b}
C {devices/lab_pin.sym} 540 960 0 0 {name=l108 lab=vdd}
T {M27 w=1.5u l=0.18u: drives 8 row driver gates and 84 um of line within a tick. Three of the four are off in standby, so 0.18 um} 460 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l109 lab=p3}
C {devices/lab_pin.sym} 800 990 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 760 960 0 1 {name=l111 lab=p3b}
C {devices/lab_pin.sym} 800 960 0 0 {name=l112 lab=vss}
T {M28 w=0.6u l=0.13u: drives 8 row driver gates and 84 um of line within a tick} 720 1010 0 0 0.15 0.15 {}
