* giera receiver lane

* Symbol k of rx_data is bits 2k+1 (msb) and 2k (lsb). The even half fills the even symbols and the odd half
* the odd ones; which half holds the earlier symbol of a pair depends on the divider's start state.
.subckt rx_lane padp padn ckpadp ckpadn iref cal
+ ce_lo6 ce_lo5 ce_lo4 ce_lo3 ce_lo2 ce_lo1 ce_lo0
+ ce_mid6 ce_mid5 ce_mid4 ce_mid3 ce_mid2 ce_mid1 ce_mid0
+ ce_hi6 ce_hi5 ce_hi4 ce_hi3 ce_hi2 ce_hi1 ce_hi0
+ co_lo6 co_lo5 co_lo4 co_lo3 co_lo2 co_lo1 co_lo0
+ co_mid6 co_mid5 co_mid4 co_mid3 co_mid2 co_mid1 co_mid0
+ co_hi6 co_hi5 co_hi4 co_hi3 co_hi2 co_hi1 co_hi0
+ rx_data15 rx_data14 rx_data13 rx_data12 rx_data11 rx_data10 rx_data9 rx_data8
+ rx_data7 rx_data6 rx_data5 rx_data4 rx_data3 rx_data2 rx_data1 rx_data0
+ pi_sel63 pi_sel62 pi_sel61 pi_sel60 pi_sel59 pi_sel58 pi_sel57 pi_sel56 pi_sel55 pi_sel54 pi_sel53 pi_sel52 pi_sel51 pi_sel50 pi_sel49 pi_sel48 pi_sel47 pi_sel46 pi_sel45 pi_sel44 pi_sel43 pi_sel42 pi_sel41 pi_sel40 pi_sel39 pi_sel38 pi_sel37 pi_sel36 pi_sel35 pi_sel34 pi_sel33 pi_sel32
+ pi_sel31 pi_sel30 pi_sel29 pi_sel28 pi_sel27 pi_sel26 pi_sel25 pi_sel24 pi_sel23 pi_sel22 pi_sel21 pi_sel20 pi_sel19 pi_sel18 pi_sel17 pi_sel16 pi_sel15 pi_sel14 pi_sel13 pi_sel12 pi_sel11 pi_sel10 pi_sel9 pi_sel8 pi_sel7 pi_sel6 pi_sel5 pi_sel4 pi_sel3 pi_sel2 pi_sel1 pi_sel0
+ rx_clk avdd dvdd vss

* Pad diodes, terminations and bias
xesd_data padp padn avdd vss pad_esd
xesd_clock ckpadp ckpadn avdd vss pad_esd
xterm_data padp padn vcm_rx vss term
xterm_clock ckpadp ckpadn vcm_ck vss term
xbias iref ib vcm_rx vcm_ck avdd vss bias

* Data path
xctle padp padn dp dn cal ib vcm_rx avdd vss ctle

* Clock path: the interpolator mixes the divider's I and Q, and its Q input is the Q output's matched load
xdiv ckpadp ckpadn ip in qp qn ib avdd vss cml_div
xpi ip in qp qn
+ pi_sel63 pi_sel62 pi_sel61 pi_sel60 pi_sel59 pi_sel58 pi_sel57 pi_sel56 pi_sel55 pi_sel54 pi_sel53 pi_sel52 pi_sel51 pi_sel50 pi_sel49 pi_sel48 pi_sel47 pi_sel46 pi_sel45 pi_sel44 pi_sel43 pi_sel42 pi_sel41 pi_sel40 pi_sel39 pi_sel38 pi_sel37 pi_sel36 pi_sel35 pi_sel34 pi_sel33 pi_sel32
+ pi_sel31 pi_sel30 pi_sel29 pi_sel28 pi_sel27 pi_sel26 pi_sel25 pi_sel24 pi_sel23 pi_sel22 pi_sel21 pi_sel20 pi_sel19 pi_sel18 pi_sel17 pi_sel16 pi_sel15 pi_sel14 pi_sel13 pi_sel12 pi_sel11 pi_sel10 pi_sel9 pi_sel8 pi_sel7 pi_sel6 pi_sel5 pi_sel4 pi_sel3 pi_sel2 pi_sel1 pi_sel0
+ ib pp pn avdd vss phase_interp
xckbuf pp pn ck_e ck_o ib avdd vss ckbuf

* Even half, on ck_e
xdac_e_lo ce_lo6 ce_lo5 ce_lo4 ce_lo3 ce_lo2 ce_lo1 ce_lo0 rp_e_lo rn_e_lo ib avdd vss thr_dac
xdac_e_mid ce_mid6 ce_mid5 ce_mid4 ce_mid3 ce_mid2 ce_mid1 ce_mid0 rp_e_mid rn_e_mid ib avdd vss thr_dac
xdac_e_hi ce_hi6 ce_hi5 ce_hi4 ce_hi3 ce_hi2 ce_hi1 ce_hi0 rp_e_hi rn_e_hi ib avdd vss thr_dac
xsl_e_lo dp dn rp_e_lo rn_e_lo ck_e t_e_lo tb_e_lo avdd vss slicer
xsl_e_mid dp dn rp_e_mid rn_e_mid ck_e t_e_mid tb_e_mid avdd vss slicer
xsl_e_hi dp dn rp_e_hi rn_e_hi ck_e t_e_hi tb_e_hi avdd vss slicer
xgray_e t_e_lo t_e_mid t_e_hi msb_e lsb_e dvdd vss therm2gray

* Odd half, on ck_o
xdac_o_lo co_lo6 co_lo5 co_lo4 co_lo3 co_lo2 co_lo1 co_lo0 rp_o_lo rn_o_lo ib avdd vss thr_dac
xdac_o_mid co_mid6 co_mid5 co_mid4 co_mid3 co_mid2 co_mid1 co_mid0 rp_o_mid rn_o_mid ib avdd vss thr_dac
xdac_o_hi co_hi6 co_hi5 co_hi4 co_hi3 co_hi2 co_hi1 co_hi0 rp_o_hi rn_o_hi ib avdd vss thr_dac
xsl_o_lo dp dn rp_o_lo rn_o_lo ck_o t_o_lo tb_o_lo avdd vss slicer
xsl_o_mid dp dn rp_o_mid rn_o_mid ck_o t_o_mid tb_o_mid avdd vss slicer
xsl_o_hi dp dn rp_o_hi rn_o_hi ck_o t_o_hi tb_o_hi avdd vss slicer
xgray_o t_o_lo t_o_mid t_o_hi msb_o lsb_o dvdd vss therm2gray

* Retime the odd decisions on ck_o, then shift them on ck_e with the even half. Shifted on ck_o, they changed
* within 50 ps of the output registers' clock at ss, which tspc_div derives from ck_e. The flop still gives each
* odd slicer a whole ck_o period to decide.
xrt_o_msb msb_o ck_o msb_or dvdd vss retime
xrt_o_lsb lsb_o ck_o lsb_or dvdd vss retime

* Word clock and demux
xtspc ck_e ck2 rx_clk dvdd vss tspc_div
xdmx_e_msb msb_e ck_e rx_clk rx_data1 rx_data5 rx_data9 rx_data13 dvdd vss demux14
xdmx_e_lsb lsb_e ck_e rx_clk rx_data0 rx_data4 rx_data8 rx_data12 dvdd vss demux14
xdmx_o_msb msb_or ck_e rx_clk rx_data3 rx_data7 rx_data11 rx_data15 dvdd vss demux14
xdmx_o_lsb lsb_or ck_e rx_clk rx_data2 rx_data6 rx_data10 rx_data14 dvdd vss demux14

* Dummy clock loads on ck_o. ck_e clocks 17 TSPC stages (four shift registers and tspc_div) and ck_o only the two
* retiming flops, so three idle shift registers and three idle flops give ck_o the same 17 stages. Without them
* ck_e lags ck_o by 22 ps more than half a period at tt. Their inputs are held high so that no inner node toggles.
xdmy_o_0 dvdd ck_o vss dmy_q0 dmy_q1 dmy_q2 dmy_q3 dvdd vss demux14
xdmy_o_1 dvdd ck_o vss dmy_q4 dmy_q5 dmy_q6 dmy_q7 dvdd vss demux14
xdmy_o_2 dvdd ck_o vss dmy_q8 dmy_q9 dmy_q10 dmy_q11 dvdd vss demux14
xdmy_o_3 dvdd ck_o dmy_q12 dvdd vss retime
xdmy_o_4 dvdd ck_o dmy_q13 dvdd vss retime
xdmy_o_5 dvdd ck_o dmy_q14 dvdd vss retime
.ends rx_lane
