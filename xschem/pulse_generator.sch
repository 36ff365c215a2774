v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=rs}
C {devices/opin.sym} -300 -170 0 0 {name=p2 lab=rfp}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=delay1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=rs}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {M1 w=0.3u l=1u: long channel sets the pulse width} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=delay1}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=delay1_s}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 lab=rs}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {M2 w=0.3u l=1u: long channel sets the pulse width. Stacked with M17 because long NMOS leak most} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=delay2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 lab=delay1}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {M3 w=0.3u l=1u: long channel sets the pulse width} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=delay2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=delay1}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {M4 w=0.3u l=1u: long channel sets the pulse width} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 0 {name=l18 lab=delay3}
C {devices/lab_pin.sym} -20 160 0 1 {name=l19 lab=delay2}
C {devices/lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
T {M5 w=0.3u l=1u: long channel sets the pulse width} -60 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 0 {name=l21 lab=delay3}
C {devices/lab_pin.sym} 280 190 0 0 {name=l22 lab=delay3_s}
C {devices/lab_pin.sym} 240 160 0 1 {name=l23 lab=delay2}
C {devices/lab_pin.sym} 280 160 0 0 {name=l24 lab=vss}
T {M6 w=0.3u l=1u: long channel sets the pulse width. Stacked with M18 because long NMOS leak most} 200 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M7 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 540 190 0 0 {name=l26 lab=late}
C {devices/lab_pin.sym} 500 160 0 1 {name=l27 lab=delay3}
C {devices/lab_pin.sym} 540 160 0 0 {name=l28 lab=vdd}
T {M7 w=0.6u l=0.18u: squares the slow delayed edge, 0.18 um because it is off in standby} 460 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 0 {name=l29 lab=late}
C {devices/lab_pin.sym} 800 190 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 760 160 0 1 {name=l31 lab=delay3}
C {devices/lab_pin.sym} 800 160 0 0 {name=l32 lab=vss}
T {M8 w=0.3u l=0.13u: squares the slow delayed edge} 720 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l34 lab=late_b}
C {devices/lab_pin.sym} -20 320 0 1 {name=l35 lab=late}
C {devices/lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {M9 w=0.6u l=0.13u: squares the slow delayed edge} -60 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l37 lab=late_b}
C {devices/lab_pin.sym} 280 350 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 240 320 0 1 {name=l39 lab=late}
C {devices/lab_pin.sym} 280 320 0 0 {name=l40 lab=vss}
T {M10 w=0.3u l=0.13u: squares the slow delayed edge} 200 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 540 350 0 0 {name=l42 lab=pulse_b}
C {devices/lab_pin.sym} 500 320 0 1 {name=l43 lab=rs}
C {devices/lab_pin.sym} 540 320 0 0 {name=l44 lab=vdd}
T {M11 w=0.6u l=0.13u: nand2 pull-up} 460 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 800 350 0 0 {name=l46 lab=pulse_b}
C {devices/lab_pin.sym} 760 320 0 1 {name=l47 lab=late_b}
C {devices/lab_pin.sym} 800 320 0 0 {name=l48 lab=vdd}
T {M12 w=0.6u l=0.13u: nand2 pull-up} 720 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=pulse_b}
C {devices/lab_pin.sym} 20 510 0 0 {name=l50 lab=stack}
C {devices/lab_pin.sym} -20 480 0 1 {name=l51 lab=rs}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {M13 w=0.6u l=0.13u: nand2 stack} -60 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=stack}
C {devices/lab_pin.sym} 280 510 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 240 480 0 1 {name=l55 lab=late_b}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vss}
T {M14 w=0.6u l=0.13u: nand2 stack} 200 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=M15 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 540 510 0 0 {name=l58 lab=rfp}
C {devices/lab_pin.sym} 500 480 0 1 {name=l59 lab=pulse_b}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vdd}
T {M15 w=6u l=0.18u: drives 16 row driver gates, 84 um of line and the selected rf line through M19. 0.18 um because it is off in standby} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=rfp}
C {devices/lab_pin.sym} 800 510 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 760 480 0 1 {name=l63 lab=pulse_b}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vss}
T {M16 w=2u l=0.13u: pulls rfp and the selected rf line down through M19} 720 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l65 lab=delay1_s}
C {devices/lab_pin.sym} 20 670 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 640 0 1 {name=l67 lab=rs}
C {devices/lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
T {M17 w=0.3u l=0.13u: stacked under M2 against standby leakage} -60 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l69 lab=delay3_s}
C {devices/lab_pin.sym} 280 670 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 240 640 0 1 {name=l71 lab=delay2}
C {devices/lab_pin.sym} 280 640 0 0 {name=l72 lab=vss}
T {M18 w=0.3u l=0.13u: stacked under M6 against standby leakage} 200 690 0 0 0.15 0.15 {}
