v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide by four} 0 -160 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=ck2}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=ck4}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=dvdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
T {each stage feeds its own inverted output back to its input, no reset} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=q2a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=a_pu}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=dvdd}
T {input pull-up, series pair} -40 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 130 0 0 {name=MA2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 130 0 0 {name=l5 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 160 0 1 {name=l6 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=a_pu}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=dvdd}
T {series pair with the input pull-up} -40 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MA3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l9 sig_type=std_logic lab=q2a}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pull-down} -40 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MA4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 0 0 0 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 180 30 0 1 {name=l14 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l15 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 180 0 0 1 {name=l16 sig_type=std_logic lab=dvdd}
T {precharge} 120 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 130 0 0 {name=MA5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 130 0 0 {name=l17 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 180 100 0 1 {name=l18 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 180 160 0 1 {name=l19 sig_type=std_logic lab=a_ev}
C {devices/lab_pin.sym} 180 130 0 1 {name=l20 sig_type=std_logic lab=vss}
T {evaluate, series pair} 120 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 260 0 0 {name=MA6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 260 0 0 {name=l21 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 180 230 0 1 {name=l22 sig_type=std_logic lab=a_ev}
C {devices/lab_pin.sym} 180 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {series pair, evaluate} 120 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MA7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l25 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 340 30 0 1 {name=l26 sig_type=std_logic lab=q2a}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l27 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l28 sig_type=std_logic lab=dvdd}
T {output pull-up} 280 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 130 0 0 {name=MA8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 130 0 0 {name=l29 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 340 100 0 1 {name=l30 sig_type=std_logic lab=q2a}
C {devices/lab_pin.sym} 340 160 0 1 {name=l31 sig_type=std_logic lab=a_dn}
C {devices/lab_pin.sym} 340 130 0 1 {name=l32 sig_type=std_logic lab=vss}
T {output pull-down, series pair} 280 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MA9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 260 0 0 {name=l33 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 230 0 1 {name=l34 sig_type=std_logic lab=a_dn}
C {devices/lab_pin.sym} 340 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {series pair, output pull-down} 280 302 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 130 0 0 {name=CA m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 100 0 1 {name=l37 sig_type=std_logic lab=q2a}
C {devices/lab_pin.sym} 480 160 0 1 {name=l38 sig_type=std_logic lab=vss}
T {wire-load estimate} 500 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPCK2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l39 sig_type=std_logic lab=q2a}
C {devices/lab_pin.sym} 660 30 0 1 {name=l40 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l41 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l42 sig_type=std_logic lab=dvdd}
T {drives the second stage clock} 600 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 130 0 0 {name=MNCK2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l43 sig_type=std_logic lab=q2a}
C {devices/lab_pin.sym} 660 100 0 1 {name=l44 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 660 160 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 130 0 1 {name=l46 sig_type=std_logic lab=vss}
T {half the pmos width} 600 172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l47 sig_type=std_logic lab=q4a}
C {devices/lab_pin.sym} 20 530 0 1 {name=l48 sig_type=std_logic lab=b_pu}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l50 sig_type=std_logic lab=dvdd}
T {input pull-up, series pair} -40 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 630 0 0 {name=MB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 630 0 0 {name=l51 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} 20 600 0 1 {name=l53 sig_type=std_logic lab=b_pu}
C {devices/lab_pin.sym} 20 630 0 1 {name=l54 sig_type=std_logic lab=dvdd}
T {series pair with the input pull-up} -40 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MB3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 760 0 0 {name=l55 sig_type=std_logic lab=q4a}
C {devices/lab_pin.sym} 20 730 0 1 {name=l56 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} 20 790 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l58 sig_type=std_logic lab=vss}
T {input pull-down} -40 802 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 500 0 0 {name=MB4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 500 0 0 {name=l59 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 180 530 0 1 {name=l60 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 180 470 0 1 {name=l61 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 180 500 0 1 {name=l62 sig_type=std_logic lab=dvdd}
T {precharge} 120 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 630 0 0 {name=MB5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 630 0 0 {name=l63 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} 180 600 0 1 {name=l64 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 180 660 0 1 {name=l65 sig_type=std_logic lab=b_ev}
C {devices/lab_pin.sym} 180 630 0 1 {name=l66 sig_type=std_logic lab=vss}
T {evaluate, series pair} 120 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 760 0 0 {name=MB6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 760 0 0 {name=l67 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 180 730 0 1 {name=l68 sig_type=std_logic lab=b_ev}
C {devices/lab_pin.sym} 180 790 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 760 0 1 {name=l70 sig_type=std_logic lab=vss}
T {series pair, evaluate} 120 802 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 500 0 0 {name=MB7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 500 0 0 {name=l71 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 340 530 0 1 {name=l72 sig_type=std_logic lab=q4a}
C {devices/lab_pin.sym} 340 470 0 1 {name=l73 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 340 500 0 1 {name=l74 sig_type=std_logic lab=dvdd}
T {output pull-up} 280 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 630 0 0 {name=MB8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 630 0 0 {name=l75 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 340 600 0 1 {name=l76 sig_type=std_logic lab=q4a}
C {devices/lab_pin.sym} 340 660 0 1 {name=l77 sig_type=std_logic lab=b_dn}
C {devices/lab_pin.sym} 340 630 0 1 {name=l78 sig_type=std_logic lab=vss}
T {output pull-down, series pair} 280 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 760 0 0 {name=MB9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 760 0 0 {name=l79 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 340 730 0 1 {name=l80 sig_type=std_logic lab=b_dn}
C {devices/lab_pin.sym} 340 790 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 760 0 1 {name=l82 sig_type=std_logic lab=vss}
T {series pair, output pull-down} 280 802 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 630 0 0 {name=CB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 600 0 1 {name=l83 sig_type=std_logic lab=q4a}
C {devices/lab_pin.sym} 480 660 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire-load estimate} 500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 500 0 0 {name=MPCK40 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 500 0 0 {name=l85 sig_type=std_logic lab=q4a}
C {devices/lab_pin.sym} 660 530 0 1 {name=l86 sig_type=std_logic lab=c4_1}
C {devices/lab_pin.sym} 660 470 0 1 {name=l87 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 660 500 0 1 {name=l88 sig_type=std_logic lab=dvdd}
T {light load on the dynamic node} 600 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 630 0 0 {name=MNCK40 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l89 sig_type=std_logic lab=q4a}
C {devices/lab_pin.sym} 660 600 0 1 {name=l90 sig_type=std_logic lab=c4_1}
C {devices/lab_pin.sym} 660 660 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 630 0 1 {name=l92 sig_type=std_logic lab=vss}
T {half the pmos width} 600 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MPCK41 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 500 0 0 {name=l93 sig_type=std_logic lab=c4_1}
C {devices/lab_pin.sym} 820 530 0 1 {name=l94 sig_type=std_logic lab=c4_2}
C {devices/lab_pin.sym} 820 470 0 1 {name=l95 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 820 500 0 1 {name=l96 sig_type=std_logic lab=dvdd}
T {taper by 2.5} 760 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 630 0 0 {name=MNCK41 W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 630 0 0 {name=l97 sig_type=std_logic lab=c4_1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l98 sig_type=std_logic lab=c4_2}
C {devices/lab_pin.sym} 820 660 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 630 0 1 {name=l100 sig_type=std_logic lab=vss}
T {half the pmos width} 760 672 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 500 0 0 {name=MPCK42 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 500 0 0 {name=l101 sig_type=std_logic lab=c4_2}
C {devices/lab_pin.sym} 980 530 0 1 {name=l102 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 980 470 0 1 {name=l103 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 980 500 0 1 {name=l104 sig_type=std_logic lab=dvdd}
T {drives four demux and logic, about 60 fF} 920 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 630 0 0 {name=MNCK42 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 630 0 0 {name=l105 sig_type=std_logic lab=c4_2}
C {devices/lab_pin.sym} 980 600 0 1 {name=l106 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 980 660 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 630 0 1 {name=l108 sig_type=std_logic lab=vss}
T {half the pmos width} 920 672 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 300 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 270 0 1 {name=l109 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 640 330 0 1 {name=l110 sig_type=std_logic lab=vss}
T {wire-load estimate} 660 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 300 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 270 0 1 {name=l111 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 800 330 0 1 {name=l112 sig_type=std_logic lab=vss}
T {wire-load estimate, long net} 820 320 0 0 0.2 0.2 {}
