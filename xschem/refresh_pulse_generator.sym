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
B 5 -62.5 -52.5 -57.5 -47.5 {name=tick dir=in}
L 4 -60 -50 -40 -50 {}
T {tick} -35 -55 0 0 0.15 0.15 {}
B 5 57.5 -52.5 62.5 -47.5 {name=rfa dir=out}
L 4 60 -50 40 -50 {}
T {rfa} 35 -55 0 1 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vdd dir=inout}
L 4 -60 -30 -40 -30 {}
T {vdd} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vss dir=inout}
L 4 -60 -10 -40 -10 {}
T {vss} -35 -15 0 0 0.15 0.15 {}
T {@symname} -30 75 0 0 0.2 0.2 {}
T {@name} -30 -90 0 0 0.2 0.2 {}
