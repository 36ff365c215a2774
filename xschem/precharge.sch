v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 lab=bl}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=pre_n}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=vdd}
T {M1 w=0.5u l=0.13u: restores a written-low bitline within one tick at ss} 240 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l5 lab=blb}
C {devices/lab_pin.sym} 700 100 0 0 {name=l6 lab=pre_n}
C {devices/lab_pin.sym} 740 70 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 740 100 0 0 {name=l8 lab=vdd}
T {M2 w=0.5u l=0.13u: matches M1} 660 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l9 lab=bl}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l10 lab=pre_n}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l11 lab=blb}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l12 lab=vdd}
T {M3 w=0.3u l=0.13u: equaliser, removes the residual split} 1080 150 0 0 0.15 0.15 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=pre_n}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=bl}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=blb}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
