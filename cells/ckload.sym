v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -40 100 -40 100 60 -100 60 -100 -40 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ck dir=inout}
L 4 100 -20 120 -20 {}
T {ck} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ckb dir=inout}
L 4 100 0 120 0 {}
T {ckb} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=avdd dir=inout}
L 4 100 20 120 20 {}
T {avdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
