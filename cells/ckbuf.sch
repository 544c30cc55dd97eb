v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=ib}
C {devices/opin.sym} 360 -200 0 0 {name=p4 lab=ck}
C {devices/opin.sym} 480 -200 0 0 {name=p5 lab=ckb}
C {devices/iopin.sym} 600 -200 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} 720 -200 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 W=10 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 70 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {400 uA preamp tail, 4 units of ib} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 W=7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 100 0 0 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 480 70 0 1 {name=l6 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {preamp pair, 7 um for gain into the second stage, input capacitance under twice the 4 um pair's} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M3 W=7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 100 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 740 70 0 1 {name=l10 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {preamp pair, 7 um for gain into the second stage, input capacitance under twice the 4 um pair's} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 100 0 0 {name=R1 L=3.13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 70 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 980 130 0 1 {name=l14 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 960 100 0 0 {name=l15 sig_type=std_logic lab=vss}
T {1 kohm load, 400 mV swing} 920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 100 0 0 {name=R2 L=3.13 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l17 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1 kohm load, 400 mV swing} 1180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=Cp1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l19 sig_type=std_logic lab=a2p}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l20 sig_type=std_logic lab=sbp}
T {100 fF coupling from the second stage, large against inverter gate} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 300 0 0 {name=Rp3 L=2.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l21 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 200 330 0 1 {name=l22 sig_type=std_logic lab=sbp}
C {devices/lab_pin.sym} 180 300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {about 16 kohm feedback, holds input at trip point and settles the coupling capacitor after start-up} 140 350 0 0 0.2 0.2 {}
T {Cut from 3.3 um so that the bias settles as fast as before under the second stage's larger swing. Its triangle on the input leads each edge more as the slope falls, which cancels most of the inverters' lag} 140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=Mp4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 300 0 0 {name=l24 sig_type=std_logic lab=sbp}
C {devices/lab_pin.sym} 480 330 0 1 {name=l25 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 480 270 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 480 300 0 1 {name=l27 sig_type=std_logic lab=avdd}
T {self-biased inverter, 8/4 um for a fast edge from a 0.6 V input into a light load} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=Mp5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 0 {name=l28 sig_type=std_logic lab=sbp}
C {devices/lab_pin.sym} 740 270 0 1 {name=l29 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 740 330 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 300 0 1 {name=l31 sig_type=std_logic lab=vss}
T {self-biased inverter, 8/4 um for a fast edge from a 0.6 V input into a light load} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=Mp6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 300 0 0 {name=l32 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l33 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l35 sig_type=std_logic lab=avdd}
T {restoring inverter, 4/2 um, a light load on the first} 920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=Mp7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l37 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l39 sig_type=std_logic lab=vss}
T {restoring inverter, 4/2 um, a light load on the first} 1180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=Mp8 W=6.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l40 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l41 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l42 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l43 sig_type=std_logic lab=avdd}
T {fanout of about three} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Mp9 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 500 0 0 {name=l44 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 220 470 0 1 {name=l45 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 220 530 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 500 0 1 {name=l47 sig_type=std_logic lab=vss}
T {fanout of about three} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 500 0 0 {name=Mp10 W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 500 0 0 {name=l48 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 480 530 0 1 {name=l49 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 480 470 0 1 {name=l50 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 480 500 0 1 {name=l51 sig_type=std_logic lab=avdd}
T {driver, 80 fF edges under 60 ps at ss} 400 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=Mp11 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 500 0 0 {name=l52 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 740 470 0 1 {name=l53 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 740 530 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 500 0 1 {name=l55 sig_type=std_logic lab=vss}
T {driver, 80 fF edges under 60 ps at ss} 660 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 500 0 0 {name=Cp2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 470 0 1 {name=l56 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 980 530 0 1 {name=l57 sig_type=std_logic lab=vss}
T {wire-load estimate} 920 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 500 0 0 {name=Cp3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l58 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l59 sig_type=std_logic lab=vss}
T {wire-load estimate} 1180 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 500 0 0 {name=Cp4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l60 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l61 sig_type=std_logic lab=vss}
T {wire-load estimate} 1440 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 700 0 0 {name=Cp5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 670 0 1 {name=l62 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 200 730 0 1 {name=l63 sig_type=std_logic lab=vss}
T {wire-load estimate} 140 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 700 0 0 {name=Cn1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 670 0 1 {name=l64 sig_type=std_logic lab=a2n}
C {devices/lab_pin.sym} 460 730 0 1 {name=l65 sig_type=std_logic lab=sbn}
T {100 fF coupling from the second stage, large against inverter gate} 400 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 700 0 0 {name=Rn3 L=2.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 670 0 1 {name=l66 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 720 730 0 1 {name=l67 sig_type=std_logic lab=sbn}
C {devices/lab_pin.sym} 700 700 0 0 {name=l68 sig_type=std_logic lab=vss}
T {about 16 kohm feedback, holds input at trip point and settles the coupling capacitor after start-up} 660 750 0 0 0.2 0.2 {}
T {Cut from 3.3 um so that the bias settles as fast as before under the second stage's larger swing. Its triangle on the input leads each edge more as the slope falls, which cancels most of the inverters' lag} 660 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 700 0 0 {name=Mn4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 700 0 0 {name=l69 sig_type=std_logic lab=sbn}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l70 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l71 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l72 sig_type=std_logic lab=avdd}
T {self-biased inverter, 8/4 um for a fast edge from a 0.6 V input into a light load} 920 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=Mn5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l73 sig_type=std_logic lab=sbn}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l74 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 700 0 1 {name=l76 sig_type=std_logic lab=vss}
T {self-biased inverter, 8/4 um for a fast edge from a 0.6 V input into a light load} 1180 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=Mn6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l77 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l78 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l79 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l80 sig_type=std_logic lab=avdd}
T {restoring inverter, 4/2 um, a light load on the first} 1440 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=Mn7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 900 0 0 {name=l81 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 220 870 0 1 {name=l82 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 220 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 900 0 1 {name=l84 sig_type=std_logic lab=vss}
T {restoring inverter, 4/2 um, a light load on the first} 140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 900 0 0 {name=Mn8 W=6.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 900 0 0 {name=l85 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 480 930 0 1 {name=l86 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 480 870 0 1 {name=l87 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 480 900 0 1 {name=l88 sig_type=std_logic lab=avdd}
T {fanout of about three} 400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=Mn9 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 900 0 0 {name=l89 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 740 870 0 1 {name=l90 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 740 930 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 900 0 1 {name=l92 sig_type=std_logic lab=vss}
T {fanout of about three} 660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 900 0 0 {name=Mn10 W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 900 0 0 {name=l93 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l94 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l95 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1000 900 0 1 {name=l96 sig_type=std_logic lab=avdd}
T {driver, 80 fF edges under 60 ps at ss} 920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 900 0 0 {name=Mn11 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l97 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l98 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l100 sig_type=std_logic lab=vss}
T {driver, 80 fF edges under 60 ps at ss} 1180 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 900 0 0 {name=Cn2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l101 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l102 sig_type=std_logic lab=vss}
T {wire-load estimate} 1440 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1100 0 0 {name=Cn3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l103 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 200 1130 0 1 {name=l104 sig_type=std_logic lab=vss}
T {wire-load estimate} 140 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1100 0 0 {name=Cn4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1070 0 1 {name=l105 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 460 1130 0 1 {name=l106 sig_type=std_logic lab=vss}
T {wire-load estimate} 400 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1100 0 0 {name=Cn5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l107 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l108 sig_type=std_logic lab=vss}
T {wire-load estimate} 660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1100 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l109 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1000 1130 0 1 {name=l110 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l111 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1000 1100 0 1 {name=l112 sig_type=std_logic lab=avdd}
T {weak keeper, one tenth of driver} 920 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1100 0 0 {name=M22 W=0.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l113 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l114 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {weak keeper, one tenth of driver} 1180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l117 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l118 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l119 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l120 sig_type=std_logic lab=avdd}
T {weak keeper, one tenth of driver} 1440 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M23 W=0.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l121 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l122 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l124 sig_type=std_logic lab=vss}
T {weak keeper, one tenth of driver} 140 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1300 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1270 0 1 {name=l125 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 460 1330 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wire-load estimate} 400 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1300 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l127 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire-load estimate} 660 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1300 0 0 {name=Md1 W=1 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l129 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1300 0 1 {name=l132 sig_type=std_logic lab=vss}
T {balance load on ckb, the 8 nfet gates by which ck_e's load exceeds ck_o's} 920 1350 0 0 0.2 0.2 {}
T {Without it ck_o rose 3 to 4 ps early on its 113 fF against 125 fF} 920 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1300 0 0 {name=Md2 W=1 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l133 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l134 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1260 1330 0 1 {name=l135 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1260 1300 0 1 {name=l136 sig_type=std_logic lab=avdd}
T {balance load on ckb, the 2 pfet gates of that excess} 1180 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M4 W=10 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l137 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l138 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l140 sig_type=std_logic lab=vss}
T {400 uA second-stage tail, 4 units of ib} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1500 0 0 {name=M5 W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l141 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 480 1470 0 1 {name=l142 sig_type=std_logic lab=a2n}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l143 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 480 1500 0 1 {name=l144 sig_type=std_logic lab=vss}
T {second-stage pair, 20 um for gain at the interpolator's least swing} 400 1550 0 0 0.2 0.2 {}
T {Without this stage the inverters saw 0.3 V, and the delay moved by 12 to 22 ps over a quadrant's swing} 400 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=M6 W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l145 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l146 sig_type=std_logic lab=a2p}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l147 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l148 sig_type=std_logic lab=vss}
T {second-stage pair, 20 um for gain at the interpolator's least swing} 660 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 1500 0 0 {name=R3 L=8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l149 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l150 sig_type=std_logic lab=a2n}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l151 sig_type=std_logic lab=vss}
T {2.1 kohm load, 0.85 V swing} 920 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 1500 0 0 {name=R4 L=8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 1470 0 1 {name=l152 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1240 1530 0 1 {name=l153 sig_type=std_logic lab=a2p}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l154 sig_type=std_logic lab=vss}
T {2.1 kohm load, 0.85 V swing} 1180 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1500 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l155 sig_type=std_logic lab=a2n}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l156 sig_type=std_logic lab=vss}
T {wire-load estimate} 1440 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1700 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1670 0 1 {name=l157 sig_type=std_logic lab=a2p}
C {devices/lab_pin.sym} 200 1730 0 1 {name=l158 sig_type=std_logic lab=vss}
T {wire-load estimate} 140 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 1700 0 0 {name=Rxp L=5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 1670 0 1 {name=l159 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 460 1730 0 1 {name=l160 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 440 1700 0 0 {name=l161 sig_type=std_logic lab=vss}
T {about 37 kohm from the other side's first inverter, takes back part of the triangle that Rp3 puts on sbp} 400 1750 0 0 0.2 0.2 {}
T {With Rp3 alone the correction overshot, and the delay moved by 1.7 ps over the swing at ss} 400 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1700 0 0 {name=Cxp model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1670 0 1 {name=l162 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l163 sig_type=std_logic lab=sbp}
T {30 fF, passes the clock and blocks DC} 660 1750 0 0 0.2 0.2 {}
T {A DC path here would slow the bias settling, which Rp3 alone must set} 660 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1700 0 0 {name=Rxn L=5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 1670 0 1 {name=l164 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l165 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 960 1700 0 0 {name=l166 sig_type=std_logic lab=vss}
T {about 37 kohm from the other side's first inverter, takes back part of the triangle that Rn3 puts on sbn} 920 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1700 0 0 {name=Cxn model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1670 0 1 {name=l167 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1240 1730 0 1 {name=l168 sig_type=std_logic lab=sbn}
T {30 fF, passes the clock and blocks DC} 1180 1750 0 0 0.2 0.2 {}
