v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 480 -200 0 0 {name=p5 lab=hi}
C {devices/ipin.sym} 600 -200 0 0 {name=p6 lab=lo}
C {devices/ipin.sym} 720 -200 0 0 {name=p7 lab=ib}
C {devices/opin.sym} 240 -200 0 0 {name=p1 lab=ipos}
C {devices/opin.sym} 360 -200 0 0 {name=p2 lab=qpos}
C {devices/opin.sym} 840 -200 0 0 {name=p3 lab=ineg}
C {devices/opin.sym} 960 -200 0 0 {name=p4 lab=qneg}
C {devices/iopin.sym} 1080 -200 0 0 {name=p10 lab=avdd}
C {devices/iopin.sym} 1200 -200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 W=wt L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 70 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {slice tail, about 8 uA an um of width at L = 0.5 um at tt, its width an instance parameter fitted for even phase steps} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 100 0 0 {name=l5 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 480 70 0 1 {name=l6 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {high-bit switch, +I or +Q side; under 30 mV at 30 uA} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 100 0 0 {name=l9 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 740 70 0 1 {name=l10 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {high-bit switch, -I or -Q side, same as M2} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 100 0 0 {name=l13 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l14 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {low-bit switch to the shared +I pair (00), same as M2} 920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l17 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l18 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {low-bit switch to the shared +Q pair (01), same as M2} 1180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l21 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l22 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l23 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {low-bit switch to the shared -I pair (11), same as M2} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=l25 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 220 270 0 1 {name=l26 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 220 330 0 1 {name=l27 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {low-bit switch to the shared -Q pair (10), same as M2} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 500 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 500 0 0 {name=l61 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l62 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1000 500 0 1 {name=l64 sig_type=std_logic lab=avdd}
T {high-bit complement, small inverter for two switch gates} 920 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l65 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l66 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l68 sig_type=std_logic lab=vss}
T {high-bit complement} 1180 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l69 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l70 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l71 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l72 sig_type=std_logic lab=avdd}
T {low-bit complement, as M16} 1440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 700 0 0 {name=l73 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 220 670 0 1 {name=l74 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 220 730 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 700 0 1 {name=l76 sig_type=std_logic lab=vss}
T {low-bit complement} 140 750 0 0 0.2 0.2 {}
