v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=se}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 lab=tail_s}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=vss}
T {M1 w=2u l=0.13u: tail switch, sets the resolution speed. Half the input width, because its gate is most of the se load of 16 columns. Stacked with M26 because the tail sits near vdd in standby} 240 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l5 lab=left}
C {devices/lab_pin.sym} 700 100 0 0 {name=l6 lab=bl}
C {devices/lab_pin.sym} 740 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 740 100 0 0 {name=l8 lab=vss}
T {M2 w=4u l=0.4u: input pair, area for offset well under the split} 660 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=M3 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l9 lab=right}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l10 lab=blb}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l12 lab=vss}
T {M3 w=4u l=0.4u: matches M2} 1080 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=M4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 70 0 0 {name=l13 lab=out_n}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l14 lab=out_p}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l15 lab=left}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l16 lab=vss}
T {M4 w=2u l=0.3u: latch pull-down, area because its offset reaches the input} 1500 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l17 lab=out_p}
C {devices/lab_pin.sym} 280 360 0 0 {name=l18 lab=out_n}
C {devices/lab_pin.sym} 320 390 0 0 {name=l19 lab=right}
C {devices/lab_pin.sym} 320 360 0 0 {name=l20 lab=vss}
T {M5 w=2u l=0.3u: matches M4} 240 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=M6 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 390 0 0 {name=l21 lab=out_n}
C {devices/lab_pin.sym} 700 360 0 0 {name=l22 lab=out_p}
C {devices/lab_pin.sym} 740 330 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 740 360 0 0 {name=l24 lab=vdd}
T {M6 w=1u l=0.2u: latch pull-up} 660 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 360 0 0 {name=M7 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 390 0 0 {name=l25 lab=out_p}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l26 lab=out_n}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l28 lab=vdd}
T {M7 w=1u l=0.2u: matches M6} 1080 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 360 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 390 0 0 {name=l29 lab=out_n}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l30 lab=se}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l32 lab=vdd}
T {M8 w=0.5u l=0.13u: reset while se is low} 1500 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 620 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 650 0 0 {name=l33 lab=out_p}
C {devices/lab_pin.sym} 280 620 0 0 {name=l34 lab=se}
C {devices/lab_pin.sym} 320 590 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 620 0 0 {name=l36 lab=vdd}
T {M9 w=0.5u l=0.13u: reset while se is low} 240 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 620 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 650 0 0 {name=l37 lab=left}
C {devices/lab_pin.sym} 700 620 0 0 {name=l38 lab=se}
C {devices/lab_pin.sym} 740 590 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 740 620 0 0 {name=l40 lab=vdd}
T {M10 w=0.5u l=0.13u: resets the inner node to clear the last decision} 660 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 620 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 650 0 0 {name=l41 lab=right}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l42 lab=se}
C {devices/lab_pin.sym} 1160 590 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1160 620 0 0 {name=l44 lab=vdd}
T {M11 w=0.5u l=0.13u: resets the inner node to clear the last decision} 1080 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 620 0 0 {name=M12 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l45 lab=set}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l46 lab=out_n}
C {devices/lab_pin.sym} 1580 590 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l48 lab=vdd}
T {M12 w=0.6u l=0.18u: isolates out_n from the latch state, 0.18 um because it is off in standby} 1500 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 850 0 0 {name=l49 lab=set}
C {devices/lab_pin.sym} 280 880 0 0 {name=l50 lab=out_n}
C {devices/lab_pin.sym} 320 910 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 880 0 0 {name=l52 lab=vss}
T {M13 w=0.3u l=0.13u: load on out_n independent of the last decision} 240 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 880 0 0 {name=M14 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 910 0 0 {name=l53 lab=reset}
C {devices/lab_pin.sym} 700 880 0 0 {name=l54 lab=out_p}
C {devices/lab_pin.sym} 740 850 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 740 880 0 0 {name=l56 lab=vdd}
T {M14 w=0.6u l=0.18u: matches M12, 0.18 um because it is off in standby} 660 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 850 0 0 {name=l57 lab=reset}
C {devices/lab_pin.sym} 1120 880 0 0 {name=l58 lab=out_p}
C {devices/lab_pin.sym} 1160 910 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1160 880 0 0 {name=l60 lab=vss}
T {M15 w=0.3u l=0.13u: matches M13} 1080 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l61 lab=q_stack}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l62 lab=reset}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l64 lab=vdd}
T {M16 w=1u l=0.13u: output latch NOR, stack of two} 1500 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1140 0 0 {name=M17 l=0.18u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 280 1140 0 0 {name=l66 lab=q_n}
C {devices/lab_pin.sym} 320 1110 0 0 {name=l67 lab=q_stack}
C {devices/lab_pin.sym} 320 1140 0 0 {name=l68 lab=vdd}
T {M17 w=1.2u l=0.18u: output latch NOR, stack of two. The device gated by the latch is off in standby, so 0.18 um} 240 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1140 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1110 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 700 1140 0 0 {name=l70 lab=reset}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 740 1140 0 0 {name=l72 lab=vss}
T {M18 w=0.4u l=0.13u: output latch NOR, clears q} 660 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1140 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1110 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 1120 1140 0 0 {name=l74 lab=q_n}
C {devices/lab_pin.sym} 1160 1170 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1160 1140 0 0 {name=l76 lab=vss}
T {M19 w=0.3u l=0.13u: output latch NOR} 1080 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1140 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l77 lab=q_n_stack}
C {devices/lab_pin.sym} 1540 1140 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 1580 1110 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1580 1140 0 0 {name=l80 lab=vdd}
T {M20 w=1u l=0.13u: output latch NOR, stack of two} 1500 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M21 l=0.18u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l81 lab=q_n}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l83 lab=q_n_stack}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l84 lab=vdd}
T {M21 w=1.2u l=0.18u: output latch NOR, stack of two. The device gated by the latch is off in standby, so 0.18 um} 240 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l85 lab=q_n}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l88 lab=vss}
T {M22 w=0.4u l=0.13u: output latch NOR, clears q_n} 660 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1370 0 0 {name=l89 lab=q_n}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 1160 1430 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l92 lab=vss}
T {M23 w=0.3u l=0.13u: output latch NOR} 1080 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=M24 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1430 0 0 {name=l93 lab=dout}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l94 lab=q_n}
C {devices/lab_pin.sym} 1580 1370 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l96 lab=vdd}
T {M24 w=2u l=0.18u: output buffer into 10 fF, 0.18 um because it is off while dout is low} 1500 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1660 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l97 lab=dout}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l98 lab=q_n}
C {devices/lab_pin.sym} 320 1690 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 1660 0 0 {name=l100 lab=vss}
T {M25 w=1u l=0.13u: output buffer into 10 fF} 240 1710 0 0 0.15 0.15 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=se}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=bl}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=blb}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1660 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1630 0 0 {name=l101 lab=tail_s}
C {devices/lab_pin.sym} 580 1690 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 540 1660 0 1 {name=l103 lab=se}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l104 lab=vss}
T {M26 w=2u l=0.13u: lower tail switch, stacked with M1 against standby leakage, matches M1} 500 1710 0 0 0.15 0.15 {}
