v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -200 0 0 {name=p1 lab=tick}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=g}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {M1 w=0.15u l=100u: self-cascode bottom in triode, its W/L sets the reference current} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 lab=g}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {M2 w=0.15u l=100u: self-cascode top, same size as the bottom device} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=h}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 lab=h}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {M3 w=1u l=2u: unit of the weak-inversion pair that puts UT ln 8 across the bottom device} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=h}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {M4 w=8u l=2u: eight units of the weak-inversion pair} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 190 0 0 {name=l18 lab=x}
T {C1 3u x 3u: MIM on x, holds the self-cascode node against kicks through the pair} -60 210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 160 0 0 {name=C2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 0 {name=l19 lab=gn}
C {devices/lab_pin.sym} 260 190 0 0 {name=l20 lab=vss}
T {C2 3u x 3u: MIM on gn, holds the mirror gate against the kick of the det and n2 loads when they switch} 200 210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 160 0 0 {name=C3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 520 190 0 0 {name=l22 lab=h}
T {C3 3u x 3u: MIM on h, holds the PMOS copy gate against the kick of the ramp and follower bias devices} 460 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 0 {name=l23 lab=gn}
C {devices/lab_pin.sym} 800 190 0 0 {name=l24 lab=gn_s1}
C {devices/lab_pin.sym} 760 160 0 1 {name=l25 lab=gn}
C {devices/lab_pin.sym} 800 160 0 0 {name=l26 lab=vss}
T {M5 w=0.15u l=0.13u: mirror diode, four short devices in series so that it saturates at ff 85 C where one leaks 0.5 nA} 720 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=gn_s1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l28 lab=gn_s2}
C {devices/lab_pin.sym} -20 320 0 1 {name=l29 lab=gn}
C {devices/lab_pin.sym} 20 320 0 0 {name=l30 lab=vss}
T {M6 w=0.15u l=0.13u: stacked with the device above} -60 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l31 lab=gn_s2}
C {devices/lab_pin.sym} 280 350 0 0 {name=l32 lab=gn_s3}
C {devices/lab_pin.sym} 240 320 0 1 {name=l33 lab=gn}
C {devices/lab_pin.sym} 280 320 0 0 {name=l34 lab=vss}
T {M7 w=0.15u l=0.13u: stacked with the device above} 200 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l35 lab=gn_s3}
C {devices/lab_pin.sym} 540 350 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 500 320 0 1 {name=l37 lab=gn}
C {devices/lab_pin.sym} 540 320 0 0 {name=l38 lab=vss}
T {M8 w=0.15u l=0.13u: stacked with the device above} 460 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l39 lab=h}
C {devices/lab_pin.sym} 800 350 0 0 {name=l40 lab=h_s1}
C {devices/lab_pin.sym} 760 320 0 1 {name=l41 lab=gn}
C {devices/lab_pin.sym} 800 320 0 0 {name=l42 lab=vss}
T {M9 w=0.15u l=0.13u: mirror copy into the unit pair} 720 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l43 lab=h_s1}
C {devices/lab_pin.sym} 20 510 0 0 {name=l44 lab=h_s2}
C {devices/lab_pin.sym} -20 480 0 1 {name=l45 lab=gn}
C {devices/lab_pin.sym} 20 480 0 0 {name=l46 lab=vss}
T {M10 w=0.15u l=0.13u: stacked with the device above} -60 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l47 lab=h_s2}
C {devices/lab_pin.sym} 280 510 0 0 {name=l48 lab=h_s3}
C {devices/lab_pin.sym} 240 480 0 1 {name=l49 lab=gn}
C {devices/lab_pin.sym} 280 480 0 0 {name=l50 lab=vss}
T {M11 w=0.15u l=0.13u: stacked with the device above} 200 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l51 lab=h_s3}
C {devices/lab_pin.sym} 540 510 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 500 480 0 1 {name=l53 lab=gn}
C {devices/lab_pin.sym} 540 480 0 0 {name=l54 lab=vss}
T {M12 w=0.15u l=0.13u: stacked with the device above} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l55 lab=g}
C {devices/lab_pin.sym} 800 510 0 0 {name=l56 lab=g_s1}
C {devices/lab_pin.sym} 760 480 0 1 {name=l57 lab=gn}
C {devices/lab_pin.sym} 800 480 0 0 {name=l58 lab=vss}
T {M13 w=0.15u l=0.13u: mirror copy into the self-cascode} 720 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l59 lab=g_s1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l60 lab=g_s2}
C {devices/lab_pin.sym} -20 640 0 1 {name=l61 lab=gn}
C {devices/lab_pin.sym} 20 640 0 0 {name=l62 lab=vss}
T {M14 w=0.15u l=0.13u: stacked with the device above} -60 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l63 lab=g_s2}
C {devices/lab_pin.sym} 280 670 0 0 {name=l64 lab=g_s3}
C {devices/lab_pin.sym} 240 640 0 1 {name=l65 lab=gn}
C {devices/lab_pin.sym} 280 640 0 0 {name=l66 lab=vss}
T {M15 w=0.15u l=0.13u: stacked with the device above} 200 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 0 {name=l67 lab=g_s3}
C {devices/lab_pin.sym} 540 670 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 500 640 0 1 {name=l69 lab=gn}
C {devices/lab_pin.sym} 540 640 0 0 {name=l70 lab=vss}
T {M16 w=0.15u l=0.13u: stacked with the device above} 460 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=M17 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 800 670 0 0 {name=l72 lab=gn}
C {devices/lab_pin.sym} 760 640 0 1 {name=l73 lab=su}
C {devices/lab_pin.sym} 800 640 0 0 {name=l74 lab=vdd}
T {M17 w=0.15u l=4u: start-up injects into gn while su is low, long so that it leaks little once off} 720 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M18 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l76 lab=su}
C {devices/lab_pin.sym} -20 800 0 1 {name=l77 lab=h}
C {devices/lab_pin.sym} 20 800 0 0 {name=l78 lab=vdd}
T {M18 w=1u l=2u: lifts su and ends the start-up once the reference runs} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 0 {name=l79 lab=su}
C {devices/lab_pin.sym} 280 830 0 0 {name=l80 lab=su_s1}
C {devices/lab_pin.sym} 240 800 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 280 800 0 0 {name=l82 lab=vss}
T {M19 w=0.15u l=0.13u: returns su low if the reference stops, stacked for low leakage} 200 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l83 lab=su_s1}
C {devices/lab_pin.sym} 540 830 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 500 800 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=l86 lab=vss}
T {M20 w=0.15u l=0.13u: stacked with the device above} 460 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=C4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l87 lab=su}
C {devices/lab_pin.sym} 780 830 0 0 {name=l88 lab=vss}
T {C4 2u x 2u: holds su low through the supply ramp} 720 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M21 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 990 0 0 {name=l90 lab=ramp}
C {devices/lab_pin.sym} -20 960 0 1 {name=l91 lab=h}
C {devices/lab_pin.sym} 20 960 0 0 {name=l92 lab=vdd}
T {M21 w=1u l=2u: charges the timing capacitor with one reference current} -60 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 960 0 0 {name=C5 model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 930 0 0 {name=l93 lab=ramp}
C {devices/lab_pin.sym} 260 990 0 0 {name=l94 lab=vss}
T {C5 4.05u x 4.05u: timing capacitor, sets the period with the ramp wiring and device loads} 200 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=M22 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l95 lab=rs}
C {devices/lab_pin.sym} 540 990 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 500 960 0 1 {name=l97 lab=ramp}
C {devices/lab_pin.sym} 540 960 0 0 {name=l98 lab=vdd}
T {M22 w=0.15u l=2u: source follower, adds one PMOS Vsg to the trip level for temperature compensation; short to keep its coupling to the ramp small} 460 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=M23 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 800 990 0 0 {name=l100 lab=rs}
C {devices/lab_pin.sym} 760 960 0 1 {name=l101 lab=h}
C {devices/lab_pin.sym} 800 960 0 0 {name=l102 lab=vdd}
T {M23 w=1u l=2u: follower bias, one reference current} 720 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M24 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l104 lab=det}
C {devices/lab_pin.sym} -20 1120 0 1 {name=l105 lab=rs}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l106 lab=vdd}
T {M24 w=0.15u l=10u: trip detector, turns off once the ramp is about two PMOS Vsg below vdd} -60 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1120 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1090 0 0 {name=l107 lab=det}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l108 lab=det_s1}
C {devices/lab_pin.sym} 240 1120 0 1 {name=l109 lab=gn}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l110 lab=vss}
T {M25 w=0.15u l=0.13u: detector load, one reference current} 200 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1090 0 0 {name=l111 lab=det_s1}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l112 lab=det_s2}
C {devices/lab_pin.sym} 500 1120 0 1 {name=l113 lab=gn}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l114 lab=vss}
T {M26 w=0.15u l=0.13u: stacked with the device above} 460 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1120 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1090 0 0 {name=l115 lab=det_s2}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l116 lab=det_s3}
C {devices/lab_pin.sym} 760 1120 0 1 {name=l117 lab=gn}
C {devices/lab_pin.sym} 800 1120 0 0 {name=l118 lab=vss}
T {M27 w=0.15u l=0.13u: stacked with the device above} 720 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l119 lab=det_s3}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l121 lab=gn}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l122 lab=vss}
T {M28 w=0.15u l=0.13u: stacked with the device above} -60 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1280 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l123 lab=ramp}
C {devices/lab_pin.sym} 280 1310 0 0 {name=l124 lab=ramp_s1}
C {devices/lab_pin.sym} 240 1280 0 1 {name=l125 lab=q}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l126 lab=vss}
T {M29 w=0.3u l=0.13u: discharges the ramp during the pulse, three in series so that leakage stays below a tenth of the charge current at ff} 200 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l127 lab=ramp_s1}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l128 lab=ramp_s2}
C {devices/lab_pin.sym} 500 1280 0 1 {name=l129 lab=q}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l130 lab=vss}
T {M30 w=0.3u l=0.13u: stacked with the device above} 460 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1280 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l131 lab=ramp_s2}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 760 1280 0 1 {name=l133 lab=q}
C {devices/lab_pin.sym} 800 1280 0 0 {name=l134 lab=vss}
T {M31 w=0.3u l=0.13u: stacked with the device above} 720 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M32 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l136 lab=det}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l137 lab=qb}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l138 lab=vdd}
T {M32 w=0.15u l=1u: restores det during the pulse, long so that its leakage stays below the detector load} -60 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l139 lab=det}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l140 lab=det_s}
C {devices/lab_pin.sym} 240 1440 0 1 {name=l141 lab=n2}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l142 lab=vss}
T {M33 w=0.15u l=0.13u: latches det low once n2 rises} 200 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l143 lab=det_s}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 500 1440 0 1 {name=l145 lab=qb}
C {devices/lab_pin.sym} 540 1440 0 0 {name=l146 lab=vss}
T {M34 w=0.15u l=0.13u: releases the det latch as soon as the pulse starts} 460 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1440 0 0 {name=M35 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l148 lab=n2}
C {devices/lab_pin.sym} 760 1440 0 1 {name=l149 lab=det}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l150 lab=vdd}
T {M35 w=0.3u l=1u: second stage, long so that its leakage stays below the stage load} 720 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l151 lab=n2}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l152 lab=n2_s1}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l153 lab=gn}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l154 lab=vss}
T {M36 w=0.15u l=0.13u: second stage load, one reference current} -60 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l155 lab=n2_s1}
C {devices/lab_pin.sym} 280 1630 0 0 {name=l156 lab=n2_s2}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l157 lab=gn}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l158 lab=vss}
T {M37 w=0.15u l=0.13u: stacked with the device above} 200 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l159 lab=n2_s2}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l160 lab=n2_s3}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l161 lab=gn}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l162 lab=vss}
T {M38 w=0.15u l=0.13u: stacked with the device above} 460 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l163 lab=n2_s3}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 760 1600 0 1 {name=l165 lab=gn}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l166 lab=vss}
T {M39 w=0.15u l=0.13u: stacked with the device above} 720 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l167 lab=n2}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l169 lab=qd}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l170 lab=vss}
T {M40 w=0.3u l=0.13u: resets n2 late in the pulse, stronger than the n2 keeper} -60 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1760 0 0 {name=M41 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 280 1790 0 0 {name=l172 lab=n2}
C {devices/lab_pin.sym} 240 1760 0 1 {name=l173 lab=qb}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l174 lab=vdd}
T {M41 w=0.15u l=1u: keeps n2 high once the pulse starts} 200 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l175 lab=n3}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l176 lab=n3_s}
C {devices/lab_pin.sym} 500 1760 0 1 {name=l177 lab=n2}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l178 lab=vss}
T {M42 w=0.3u l=0.13u: third stage, overpowers the n3 keeper} 460 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l179 lab=n3_s}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 760 1760 0 1 {name=l181 lab=n2}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l182 lab=vss}
T {M43 w=0.3u l=0.13u: stacked with the device above} 720 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=M44 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l184 lab=n3}
C {devices/lab_pin.sym} -20 1920 0 1 {name=l185 lab=q}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l186 lab=vdd}
T {M44 w=0.15u l=1u: n3 keeper, holds n3 at vdd between pulses so that the q inverter draws no current} -60 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1920 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1890 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 280 1950 0 0 {name=l188 lab=n3}
C {devices/lab_pin.sym} 240 1920 0 1 {name=l189 lab=qdb}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l190 lab=vdd}
T {M45 w=0.3u l=0.13u: restores n3 late in the pulse, ends it} 200 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1920 0 0 {name=M46 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1890 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 540 1950 0 0 {name=l192 lab=q}
C {devices/lab_pin.sym} 500 1920 0 1 {name=l193 lab=n3}
C {devices/lab_pin.sym} 540 1920 0 0 {name=l194 lab=vdd}
T {M46 w=0.3u l=0.5u: pulse inverter, small NMOS because its gate sits at vdd between pulses and tunnels} 460 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1920 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l195 lab=q}
C {devices/lab_pin.sym} 800 1950 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 760 1920 0 1 {name=l197 lab=n3}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l198 lab=vss}
T {M47 w=0.15u l=0.13u: pulse inverter, small NMOS because its gate sits at vdd between pulses and tunnels} 720 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M48 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l200 lab=qb}
C {devices/lab_pin.sym} -20 2080 0 1 {name=l201 lab=q}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l202 lab=vdd}
T {M48 w=0.3u l=0.5u: pulse inverter, NMOS stacked for leakage} -60 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2080 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2050 0 0 {name=l203 lab=qb}
C {devices/lab_pin.sym} 280 2110 0 0 {name=l204 lab=qb_s}
C {devices/lab_pin.sym} 240 2080 0 1 {name=l205 lab=q}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l206 lab=vss}
T {M49 w=0.15u l=0.13u: pulse inverter, NMOS stacked for leakage} 200 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2050 0 0 {name=l207 lab=qb_s}
C {devices/lab_pin.sym} 540 2110 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 500 2080 0 1 {name=l209 lab=q}
C {devices/lab_pin.sym} 540 2080 0 0 {name=l210 lab=vss}
T {M50 w=0.15u l=0.13u: stacked with the device above} 460 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2080 0 0 {name=M51 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2050 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 800 2110 0 0 {name=l212 lab=dl1}
C {devices/lab_pin.sym} 760 2080 0 1 {name=l213 lab=qb}
C {devices/lab_pin.sym} 800 2080 0 0 {name=l214 lab=vdd}
T {M51 w=0.15u l=8u: delay, the long PMOS sets the pulse width} 720 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l215 lab=dl1}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} -20 2240 0 1 {name=l217 lab=qb}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l218 lab=vss}
T {M52 w=0.15u l=0.13u: delay, the long PMOS sets the pulse width} -60 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2240 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2210 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 280 2270 0 0 {name=l220 lab=qdb}
C {devices/lab_pin.sym} 240 2240 0 1 {name=l221 lab=dl1}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l222 lab=vdd}
T {M53 w=0.15u l=0.13u: delay, NMOS stacked for leakage} 200 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2210 0 0 {name=l223 lab=qdb}
C {devices/lab_pin.sym} 540 2270 0 0 {name=l224 lab=qdb_s}
C {devices/lab_pin.sym} 500 2240 0 1 {name=l225 lab=dl1}
C {devices/lab_pin.sym} 540 2240 0 0 {name=l226 lab=vss}
T {M54 w=0.15u l=0.13u: delay, NMOS stacked for leakage} 460 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2240 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2210 0 0 {name=l227 lab=qdb_s}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l228 lab=vss}
C {devices/lab_pin.sym} 760 2240 0 1 {name=l229 lab=dl1}
C {devices/lab_pin.sym} 800 2240 0 0 {name=l230 lab=vss}
T {M55 w=0.15u l=0.13u: stacked with the device above} 720 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M56 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l232 lab=qd}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l233 lab=qdb}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l234 lab=vdd}
T {M56 w=0.3u l=0.5u: delayed pulse for the n2 reset} -60 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=M57 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2370 0 0 {name=l235 lab=qd}
C {devices/lab_pin.sym} 280 2430 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 240 2400 0 1 {name=l237 lab=qdb}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l238 lab=vss}
T {M57 w=0.15u l=0.13u: delayed pulse for the n2 reset} 200 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=M58 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l240 lab=tick}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l241 lab=qb}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l242 lab=vdd}
T {M58 w=0.45u l=0.5u: output driver, 0.5 um PMOS because it is off between pulses} 460 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2400 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l243 lab=tick}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 760 2400 0 1 {name=l245 lab=qb}
C {devices/lab_pin.sym} 800 2400 0 0 {name=l246 lab=vss}
T {M59 w=0.15u l=0.13u: output driver, 0.5 um PMOS because it is off between pulses} 720 2450 0 0 0.15 0.15 {}
