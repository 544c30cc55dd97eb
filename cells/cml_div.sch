v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=ckn}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=ib}
C {devices/opin.sym} 360 -200 0 0 {name=p4 lab=ip}
C {devices/opin.sym} 480 -200 0 0 {name=p5 lab=in}
C {devices/opin.sym} 600 -200 0 0 {name=p6 lab=qp}
C {devices/opin.sym} 720 -200 0 0 {name=p7 lab=qn}
C {devices/iopin.sym} 840 -200 0 0 {name=p8 lab=avdd}
C {devices/iopin.sym} 960 -200 0 0 {name=p9 lab=vss}
C {cml_latch.sym} 200 100 0 0 {name=x1}
C {devices/lab_pin.sym} 80 60 0 0 {name=l1 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 80 80 0 0 {name=l2 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 80 120 0 0 {name=l4 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 320 60 0 1 {name=l5 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 320 80 0 1 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 140 0 0 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 320 120 0 1 {name=l9 sig_type=std_logic lab=vss}
T {master, transparent while ckp is high} 140 210 0 0 0.2 0.2 {}
C {cml_latch.sym} 720 100 0 0 {name=x2}
C {devices/lab_pin.sym} 600 60 0 0 {name=l10 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 600 80 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 600 100 0 0 {name=l12 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 600 120 0 0 {name=l13 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 840 60 0 1 {name=l14 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 840 80 0 1 {name=l15 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 600 140 0 0 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 840 100 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 840 120 0 1 {name=l18 sig_type=std_logic lab=vss}
T {slave, transparent while ckn is high} 660 210 0 0 0.2 0.2 {}
