* giera power-up and common-mode step bench

* Case settings, changed by alterparam in the control block
.param supply_start=0 cm_start=0 data_step=0 clock_step=0 data_level=0 clock_level=0
.param ramp=10u step_at=20u edge=100n level_edge=1n

* Supplies and reference, ramped from zero
vavdd avdd 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
iref avdd iref pwl(0 {100u*supply_start} {ramp} 100u)
vcal cal 0 0

* Bench PAM4 driver, 50 ohm per side, into the board capacitors
* The channel is left out. Its DC resistance is about 2 ohm a side against 2 kohm of bias, and its
* picosecond sections would only shorten the time step of a run that lasts milliseconds.
* A partner that turns its driver on also sends data, so at the end of the CM edge the driver goes to its top
* level and holds it. That level is LEVEL_VOLTS[3] of model/prbs.py, 0.4 V differential into a matched load,
* which the lane's stimulus makes as 0.4 V open circuit on each side about the CM, so 0.2 V a side at the pads.
* PRBS15 holds it for 7 symbols. Holding it longer changes no peak, because the pads' differential decays with
* 100 nF and 100 ohm (10 us) and their CM with about 0.4 ms. The level's edge is 1 ns, not the driver's 60 ps,
* because a 60 ps segment there stopped the settle run (1 us steps) with a time step too small.
vdrv_p drv_p 0 pwl(0 {cm_start} {step_at} {cm_start} {step_at+edge} {cm_start+data_step}
+ {step_at+edge+level_edge} {cm_start+data_step+data_level})
vdrv_n drv_n 0 pwl(0 {cm_start} {step_at} {cm_start} {step_at+edge} {cm_start+data_step}
+ {step_at+edge+level_edge} {cm_start+data_step-data_level})
rdrv_p drv_p tx_p 50
rdrv_n drv_n tx_n 50
cac_p tx_p padp 100n
cac_n tx_n padn 100n

* Bench clock, 50 ohm per side, into the board capacitors, its CM at 0 V until it steps with the driver's CM
* The 2 GHz sine is left out, because the clock pads drive only the divider's gates. After the step each side
* holds the sine's crest, 0.4 V open circuit (CLOCK_AMPLITUDE of benches/lane/lanedeck.py), for the same reason
* as the driver's top level.
vck_p ck_src_p 0 pwl(0 0 {step_at} 0 {step_at+edge} {clock_step} {step_at+edge+level_edge} {clock_step+clock_level})
vck_n ck_src_n 0 pwl(0 0 {step_at} 0 {step_at+edge} {clock_step} {step_at+edge+level_edge} {clock_step-clock_level})
rck_p ck_src_p ck_r_p 50
rck_n ck_src_n ck_r_n 50
cck_p ck_r_p ckpadp 100n
cck_n ck_r_n ckpadn 100n

* Pad diodes, terminations and bias
xesd_data padp padn avdd 0 pad_esd
xesd_clock ckpadp ckpadn avdd 0 pad_esd
xterm_data padp padn vcm_rx 0 term
xterm_clock ckpadp ckpadn vcm_ck 0 term
xbias iref ib vcm_rx vcm_ck avdd 0 bias

* CTLE on the data pads, out of calibration
* Its input switches put junctions to avdd and ground on the pads, which conduct once a pad is driven past
* a rail. The divider is left out, because it loads the clock pads with its input gates alone.
xctle padp padn dp dn cal ib vcm_rx avdd 0 ctle

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nodes = ( v(vcm_rx) v(vcm_ck) v(padp) v(padn) v(ckpadp) v(ckpadn) v(xctle.gp) v(xctle.gn) v(avdd) v(drv_p) v(drv_n) v(ck_src_p) v(ck_src_n) )

* Stated steps of the partner's data CM and of the bench clock's CM, from 0 V with avdd up, which the datasheet
* gives as the limits that keep every pad and CTLE gate within 1.95 V. Each is the smallest of the three corners'
* largest steps (data_step_max_v and clock_step_max_v) less 10 mV of margin, rounded down to 10 mV. ff sets both,
* with 0.300 V and 0.616 V, because its vcm_rx and vcm_ck are the highest.
set data_step_rated = 0.29
set clock_step_rated = 0.60

* Settle with avdd and IREF up
alterparam supply_start=1
reset
tran 1u 40u 0 1u
wrdata powerup_final.txt $nodes

* Ramp avdd and IREF with the driver's CM at 0 V
alterparam supply_start=0
reset
tran 4u 12m 0 4u
wrdata powerup_ramp_0v.txt $nodes

* Ramp again with the driver's CM at 1.6 V
alterparam cm_start=1.6
reset
tran 4u 12m 0 4u
wrdata powerup_ramp_1v6.txt $nodes

* Step the driver's and the clock's CM from 0 V to 1.6 V with avdd up, the driver at its top level
alterparam supply_start=1
alterparam cm_start=0
alterparam data_step=1.6
alterparam clock_step=1.6
alterparam data_level=0.4
alterparam clock_level=0.4
reset
tran 4u 10m 0 4u
wrdata powerup_step.txt $nodes

* Bisect the largest data step and then the largest clock step for which every pad and CTLE gate stays within
* 1.95 V of vss and of avdd, ten halvings of 0 to 1.6 V each. The peak comes at the end of the CM edge, so a
* run ends 20 us after it.
foreach swept data_step clock_step
  alterparam data_step=0
  alterparam clock_step=0
  set low = 0
  set high = 1.6
  set trial = 0
  while $trial < 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam $swept = $middle
    reset
    tran 0.1u 40u 0 0.1u
    wrdata powerup_search_$swept$trial $nodes
    let worst = 0
    foreach node padp padn ckpadp ckpadn xctle.gp xctle.gn
      let above = vecmax(v($node))
      let under = vecmax(v(avdd) - v($node))
      if above > worst
        let worst = above
      end
      if under > worst
        let worst = under
      end
    end
    if worst > 1.95
      set high = $middle
    else
      set low = $middle
    end
    destroy all
    let next = $trial + 1
    set trial = "$&next"
  end
end

* Step both CMs by the stated steps at once
alterparam data_step = $data_step_rated
alterparam clock_step = $clock_step_rated
reset
tran 1u 1m 0 1u
wrdata powerup_rated.txt $nodes
.endc

.end
