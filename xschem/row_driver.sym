v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -150 40 -150 {}
L 4 -40 150 40 150 {}
L 4 -40 -150 -40 150 {}
L 4 40 -150 40 150 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=pl dir=in}
L 4 -60 -130 -40 -130 {}
T {pl} -35 -135 0 0 0.15 0.15 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=ph dir=in}
L 4 -60 -110 -40 -110 {}
T {ph} -35 -115 0 0 0.15 0.15 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=wl_arm dir=in}
L 4 -60 -90 -40 -90 {}
T {wl_arm} -35 -95 0 0 0.15 0.15 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=wl_en dir=in}
L 4 -60 -70 -40 -70 {}
T {wl_en} -35 -75 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=rfp dir=in}
L 4 -60 -50 -40 -50 {}
T {rfp} -35 -55 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=rfa dir=in}
L 4 -60 -30 -40 -30 {}
T {rfa} -35 -35 0 0 0.15 0.15 {}
B 5 57.5 -132.5 62.5 -127.5 {name=wl dir=out}
L 4 60 -130 40 -130 {}
T {wl} 35 -135 0 1 0.15 0.15 {}
B 5 57.5 -112.5 62.5 -107.5 {name=wlb dir=out}
L 4 60 -110 40 -110 {}
T {wlb} 35 -115 0 1 0.15 0.15 {}
B 5 57.5 -92.5 62.5 -87.5 {name=rf dir=out}
L 4 60 -90 40 -90 {}
T {rf} 35 -95 0 1 0.15 0.15 {}
B 5 57.5 -72.5 62.5 -67.5 {name=rfb dir=out}
L 4 60 -70 40 -70 {}
T {rfb} 35 -75 0 1 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vdd dir=inout}
L 4 -60 -10 -40 -10 {}
T {vdd} -35 -15 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vss dir=inout}
L 4 -60 10 -40 10 {}
T {vss} -35 5 0 0 0.15 0.15 {}
T {@symname} -30 155 0 0 0.2 0.2 {}
T {@name} -30 -170 0 0 0.2 0.2 {}
