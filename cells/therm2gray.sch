v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thermometer to Gray decoder} 0 -160 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=tlo}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=tmid}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=thi}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=msb}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=lsb}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=dvdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {lsb = tlo and not thi, msb = tmid, two gate delays on each output} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPLO W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=tlo}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tlo_b}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=dvdd}
T {minimum inverter, slicer load} -40 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=MNLO W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 130 0 0 {name=l5 sig_type=std_logic lab=tlo}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=tlo_b}
C {devices/lab_pin.sym} 20 160 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half the pmos width} -40 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPNOR1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=thi}
C {devices/lab_pin.sym} 220 30 0 1 {name=l10 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=dvdd}
T {series pair, double width} 160 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 130 0 0 {name=MPNOR2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 130 0 0 {name=l13 sig_type=std_logic lab=tlo_b}
C {devices/lab_pin.sym} 220 160 0 1 {name=l14 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 220 100 0 1 {name=l15 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 220 130 0 1 {name=l16 sig_type=std_logic lab=dvdd}
T {late input next to the output} 160 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MNNOR1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 260 0 0 {name=l17 sig_type=std_logic lab=tlo_b}
C {devices/lab_pin.sym} 220 230 0 1 {name=l18 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 220 290 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches inverter pull-down} 160 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MNNOR2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 260 0 0 {name=l21 sig_type=std_logic lab=thi}
C {devices/lab_pin.sym} 380 230 0 1 {name=l22 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 380 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches inverter pull-down} 320 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPMID1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l25 sig_type=std_logic lab=tmid}
C {devices/lab_pin.sym} 540 30 0 1 {name=l26 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l27 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l28 sig_type=std_logic lab=dvdd}
T {minimum inverter, slicer load} 480 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 130 0 0 {name=MNMID1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 130 0 0 {name=l29 sig_type=std_logic lab=tmid}
C {devices/lab_pin.sym} 540 100 0 1 {name=l30 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 540 160 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 130 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half the pmos width} 480 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPMID2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 0 0 0 {name=l33 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 700 30 0 1 {name=l34 sig_type=std_logic lab=msb}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l35 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 700 0 0 1 {name=l36 sig_type=std_logic lab=dvdd}
T {drive equal to the lsb gate} 640 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 130 0 0 {name=MNMID2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 130 0 0 {name=l37 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 700 100 0 1 {name=l38 sig_type=std_logic lab=msb}
C {devices/lab_pin.sym} 700 160 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 130 0 1 {name=l40 sig_type=std_logic lab=vss}
T {half the pmos width} 640 172 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l41 sig_type=std_logic lab=tlo_b}
C {devices/lab_pin.sym} 0 430 0 1 {name=l42 sig_type=std_logic lab=vss}
T {wire-load estimate} 20 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 400 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 160 370 0 1 {name=l43 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 160 430 0 1 {name=l44 sig_type=std_logic lab=vss}
T {wire-load estimate} 180 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 400 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 370 0 1 {name=l45 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 320 430 0 1 {name=l46 sig_type=std_logic lab=vss}
T {wire-load estimate} 340 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 400 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 370 0 1 {name=l47 sig_type=std_logic lab=msb}
C {devices/lab_pin.sym} 480 430 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire-load estimate} 500 420 0 0 0.2 0.2 {}
