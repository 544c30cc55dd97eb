v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=db}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} 360 -200 0 0 {name=p4 lab=ckb}
C {devices/ipin.sym} 480 -200 0 0 {name=p5 lab=ib}
C {devices/opin.sym} 600 -200 0 0 {name=p6 lab=q}
C {devices/opin.sym} 720 -200 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} 840 -200 0 0 {name=p8 lab=avdd}
C {devices/iopin.sym} 960 -200 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 W=120 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 70 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1.2 mA tail, 12 units of ib drawn as 12 fingers} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 100 0 0 {name=l5 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 480 70 0 1 {name=l6 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {clock pair, wide for tail headroom at vcm_ck} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M3 W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 100 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 740 70 0 1 {name=l10 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {clock pair, wide for tail headroom at vcm_ck} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M4 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 100 0 0 {name=l13 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l14 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {track pair, best bound among transient-confirmed points, two fingers with the drain shared} 920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=M5 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l17 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l18 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {track pair, best bound among transient-confirmed points, two fingers with the drain shared} 1180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M6 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l21 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l22 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l23 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {hold pair, same width as track pair} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M7 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=l25 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 270 0 1 {name=l26 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 330 0 1 {name=l27 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {hold pair, same width as track pair} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 460 300 0 0 {name=R1 L=5.38 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 270 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 460 330 0 1 {name=l30 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 300 0 0 {name=l31 sig_type=std_logic lab=vss}
T {sizing sweep's point at ss, 900 ohm at L = 5.376 um on the sign-off sheets, drawn as 5.38 um on Magic's 10 nm grid: 756 ohm at tt, 901 ohm at ss, 634 ohm at ff with heads} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 300 0 0 {name=R2 L=5.38 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 270 0 1 {name=l32 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 720 330 0 1 {name=l33 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 700 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {equal to R1 so the latch is symmetric, the sizing sweep's point at ss (5.376 um drawn as 5.38 um): 756 ohm at tt, 901 ohm at ss, 634 ohm at ff} 660 350 0 0 0.2 0.2 {}
