v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retiming flop} 0 -160 0 0 0.5 0.5 {}
T {q takes d at the rising edge of ck. Every size is that of demux14's shift stage and its buffer, whose setup, hold and} 0 -100 0 0 0.3 0.3 {}
T {clock-to-output are measured, and q drives a demux14 input as that buffer does} 0 -70 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=dvdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=dvdd}
T {input pull-up, 1 um as in demux14} -40 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 130 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 130 0 0 {name=l5 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 160 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=dvdd}
T {series with the pull-up, same width} -40 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MS3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l9 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pull-down, half the pmos width} -40 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 0 0 0 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 180 30 0 1 {name=l14 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l15 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 180 0 0 1 {name=l16 sig_type=std_logic lab=dvdd}
T {precharge, 1 um as in demux14} 120 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 130 0 0 {name=MS5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 130 0 0 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 180 100 0 1 {name=l18 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 180 160 0 1 {name=l19 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 180 130 0 1 {name=l20 sig_type=std_logic lab=vss}
T {evaluate, 1 um as in demux14} 120 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 260 0 0 {name=MS6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 260 0 0 {name=l21 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 180 230 0 1 {name=l22 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 180 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {series with evaluate, same width} 120 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MS7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l25 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 340 30 0 1 {name=l26 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l27 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l28 sig_type=std_logic lab=dvdd}
T {output pull-up, 1 um as in demux14} 280 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 130 0 0 {name=MS8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 130 0 0 {name=l29 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 340 100 0 1 {name=l30 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 340 160 0 1 {name=l31 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 340 130 0 1 {name=l32 sig_type=std_logic lab=vss}
T {output pull-down, 1 um as in demux14} 280 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MS9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 260 0 0 {name=l33 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 230 0 1 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 340 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {series with pull-down, same width} 280 302 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 130 0 0 {name=CS1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 100 0 1 {name=l37 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 480 160 0 1 {name=l38 sig_type=std_logic lab=vss}
T {wire-load estimate, as in demux14} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPQ W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l39 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 660 30 0 1 {name=l40 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l41 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l42 sig_type=std_logic lab=dvdd}
T {buffer isolates b, 1 um as in demux14} 600 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 130 0 0 {name=MNQ W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l43 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 660 100 0 1 {name=l44 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 660 160 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 130 0 1 {name=l46 sig_type=std_logic lab=vss}
T {half the pmos width, as in demux14} 600 172 0 0 0.2 0.2 {}
