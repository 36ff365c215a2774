v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=bl dir=inout}
L 4 -60 -40 -40 -40 {}
T {bl} -35 -45 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=blb dir=inout}
L 4 -60 -20 -40 -20 {}
T {blb} -35 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=wl dir=in}
L 4 -60 0 -40 0 {}
T {wl} -35 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=wlb dir=in}
L 4 -60 20 -40 20 {}
T {wlb} -35 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=rf dir=in}
L 4 -60 40 -40 40 {}
T {rf} -35 35 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=rfb dir=in}
L 4 40 -40 60 -40 {}
T {rfb} 35 -45 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=wcb dir=in}
L 4 40 -20 60 -20 {}
T {wcb} 35 -25 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=vdd dir=inout}
L 4 40 0 60 0 {}
T {vdd} 35 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
L 4 40 20 60 20 {}
T {vss} 35 15 0 1 0.15 0.15 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
