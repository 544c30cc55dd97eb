v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} 120 -400 0 0 {name=p2 lab=in}
C {devices/ipin.sym} 240 -400 0 0 {name=p3 lab=qp}
C {devices/ipin.sym} 360 -400 0 0 {name=p4 lab=qn}
C {devices/ipin.sym} 480 -400 0 0 {name=p5 lab=sel63}
C {devices/ipin.sym} 600 -400 0 0 {name=p6 lab=sel62}
C {devices/ipin.sym} 720 -400 0 0 {name=p7 lab=sel61}
C {devices/ipin.sym} 840 -400 0 0 {name=p8 lab=sel60}
C {devices/ipin.sym} 960 -400 0 0 {name=p9 lab=sel59}
C {devices/ipin.sym} 1080 -400 0 0 {name=p10 lab=sel58}
C {devices/ipin.sym} 1200 -400 0 0 {name=p11 lab=sel57}
C {devices/ipin.sym} 1320 -400 0 0 {name=p12 lab=sel56}
C {devices/ipin.sym} 1440 -400 0 0 {name=p13 lab=sel55}
C {devices/ipin.sym} 1560 -400 0 0 {name=p14 lab=sel54}
C {devices/ipin.sym} 1680 -400 0 0 {name=p15 lab=sel53}
C {devices/ipin.sym} 1800 -400 0 0 {name=p16 lab=sel52}
C {devices/ipin.sym} 1920 -400 0 0 {name=p17 lab=sel51}
C {devices/ipin.sym} 2040 -400 0 0 {name=p18 lab=sel50}
C {devices/ipin.sym} 2160 -400 0 0 {name=p19 lab=sel49}
C {devices/ipin.sym} 2280 -400 0 0 {name=p20 lab=sel48}
C {devices/ipin.sym} 2400 -400 0 0 {name=p21 lab=sel47}
C {devices/ipin.sym} 2520 -400 0 0 {name=p22 lab=sel46}
C {devices/ipin.sym} 2640 -400 0 0 {name=p23 lab=sel45}
C {devices/ipin.sym} 2760 -400 0 0 {name=p24 lab=sel44}
C {devices/ipin.sym} 2880 -400 0 0 {name=p25 lab=sel43}
C {devices/ipin.sym} 3000 -400 0 0 {name=p26 lab=sel42}
C {devices/ipin.sym} 3120 -400 0 0 {name=p27 lab=sel41}
C {devices/ipin.sym} 3240 -400 0 0 {name=p28 lab=sel40}
C {devices/ipin.sym} 3360 -400 0 0 {name=p29 lab=sel39}
C {devices/ipin.sym} 3480 -400 0 0 {name=p30 lab=sel38}
C {devices/ipin.sym} 3600 -400 0 0 {name=p31 lab=sel37}
C {devices/ipin.sym} 3720 -400 0 0 {name=p32 lab=sel36}
C {devices/ipin.sym} 3840 -400 0 0 {name=p33 lab=sel35}
C {devices/ipin.sym} 3960 -400 0 0 {name=p34 lab=sel34}
C {devices/ipin.sym} 4080 -400 0 0 {name=p35 lab=sel33}
C {devices/ipin.sym} 4200 -400 0 0 {name=p36 lab=sel32}
C {devices/ipin.sym} 4320 -400 0 0 {name=p37 lab=sel31}
C {devices/ipin.sym} 4440 -400 0 0 {name=p38 lab=sel30}
C {devices/ipin.sym} 4560 -400 0 0 {name=p39 lab=sel29}
C {devices/ipin.sym} 4680 -400 0 0 {name=p40 lab=sel28}
C {devices/ipin.sym} 4800 -400 0 0 {name=p41 lab=sel27}
C {devices/ipin.sym} 4920 -400 0 0 {name=p42 lab=sel26}
C {devices/ipin.sym} 5040 -400 0 0 {name=p43 lab=sel25}
C {devices/ipin.sym} 5160 -400 0 0 {name=p44 lab=sel24}
C {devices/ipin.sym} 5280 -400 0 0 {name=p45 lab=sel23}
C {devices/ipin.sym} 5400 -400 0 0 {name=p46 lab=sel22}
C {devices/ipin.sym} 5520 -400 0 0 {name=p47 lab=sel21}
C {devices/ipin.sym} 5640 -400 0 0 {name=p48 lab=sel20}
C {devices/ipin.sym} 5760 -400 0 0 {name=p49 lab=sel19}
C {devices/ipin.sym} 5880 -400 0 0 {name=p50 lab=sel18}
C {devices/ipin.sym} 6000 -400 0 0 {name=p51 lab=sel17}
C {devices/ipin.sym} 6120 -400 0 0 {name=p52 lab=sel16}
C {devices/ipin.sym} 6240 -400 0 0 {name=p53 lab=sel15}
C {devices/ipin.sym} 6360 -400 0 0 {name=p54 lab=sel14}
C {devices/ipin.sym} 6480 -400 0 0 {name=p55 lab=sel13}
C {devices/ipin.sym} 6600 -400 0 0 {name=p56 lab=sel12}
C {devices/ipin.sym} 6720 -400 0 0 {name=p57 lab=sel11}
C {devices/ipin.sym} 6840 -400 0 0 {name=p58 lab=sel10}
C {devices/ipin.sym} 6960 -400 0 0 {name=p59 lab=sel9}
C {devices/ipin.sym} 7080 -400 0 0 {name=p60 lab=sel8}
C {devices/ipin.sym} 7200 -400 0 0 {name=p61 lab=sel7}
C {devices/ipin.sym} 7320 -400 0 0 {name=p62 lab=sel6}
C {devices/ipin.sym} 7440 -400 0 0 {name=p63 lab=sel5}
C {devices/ipin.sym} 7560 -400 0 0 {name=p64 lab=sel4}
C {devices/ipin.sym} 7680 -400 0 0 {name=p65 lab=sel3}
C {devices/ipin.sym} 7800 -400 0 0 {name=p66 lab=sel2}
C {devices/ipin.sym} 7920 -400 0 0 {name=p67 lab=sel1}
C {devices/ipin.sym} 8040 -400 0 0 {name=p68 lab=sel0}
C {devices/ipin.sym} 8160 -400 0 0 {name=p69 lab=ib}
C {devices/opin.sym} 8280 -400 0 0 {name=p70 lab=pp}
C {devices/opin.sym} 8400 -400 0 0 {name=p71 lab=pn}
C {devices/iopin.sym} 8520 -400 0 0 {name=p72 lab=avdd}
C {devices/iopin.sym} 8640 -400 0 0 {name=p73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l1 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 200 130 0 1 {name=l2 sig_type=std_logic lab=iap}
T {35 fF series arm of the I attenuator: with the shunt arm and the pair gates, 0.35 of the divider's swing at the gates, about 23 fF on the divider} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 100 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 460 130 0 1 {name=l4 sig_type=std_logic lab=ian}
T {as C1} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=C3 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 sig_type=std_logic lab=iap}
C {devices/lab_pin.sym} 720 130 0 1 {name=l6 sig_type=std_logic lab=vss}
T {29 fF shunt arm, about 65 fF with the two shared pairs' gates} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 100 0 0 {name=C4 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 70 0 1 {name=l7 sig_type=std_logic lab=ian}
C {devices/lab_pin.sym} 980 130 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as C3} 920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 100 0 0 {name=R1 L=6.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l9 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l10 sig_type=std_logic lab=iap}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l11 sig_type=std_logic lab=vss}
T {7.5 kohm across C1, a compensated divider: the gates take 0.35 of the swing at DC as at 1 GHz and settle in about 0.5 ns after the start or a code step, with 20 uA of DC load on the divider} 1180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 100 0 0 {name=R2 L=6.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l12 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l13 sig_type=std_logic lab=ian}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {as R1} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 300 0 0 {name=R3 L=8.12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l15 sig_type=std_logic lab=iap}
C {devices/lab_pin.sym} 200 330 0 1 {name=l16 sig_type=std_logic lab=ian}
C {devices/lab_pin.sym} 180 300 0 0 {name=l17 sig_type=std_logic lab=vss}
T {9.6 kohm differential shunt, 4.8 kohm a side, which with R11 sets the DC ratio to C1's} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 300 0 0 {name=C5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 1 {name=l18 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 460 330 0 1 {name=l19 sig_type=std_logic lab=qap}
T {Q attenuator, equal to the I one so the divider's outputs see matched loads} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 0 0 {name=C6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l20 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 720 330 0 1 {name=l21 sig_type=std_logic lab=qan}
T {as C1} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 300 0 0 {name=C7 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 1 {name=l22 sig_type=std_logic lab=qap}
C {devices/lab_pin.sym} 980 330 0 1 {name=l23 sig_type=std_logic lab=vss}
T {as C3} 920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 300 0 0 {name=C8 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l24 sig_type=std_logic lab=qan}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l25 sig_type=std_logic lab=vss}
T {as C3} 1180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 300 0 0 {name=R4 L=6.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l26 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l27 sig_type=std_logic lab=qap}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {as R1} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 500 0 0 {name=R5 L=6.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 1 {name=l29 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 200 530 0 1 {name=l30 sig_type=std_logic lab=qan}
C {devices/lab_pin.sym} 180 500 0 0 {name=l31 sig_type=std_logic lab=vss}
T {as R1} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 500 0 0 {name=R6 L=8.12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 470 0 1 {name=l32 sig_type=std_logic lab=qap}
C {devices/lab_pin.sym} 460 530 0 1 {name=l33 sig_type=std_logic lab=qan}
C {devices/lab_pin.sym} 440 500 0 0 {name=l34 sig_type=std_logic lab=vss}
T {as R3} 400 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 500 0 0 {name=R7 L=7.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 470 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 720 530 0 1 {name=l36 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 700 500 0 0 {name=l37 sig_type=std_logic lab=vss}
T {summing load, 2.0 kohm at tt: about 500 uA of tails and bleeds set the CM to 1.29 V at tt, 1.12 V at ss and 1.45 V at ff, inside ckbuf's 1.1 to 1.5 V} 660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 500 0 0 {name=R8 L=7.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 470 0 1 {name=l38 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 980 530 0 1 {name=l39 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 960 500 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as R7} 920 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=C9 W=5 L=2.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l2001 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l2002 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l2003 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l2004 sig_type=std_logic lab=vss}
T {about 115 fF, the first summing pole near 270 ps on R7 with the pair drains: a MOS gate, whose capacitance moves by about 1 % over the corners where MIM moves by 15 %, so the pole moves with the load alone} 1180 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=C10 W=5 L=2.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l2005 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l2006 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l2007 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l2008 sig_type=std_logic lab=vss}
T {as C9} 1440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 700 0 0 {name=R9 L=7.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l45 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 200 730 0 1 {name=l46 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 180 700 0 0 {name=l47 sig_type=std_logic lab=vss}
T {second pole's resistor, the load's type and length so both poles follow the same sheet; no DC current, since ckbuf's input is a gate} 140 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 700 0 0 {name=R10 L=7.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 670 0 1 {name=l48 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 460 730 0 1 {name=l49 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 440 700 0 0 {name=l50 sig_type=std_logic lab=vss}
T {as R9} 400 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=C11 W=5 L=3.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 700 0 0 {name=l2009 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 740 670 0 1 {name=l2010 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 730 0 1 {name=l2011 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 700 0 1 {name=l2012 sig_type=std_logic lab=vss}
T {about 125 fF, the second summing pole near 270 ps on R9 with ckbuf's input gates, a MOS gate as C9} 660 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=C12 W=5 L=3.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 700 0 0 {name=l2013 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l2014 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l2015 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l2016 sig_type=std_logic lab=vss}
T {as C11} 920 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 700 0 0 {name=R11 L=21.94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l55 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l56 sig_type=std_logic lab=iap}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l57 sig_type=std_logic lab=vss}
T {25 kohm pull-up: the gates sit about 0.1 V above the divider's CM, which keeps the tails out of triode at ss} 1180 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 700 0 0 {name=R12 L=21.94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l58 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l59 sig_type=std_logic lab=ian}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l60 sig_type=std_logic lab=vss}
T {as R11} 1440 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 900 0 0 {name=R13 L=21.94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 200 930 0 1 {name=l62 sig_type=std_logic lab=qap}
C {devices/lab_pin.sym} 180 900 0 0 {name=l63 sig_type=std_logic lab=vss}
T {as R11} 140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 900 0 0 {name=R14 L=21.94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 870 0 1 {name=l64 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 460 930 0 1 {name=l65 sig_type=std_logic lab=qan}
C {devices/lab_pin.sym} 440 900 0 0 {name=l66 sig_type=std_logic lab=vss}
T {as R11} 400 950 0 0 0.2 0.2 {}
T {slices: slice j moves at the (j+1)th step of each quadrant; tails fitted to the pi bench tables at tt, ss and ff for the least worst INL and interpolation error over the three corners, with the fully steered pairs nearly equal} 2000 -150 0 0 0.3 0.3 {}
C {pi_slice.sym} 2000 100 0 0 {name=x0 wt=2.23}
C {devices/lab_pin.sym} 1880 40 0 0 {name=l100 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l101 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 1880 80 0 0 {name=l102 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 40 0 1 {name=l107 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l108 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l109 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l110 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l1001 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l1002 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2400 100 0 0 {name=x1 wt=2.00}
C {devices/lab_pin.sym} 2280 40 0 0 {name=l111 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l112 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l113 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2520 40 0 1 {name=l118 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l119 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l120 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l121 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l1003 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 140 0 1 {name=l1004 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2800 100 0 0 {name=x2 wt=1.94}
C {devices/lab_pin.sym} 2680 40 0 0 {name=l122 sig_type=std_logic lab=sel5}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l123 sig_type=std_logic lab=sel4}
C {devices/lab_pin.sym} 2680 80 0 0 {name=l124 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 40 0 1 {name=l129 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2920 60 0 1 {name=l130 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2920 80 0 1 {name=l131 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l132 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l1005 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2920 140 0 1 {name=l1006 sig_type=std_logic lab=vss}
C {pi_slice.sym} 3200 100 0 0 {name=x3 wt=1.88}
C {devices/lab_pin.sym} 3080 40 0 0 {name=l133 sig_type=std_logic lab=sel7}
C {devices/lab_pin.sym} 3080 60 0 0 {name=l134 sig_type=std_logic lab=sel6}
C {devices/lab_pin.sym} 3080 80 0 0 {name=l135 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3320 40 0 1 {name=l140 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 3320 60 0 1 {name=l141 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 3320 80 0 1 {name=l142 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l143 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 3320 120 0 1 {name=l1007 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 3320 140 0 1 {name=l1008 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2000 350 0 0 {name=x4 wt=1.85}
C {devices/lab_pin.sym} 1880 290 0 0 {name=l144 sig_type=std_logic lab=sel9}
C {devices/lab_pin.sym} 1880 310 0 0 {name=l145 sig_type=std_logic lab=sel8}
C {devices/lab_pin.sym} 1880 330 0 0 {name=l146 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l151 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l152 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l153 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l154 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l1009 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l1010 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2400 350 0 0 {name=x5 wt=1.84}
C {devices/lab_pin.sym} 2280 290 0 0 {name=l155 sig_type=std_logic lab=sel11}
C {devices/lab_pin.sym} 2280 310 0 0 {name=l156 sig_type=std_logic lab=sel10}
C {devices/lab_pin.sym} 2280 330 0 0 {name=l157 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2520 290 0 1 {name=l162 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2520 310 0 1 {name=l163 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l164 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l165 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l1011 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 390 0 1 {name=l1012 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2800 350 0 0 {name=x6 wt=1.81}
C {devices/lab_pin.sym} 2680 290 0 0 {name=l166 sig_type=std_logic lab=sel13}
C {devices/lab_pin.sym} 2680 310 0 0 {name=l167 sig_type=std_logic lab=sel12}
C {devices/lab_pin.sym} 2680 330 0 0 {name=l168 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 290 0 1 {name=l173 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2920 310 0 1 {name=l174 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l175 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2920 350 0 1 {name=l176 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2920 370 0 1 {name=l1013 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2920 390 0 1 {name=l1014 sig_type=std_logic lab=vss}
C {pi_slice.sym} 3200 350 0 0 {name=x7 wt=1.52}
C {devices/lab_pin.sym} 3080 290 0 0 {name=l177 sig_type=std_logic lab=sel15}
C {devices/lab_pin.sym} 3080 310 0 0 {name=l178 sig_type=std_logic lab=sel14}
C {devices/lab_pin.sym} 3080 330 0 0 {name=l179 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3320 290 0 1 {name=l184 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 3320 310 0 1 {name=l185 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l186 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 3320 350 0 1 {name=l187 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l1015 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 3320 390 0 1 {name=l1016 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2000 600 0 0 {name=x8 wt=1.84}
C {devices/lab_pin.sym} 1880 540 0 0 {name=l188 sig_type=std_logic lab=sel17}
C {devices/lab_pin.sym} 1880 560 0 0 {name=l189 sig_type=std_logic lab=sel16}
C {devices/lab_pin.sym} 1880 580 0 0 {name=l190 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l195 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2120 560 0 1 {name=l196 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l197 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l198 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l1017 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l1018 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2400 600 0 0 {name=x9 wt=1.62}
C {devices/lab_pin.sym} 2280 540 0 0 {name=l199 sig_type=std_logic lab=sel19}
C {devices/lab_pin.sym} 2280 560 0 0 {name=l200 sig_type=std_logic lab=sel18}
C {devices/lab_pin.sym} 2280 580 0 0 {name=l201 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2520 540 0 1 {name=l206 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2520 560 0 1 {name=l207 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2520 580 0 1 {name=l208 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l209 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2520 620 0 1 {name=l1019 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 640 0 1 {name=l1020 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2800 600 0 0 {name=x10 wt=1.63}
C {devices/lab_pin.sym} 2680 540 0 0 {name=l210 sig_type=std_logic lab=sel21}
C {devices/lab_pin.sym} 2680 560 0 0 {name=l211 sig_type=std_logic lab=sel20}
C {devices/lab_pin.sym} 2680 580 0 0 {name=l212 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 540 0 1 {name=l217 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2920 560 0 1 {name=l218 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2920 580 0 1 {name=l219 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2920 600 0 1 {name=l220 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2920 620 0 1 {name=l1021 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2920 640 0 1 {name=l1022 sig_type=std_logic lab=vss}
C {pi_slice.sym} 3200 600 0 0 {name=x11 wt=1.66}
C {devices/lab_pin.sym} 3080 540 0 0 {name=l221 sig_type=std_logic lab=sel23}
C {devices/lab_pin.sym} 3080 560 0 0 {name=l222 sig_type=std_logic lab=sel22}
C {devices/lab_pin.sym} 3080 580 0 0 {name=l223 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3320 540 0 1 {name=l228 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 3320 560 0 1 {name=l229 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 3320 580 0 1 {name=l230 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l231 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 3320 620 0 1 {name=l1023 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 3320 640 0 1 {name=l1024 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2000 850 0 0 {name=x12 wt=1.70}
C {devices/lab_pin.sym} 1880 790 0 0 {name=l232 sig_type=std_logic lab=sel25}
C {devices/lab_pin.sym} 1880 810 0 0 {name=l233 sig_type=std_logic lab=sel24}
C {devices/lab_pin.sym} 1880 830 0 0 {name=l234 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 790 0 1 {name=l239 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l240 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l241 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l242 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l1025 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2120 890 0 1 {name=l1026 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2400 850 0 0 {name=x13 wt=1.75}
C {devices/lab_pin.sym} 2280 790 0 0 {name=l243 sig_type=std_logic lab=sel27}
C {devices/lab_pin.sym} 2280 810 0 0 {name=l244 sig_type=std_logic lab=sel26}
C {devices/lab_pin.sym} 2280 830 0 0 {name=l245 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2520 790 0 1 {name=l250 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2520 810 0 1 {name=l251 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l252 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2520 850 0 1 {name=l253 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l1027 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 890 0 1 {name=l1028 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2800 850 0 0 {name=x14 wt=1.79}
C {devices/lab_pin.sym} 2680 790 0 0 {name=l254 sig_type=std_logic lab=sel29}
C {devices/lab_pin.sym} 2680 810 0 0 {name=l255 sig_type=std_logic lab=sel28}
C {devices/lab_pin.sym} 2680 830 0 0 {name=l256 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 790 0 1 {name=l261 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2920 810 0 1 {name=l262 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2920 830 0 1 {name=l263 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2920 850 0 1 {name=l264 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2920 870 0 1 {name=l1029 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2920 890 0 1 {name=l1030 sig_type=std_logic lab=vss}
C {pi_slice.sym} 3200 850 0 0 {name=x15 wt=1.79}
C {devices/lab_pin.sym} 3080 790 0 0 {name=l265 sig_type=std_logic lab=sel31}
C {devices/lab_pin.sym} 3080 810 0 0 {name=l266 sig_type=std_logic lab=sel30}
C {devices/lab_pin.sym} 3080 830 0 0 {name=l267 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3320 790 0 1 {name=l272 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 3320 810 0 1 {name=l273 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l274 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 3320 850 0 1 {name=l275 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 3320 870 0 1 {name=l1031 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 3320 890 0 1 {name=l1032 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2000 1100 0 0 {name=x16 wt=1.94}
C {devices/lab_pin.sym} 1880 1040 0 0 {name=l276 sig_type=std_logic lab=sel33}
C {devices/lab_pin.sym} 1880 1060 0 0 {name=l277 sig_type=std_logic lab=sel32}
C {devices/lab_pin.sym} 1880 1080 0 0 {name=l278 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l283 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2120 1060 0 1 {name=l284 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l285 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l286 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2120 1120 0 1 {name=l1033 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2120 1140 0 1 {name=l1034 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2400 1100 0 0 {name=x17 wt=1.93}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=l287 sig_type=std_logic lab=sel35}
C {devices/lab_pin.sym} 2280 1060 0 0 {name=l288 sig_type=std_logic lab=sel34}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l289 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2520 1040 0 1 {name=l294 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2520 1060 0 1 {name=l295 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2520 1080 0 1 {name=l296 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l297 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2520 1120 0 1 {name=l1035 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 1140 0 1 {name=l1036 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2800 1100 0 0 {name=x18 wt=1.90}
C {devices/lab_pin.sym} 2680 1040 0 0 {name=l298 sig_type=std_logic lab=sel37}
C {devices/lab_pin.sym} 2680 1060 0 0 {name=l299 sig_type=std_logic lab=sel36}
C {devices/lab_pin.sym} 2680 1080 0 0 {name=l300 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 1040 0 1 {name=l305 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2920 1060 0 1 {name=l306 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2920 1080 0 1 {name=l307 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2920 1100 0 1 {name=l308 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2920 1120 0 1 {name=l1037 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2920 1140 0 1 {name=l1038 sig_type=std_logic lab=vss}
C {pi_slice.sym} 3200 1100 0 0 {name=x19 wt=1.89}
C {devices/lab_pin.sym} 3080 1040 0 0 {name=l309 sig_type=std_logic lab=sel39}
C {devices/lab_pin.sym} 3080 1060 0 0 {name=l310 sig_type=std_logic lab=sel38}
C {devices/lab_pin.sym} 3080 1080 0 0 {name=l311 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3320 1040 0 1 {name=l316 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 3320 1060 0 1 {name=l317 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 3320 1080 0 1 {name=l318 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 3320 1100 0 1 {name=l319 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 3320 1120 0 1 {name=l1039 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 3320 1140 0 1 {name=l1040 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2000 1350 0 0 {name=x20 wt=1.92}
C {devices/lab_pin.sym} 1880 1290 0 0 {name=l320 sig_type=std_logic lab=sel41}
C {devices/lab_pin.sym} 1880 1310 0 0 {name=l321 sig_type=std_logic lab=sel40}
C {devices/lab_pin.sym} 1880 1330 0 0 {name=l322 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l327 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l328 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l329 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l330 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l1041 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2120 1390 0 1 {name=l1042 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2400 1350 0 0 {name=x21 wt=1.95}
C {devices/lab_pin.sym} 2280 1290 0 0 {name=l331 sig_type=std_logic lab=sel43}
C {devices/lab_pin.sym} 2280 1310 0 0 {name=l332 sig_type=std_logic lab=sel42}
C {devices/lab_pin.sym} 2280 1330 0 0 {name=l333 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2520 1290 0 1 {name=l338 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2520 1310 0 1 {name=l339 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2520 1330 0 1 {name=l340 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2520 1350 0 1 {name=l341 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l1043 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 1390 0 1 {name=l1044 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2800 1350 0 0 {name=x22 wt=1.96}
C {devices/lab_pin.sym} 2680 1290 0 0 {name=l342 sig_type=std_logic lab=sel45}
C {devices/lab_pin.sym} 2680 1310 0 0 {name=l343 sig_type=std_logic lab=sel44}
C {devices/lab_pin.sym} 2680 1330 0 0 {name=l344 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 1290 0 1 {name=l349 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2920 1310 0 1 {name=l350 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2920 1330 0 1 {name=l351 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2920 1350 0 1 {name=l352 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2920 1370 0 1 {name=l1045 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2920 1390 0 1 {name=l1046 sig_type=std_logic lab=vss}
C {pi_slice.sym} 3200 1350 0 0 {name=x23 wt=1.65}
C {devices/lab_pin.sym} 3080 1290 0 0 {name=l353 sig_type=std_logic lab=sel47}
C {devices/lab_pin.sym} 3080 1310 0 0 {name=l354 sig_type=std_logic lab=sel46}
C {devices/lab_pin.sym} 3080 1330 0 0 {name=l355 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3320 1290 0 1 {name=l360 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 3320 1310 0 1 {name=l361 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 3320 1330 0 1 {name=l362 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 3320 1350 0 1 {name=l363 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 3320 1370 0 1 {name=l1047 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 3320 1390 0 1 {name=l1048 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2000 1600 0 0 {name=x24 wt=1.92}
C {devices/lab_pin.sym} 1880 1540 0 0 {name=l364 sig_type=std_logic lab=sel49}
C {devices/lab_pin.sym} 1880 1560 0 0 {name=l365 sig_type=std_logic lab=sel48}
C {devices/lab_pin.sym} 1880 1580 0 0 {name=l366 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 1540 0 1 {name=l371 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l372 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2120 1580 0 1 {name=l373 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l374 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2120 1620 0 1 {name=l1049 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2120 1640 0 1 {name=l1050 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2400 1600 0 0 {name=x25 wt=1.84}
C {devices/lab_pin.sym} 2280 1540 0 0 {name=l375 sig_type=std_logic lab=sel51}
C {devices/lab_pin.sym} 2280 1560 0 0 {name=l376 sig_type=std_logic lab=sel50}
C {devices/lab_pin.sym} 2280 1580 0 0 {name=l377 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2520 1540 0 1 {name=l382 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2520 1560 0 1 {name=l383 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2520 1580 0 1 {name=l384 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2520 1600 0 1 {name=l385 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2520 1620 0 1 {name=l1051 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 1640 0 1 {name=l1052 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2800 1600 0 0 {name=x26 wt=1.91}
C {devices/lab_pin.sym} 2680 1540 0 0 {name=l386 sig_type=std_logic lab=sel53}
C {devices/lab_pin.sym} 2680 1560 0 0 {name=l387 sig_type=std_logic lab=sel52}
C {devices/lab_pin.sym} 2680 1580 0 0 {name=l388 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 1540 0 1 {name=l393 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2920 1560 0 1 {name=l394 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2920 1580 0 1 {name=l395 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2920 1600 0 1 {name=l396 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2920 1620 0 1 {name=l1053 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2920 1640 0 1 {name=l1054 sig_type=std_logic lab=vss}
C {pi_slice.sym} 3200 1600 0 0 {name=x27 wt=2.00}
C {devices/lab_pin.sym} 3080 1540 0 0 {name=l397 sig_type=std_logic lab=sel55}
C {devices/lab_pin.sym} 3080 1560 0 0 {name=l398 sig_type=std_logic lab=sel54}
C {devices/lab_pin.sym} 3080 1580 0 0 {name=l399 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3320 1540 0 1 {name=l404 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 3320 1560 0 1 {name=l405 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 3320 1580 0 1 {name=l406 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 3320 1600 0 1 {name=l407 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 3320 1620 0 1 {name=l1055 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 3320 1640 0 1 {name=l1056 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2000 1850 0 0 {name=x28 wt=2.11}
C {devices/lab_pin.sym} 1880 1790 0 0 {name=l408 sig_type=std_logic lab=sel57}
C {devices/lab_pin.sym} 1880 1810 0 0 {name=l409 sig_type=std_logic lab=sel56}
C {devices/lab_pin.sym} 1880 1830 0 0 {name=l410 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l415 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2120 1810 0 1 {name=l416 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l417 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2120 1850 0 1 {name=l418 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2120 1870 0 1 {name=l1057 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l1058 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2400 1850 0 0 {name=x29 wt=2.21}
C {devices/lab_pin.sym} 2280 1790 0 0 {name=l419 sig_type=std_logic lab=sel59}
C {devices/lab_pin.sym} 2280 1810 0 0 {name=l420 sig_type=std_logic lab=sel58}
C {devices/lab_pin.sym} 2280 1830 0 0 {name=l421 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2520 1790 0 1 {name=l426 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2520 1810 0 1 {name=l427 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2520 1830 0 1 {name=l428 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2520 1850 0 1 {name=l429 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2520 1870 0 1 {name=l1059 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 1890 0 1 {name=l1060 sig_type=std_logic lab=vss}
C {pi_slice.sym} 2800 1850 0 0 {name=x30 wt=1.87}
C {devices/lab_pin.sym} 2680 1790 0 0 {name=l430 sig_type=std_logic lab=sel61}
C {devices/lab_pin.sym} 2680 1810 0 0 {name=l431 sig_type=std_logic lab=sel60}
C {devices/lab_pin.sym} 2680 1830 0 0 {name=l432 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2920 1790 0 1 {name=l437 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 2920 1810 0 1 {name=l438 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 2920 1830 0 1 {name=l439 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 2920 1850 0 1 {name=l440 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 2920 1870 0 1 {name=l1061 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2920 1890 0 1 {name=l1062 sig_type=std_logic lab=vss}
C {pi_slice.sym} 3200 1850 0 0 {name=x31 wt=2.16}
C {devices/lab_pin.sym} 3080 1790 0 0 {name=l441 sig_type=std_logic lab=sel63}
C {devices/lab_pin.sym} 3080 1810 0 0 {name=l442 sig_type=std_logic lab=sel62}
C {devices/lab_pin.sym} 3080 1830 0 0 {name=l443 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3320 1790 0 1 {name=l448 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 3320 1810 0 1 {name=l449 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 3320 1830 0 1 {name=l450 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 3320 1850 0 1 {name=l451 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 3320 1870 0 1 {name=l1063 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 3320 1890 0 1 {name=l1064 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MP1 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l2017 sig_type=std_logic lab=iap}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l2018 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l2019 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l2020 sig_type=std_logic lab=vss}
T {+I pair, shared by every slice steered to +I; 12 um so that 480 uA still steers fully at the attenuated swing, which makes its output the sum of its slices' tails} 140 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=MP2 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l2021 sig_type=std_logic lab=ian}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l2022 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l2023 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l2024 sig_type=std_logic lab=vss}
T {+I pair, as MP1} 400 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=MP3 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l2025 sig_type=std_logic lab=iap}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l2026 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l2027 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l2028 sig_type=std_logic lab=vss}
T {-I pair, the +I pair with its drains crossed} 660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=MP4 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l2029 sig_type=std_logic lab=ian}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l2030 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1000 1130 0 1 {name=l2031 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 1000 1100 0 1 {name=l2032 sig_type=std_logic lab=vss}
T {-I pair, as MP1} 920 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1100 0 0 {name=MP5 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l2033 sig_type=std_logic lab=qap}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l2034 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l2035 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=l2036 sig_type=std_logic lab=vss}
T {+Q pair, as MP1, so I and Q see equal gates} 1180 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MP6 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l2037 sig_type=std_logic lab=qan}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l2038 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l2039 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l2040 sig_type=std_logic lab=vss}
T {+Q pair, as MP1} 1440 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MP7 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l2041 sig_type=std_logic lab=qap}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l2042 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l2043 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l2044 sig_type=std_logic lab=vss}
T {-Q pair, the +Q pair with its drains crossed} 140 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=MP8 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l2045 sig_type=std_logic lab=qan}
C {devices/lab_pin.sym} 480 1270 0 1 {name=l2046 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 480 1330 0 1 {name=l2047 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l2048 sig_type=std_logic lab=vss}
T {-Q pair, as MP1} 400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MB1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l2049 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l2050 sig_type=std_logic lab=ipos}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l2051 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l2052 sig_type=std_logic lab=vss}
T {bleed of about 4 uA into the +I pair: an idle shared pair's source would float, and the first slice steered to it then spent nanoseconds charging it; equal bleeds in +I and -I cancel at the output} 660 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1300 0 0 {name=MB2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l2053 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l2054 sig_type=std_logic lab=ineg}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l2055 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1300 0 1 {name=l2056 sig_type=std_logic lab=vss}
T {bleed into the -I pair, as MB1} 920 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MB3 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l2057 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l2058 sig_type=std_logic lab=qpos}
C {devices/lab_pin.sym} 1260 1330 0 1 {name=l2059 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1300 0 1 {name=l2060 sig_type=std_logic lab=vss}
T {bleed into the +Q pair, as MB1} 1180 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MB4 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l2061 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l2062 sig_type=std_logic lab=qneg}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l2063 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l2064 sig_type=std_logic lab=vss}
T {bleed into the -Q pair, as MB1} 1440 1350 0 0 0.2 0.2 {}
