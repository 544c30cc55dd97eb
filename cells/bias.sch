v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=ib}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=vcm_rx}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=vcm_ck}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit reference, every tail copies it} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 250 0 0 0 {name=RLINK W=1 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -30 0 1 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 250 30 0 1 {name=l6 sig_type=std_logic lab=ib}
T {short poly link, 5 mV at 100 uA} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CIB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 450 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 pF on the bias line} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RX0 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 0 330 0 1 {name=l10 sig_type=std_logic lab=rx1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=vss}
T {1 k unit, 9 units set 200 uA, vcm_rx at 7/9 keeps the CTLE tail 50 mV over Vdsat at ss} 30 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 300 0 0 {name=RX1 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 270 0 1 {name=l12 sig_type=std_logic lab=rx1}
C {devices/lab_pin.sym} 80 330 0 1 {name=l13 sig_type=std_logic lab=vcm_rx}
C {devices/lab_pin.sym} 60 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 300 0 0 {name=RX2 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 270 0 1 {name=l15 sig_type=std_logic lab=vcm_rx}
C {devices/lab_pin.sym} 160 330 0 1 {name=l16 sig_type=std_logic lab=rx2}
C {devices/lab_pin.sym} 140 300 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 300 0 0 {name=RX3 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 270 0 1 {name=l18 sig_type=std_logic lab=rx2}
C {devices/lab_pin.sym} 240 330 0 1 {name=l19 sig_type=std_logic lab=rx3}
C {devices/lab_pin.sym} 220 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 300 0 0 {name=RX4 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 sig_type=std_logic lab=rx3}
C {devices/lab_pin.sym} 320 330 0 1 {name=l22 sig_type=std_logic lab=rx4}
C {devices/lab_pin.sym} 300 300 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RX5 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l24 sig_type=std_logic lab=rx4}
C {devices/lab_pin.sym} 400 330 0 1 {name=l25 sig_type=std_logic lab=rx5}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 300 0 0 {name=RX6 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 270 0 1 {name=l27 sig_type=std_logic lab=rx5}
C {devices/lab_pin.sym} 480 330 0 1 {name=l28 sig_type=std_logic lab=rx6}
C {devices/lab_pin.sym} 460 300 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 300 0 0 {name=RX7 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 270 0 1 {name=l30 sig_type=std_logic lab=rx6}
C {devices/lab_pin.sym} 560 330 0 1 {name=l31 sig_type=std_logic lab=rx7}
C {devices/lab_pin.sym} 540 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 300 0 0 {name=RX8 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 270 0 1 {name=l33 sig_type=std_logic lab=rx7}
C {devices/lab_pin.sym} 640 330 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RC0 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 0 630 0 1 {name=l37 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1 k unit, 18 units set 100 uA and 11/18} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 600 0 0 {name=RC1 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 570 0 1 {name=l39 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 80 630 0 1 {name=l40 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 60 600 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 600 0 0 {name=RC2 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 570 0 1 {name=l42 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 160 630 0 1 {name=l43 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 140 600 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 600 0 0 {name=RC3 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 570 0 1 {name=l45 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 240 630 0 1 {name=l46 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 220 600 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 600 0 0 {name=RC4 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 570 0 1 {name=l48 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 320 630 0 1 {name=l49 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 300 600 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RC5 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 1 {name=l51 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 400 630 0 1 {name=l52 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 380 600 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 600 0 0 {name=RC6 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 570 0 1 {name=l54 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 480 630 0 1 {name=l55 sig_type=std_logic lab=vcm_ck}
C {devices/lab_pin.sym} 460 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 600 0 0 {name=RC7 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 570 0 1 {name=l57 sig_type=std_logic lab=vcm_ck}
C {devices/lab_pin.sym} 560 630 0 1 {name=l58 sig_type=std_logic lab=ck7}
C {devices/lab_pin.sym} 540 600 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 600 0 0 {name=RC8 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 570 0 1 {name=l60 sig_type=std_logic lab=ck7}
C {devices/lab_pin.sym} 640 630 0 1 {name=l61 sig_type=std_logic lab=ck8}
C {devices/lab_pin.sym} 620 600 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RC9 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 1 {name=l63 sig_type=std_logic lab=ck8}
C {devices/lab_pin.sym} 720 630 0 1 {name=l64 sig_type=std_logic lab=ck9}
C {devices/lab_pin.sym} 700 600 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RC10 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 1 {name=l66 sig_type=std_logic lab=ck9}
C {devices/lab_pin.sym} 800 630 0 1 {name=l67 sig_type=std_logic lab=ck10}
C {devices/lab_pin.sym} 780 600 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 600 0 0 {name=RC11 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 570 0 1 {name=l69 sig_type=std_logic lab=ck10}
C {devices/lab_pin.sym} 880 630 0 1 {name=l70 sig_type=std_logic lab=ck11}
C {devices/lab_pin.sym} 860 600 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 600 0 0 {name=RC12 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 1 {name=l72 sig_type=std_logic lab=ck11}
C {devices/lab_pin.sym} 960 630 0 1 {name=l73 sig_type=std_logic lab=ck12}
C {devices/lab_pin.sym} 940 600 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 600 0 0 {name=RC13 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l75 sig_type=std_logic lab=ck12}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l76 sig_type=std_logic lab=ck13}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 600 0 0 {name=RC14 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l78 sig_type=std_logic lab=ck13}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l79 sig_type=std_logic lab=ck14}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RC15 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l81 sig_type=std_logic lab=ck14}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l82 sig_type=std_logic lab=ck15}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 600 0 0 {name=RC16 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l84 sig_type=std_logic lab=ck15}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l85 sig_type=std_logic lab=ck16}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 600 0 0 {name=RC17 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 570 0 1 {name=l87 sig_type=std_logic lab=ck16}
C {devices/lab_pin.sym} 1360 630 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CRX model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l90 sig_type=std_logic lab=vcm_rx}
C {devices/lab_pin.sym} 0 930 0 1 {name=l91 sig_type=std_logic lab=vss}
T {5.4 pF, data tap decap} 30 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CCK model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 1 {name=l92 sig_type=std_logic lab=vcm_ck}
C {devices/lab_pin.sym} 300 930 0 1 {name=l93 sig_type=std_logic lab=vss}
T {5.4 pF, clock tap decap} 330 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 900 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 870 0 1 {name=l94 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 600 930 0 1 {name=l95 sig_type=std_logic lab=vss}
T {wire-load estimate, ib} 620 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 900 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 870 0 1 {name=l96 sig_type=std_logic lab=vcm_rx}
C {devices/lab_pin.sym} 800 930 0 1 {name=l97 sig_type=std_logic lab=vss}
T {wire-load estimate, vcm_rx} 820 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 900 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l98 sig_type=std_logic lab=vcm_ck}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l99 sig_type=std_logic lab=vss}
T {wire-load estimate, vcm_ck} 1020 940 0 0 0.2 0.2 {}
