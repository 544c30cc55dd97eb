* giera thr_dac block bench

* Supplies and bias
vavdd avdd 0 {vdd}
vcode code_hi 0 {vdd}
iref avdd iref 100u
xbias iref ib vcm_rx vcm_ck avdd 0 bias

* Data pads at vcm_rx through the termination, with their diodes, CTLE with cal asserted
xesd padp padn avdd 0 pad_esd
xterm padp padn vcm_rx 0 term
vcal cal 0 {vdd}
xctle padp padn dp dn cal ib vcm_rx avdd 0 ctle

* Code of the DAC under test, one source a bit, set by the control loop
vc6 code6 0 dc 0
vc5 code5 0 dc 0
vc4 code4 0 dc 0
vc3 code3 0 dc 0
vc2 code2 0 dc 0
vc1 code1 0 dc 0
vc0 code0 0 dc 0

* DAC under test and its slicer, whose main pair sees the CTLE through the test source
xdac code6 code5 code4 code3 code2 code1 code0 refp refn ib avdd 0 thr_dac
vtp sinp dp dc 0
vtn dn sinn dc 0
xsl sinp sinn refp refn ck q qb avdd 0 slicer

* The CTLE's other five slicers, two on this clock and three on the other. Their reference pairs share one
* thr_dac at code 63, which keeps the CTLE's load and kickback at a third of the CPU time of six DACs.
xdac_load 0 code_hi code_hi code_hi code_hi code_hi code_hi rlp rln ib avdd 0 thr_dac
xsl1 dp dn rlp rln ck q1 qb1 avdd 0 slicer
xsl2 dp dn rlp rln ck q2 qb2 avdd 0 slicer
xsl3 dp dn rlp rln ckb q3 qb3 avdd 0 slicer
xsl4 dp dn rlp rln ckb q4 qb4 avdd 0 slicer
xsl5 dp dn rlp rln ckb q5 qb5 avdd 0 slicer

* Slicer clocks at the lane's ck_e and ck_o rate, 1 GHz rail to rail with 30 ps edges, first rising edge at
* 100 ps. The decision is read at 590 ps, before the falling edge. With a 2 GHz clock the NAND latch was still
* racing at the end of the shorter high phase at code 0 and gave the wrong sign 9 mV from the trip point.
vck ck 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)
vckb ckb 0 pulse({vdd} 0 100p 30p 30p 470p 1n)

* Send each operating point straight to gmin stepping. Plain Newton fails at most codes, and gmin stepping starts
* from zero anyway.
.option klu noopiter

.control
set num_threads=1
shell rm -f dac_codes.txt dac_steps.txt dac_trips.txt dac_settle.txt
save v(refp) v(refn) v(dp) v(dn) v(q) v(qb) v(avdd)
op
let supply = v(avdd)
set high = "$&supply"
destroy all

* Sweep every code by operating point
set code = 0
while $code < 128
  set bit = 0
  while $bit < 7
    let level = $high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vc$bit dc = $&level
    let next = $bit + 1
    set bit = "$&next"
  end
  op
  let out = v(refp) - v(refn)
  let refcm = (v(refp) + v(refn)) / 2
  let maincm = (v(dp) + v(dn)) / 2
  let maindiff = v(dp) - v(dn)
  echo "$code $&out $&refcm $&maincm $&maindiff" >> dac_codes.txt
  destroy all
  let next = $code + 1
  set code = "$&next"
end

* Bisect the slicer's trip point at five codes within 25 mV of the DAC output, one clock edge a step. The trip
* points lie within 10 mV of the output at every corner, and seven steps end on a 0.39 mV bracket.
foreach code 0 32 64 96 127
  set bit = 0
  while $bit < 7
    let level = $high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vc$bit dc = $&level
    let next = $bit + 1
    set bit = "$&next"
  end
  op
  let low = v(refp) - v(refn) - 0.025
  let top = v(refp) - v(refn) + 0.025
  set low = "$&low"
  set top = "$&top"
  set window = "$low $top"
  destroy all
  set step = 0
  while $step < 7
    let middle = ($low + $top) / 2
    set middle = "$&middle"
    alter vtp dc = $middle / 2
    alter vtn dc = $middle / 2
    tran 10p 590p
    let last = length(time) - 1
    let decision = v(q)[last] - v(qb)[last]
    if decision > 0
      set top = $middle
    else
      set low = $middle
    end
    echo "$code $step $middle $&decision" >> dac_steps.txt
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  echo "$code $low $top $window" >> dac_trips.txt
end

* Step the code from 0 to 127 at 1 ns and back at 13 ns, with the slicer clocked. Each 12 ns window holds the
* slowest settling, 10.2 ns at ss, and reaches past the 11 ns that the model's code latency leaves.
alter vtp dc = 0
alter vtn dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter @vc0[pulse] = [ 0 $high 1n 50p 50p 11.95n 24n ]
alter @vc1[pulse] = [ 0 $high 1n 50p 50p 11.95n 24n ]
alter @vc2[pulse] = [ 0 $high 1n 50p 50p 11.95n 24n ]
alter @vc3[pulse] = [ 0 $high 1n 50p 50p 11.95n 24n ]
alter @vc4[pulse] = [ 0 $high 1n 50p 50p 11.95n 24n ]
alter @vc5[pulse] = [ 0 $high 1n 50p 50p 11.95n 24n ]
alter @vc6[pulse] = [ 0 $high 1n 50p 50p 11.95n 24n ]
tran 20p 25n
let out = v(refp) - v(refn)
wrdata dac_settle.txt out
.endc

.end
