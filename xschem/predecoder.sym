v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=a1 dir=in}
L 4 -60 -30 -40 -30 {}
T {a1} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=a0 dir=in}
L 4 -60 -10 -40 -10 {}
T {a0} -35 -15 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=p0 dir=out}
L 4 40 -30 60 -30 {}
T {p0} 35 -35 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=p1 dir=out}
L 4 40 -10 60 -10 {}
T {p1} 35 -15 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=p2 dir=out}
L 4 40 10 60 10 {}
T {p2} 35 5 0 1 0.15 0.15 {}
B 5 57.5 27.5 62.5 32.5 {name=p3 dir=out}
L 4 40 30 60 30 {}
T {p3} 35 25 0 1 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd dir=inout}
L 4 -60 10 -40 10 {}
T {vdd} -35 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -40 30 {}
T {vss} -35 25 0 0 0.15 0.15 {}
T {@symname} -30 55 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
