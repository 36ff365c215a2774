v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=tick}
C {devices/opin.sym} -300 -170 0 0 {name=p2 lab=rfa}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=tick_d1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=tick}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {M1 w=0.3u l=0.13u: edge delay} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=tick_d1}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=tick_d1_s}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 lab=tick}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {M2 w=0.3u l=0.13u: edge delay, stacked with M3 because it is off in standby} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=tick_d1_s}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 lab=tick}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {M3 w=0.3u l=0.13u: lower device of the M2 stack} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=tick_d2}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=tick_d1}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {M4 w=0.3u l=0.5u: edge delay, long so the set pulse outlasts the latch delay} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=tick_d2}
C {devices/lab_pin.sym} 20 190 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 160 0 1 {name=l19 lab=tick_d1}
C {devices/lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {M5 w=0.3u l=0.5u: edge delay, long so the set pulse outlasts the latch delay} -60 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=M6 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 190 0 0 {name=l22 lab=tick_d3}
C {devices/lab_pin.sym} 240 160 0 1 {name=l23 lab=tick_d2}
C {devices/lab_pin.sym} 280 160 0 0 {name=l24 lab=vdd}
T {M6 w=0.3u l=0.18u: edge delay, 0.18 um because it is off in standby} 200 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l25 lab=tick_d3}
C {devices/lab_pin.sym} 540 190 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 500 160 0 1 {name=l27 lab=tick_d2}
C {devices/lab_pin.sym} 540 160 0 0 {name=l28 lab=vss}
T {M7 w=0.3u l=0.13u: edge delay} 460 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 800 190 0 0 {name=l30 lab=set_n}
C {devices/lab_pin.sym} 760 160 0 1 {name=l31 lab=tick}
C {devices/lab_pin.sym} 800 160 0 0 {name=l32 lab=vdd}
T {M8 w=0.3u l=0.13u: set nand2} 720 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 lab=set_n}
C {devices/lab_pin.sym} -20 320 0 1 {name=l35 lab=tick_d3}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {M9 w=0.3u l=0.13u: set nand2} -60 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l37 lab=set_n}
C {devices/lab_pin.sym} 280 350 0 0 {name=l38 lab=set_s}
C {devices/lab_pin.sym} 240 320 0 1 {name=l39 lab=tick}
C {devices/lab_pin.sym} 280 320 0 0 {name=l40 lab=vss}
T {M10 w=0.5u l=0.13u: set nand2 stack} 200 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l41 lab=set_s}
C {devices/lab_pin.sym} 540 350 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 500 320 0 1 {name=l43 lab=tick_d3}
C {devices/lab_pin.sym} 540 320 0 0 {name=l44 lab=vss}
T {M11 w=0.5u l=0.13u: set nand2 stack} 460 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 800 350 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 760 320 0 1 {name=l47 lab=set_n}
C {devices/lab_pin.sym} 800 320 0 0 {name=l48 lab=vdd}
T {M12 w=0.6u l=0.13u: latch nand2, q sets on the tick edge} 720 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} -20 480 0 1 {name=l51 lab=q_n}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
T {M13 w=0.3u l=0.13u: latch nand2} -60 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 280 510 0 0 {name=l54 lab=q_s}
C {devices/lab_pin.sym} 240 480 0 1 {name=l55 lab=set_n}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vss}
T {M14 w=0.3u l=0.13u: latch nand2 stack} 200 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=q_s}
C {devices/lab_pin.sym} 540 510 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 500 480 0 1 {name=l59 lab=q_n}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vss}
T {M15 w=0.3u l=0.13u: latch nand2 stack} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=M16 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 800 510 0 0 {name=l62 lab=q_n}
C {devices/lab_pin.sym} 760 480 0 1 {name=l63 lab=q}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vdd}
T {M16 w=0.3u l=0.18u: latch nand2, 0.18 um because it is off in standby} 720 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 0 {name=l66 lab=q_n}
C {devices/lab_pin.sym} -20 640 0 1 {name=l67 lab=reset_n}
C {devices/lab_pin.sym} 20 640 0 0 {name=l68 lab=vdd}
T {M17 w=0.6u l=0.13u: latch nand2, resets q at the end of the delay} -60 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l69 lab=q_n}
C {devices/lab_pin.sym} 280 670 0 0 {name=l70 lab=q_n_s}
C {devices/lab_pin.sym} 240 640 0 1 {name=l71 lab=q}
C {devices/lab_pin.sym} 280 640 0 0 {name=l72 lab=vss}
T {M18 w=0.3u l=0.13u: latch nand2 stack} 200 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 0 {name=l73 lab=q_n_s}
C {devices/lab_pin.sym} 540 670 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 500 640 0 1 {name=l75 lab=reset_n}
C {devices/lab_pin.sym} 540 640 0 0 {name=l76 lab=vss}
T {M19 w=0.3u l=0.13u: latch nand2 stack} 460 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=M20 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 800 670 0 0 {name=l78 lab=width1}
C {devices/lab_pin.sym} 760 640 0 1 {name=l79 lab=q}
C {devices/lab_pin.sym} 800 640 0 0 {name=l80 lab=vdd}
T {M20 w=0.3u l=1.5u: long channel sets the pulse width} 720 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M21 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 lab=width1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} -20 800 0 1 {name=l83 lab=q}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=vss}
T {M21 w=0.3u l=1.5u: long channel sets the pulse width} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=M22 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 280 830 0 0 {name=l86 lab=width2}
C {devices/lab_pin.sym} 240 800 0 1 {name=l87 lab=width1}
C {devices/lab_pin.sym} 280 800 0 0 {name=l88 lab=vdd}
T {M22 w=0.3u l=1.5u: long channel sets the pulse width} 200 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M23 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l89 lab=width2}
C {devices/lab_pin.sym} 540 830 0 0 {name=l90 lab=width2_s}
C {devices/lab_pin.sym} 500 800 0 1 {name=l91 lab=width1}
C {devices/lab_pin.sym} 540 800 0 0 {name=l92 lab=vss}
T {M23 w=0.3u l=1.5u: long channel sets the pulse width, stacked with M24 because long NMOS leak most} 460 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l93 lab=width2_s}
C {devices/lab_pin.sym} 800 830 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 760 800 0 1 {name=l95 lab=width1}
C {devices/lab_pin.sym} 800 800 0 0 {name=l96 lab=vss}
T {M24 w=0.3u l=0.13u: stacked under M23 against standby leakage} 720 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M25 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 990 0 0 {name=l98 lab=width3}
C {devices/lab_pin.sym} -20 960 0 1 {name=l99 lab=width2}
C {devices/lab_pin.sym} 20 960 0 0 {name=l100 lab=vdd}
T {M25 w=0.3u l=1.5u: long channel sets the pulse width} -60 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=M26 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 0 {name=l101 lab=width3}
C {devices/lab_pin.sym} 280 990 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 240 960 0 1 {name=l103 lab=width2}
C {devices/lab_pin.sym} 280 960 0 0 {name=l104 lab=vss}
T {M26 w=0.3u l=1.5u: long channel sets the pulse width} 200 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=M27 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 540 990 0 0 {name=l106 lab=width4}
C {devices/lab_pin.sym} 500 960 0 1 {name=l107 lab=width3}
C {devices/lab_pin.sym} 540 960 0 0 {name=l108 lab=vdd}
T {M27 w=0.3u l=1.5u: long channel sets the pulse width} 460 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=M28 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l109 lab=width4}
C {devices/lab_pin.sym} 800 990 0 0 {name=l110 lab=width4_s}
C {devices/lab_pin.sym} 760 960 0 1 {name=l111 lab=width3}
C {devices/lab_pin.sym} 800 960 0 0 {name=l112 lab=vss}
T {M28 w=0.3u l=1.5u: long channel sets the pulse width, stacked with M29 because long NMOS leak most} 720 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l113 lab=width4_s}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} -20 1120 0 1 {name=l115 lab=width3}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l116 lab=vss}
T {M29 w=0.3u l=0.13u: stacked under M28 against standby leakage} -60 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=M30 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1090 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l118 lab=width5}
C {devices/lab_pin.sym} 240 1120 0 1 {name=l119 lab=width4}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l120 lab=vdd}
T {M30 w=0.3u l=1.5u: long channel sets the pulse width} 200 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M31 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1090 0 0 {name=l121 lab=width5}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 500 1120 0 1 {name=l123 lab=width4}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l124 lab=vss}
T {M31 w=0.3u l=1.5u: long channel sets the pulse width} 460 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1120 0 0 {name=M32 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1090 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l126 lab=late}
C {devices/lab_pin.sym} 760 1120 0 1 {name=l127 lab=width5}
C {devices/lab_pin.sym} 800 1120 0 0 {name=l128 lab=vdd}
T {M32 w=0.6u l=0.18u: squares the slow delayed edge, 0.18 um because it is off in standby} 720 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l129 lab=late}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l131 lab=width5}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l132 lab=vss}
T {M33 w=0.3u l=0.13u: squares the slow delayed edge} -60 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1280 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 280 1310 0 0 {name=l134 lab=reset_n}
C {devices/lab_pin.sym} 240 1280 0 1 {name=l135 lab=late}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l136 lab=vdd}
T {M34 w=0.6u l=0.13u: squares the slow delayed edge} 200 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l137 lab=reset_n}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 500 1280 0 1 {name=l139 lab=late}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l140 lab=vss}
T {M35 w=0.3u l=0.13u: squares the slow delayed edge} 460 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1280 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l142 lab=q_b}
C {devices/lab_pin.sym} 760 1280 0 1 {name=l143 lab=q}
C {devices/lab_pin.sym} 800 1280 0 0 {name=l144 lab=vdd}
T {M36 w=0.6u l=0.13u: predriver} 720 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l145 lab=q_b}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l146 lab=q_b_s}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l147 lab=q}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l148 lab=vss}
T {M37 w=0.3u l=0.13u: predriver, stacked with M38 because it is off in standby} -60 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l149 lab=q_b_s}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 240 1440 0 1 {name=l151 lab=q}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l152 lab=vss}
T {M38 w=0.3u l=0.13u: lower device of the M37 stack} 200 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=M39 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l154 lab=drive}
C {devices/lab_pin.sym} 500 1440 0 1 {name=l155 lab=q_b}
C {devices/lab_pin.sym} 540 1440 0 0 {name=l156 lab=vdd}
T {M39 w=2u l=0.18u: predriver, 0.18 um because it is off in standby} 460 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l157 lab=drive}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 760 1440 0 1 {name=l159 lab=q_b}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l160 lab=vss}
T {M40 w=1u l=0.13u: predriver} 720 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M41 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l162 lab=drive_n}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l163 lab=drive}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l164 lab=vdd}
T {M41 w=8u l=0.13u: predriver of the output stack} -60 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l165 lab=drive_n}
C {devices/lab_pin.sym} 280 1630 0 0 {name=l166 lab=drive_n_s}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l167 lab=drive}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l168 lab=vss}
T {M42 w=4u l=0.13u: predriver, stacked with M43 because it is off in standby} 200 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l169 lab=drive_n_s}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l171 lab=drive}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l172 lab=vss}
T {M43 w=4u l=0.13u: lower device of the M42 stack} 460 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=M44 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l174 lab=rfa_s}
C {devices/lab_pin.sym} 760 1600 0 1 {name=l175 lab=drive_n}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l176 lab=vdd}
T {M44 w=40u l=0.13u: rfa rise, supplies the rf lines and bootstrap capacitors of 16 rows. Stacked with M45 because it is off in standby} 720 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M45 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l177 lab=rfa_s}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l178 lab=rfa}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l179 lab=drive_n}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l180 lab=vdd}
T {M45 w=40u l=0.13u: lower device of the rfa pull-up stack} -60 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 0 0 {name=l181 lab=rfa}
C {devices/lab_pin.sym} 280 1790 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 240 1760 0 1 {name=l183 lab=drive_n}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l184 lab=vss}
T {M46 w=4u l=0.13u: rfa fall, pulls en of 16 rows down} 200 1810 0 0 0.15 0.15 {}
