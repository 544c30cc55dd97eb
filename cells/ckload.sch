v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=ck}
C {devices/iopin.sym} 120 -200 0 0 {name=p2 lab=ckb}
C {devices/iopin.sym} 240 -200 0 0 {name=p3 lab=avdd}
C {devices/iopin.sym} 360 -200 0 0 {name=p4 lab=vss}
T {Dummy clock load} 0 -160 0 0 0.5 0.5 {}
T {Each side stands for the I buffer's load on the same phase, three slicers and 17 TSPC stages, as charge over a} 0 -100 0 0 0.3 0.3 {}
T {rail-to-rail edge. Gates at the slicers' and TSPC stages' length hold that charge over the corners, where MIM} 0 -70 0 0 0.3 0.3 {}
T {capacitors followed the cap corner by 15 %. About three quarters of it is nfet gate and a quarter pfet gate,} 0 -40 0 0 0.3 0.3 {}
T {the split that follows the I load from tt to ss and ff and puts 45 % of the charge below mid-rail, as there.} 0 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=75 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 190 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ck: 75 x 1/0.15 um nfet gates, 94 fF of the 124.6 fF on ck_e at tt} -60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l5 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 330 0 1 {name=l6 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 360 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l8 sig_type=std_logic lab=avdd}
T {ck: 28 x 1/0.15 um pfet gates, the other 31 fF} -60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=67 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 160 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 620 130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 160 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 190 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ckb: 67 x 1/0.15 um nfet gates, 84 fF of the 113.2 fF on ck_o at tt} 540 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=26 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 360 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 620 330 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 360 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 390 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {ckb: 26 x 1/0.15 um pfet gates, the other 29 fF} 540 420 0 0 0.2 0.2 {}
