v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=ck}
C {devices/iopin.sym} 120 -200 0 0 {name=p2 lab=ckb}
C {devices/iopin.sym} 240 -200 0 0 {name=p3 lab=vss}
T {Dummy clock load} 0 -160 0 0 0.5 0.5 {}
T {Each side is sized to the I buffer's load on the same phase at tt, as charge over a rail-to-rail edge. The MIM} 0 -100 0 0 0.3 0.3 {}
T {capacitance follows the cap corner (+15 % at ss, -15 % at ff) while the gate charge moves by less than 2 %, so a} 0 -70 0 0 0.3 0.3 {}
T {match at tt leaves 15 % at either end, where a match at ss or ff would leave 26 % to 35 % at the other end.} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=7.74 L=7.74 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 200 130 0 1 {name=l2 sig_type=std_logic lab=vss}
T {124.5 fF at tt, for the 124.6 fF of three slicers and 17 TSPC stages on ck_e} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 100 0 0 {name=C2 model=cap_mim_m3_1 W=7.37 L=7.37 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 1 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 760 130 0 1 {name=l4 sig_type=std_logic lab=vss}
T {113.1 fF at tt, for the 113.2 fF of three slicers and 17 TSPC stages on ck_o} 700 150 0 0 0.2 0.2 {}
