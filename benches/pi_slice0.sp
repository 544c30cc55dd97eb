* Phase interpolator slice 0 bench, codes 126, 127, 0, 1 and 2 with steps every thold from tfirst = 12 ns

* Code 126 holds from the start to tfirst and every later code for thold. The steps are the two of the wrap
* (126 to 127 and 127 to 0) and the first two moves of a quadrant (0 to 1, slice 0 from +I to +Q, and 1 to 2).
* Each code is read from the last ck_e edge of its hold, about 5.7 ns after its select edge. The 0.5 ps band of
* pi_settle is too wide for a step judged against 0.1 ps, and at tt a code needed 5.7 ns to come within 0.03 ps
* of its phase at the end of a 10 ns hold. The first step comes at 12 ns rather than the pi bench's 16 ns, because
* code 126's phase at 12 ns was within 0.04 ps of that at 16 ns (scratch runs of this deck at tt with 4 and 10 ns
* holds).
.param tfirst = 12n
.param thold = 6n

* Supplies and reference
vavdd avdd 0 {vdd}
iref avdd iref 100u
xbias iref ib vcm_rx vcm_ck avdd 0 bias

* Clock pad diodes and termination
xesd_clock ckpadp ckpadn avdd 0 pad_esd
xterm_clock ckpadp ckpadn vcm_ck 0 term

* Bench clock at 2 GHz, 400 mV open circuit per side through 50 ohm and the board capacitors
vck_p ck_src_p 0 sin(0 0.4 2g 100p 0 0)
vck_n ck_src_n 0 sin(0 -0.4 2g 100p 0 0)
rck_p ck_src_p ck_r_p 50
rck_n ck_src_n ck_r_n 50
cck_p ck_r_p ckpadp 100n
cck_n ck_r_n ckpadn 100n

* Clock path: divider, interpolator and one clock buffer
xdiv ckpadp ckpadn ip in qp qn ib avdd 0 cml_div
xpi ip in qp qn sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49 sel48 sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ib pp pn avdd 0 phase_interp
xckbuf pp pn ck_e ck_o ib avdd 0 ckbuf

* Slicer, retime and TSPC load as the charge that make digital-load measures
cload_e ck_e 0 125f
cload_o ck_o 0 113f

* Select wires
* Slice 30 leaves -Q for +I at 126 to 127, and slice 31 at 127 to 0
vsel61 sel61 0 pulse({vdd} 0 {tfirst} 50p 50p 1u 2u)
vsel63 sel63 0 pulse({vdd} 0 {tfirst + thold} 50p 50p 1u 2u)
* Slice 0 moves from +I to +Q at 0 to 1, and slice 1 at 1 to 2
vsel0 sel0 0 pulse(0 {vdd} {tfirst + 2*thold} 50p 50p 1u 2u)
vsel2 sel2 0 pulse(0 {vdd} {tfirst + 3*thold} 50p 50p 1u 2u)
* Every other wire stays low
vsel1 sel1 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel16 sel16 0 0
vsel17 sel17 0 0
vsel18 sel18 0 0
vsel19 sel19 0 0
vsel20 sel20 0 0
vsel21 sel21 0 0
vsel22 sel22 0 0
vsel23 sel23 0 0
vsel24 sel24 0 0
vsel25 sel25 0 0
vsel26 sel26 0 0
vsel27 sel27 0 0
vsel28 sel28 0 0
vsel29 sel29 0 0
vsel30 sel30 0 0
vsel31 sel31 0 0
vsel32 sel32 0 0
vsel33 sel33 0 0
vsel34 sel34 0 0
vsel35 sel35 0 0
vsel36 sel36 0 0
vsel37 sel37 0 0
vsel38 sel38 0 0
vsel39 sel39 0 0
vsel40 sel40 0 0
vsel41 sel41 0 0
vsel42 sel42 0 0
vsel43 sel43 0 0
vsel44 sel44 0 0
vsel45 sel45 0 0
vsel46 sel46 0 0
vsel47 sel47 0 0
vsel48 sel48 0 0
vsel49 sel49 0 0
vsel50 sel50 0 0
vsel51 sel51 0 0
vsel52 sel52 0 0
vsel53 sel53 0 0
vsel54 sel54 0 0
vsel55 sel55 0 0
vsel56 sel56 0 0
vsel57 sel57 0 0
vsel58 sel58 0 0
vsel59 sel59 0 0
vsel60 sel60 0 0
vsel62 sel62 0 0

* Start the divider's loop from the first latch
.ic v(ip)={0.8*vdd} v(in)={0.55*vdd}

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 12.5 ps maximum step, as the pi bench's
tran 1p 36.5n 6n 12.5p
let clock = v(ckpadp) - v(ckpadn)
let cke = v(ck_e)
let cko = v(ck_o)
let pid = v(pp) - v(pn)
wrdata pi_slice0.dat clock cke cko pid
.endc

.end
