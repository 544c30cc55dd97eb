v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=cal}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=avdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MCP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {cal inverter, static} 50 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MCN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l5 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l6 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cal inverter, static} 50 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MSP1 W=80 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l9 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {series pass, PMOS carries it at the 1.4 V CM} 350 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MSN1 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l13 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l14 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {series pass, NMOS half} 350 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -300 0 0 {name=MHP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l17 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l18 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {cal clamp to vcm, static} 600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -150 0 0 {name=MHN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 -150 0 0 {name=l21 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 570 -180 0 1 {name=l22 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cal clamp to vcm, static} 600 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MSP2 W=80 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l25 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l26 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l28 sig_type=std_logic lab=avdd}
T {series pass, PMOS carries it at the 1.4 V CM} 850 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MSN2 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l29 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l30 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l31 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {series pass, NMOS half} 850 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -300 0 0 {name=MHP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l33 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 1070 -270 0 1 {name=l34 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1070 -330 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1070 -300 0 1 {name=l36 sig_type=std_logic lab=avdd}
T {cal clamp to vcm, static} 1100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -150 0 0 {name=MHN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=l37 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 1070 -180 0 1 {name=l38 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1070 -120 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1070 -150 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cal clamp to vcm, static} 1100 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=RL1 W=5.73 L=3.41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 300 130 0 1 {name=l42 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 100 0 0 {name=l43 sig_type=std_logic lab=vss}
T {265 ohm, 0.51 V drop at the 1.93 mA tail} 330 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=RL2 W=5.73 L=3.41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 70 0 1 {name=l44 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 800 130 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {265 ohm, 0.51 V drop at the 1.93 mA tail} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M1 W=120 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l47 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 270 0 1 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l49 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 320 300 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wide pair, low Vgs leaves the tail its headroom} 350 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M2 W=120 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l51 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 270 0 1 {name=l52 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 330 0 1 {name=l53 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 300 0 1 {name=l54 sig_type=std_logic lab=vss}
T {wide pair, low Vgs leaves the tail its headroom} 850 340 0 0 0.2 0.2 {}
T {degeneration in three sections, mirrored about RS2 so that a CM input stays CM} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 450 0 0 {name=RSP W=2.85 L=1.6 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 450 420 0 1 {name=l55 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 450 480 0 1 {name=l56 sig_type=std_logic lab=sxp}
C {devices/lab_pin.sym} 430 450 0 0 {name=l57 sig_type=std_logic lab=vss}
T {163 ohm, two 325 ohm legs, half the HF degeneration} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 0 {name=RS2 W=5.73 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 420 0 1 {name=l58 sig_type=std_logic lab=sxp}
C {devices/lab_pin.sym} 700 480 0 1 {name=l59 sig_type=std_logic lab=sxn}
C {devices/lab_pin.sym} 680 450 0 0 {name=l86 sig_type=std_logic lab=vss}
T {243 ohm, with CS2 a low-frequency shelf against the channel's long tail} 730 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 950 450 0 0 {name=RSN W=2.85 L=1.6 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 950 420 0 1 {name=l87 sig_type=std_logic lab=sxn}
C {devices/lab_pin.sym} 950 480 0 1 {name=l88 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 930 450 0 0 {name=l89 sig_type=std_logic lab=vss}
T {163 ohm, mirror of RSP} 980 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=CSP model=cap_mim_m3_1 W=17 L=19 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l90 sig_type=std_logic lab=sxp}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l91 sig_type=std_logic lab=sp}
T {1.3 pF, two 0.66 pF, HF zero near 750 MHz, bottom plate on sp} 1230 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 450 0 0 {name=CS2A model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1450 420 0 1 {name=l92 sig_type=std_logic lab=sxp}
C {devices/lab_pin.sym} 1450 480 0 1 {name=l93 sig_type=std_logic lab=sxn}
T {3.6 pF, half the 7.3 pF of the 90 MHz LF zero, bottom plate on sxn} 1480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 450 0 0 {name=CS2B model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l94 sig_type=std_logic lab=sxn}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l95 sig_type=std_logic lab=sxp}
T {3.6 pF, other half reversed, so sxp and sxn carry equal bottom plates} 1730 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 450 0 0 {name=CSN model=cap_mim_m3_1 W=17 L=19 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1950 420 0 1 {name=l96 sig_type=std_logic lab=sxn}
C {devices/lab_pin.sym} 1950 480 0 1 {name=l97 sig_type=std_logic lab=sn}
T {1.3 pF, mirror of CSP, bottom plate on sn} 1980 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MT1 W=10 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l60 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 570 0 1 {name=l61 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 320 630 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l63 sig_type=std_logic lab=vss}
T {20 units of the 100 uA mirror, 1.93 mA at 0.54 V} 350 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MT2 W=10 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l64 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 570 0 1 {name=l65 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 630 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l67 sig_type=std_logic lab=vss}
T {20 units of the 100 uA mirror, 1.93 mA at 0.54 V} 850 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 800 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l68 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l69 sig_type=std_logic lab=vss}
T {wire-load estimate, outp} 1220 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 800 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1350 770 0 1 {name=l70 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1350 830 0 1 {name=l71 sig_type=std_logic lab=vss}
T {wire-load estimate, outn} 1370 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 800 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l72 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l73 sig_type=std_logic lab=vss}
T {wire-load estimate, sp} 1520 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 800 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1650 770 0 1 {name=l74 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1650 830 0 1 {name=l75 sig_type=std_logic lab=vss}
T {wire-load estimate, sn} 1670 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=CW5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l76 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l77 sig_type=std_logic lab=vss}
T {wire-load estimate, gp} 1820 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1950 800 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1950 770 0 1 {name=l78 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1950 830 0 1 {name=l79 sig_type=std_logic lab=vss}
T {wire-load estimate, gn} 1970 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 800 0 0 {name=CW7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l80 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l81 sig_type=std_logic lab=vss}
T {wire-load estimate, inp} 2120 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2250 800 0 0 {name=CW8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2250 770 0 1 {name=l82 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2250 830 0 1 {name=l83 sig_type=std_logic lab=vss}
T {wire-load estimate, inn} 2270 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 800 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l84 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l85 sig_type=std_logic lab=vss}
T {wire-load estimate, calb} 2420 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2550 800 0 0 {name=CBP1 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2550 770 0 1 {name=l98 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2550 830 0 1 {name=l99 sig_type=std_logic lab=vss}
T {bottom-plate estimate of CSP, metal3 to substrate} 2570 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 800 0 0 {name=CBP2 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 770 0 1 {name=l100 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2700 830 0 1 {name=l101 sig_type=std_logic lab=vss}
T {bottom-plate estimate of CSN} 2720 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 2850 800 0 0 {name=CBP3 m=1 value=33f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2850 770 0 1 {name=l102 sig_type=std_logic lab=sxp}
C {devices/lab_pin.sym} 2850 830 0 1 {name=l103 sig_type=std_logic lab=vss}
T {bottom-plate estimate of CS2B} 2870 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 800 0 0 {name=CBP4 m=1 value=33f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 770 0 1 {name=l104 sig_type=std_logic lab=sxn}
C {devices/lab_pin.sym} 3000 830 0 1 {name=l105 sig_type=std_logic lab=vss}
T {bottom-plate estimate of CS2A} 3020 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 3150 800 0 0 {name=CW10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 770 0 1 {name=l106 sig_type=std_logic lab=sxp}
C {devices/lab_pin.sym} 3150 830 0 1 {name=l107 sig_type=std_logic lab=vss}
T {wire-load estimate, sxp} 3170 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 800 0 0 {name=CW11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 770 0 1 {name=l108 sig_type=std_logic lab=sxn}
C {devices/lab_pin.sym} 3300 830 0 1 {name=l109 sig_type=std_logic lab=vss}
T {wire-load estimate, sxn} 3320 870 0 0 0.2 0.2 {}
