v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wt=@wt"
template="name=x1 wt=1.9"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=hi dir=in}
L 4 -120 -60 -100 -60 {}
T {hi} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lo dir=in}
L 4 -120 -40 -100 -40 {}
T {lo} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ib dir=in}
L 4 -120 -20 -100 -20 {}
T {ib} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ipos dir=out}
L 4 100 -60 120 -60 {}
T {ipos} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=qpos dir=out}
L 4 100 -40 120 -40 {}
T {qpos} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ineg dir=out}
L 4 100 -20 120 -20 {}
T {ineg} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=qneg dir=out}
L 4 100 0 120 0 {}
T {qneg} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=avdd dir=inout}
L 4 100 20 120 20 {}
T {avdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
T {wt=@wt} -40 90 0 0 0.2 0.2 {}
