v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=bl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=wl}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1 w=0.2u l=0.13u: writes 0 over M10, narrow for leakage} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=blb}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=db}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 lab=wl}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {M2 w=0.2u l=0.13u: writes 0 over M3, weak for read disturb} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=3.0u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=db}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 lab=d}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {M3 w=0.5u l=3u: pmos gate area loads d (low gate leakage), narrow so width goes to M10, weak so M2 wins a write} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=db}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=d}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {M4 w=0.3u l=0.3u: small nmos gate, gate leakage at ff} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l19 lab=d}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {M12 w=0.3u l=0.13u: short, leaks little with x high} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} -20 260 0 1 {name=l23 lab=db}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {M13 w=0.15u l=0.13u: lifts x to raise rising trip of d, minimum for leakage} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M6 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l25 lab=a1}
C {devices/lab_pin.sym} 280 290 0 0 {name=l26 lab=db}
C {devices/lab_pin.sym} 240 260 0 1 {name=l27 lab=wlb}
C {devices/lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {M6 w=0.3u l=1u: long for low threshold, wl pulse is long} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M7 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l29 lab=db}
C {devices/lab_pin.sym} 540 290 0 0 {name=l30 lab=a2}
C {devices/lab_pin.sym} 500 260 0 1 {name=l31 lab=wl}
C {devices/lab_pin.sym} 540 260 0 0 {name=l32 lab=vss}
T {M7 w=0.3u l=1u: long for low threshold, wl pulse is long} 460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l33 lab=a1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l34 lab=db}
C {devices/lab_pin.sym} 760 260 0 1 {name=l35 lab=rfb}
C {devices/lab_pin.sym} 800 260 0 0 {name=l36 lab=vdd}
T {M5 w=0.15u l=0.5u: minimum width, because every rfa pulse charges the rfb gates of all 16 rows. Still pulls a1 low enough against its drift between pulses, and moves the large a1 node more slowly} 720 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l37 lab=db}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l38 lab=a2}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l39 lab=rf}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l40 lab=vss}
T {M8 w=0.15u l=0.5u: minimum width and a fifth of the former gate area, because every rfa pulse charges the rf gates of all 16 rows. The small a2 node settles within any pulse, and the smaller gate kicks a2 down less} 980 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M10 l=1.0u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l42 lab=d}
C {devices/lab_pin.sym} -20 520 0 1 {name=l43 lab=a1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 lab=vdd}
T {M10 w=2u l=1u: gate area holds a1, wide so a1 must rise far to turn it off, overdrive at fs} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=M11 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l45 lab=d}
C {devices/lab_pin.sym} 280 550 0 0 {name=l46 lab=n9}
C {devices/lab_pin.sym} 240 520 0 1 {name=l47 lab=a2}
C {devices/lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
T {M11 w=0.5u l=0.18u: d of a stored 0 back from a strike within 10 ns at sf -40 C, long against leakage (2.1 nA with M9 at ff 85 C)} 200 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 0 {name=l49 lab=n9}
C {devices/lab_pin.sym} 540 550 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 500 520 0 1 {name=l51 lab=wcb}
C {devices/lab_pin.sym} 540 520 0 0 {name=l52 lab=vss}
T {M9 w=0.5u l=0.13u: as wide as M11 in series, off in writes} 460 570 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=wl}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=wlb}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=C1 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 490 0 0 {name=l60 lab=d}
C {devices/lab_pin.sym} 780 550 0 0 {name=l61 lab=vss}
T {C1 2.8u x 2.8u mim, about 12 fF: charge a shared strike must move d across the Schmitt trip, no gate leakage, lies over the cell} 720 570 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=rf}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=rfb}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=wcb}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
