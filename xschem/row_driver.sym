v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 -40 70 40 70 {}
L 4 -40 -70 -40 70 {}
L 4 40 -70 40 70 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=pl dir=in}
L 4 -60 -50 -40 -50 {}
T {pl} -35 -55 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ph dir=in}
L 4 -60 -30 -40 -30 {}
T {ph} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=wl_en dir=in}
L 4 -60 -10 -40 -10 {}
T {wl_en} -35 -15 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=rfp dir=in}
L 4 -60 10 -40 10 {}
T {rfp} -35 5 0 0 0.15 0.15 {}
B 5 57.5 -52.5 62.5 -47.5 {name=wl dir=out}
L 4 40 -50 60 -50 {}
T {wl} 35 -55 0 1 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=wlb dir=out}
L 4 40 -30 60 -30 {}
T {wlb} 35 -35 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=rf dir=out}
L 4 40 -10 60 -10 {}
T {rf} 35 -15 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=rfb dir=out}
L 4 40 10 60 10 {}
T {rfb} 35 5 0 1 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vdd dir=inout}
L 4 -60 30 -40 30 {}
T {vdd} -35 25 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vss dir=inout}
L 4 -60 50 -40 50 {}
T {vss} -35 45 0 0 0.15 0.15 {}
T {@symname} -30 75 0 0 0.2 0.2 {}
T {@name} -30 -90 0 0 0.2 0.2 {}
