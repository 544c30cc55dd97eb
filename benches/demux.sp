* demux timing bench

* Supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
iref avdd iref 100u
xbias iref ib vcm_rx vcm_ck avdd 0 bias

* Stand in for the divider's I output, each side behind a copy of the latch's poly load (901 ohm at ss). The
* levels (vdd to vdd - 0.9 V) and the 20-80 % edges (87 ps rising, 55 ps falling at the ckbuf input) are those of
* the extracted cml_div run from the 2 GHz bench clock at tt.
vdiv_p div_p 0 pulse({vdd - 0.9} {vdd} 0 142p 91p 383.5p 1n)
vdiv_n div_n 0 pulse({vdd - 0.9} {vdd} 500p 142p 91p 383.5p 1n)
xrload_p div_p ip 0 sky130_fd_pr__res_high_po_2p85 L=5.38 mult=1 m=1
xrload_n div_n in 0 sky130_fd_pr__res_high_po_2p85 L=5.38 mult=1 m=1

* Slicer clocks, each loaded by three slicer clock pins (9.8 to 9.9 fF each by charge) and 60 um of met1
xckbuf ip in ck_e ck_o ib avdd 0 ckbuf
cslicers_e ck_e 0 30f
cslicers_o ck_o 0 30f
cwire_e ck_e 0 10f
cwire_o ck_o 0 10f

* Odd half retimed on ck_o, as in rx_lane
xrt_o_msb msb_o ck_o msb_or dvdd 0 retime
xrt_o_lsb lsb_o ck_o lsb_or dvdd 0 retime

* Word clock and demux, every shift register on ck_e
xtspc ck_e ck2 rx_clk dvdd 0 tspc_div
xdmx_e_msb msb_e ck_e rx_clk rx_data1 rx_data5 rx_data9 rx_data13 dvdd 0 demux14
xdmx_e_lsb lsb_e ck_e rx_clk rx_data0 rx_data4 rx_data8 rx_data12 dvdd 0 demux14
xdmx_o_msb msb_or ck_e rx_clk rx_data3 rx_data7 rx_data11 rx_data15 dvdd 0 demux14
xdmx_o_lsb lsb_or ck_e rx_clk rx_data2 rx_data6 rx_data10 rx_data14 dvdd 0 demux14

* Dummy clock loads on ck_o, as in rx_lane, so that each clock drives 17 TSPC stages
xdmy_o_0 dvdd ck_o 0 dmy_q0 dmy_q1 dmy_q2 dmy_q3 dvdd 0 demux14
xdmy_o_1 dvdd ck_o 0 dmy_q4 dmy_q5 dmy_q6 dmy_q7 dvdd 0 demux14
xdmy_o_2 dvdd ck_o 0 dmy_q8 dmy_q9 dmy_q10 dmy_q11 dvdd 0 demux14
xdmy_o_3 dvdd ck_o dmy_q12 dvdd 0 retime
xdmy_o_4 dvdd ck_o dmy_q13 dvdd 0 retime
xdmy_o_5 dvdd ck_o dmy_q14 dvdd 0 retime

* Decoders
xgray_e t_e_lo t_e_mid t_e_hi msb_e lsb_e dvdd 0 therm2gray
xgray_o t_o_lo t_o_mid t_o_hi msb_o lsb_o dvdd 0 therm2gray

* Slicer output stand-in, sized as the slicer's output latch (2 um pull-up, 1 um pull-down)
.subckt slicer_out a y dvdd vss
xmp y a dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
xmn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
xdrv_e_lo s_e_lo t_e_lo dvdd 0 slicer_out
xdrv_e_mid s_e_mid t_e_mid dvdd 0 slicer_out
xdrv_e_hi s_e_hi t_e_hi dvdd 0 slicer_out
xdrv_o_lo s_o_lo t_o_lo dvdd 0 slicer_out
xdrv_o_mid s_o_mid t_o_mid dvdd 0 slicer_out
xdrv_o_hi s_o_hi t_o_hi dvdd 0 slicer_out

* Thermometer patterns, inverted for the drivers. The even half repeats the levels 0 1 2 3 2 3 0 1 and the odd
* half 3 2 1 0 1 0 3 2, so each symbol four places on has both Gray bits flipped and every rx_data bit toggles in
* every word, whatever the start state of tspc_div. The even half switches 0.4 ns into each source period, about
* 0.2 ns after ck_e rises at tt, and the odd half 0.5 ns later, as a slicer's decision would.
vs_e_lo s_e_lo 0 pwl(0 0 0.4n 0 0.45n {vdd} 1.4n {vdd} 1.45n 0 6.4n 0 6.45n {vdd} 7.4n {vdd} 7.45n 0 8n 0 r=0)
vs_e_mid s_e_mid 0 pwl(0 {vdd} 2.4n {vdd} 2.45n 0 6.4n 0 6.45n {vdd} 8n {vdd} r=0)
vs_e_hi s_e_hi 0 pwl(0 {vdd} 3.4n {vdd} 3.45n 0 4.4n 0 4.45n {vdd} 5.4n {vdd} 5.45n 0 6.4n 0 6.45n {vdd} 8n {vdd} r=0)
vs_o_lo s_o_lo 0 pwl(0 0 3.9n 0 3.95n {vdd} 4.9n {vdd} 4.95n 0 5.9n 0 5.95n {vdd} 6.9n {vdd} 6.95n 0 8n 0 r=0)
vs_o_mid s_o_mid 0 pwl(0 0 2.9n 0 2.95n {vdd} 6.9n {vdd} 6.95n 0 8n 0 r=0)
vs_o_hi s_o_hi 0 pwl(0 {vdd} 0.9n {vdd} 0.95n 0 1.9n 0 1.95n {vdd} 6.9n {vdd} 6.95n 0 7.9n 0 7.95n {vdd} 8n {vdd} r=0)

* Logic inputs, 5 fF each, and 150 um of wire to the logic (met2 at 0.136 fF/um for rx_data, met3 at
* 0.215 fF/um for rx_clk, from the sky130hd platform's RC table)
cl0 rx_data0 0 25f
cl1 rx_data1 0 25f
cl2 rx_data2 0 25f
cl3 rx_data3 0 25f
cl4 rx_data4 0 25f
cl5 rx_data5 0 25f
cl6 rx_data6 0 25f
cl7 rx_data7 0 25f
cl8 rx_data8 0 25f
cl9 rx_data9 0 25f
cl10 rx_data10 0 25f
cl11 rx_data11 0 25f
cl12 rx_data12 0 25f
cl13 rx_data13 0 25f
cl14 rx_data14 0 25f
cl15 rx_data15 0 25f
cl_clk rx_clk 0 52f

* Record from 6 ns, once the clock buffer and tspc_div run, to 17 ns. The patterns repeat every two words, and
* the record holds three rising edges of rx_clk at every corner, so each bit rises and falls after the first.
* Steps of up to 20 ps moved no delay from rx_clk to rx_data by more than 1.1 ps against 10 ps steps at any corner.
.option klu
.save v(rx_clk) v(dvdd) v(rx_data0) v(rx_data1) v(rx_data2) v(rx_data3) v(rx_data4) v(rx_data5) v(rx_data6)
+ v(rx_data7) v(rx_data8) v(rx_data9) v(rx_data10) v(rx_data11) v(rx_data12) v(rx_data13) v(rx_data14) v(rx_data15)
.tran 10p 17n 6n 20p

* Write the waveforms for the post script
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata demux.txt v(rx_clk) v(dvdd) v(rx_data0) v(rx_data1) v(rx_data2) v(rx_data3) v(rx_data4) v(rx_data5)
+ v(rx_data6) v(rx_data7) v(rx_data8) v(rx_data9) v(rx_data10) v(rx_data11) v(rx_data12) v(rx_data13)
+ v(rx_data14) v(rx_data15)
.endc

.end
