* Phase interpolator settling bench, codes 31, 32, 33, 127 and 0 with steps at 21, 34, 47 and 60 ns

* Code 31 holds from the start to 21 ns, code 32 to 34 ns, code 33 to 47 ns, code 127 to 60 ns and code 0 to
* 73 ns, so every code after the first is held 13 ns, which leaves 11 ns to settle and the reader's 2 ns of
* settled edges. The steps judged are the quadrant boundary, 31 to 32 at 21 ns and 32 to 33 at 34 ns, and the
* wrap, 127 to 0 at 60 ns. The jump from 33 to 127 only sets up the wrap.
.param tboundary = 21n
.param thold = 13n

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
* Slices 0 to 30 sit on +Q at code 31 and return to +I for code 127
vsel0 sel0 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel2 sel2 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel4 sel4 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel6 sel6 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel8 sel8 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel10 sel10 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel12 sel12 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel14 sel14 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel16 sel16 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel18 sel18 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel20 sel20 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel22 sel22 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel24 sel24 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel26 sel26 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel28 sel28 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel30 sel30 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel32 sel32 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel34 sel34 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel36 sel36 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel38 sel38 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel40 sel40 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel42 sel42 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel44 sel44 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel46 sel46 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel48 sel48 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel50 sel50 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel52 sel52 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel54 sel54 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel56 sel56 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel58 sel58 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
vsel60 sel60 0 pulse({vdd} 0 {tboundary + 2*thold} 50p 50p 1u 2u)
* Slice 31 moves to +Q at the boundary (31 to 32)
vsel62 sel62 0 pulse(0 {vdd} {tboundary} 50p 50p {2*thold - 50p} 1u)
* Slice 0 moves on to -I (32 to 33)
vsel1 sel1 0 pulse(0 {vdd} {tboundary + thold} 50p 50p {thold - 50p} 1u)
* Slice 31 alone sits on -Q at code 127, and returns to +I at the wrap (127 to 0)
vsel63 sel63 0 pulse(0 {vdd} {tboundary + 2*thold} 50p 50p {thold - 50p} 1u)
* Every other high bit stays low
vsel3 sel3 0 0
vsel5 sel5 0 0
vsel7 sel7 0 0
vsel9 sel9 0 0
vsel11 sel11 0 0
vsel13 sel13 0 0
vsel15 sel15 0 0
vsel17 sel17 0 0
vsel19 sel19 0 0
vsel21 sel21 0 0
vsel23 sel23 0 0
vsel25 sel25 0 0
vsel27 sel27 0 0
vsel29 sel29 0 0
vsel31 sel31 0 0
vsel33 sel33 0 0
vsel35 sel35 0 0
vsel37 sel37 0 0
vsel39 sel39 0 0
vsel41 sel41 0 0
vsel43 sel43 0 0
vsel45 sel45 0 0
vsel47 sel47 0 0
vsel49 sel49 0 0
vsel51 sel51 0 0
vsel53 sel53 0 0
vsel55 sel55 0 0
vsel57 sel57 0 0
vsel59 sel59 0 0
vsel61 sel61 0 0

* Start the divider's loop from the first latch
.ic v(ip)={0.8*vdd} v(in)={0.55*vdd}

.option klu

.control
set wr_singlescale
set wr_vecnames
* A 12.5 ps maximum step, as the pi bench's. Against 10 ps it moved the settling by under 0.001 ns at tt and ss.
tran 1p 73.5n 15n 12.5p
let clock = v(ckpadp) - v(ckpadn)
let cke = v(ck_e)
let cko = v(ck_o)
let pid = v(pp) - v(pn)
wrdata pi_settle.dat clock cke cko pid
.endc

.end
