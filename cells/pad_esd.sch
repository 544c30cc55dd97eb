v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=avdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DUP model=diode_pd2nw_05v5 area=40 perim=82 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=inp}
T {P+ to N-well, 1 x 40 um: the 1.6 V step drives 11 mA through 50 ohm and 100 nF at 0.93 V at tt, 17 mA at ss;
5 times the area would clamp only 30 mV lower for 5 times its 32 fF at vcm_rx} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 200 0 0 {name=DDP model=diode_pw2nd_05v5 area=10 perim=22 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l4 sig_type=std_logic lab=vss}
T {N+ to P-well, 1 x 10 um: the same 11 mA at 0.89 V at tt, no more drop than DUP, for 9 fF} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=DUN model=diode_pd2nw_05v5 area=40 perim=82 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=inn}
T {mirror of DUP} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 200 0 0 {name=DDN model=diode_pw2nd_05v5 area=10 perim=22 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 300 170 0 1 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 230 0 1 {name=l8 sig_type=std_logic lab=vss}
T {mirror of DDP} 330 240 0 0 0.2 0.2 {}
T {rs_int=0, as the kit's own ESD diode models pass it. The default leaves 15 pohm in series,
whose inner node stops every transient once a diode conducts.} 0 400 0 0 0.2 0.2 {}
T {No wire-load estimate, because the channel's receive-end pad capacitor holds the pad and its wiring} 0 460 0 0 0.2 0.2 {}
