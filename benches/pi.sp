* Phase interpolator bench, codes 0, 127, 126, ..., 1, 0 in 129 windows of tcode from tfirst = 16 ns

* Window i (0 to 128) holds code (128 - i) mod 128 from tfirst + i*tcode to tfirst + (i+1)*tcode, so the code
* steps down once a window and the phase falls by about a step. A window of two periods less a step keeps ck_e's
* last edge in each window the same time after its select edge, so every code is read equally settled; with a
* window of two whole periods that edge slides by a step a code and wraps once a table, which read one code
* against a partly settled phase. Code 0 starts at 16 ns because ckbuf's self-biased stages move ck_e by about
* 6 ps in the first 11 ns after the start, and by under 0.02 ps after 16 ns.
.param tcode = 1.9921875n
.param tfirst = 16n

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

* Select wires, each one pulse a 128-code cycle with 50 ps edges as a clk125 flop drives it
* Slice j's low bit (sel 2j) is high for codes j+1 to j+64, windows 64-j to 127-j, and its high bit (sel 2j+1)
* for codes j+33 to j+96, windows 32-j to 95-j. The bench holds code 1 until tfirst, so code 0 in the first window
* is entered by a step down as every other code is.
vsel0 sel0 0 pulse({vdd} 0 {tfirst} 50p 50p {64*tcode - 50p} {128*tcode})
vsel1 sel1 0 pulse(0 {vdd} {tfirst + 32*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel2 sel2 0 pulse(0 {vdd} {tfirst + 63*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel3 sel3 0 pulse(0 {vdd} {tfirst + 31*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel4 sel4 0 pulse(0 {vdd} {tfirst + 62*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel5 sel5 0 pulse(0 {vdd} {tfirst + 30*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel6 sel6 0 pulse(0 {vdd} {tfirst + 61*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel7 sel7 0 pulse(0 {vdd} {tfirst + 29*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel8 sel8 0 pulse(0 {vdd} {tfirst + 60*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel9 sel9 0 pulse(0 {vdd} {tfirst + 28*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel10 sel10 0 pulse(0 {vdd} {tfirst + 59*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel11 sel11 0 pulse(0 {vdd} {tfirst + 27*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel12 sel12 0 pulse(0 {vdd} {tfirst + 58*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel13 sel13 0 pulse(0 {vdd} {tfirst + 26*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel14 sel14 0 pulse(0 {vdd} {tfirst + 57*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel15 sel15 0 pulse(0 {vdd} {tfirst + 25*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel16 sel16 0 pulse(0 {vdd} {tfirst + 56*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel17 sel17 0 pulse(0 {vdd} {tfirst + 24*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel18 sel18 0 pulse(0 {vdd} {tfirst + 55*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel19 sel19 0 pulse(0 {vdd} {tfirst + 23*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel20 sel20 0 pulse(0 {vdd} {tfirst + 54*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel21 sel21 0 pulse(0 {vdd} {tfirst + 22*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel22 sel22 0 pulse(0 {vdd} {tfirst + 53*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel23 sel23 0 pulse(0 {vdd} {tfirst + 21*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel24 sel24 0 pulse(0 {vdd} {tfirst + 52*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel25 sel25 0 pulse(0 {vdd} {tfirst + 20*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel26 sel26 0 pulse(0 {vdd} {tfirst + 51*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel27 sel27 0 pulse(0 {vdd} {tfirst + 19*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel28 sel28 0 pulse(0 {vdd} {tfirst + 50*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel29 sel29 0 pulse(0 {vdd} {tfirst + 18*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel30 sel30 0 pulse(0 {vdd} {tfirst + 49*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel31 sel31 0 pulse(0 {vdd} {tfirst + 17*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel32 sel32 0 pulse(0 {vdd} {tfirst + 48*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel33 sel33 0 pulse(0 {vdd} {tfirst + 16*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel34 sel34 0 pulse(0 {vdd} {tfirst + 47*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel35 sel35 0 pulse(0 {vdd} {tfirst + 15*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel36 sel36 0 pulse(0 {vdd} {tfirst + 46*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel37 sel37 0 pulse(0 {vdd} {tfirst + 14*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel38 sel38 0 pulse(0 {vdd} {tfirst + 45*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel39 sel39 0 pulse(0 {vdd} {tfirst + 13*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel40 sel40 0 pulse(0 {vdd} {tfirst + 44*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel41 sel41 0 pulse(0 {vdd} {tfirst + 12*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel42 sel42 0 pulse(0 {vdd} {tfirst + 43*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel43 sel43 0 pulse(0 {vdd} {tfirst + 11*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel44 sel44 0 pulse(0 {vdd} {tfirst + 42*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel45 sel45 0 pulse(0 {vdd} {tfirst + 10*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel46 sel46 0 pulse(0 {vdd} {tfirst + 41*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel47 sel47 0 pulse(0 {vdd} {tfirst + 9*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel48 sel48 0 pulse(0 {vdd} {tfirst + 40*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel49 sel49 0 pulse(0 {vdd} {tfirst + 8*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel50 sel50 0 pulse(0 {vdd} {tfirst + 39*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel51 sel51 0 pulse(0 {vdd} {tfirst + 7*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel52 sel52 0 pulse(0 {vdd} {tfirst + 38*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel53 sel53 0 pulse(0 {vdd} {tfirst + 6*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel54 sel54 0 pulse(0 {vdd} {tfirst + 37*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel55 sel55 0 pulse(0 {vdd} {tfirst + 5*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel56 sel56 0 pulse(0 {vdd} {tfirst + 36*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel57 sel57 0 pulse(0 {vdd} {tfirst + 4*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel58 sel58 0 pulse(0 {vdd} {tfirst + 35*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel59 sel59 0 pulse(0 {vdd} {tfirst + 3*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel60 sel60 0 pulse(0 {vdd} {tfirst + 34*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel61 sel61 0 pulse(0 {vdd} {tfirst + 2*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel62 sel62 0 pulse(0 {vdd} {tfirst + 33*tcode} 50p 50p {64*tcode - 50p} 1u)
vsel63 sel63 0 pulse(0 {vdd} {tfirst + 1*tcode} 50p 50p {64*tcode - 50p} 1u)

* Start the divider's loop from the first latch
.ic v(ip)={0.8*vdd} v(in)={0.55*vdd}

.option klu

.control
set wr_singlescale
set wr_vecnames
* A 12.5 ps maximum step keeps every phase within 0.16 ps of the same run at 10 ps, whose phases lie within 0.11 ps
* of a run at 5 ps, at three quarters of the time
tran 1p 273.5n 16n 12.5p
let clock = v(ckpadp) - v(ckpadn)
let cke = v(ck_e)
let cko = v(ck_o)
let pid = v(pp) - v(pn)
wrdata pi.dat clock cke cko pid
.endc

.end
