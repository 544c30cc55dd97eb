* cml_div toggle bench at 2.6 GHz

* Supplies and reference
vavdd avdd 0 {vdd}
iref avdd iref 100u
xbias iref ib vcm_rx vcm_ck avdd 0 bias

* Clock pad diodes and termination
xesd_clock ckpadp ckpadn avdd 0 pad_esd
xterm_clock ckpadp ckpadn vcm_ck 0 term

* Bench clock, 400 mV open circuit per side through 50 ohm and the board capacitors
* Each sine starts at zero after its delay, so the operating point leaves no differential offset on the board
* capacitors.
vck_p ck_src_p 0 sin(0 0.4 2.6g 100p 0 0)
vck_n ck_src_n 0 sin(0 -0.4 2.6g 100p 0 0)
rck_p ck_src_p ck_r_p 50
rck_n ck_src_n ck_r_n 50
cck_p ck_r_p ckpadp 100n
cck_n ck_r_n ckpadn 100n

* Divider with both clock buffers and the dummy load, as in rx_lane
xdiv ckpadp ckpadn ip in qp qn ib avdd 0 cml_div
xckbuf_i ip in ck_e ck_o ib avdd 0 ckbuf
xckbuf_q qp qn ck_q ck_qb ib avdd 0 ckbuf
xckload ck_q ck_qb avdd 0 ckload

* I buffer's load
* Three slicers and 17 TSPC stages on each of ck_e and ck_o, taken as their charge over a rail-to-rail edge at tt
* (make digital-load). The figures move by less than 2 % over the corners.
cload_e ck_e 0 125f
cload_o ck_o 0 113f

* Start the loop from the first latch, because both latches are symmetric
.ic v(ip)={0.8*vdd} v(in)={0.55*vdd}

.option klu

* Record 42 ns after a 4 ns settle, about 54 output periods
.control
set wr_singlescale
set wr_vecnames
tran 2p 46n 4n 2p
let clock = v(ckpadp) - v(ckpadn)
let i_out = v(ip) - v(in)
let q_out = v(qp) - v(qn)
wrdata divider.dat clock i_out q_out
.endc

.end
