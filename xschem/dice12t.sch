v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=x2}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MP1 w=0.69u l=0.13u: pull-up, twice the nmos, strongest of the width sweep} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 lab=x4}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {MN1 w=0.35u l=0.13u: equal width rule, total 5.56u against 5.55u of cell13t} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.13u w=0.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=x2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 lab=x3}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {MP2 w=0.69u l=0.13u: pull-up, twice the nmos, strongest of the width sweep} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=x2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=x1}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {MN2 w=0.35u l=0.13u: equal width rule, total 5.56u against 5.55u of cell13t} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP3 l=0.13u w=0.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=x3}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l19 lab=x4}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {MP3 w=0.69u l=0.13u: pull-up, twice the nmos, strongest of the width sweep} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN3 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=x3}
C {devices/lab_pin.sym} 20 290 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 260 0 1 {name=l23 lab=x2}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {MN3 w=0.35u l=0.13u: equal width rule, total 5.56u against 5.55u of cell13t} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MP4 l=0.13u w=0.69u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 290 0 0 {name=l26 lab=x4}
C {devices/lab_pin.sym} 240 260 0 1 {name=l27 lab=x1}
C {devices/lab_pin.sym} 280 260 0 0 {name=l28 lab=vdd}
T {MP4 w=0.69u l=0.13u: pull-up, twice the nmos, strongest of the width sweep} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN4 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l29 lab=x4}
C {devices/lab_pin.sym} 540 290 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 500 260 0 1 {name=l31 lab=x3}
C {devices/lab_pin.sym} 540 260 0 0 {name=l32 lab=vss}
T {MN4 w=0.35u l=0.13u: equal width rule, total 5.56u against 5.55u of cell13t} 460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MA1 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l33 lab=bl}
C {devices/lab_pin.sym} 800 290 0 0 {name=l34 lab=x1}
C {devices/lab_pin.sym} 760 260 0 1 {name=l35 lab=wl}
C {devices/lab_pin.sym} 800 260 0 0 {name=l36 lab=vss}
T {MA1 w=0.35u l=0.13u: access, equal to storage nmos} 720 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MA2 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l37 lab=blb}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l38 lab=x2}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l39 lab=wl}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l40 lab=vss}
T {MA2 w=0.35u l=0.13u: access, equal to storage nmos} 980 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MA3 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 lab=bl}
C {devices/lab_pin.sym} 20 550 0 0 {name=l42 lab=x3}
C {devices/lab_pin.sym} -20 520 0 1 {name=l43 lab=wl}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {MA3 w=0.35u l=0.13u: access, equal to storage nmos} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MA4 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l45 lab=blb}
C {devices/lab_pin.sym} 280 550 0 0 {name=l46 lab=x4}
C {devices/lab_pin.sym} 240 520 0 1 {name=l47 lab=wl}
C {devices/lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
T {MA4 w=0.35u l=0.13u: access, equal to storage nmos} 200 570 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
