* ctle boost bench

* Supplies and bias
vdd avdd 0 {vdd}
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

* Stand in for the six slicer inputs with 60 fF per side, plus a 10 fF wire-load estimate
cl1 outp 0 60f
cl2 outn 0 60f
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
