v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 lab=wcb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=wen}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=vdd}
T {M1 w=1u l=0.13u: wcb drives M9 of 16 cells and the hold enable} 240 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l5 lab=wcb}
C {devices/lab_pin.sym} 700 100 0 0 {name=l6 lab=wen}
C {devices/lab_pin.sym} 740 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l8 lab=vss}
T {M2 w=0.5u l=0.13u: wcb inverter pull-down} 660 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l9 lab=din_n}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l10 lab=din}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l12 lab=vdd}
T {M3 w=0.3u l=0.13u: data inverter, small load} 1080 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=M4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 70 0 0 {name=l13 lab=din_n}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l14 lab=din}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l16 lab=vss}
T {M4 w=0.2u l=0.13u: data inverter} 1500 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l17 lab=bl}
C {devices/lab_pin.sym} 280 360 0 0 {name=l18 lab=wen}
C {devices/lab_pin.sym} 320 390 0 0 {name=l19 lab=bl_stack}
C {devices/lab_pin.sym} 320 360 0 0 {name=l20 lab=vss}
T {M5 w=1u l=0.13u: pulls bl low through the cell access device} 240 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 360 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 0 {name=l21 lab=bl_stack}
C {devices/lab_pin.sym} 700 360 0 0 {name=l22 lab=din_n}
C {devices/lab_pin.sym} 740 390 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 740 360 0 0 {name=l24 lab=vss}
T {M6 w=1u l=0.13u: bl pull-down for din = 0} 660 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 360 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l25 lab=blb}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l26 lab=wen}
C {devices/lab_pin.sym} 1160 390 0 0 {name=l27 lab=blb_stack}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l28 lab=vss}
T {M7 w=1u l=0.13u: matches M5} 1080 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l29 lab=blb_stack}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l30 lab=din}
C {devices/lab_pin.sym} 1580 390 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l32 lab=vss}
T {M8 w=1u l=0.13u: blb pull-down for din = 1} 1500 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 620 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 650 0 0 {name=l33 lab=hold}
C {devices/lab_pin.sym} 280 620 0 0 {name=l34 lab=wcb}
C {devices/lab_pin.sym} 320 590 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 620 0 0 {name=l36 lab=vdd}
T {M9 w=1u l=0.13u: enables the cross-coupled pull-ups only while wen is high} 240 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 620 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 650 0 0 {name=l37 lab=bl}
C {devices/lab_pin.sym} 700 620 0 0 {name=l38 lab=blb}
C {devices/lab_pin.sym} 740 590 0 0 {name=l39 lab=hold}
C {devices/lab_pin.sym} 740 620 0 0 {name=l40 lab=vdd}
T {M10 w=0.5u l=0.13u: holds bl high while blb is pulled low} 660 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 620 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 650 0 0 {name=l41 lab=blb}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l42 lab=bl}
C {devices/lab_pin.sym} 1160 590 0 0 {name=l43 lab=hold}
C {devices/lab_pin.sym} 1160 620 0 0 {name=l44 lab=vdd}
T {M11 w=0.5u l=0.13u: holds blb high while bl is pulled low} 1080 670 0 0 0.15 0.15 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=wen}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=bl}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=blb}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=wcb}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
