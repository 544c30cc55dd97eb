v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -50 100 -50 100 50 -100 50 -100 -50 {}
B 5 117.5 -32.5 122.5 -27.5 {name=inp dir=inout}
L 4 100 -30 120 -30 {}
T {inp} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=inn dir=inout}
L 4 100 -10 120 -10 {}
T {inn} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=avdd dir=inout}
L 4 100 10 120 10 {}
T {avdd} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
L 4 100 30 120 30 {}
T {vss} 95 24 0 1 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
