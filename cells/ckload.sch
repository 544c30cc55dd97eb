v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=ck}
C {devices/iopin.sym} 120 -200 0 0 {name=p2 lab=ckb}
C {devices/iopin.sym} 240 -200 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 200 130 0 1 {name=l2 sig_type=std_logic lab=vss}
T {80 fF, stands for the ck_e slicer, divider and demux clock load} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 100 0 0 {name=C2 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 460 130 0 1 {name=l4 sig_type=std_logic lab=vss}
T {80 fF, stands for the ck_o slicer and demux clock load} 400 150 0 0 0.2 0.2 {}
