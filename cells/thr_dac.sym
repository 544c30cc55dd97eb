v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -90 100 -90 100 90 -100 90 -100 -90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=code6 dir=in}
L 4 -120 -70 -100 -70 {}
T {code6} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=code5 dir=in}
L 4 -120 -50 -100 -50 {}
T {code5} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=code4 dir=in}
L 4 -120 -30 -100 -30 {}
T {code4} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=code3 dir=in}
L 4 -120 -10 -100 -10 {}
T {code3} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=code2 dir=in}
L 4 -120 10 -100 10 {}
T {code2} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=code1 dir=in}
L 4 -120 30 -100 30 {}
T {code1} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=code0 dir=in}
L 4 -120 50 -100 50 {}
T {code0} -95 44 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=refp dir=out}
L 4 100 -70 120 -70 {}
T {refp} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=refn dir=out}
L 4 100 -50 120 -50 {}
T {refn} 95 -56 0 1 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=ib dir=in}
L 4 -120 70 -100 70 {}
T {ib} -95 64 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=avdd dir=inout}
L 4 100 -30 120 -30 {}
T {avdd} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vss dir=inout}
L 4 100 -10 120 -10 {}
T {vss} 95 -16 0 1 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.2 0.2 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
