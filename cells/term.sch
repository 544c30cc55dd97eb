v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {50 ohm with heads, four legs for pad current} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RN W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {50 ohm with heads, four legs for pad current} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {3.6 pF tap decap, holds CM under kicks} 630 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire-load estimate, inp} 20 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 200 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 170 0 1 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 230 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wire-load estimate, inn} 320 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 200 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 170 0 1 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 230 0 1 {name=l14 sig_type=std_logic lab=vss}
T {wire-load estimate, vcm} 620 240 0 0 0.2 0.2 {}
