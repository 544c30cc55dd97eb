* slicer offset trim bench

* Supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
iref avdd iref 100u
xbias iref ib vcm_rx vcm_ck avdd 0 bias

* Front end with cal asserted, pads at the termination's common mode
xterm padp padn vcm_rx 0 term
xesd padp padn avdd 0 pad_esd
vcal cal 0 {vdd}
xctle padp padn dp dn cal ib vcm_rx avdd 0 ctle

* Differential test source between the CTLE and the even mid slicer
vtestp sp dp dc 0
vtestn sn dn dc 0

* Even mid DAC code, bit 6 first, driven by the control loop
vc6 c6 0 {vdd}
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* Slicer clock, 1 GHz rail to rail with 30 ps edges as ck_e in the lane
vck_e ck_e 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)

* Even mid DAC, slicer and decoder, whose lo input fires and hi input idles as in the mid round of the trim
xdac_e_mid c6 c5 c4 c3 c2 c1 c0 rp_e_mid rn_e_mid ib avdd 0 thr_dac
xsl_e_mid sp sn rp_e_mid rn_e_mid ck_e t_e_mid tb_e_mid avdd 0 slicer
xgray_e dvdd t_e_mid 0 msb_e lsb_e dvdd 0 therm2gray

* Stand-in for the main inputs of the other five slicers, 3 fF each as a slicer input shows while it evaluates.
* With all six slicers and DACs in place, the trip point at code 64 came out the same to 0.5 mV in a nominal run
* and in one mismatch sample, at seven times the CPU time.
cload_p dp 0 15f
cload_n dn 0 15f

* Send each operating point straight to gmin stepping. Plain Newton fails at every one here, and gmin stepping
* starts from zero anyway.
.option klu noinit noopiter

.control
set num_threads=1
save v(dp) v(dn) v(t_e_mid) v(tb_e_mid)

* Keep the search state in the constant plot, so that it outlives each transient's plot
let vhigh = @vavdd[dc]
let ctle_offset_mv = 0
let fires = 0
let first = 0
let disagree = 0
let phase = 0
let step = 0
let steps = 9
let code = 64
let low = -0.128
let high = 0.128
let test = 0
let trim_low = 0
let trim_high = 127
let raw = 0
let residual = 0

* Measure the CTLE output offset with cal asserted
op
let const.ctle_offset_mv = 1000 * (v(dp) - v(dn))
destroy all

* Phase 0 bisects the trip point at code 64, phase 1 is the trim and phase 2 bisects the trip point at the
* trimmed code. The trim takes one decision a step where the logic counts 64, because repeated decisions at one
* code are identical in a noise-free transient (design review R20).
* Each decision is a short transient from its own operating point. The first decision after the operating point
* can differ from the next within about 2 mV of the trip point, so the slicer fires twice and the second counts.
* A third decision differed from the second only at the last step of a bisection, within 0.25 mV of the trip
* point, so it moved a figure by one 0.5 mV step at most and is not taken.
while phase lt 3

  * Pick the step's code and test voltage
  if phase eq 1
    let code = (trim_low + trim_high + 1) / 2
    let test = 0
  else
    let test = (low + high) / 2
  end

  * Set the code pins
  let rest = code
  let weight = 64
  let bit = 6
  while bit ge 0
    if rest ge weight
      let level = vhigh
      let rest = rest - weight
    else
      let level = 0
    end
    alter vc$&bit dc = $&level
    let weight = weight / 2
    let bit = bit - 1
  end
  let half = test / 2
  let minus_half = -half
  alter vtestp dc = $&half
  alter vtestn dc = $&minus_half

  * Decide twice
  tran 10p 1.6n
  meas tran q1 find v(t_e_mid) at=0.55n > /dev/null
  meas tran qb1 find v(tb_e_mid) at=0.55n > /dev/null
  meas tran q2 find v(t_e_mid) at=1.55n > /dev/null
  meas tran qb2 find v(tb_e_mid) at=1.55n > /dev/null
  let const.fires = q2 gt qb2
  let const.first = q1 gt qb1
  let const.disagree = const.disagree + (const.first ne const.fires)
  destroy all
  echo "offset step: phase $&phase step $&step code $&code test_v $&test first $&first fires $&fires"

  * Narrow the search
  if phase eq 1
    if fires eq 1
      let trim_low = code
    else
      let trim_high = code - 1
    end
  else
    if fires eq 1
      let high = test
    else
      let low = test
    end
  end

  * Close a finished search and open the next
  let step = step + 1
  if step eq steps
    let step = 0
    if phase eq 0
      let raw = (low + high) / 2
      let steps = 7
    end
    * Bisect the residual within 16 mV, just past the 15 mV that a trimmed slicer may keep
    if phase eq 1
      let code = trim_low
      let low = -0.016
      let high = 0.016
      let steps = 6
    end
    if phase eq 2
      let residual = (low + high) / 2
    end
    let phase = phase + 1
  end
end

* Print the figures
let raw_mv = 1000 * raw
let residual_mv = 1000 * abs(residual)
let residual_signed_mv = 1000 * residual
let trim_code = code
echo "ctle_offset_mv = $&ctle_offset_mv"
echo "raw_mv = $&raw_mv"
echo "trim_code = $&trim_code"
echo "residual_mv = $&residual_mv"
echo "residual_signed_mv = $&residual_signed_mv"
echo "first_disagreements = $&disagree"
rusage everything
.endc

.end
