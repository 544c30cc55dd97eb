* giera thr_dac mismatch bench

* Supplies and bias
vavdd avdd 0 {vdd}
iref avdd iref 100u
xbias iref ib vcm_rx vcm_ck avdd 0 bias

* Code of the DAC, one source a bit, set by the control loop
vc6 code6 0 dc 0
vc5 code5 0 dc 0
vc4 code4 0 dc 0
vc3 code3 0 dc 0
vc2 code2 0 dc 0
vc1 code1 0 dc 0
vc0 code0 0 dc 0

* DAC and the reference pair of its slicer, held in reset with its main pair at vcm_rx
xdac code6 code5 code4 code3 code2 code1 code0 refp refn ib avdd 0 thr_dac
xsl vcm_rx vcm_rx refp refn 0 q qb avdd 0 slicer

* Send each operating point straight to gmin stepping. Plain Newton fails at most codes, and gmin stepping starts
* from zero anyway.
.option klu noopiter

* The sample's mismatch is drawn once when the deck is read, so every code below sees the same devices
.control
set num_threads=1
shell rm -f dac_codes.txt
save v(refp) v(refn) v(vcm_rx) v(avdd)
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
  let maincm = v(vcm_rx)
  echo "$code $&out $&refcm $&maincm 0" >> dac_codes.txt
  destroy all
  let next = $code + 1
  set code = "$&next"
end
.endc

.end
