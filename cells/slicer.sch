v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=ck}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=avdd}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=vss}
T {StrongARM latch with reference pair} -200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 320 670 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 730 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {clocked tail, discharges the inner nodes in about 50 ps at tt} 340 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l6 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 530 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {main pair, about 3 fF gate per input} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 500 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 470 0 1 {name=l10 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 530 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {main pair, about 3 fF gate per input} 640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 500 0 0 {name=l13 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 220 470 0 1 {name=l14 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 220 530 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {reference pair, copy of the main pair for unity threshold gain} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l17 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 420 470 0 1 {name=l18 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 420 530 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 500 0 1 {name=l20 sig_type=std_logic lab=vss}
T {reference pair, copy of the main pair for unity threshold gain} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 300 0 0 {name=l21 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 120 270 0 1 {name=l22 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 120 330 0 1 {name=l23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 120 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {latch NMOS, sets the regeneration time constant} 140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=l25 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 520 270 0 1 {name=l26 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 520 330 0 1 {name=l27 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 520 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {latch NMOS, sets the regeneration time constant} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l29 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 120 130 0 1 {name=l30 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 120 70 0 1 {name=l31 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l32 sig_type=std_logic lab=avdd}
T {latch PMOS, adds its gm to the regeneration} 140 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l33 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 520 130 0 1 {name=l34 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 520 70 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 520 100 0 1 {name=l36 sig_type=std_logic lab=avdd}
T {latch PMOS, adds its gm to the regeneration} 540 120 0 0 0.2 0.2 {}
T {precharge and equalize on ck low} -200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=M10 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 100 0 0 {name=l37 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -180 130 0 1 {name=l38 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} -180 70 0 1 {name=l39 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -180 100 0 1 {name=l40 sig_type=std_logic lab=avdd}
T {output precharge, complete within the 500 ps low phase at ss} -160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M11 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l41 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 130 0 1 {name=l42 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 820 70 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 100 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {output precharge, complete within the 500 ps low phase at ss} 840 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=M12 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 300 0 0 {name=l45 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -180 330 0 1 {name=l46 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -180 270 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -180 300 0 1 {name=l48 sig_type=std_logic lab=avdd}
T {inner precharge, complete within the 500 ps low phase at ss} -160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M13 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l49 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 330 0 1 {name=l50 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 820 270 0 1 {name=l51 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l52 sig_type=std_logic lab=avdd}
T {inner precharge, complete within the 500 ps low phase at ss} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l53 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l54 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l55 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l56 sig_type=std_logic lab=avdd}
T {equalizer, clears the residue of the last decision} 340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 850 0 0 {name=l57 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 320 880 0 1 {name=l58 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 320 820 0 1 {name=l59 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 850 0 1 {name=l60 sig_type=std_logic lab=avdd}
T {equalizer, clears the residue of the last decision} 340 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 300 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l61 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l62 sig_type=std_logic lab=vss}
T {wire-load estimate 1f} 1020 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 450 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l63 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l64 sig_type=std_logic lab=vss}
T {wire-load estimate 1f} 1020 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 600 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l65 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l66 sig_type=std_logic lab=vss}
T {wire-load estimate 2f} 1020 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 750 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l67 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l68 sig_type=std_logic lab=vss}
T {wire-load estimate 2f} 1020 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 900 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l70 sig_type=std_logic lab=vss}
T {wire-load estimate 1f} 1020 890 0 0 0.2 0.2 {}
T {output buffers} 1300 -350 0 0 0.2 0.2 {}
T {The first stage isolates outa and outb from the latch, whose state-dependent input load gave a memory of the last decision} 1300 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M16 W=1.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l71 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l72 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l73 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l74 sig_type=std_logic lab=avdd}
T {small first stage, light load on the latch node} 1440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=M17 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l75 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l76 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l78 sig_type=std_logic lab=vss}
T {small first stage, light load on the latch node} 1440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l79 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l80 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l81 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l82 sig_type=std_logic lab=avdd}
T {second stage drives the set input} 1740 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -50 0 0 {name=l83 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l84 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1720 -20 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l86 sig_type=std_logic lab=vss}
T {second stage drives the set input} 1740 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M20 W=1.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l87 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l88 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l89 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l90 sig_type=std_logic lab=avdd}
T {small first stage, light load on the latch node} 2040 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=M21 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l91 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l92 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l94 sig_type=std_logic lab=vss}
T {small first stage, light load on the latch node} 2040 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l95 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l96 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l97 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l98 sig_type=std_logic lab=avdd}
T {second stage drives the reset input} 2340 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -50 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -50 0 0 {name=l99 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l100 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2320 -20 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l102 sig_type=std_logic lab=vss}
T {second stage drives the reset input} 2340 -30 0 0 0.2 0.2 {}
T {NAND set-reset latch holds q through precharge} 1300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l103 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l104 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l105 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l106 sig_type=std_logic lab=avdd}
T {set pull-up, q rises through one device} 1440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 150 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l107 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l108 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l109 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l110 sig_type=std_logic lab=avdd}
T {hold pull-up, weak so the direct pull-down wins} 1740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l111 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l112 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l113 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l114 sig_type=std_logic lab=vss}
T {series hold pull-down} 1440 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l115 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l116 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l118 sig_type=std_logic lab=vss}
T {series hold pull-down} 1440 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l119 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l120 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l121 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l122 sig_type=std_logic lab=avdd}
T {set pull-up, qb rises through one device} 2040 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 150 0 0 {name=M29 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l123 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l124 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l125 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l126 sig_type=std_logic lab=avdd}
T {hold pull-up, weak so the direct pull-down wins} 2340 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l127 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l128 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l129 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l130 sig_type=std_logic lab=vss}
T {series hold pull-down} 2040 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l131 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l132 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l134 sig_type=std_logic lab=vss}
T {series hold pull-down} 2040 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 350 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 350 0 0 {name=l135 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l136 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2320 380 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l138 sig_type=std_logic lab=vss}
T {direct pull-down, q falls with qb rising} 2340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 550 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 550 0 0 {name=l139 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l140 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l142 sig_type=std_logic lab=vss}
T {direct pull-down, qb falls with q rising} 2340 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -200 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 -230 0 1 {name=l143 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 2700 -170 0 1 {name=l144 sig_type=std_logic lab=vss}
T {wire-load estimate 1f} 2720 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -50 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 -80 0 1 {name=l145 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2700 -20 0 1 {name=l146 sig_type=std_logic lab=vss}
T {wire-load estimate 1f} 2720 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 100 0 0 {name=C8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 70 0 1 {name=l147 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2700 130 0 1 {name=l148 sig_type=std_logic lab=vss}
T {wire-load estimate 1f} 2720 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 250 0 0 {name=C9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 220 0 1 {name=l149 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2700 280 0 1 {name=l150 sig_type=std_logic lab=vss}
T {wire-load estimate 1f} 2720 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 400 0 0 {name=C10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 370 0 1 {name=l151 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2700 430 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire-load estimate 3f} 2720 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 550 0 0 {name=C11 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 520 0 1 {name=l153 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2700 580 0 1 {name=l154 sig_type=std_logic lab=vss}
T {wire-load estimate 3f} 2720 540 0 0 0.2 0.2 {}
