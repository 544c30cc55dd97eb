* ctle boost bench

* Supplies and bias
vdd avdd 0 {vdd}
vcode code_hi 0 {vdd}
iref avdd iref 100u
xbias iref ib vcm_rx vcm_ck avdd 0 bias

* Differential source, 50 ohm per side, referred to vcm_rx
vsp srcp vcm_rx dc 0 ac 0.5
vsn srcn vcm_rx dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

* Device under test, out of calibration
vcal cal 0 0
xdut inp inn outp outn cal ib vcm_rx avdd 0 ctle

* Six slicers with their DACs at mid code (64), as in the lane, all held in reset. A slicer held in
* evaluation with a balanced input leaves the operating point at its metastable balance, which moved the
* supply current between runs; the boost with one half in evaluation was within 0.02 dB.
vck_e ck_e 0 0
vck_o ck_o 0 0
xdac_e_lo code_hi 0 0 0 0 0 0 rp_e_lo rn_e_lo ib avdd 0 thr_dac
xdac_e_mid code_hi 0 0 0 0 0 0 rp_e_mid rn_e_mid ib avdd 0 thr_dac
xdac_e_hi code_hi 0 0 0 0 0 0 rp_e_hi rn_e_hi ib avdd 0 thr_dac
xdac_o_lo code_hi 0 0 0 0 0 0 rp_o_lo rn_o_lo ib avdd 0 thr_dac
xdac_o_mid code_hi 0 0 0 0 0 0 rp_o_mid rn_o_mid ib avdd 0 thr_dac
xdac_o_hi code_hi 0 0 0 0 0 0 rp_o_hi rn_o_hi ib avdd 0 thr_dac
xsl_e_lo outp outn rp_e_lo rn_e_lo ck_e q_e_lo qb_e_lo avdd 0 slicer
xsl_e_mid outp outn rp_e_mid rn_e_mid ck_e q_e_mid qb_e_mid avdd 0 slicer
xsl_e_hi outp outn rp_e_hi rn_e_hi ck_e q_e_hi qb_e_hi avdd 0 slicer
xsl_o_lo outp outn rp_o_lo rn_o_lo ck_o q_o_lo qb_o_lo avdd 0 slicer
xsl_o_mid outp outn rp_o_mid rn_o_mid ck_o q_o_mid qb_o_mid avdd 0 slicer
xsl_o_hi outp outn rp_o_hi rn_o_hi ck_o q_o_hi qb_o_hi avdd 0 slicer

* Decoder inputs on the slicer outputs
cq_e_lo q_e_lo 0 3f
cq_e_mid q_e_mid 0 3f
cq_e_hi q_e_hi 0 3f
cq_o_lo q_o_lo 0 3f
cq_o_mid q_o_mid 0 3f
cq_o_hi q_o_hi 0 3f

* Wire-load estimate of the route from the CTLE to the six slicers, about 100 um a side
cw1 outp 0 10f
cw2 outn 0 10f

* Differential probe
eprobe outd 0 outp outn 1

* Save every vector, because with vm() in the measures and no save line ngspice saves nothing
* and skips the analysis.
.save all
.ac dec 50 1meg 10g

* Boost at 1 GHz over 10 MHz
.meas ac gain_dc find vm(outd) at=10meg
.meas ac gain_1g find vm(outd) at=1g
.meas ac boost_db param='20*log10(gain_1g/gain_dc)'
.meas ac dc_gain_db param='20*log10(gain_dc)'

.end
