* giera power-up and common-mode step bench

* Case settings, changed by alterparam in the control block
.param supply_start=0 cm_start=0 cm_end=0
.param ramp=10u step_at=20u edge=100n

* Supplies and reference, ramped from zero
vavdd avdd 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
iref avdd iref pwl(0 {100u*supply_start} {ramp} 100u)
vcal cal 0 0

* Bench PAM4 driver idle at its CM, 50 ohm per side, into the board capacitors
* The channel is left out. Its DC resistance is about 2 ohm a side against 2 kohm of bias, and its
* picosecond sections would only shorten the time step of a run that lasts milliseconds.
vdrv_p drv_p 0 pwl(0 {cm_start} {step_at} {cm_start} {step_at+edge} {cm_end})
vdrv_n drv_n 0 pwl(0 {cm_start} {step_at} {cm_start} {step_at+edge} {cm_end})
rdrv_p drv_p tx_p 50
rdrv_n drv_n tx_n 50
cac_p tx_p padp 100n
cac_n tx_n padn 100n

* Bench clock at its CM of 0 V, 50 ohm per side, into the board capacitors
* The 2 GHz sine is left out, because the clock pads drive only the divider's gates.
vck_p ck_src_p 0 0
vck_n ck_src_n 0 0
rck_p ck_src_p ck_r_p 50
rck_n ck_src_n ck_r_n 50
cck_p ck_r_p ckpadp 100n
cck_n ck_r_n ckpadn 100n

* Terminations and bias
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

* Settle with avdd and IREF up
alterparam supply_start=1
reset
tran 1u 40u 0 1u
wrdata powerup_final.txt v(vcm_rx) v(vcm_ck) v(padp) v(padn) v(ckpadp) v(ckpadn) v(drv_p)

* Ramp avdd and IREF with the driver's CM at 0 V
alterparam supply_start=0
reset
tran 4u 12m 0 4u
wrdata powerup_ramp_0v.txt v(vcm_rx) v(vcm_ck) v(padp) v(padn) v(ckpadp) v(ckpadn) v(drv_p)

* Ramp again with the driver's CM at 1.6 V
alterparam cm_start=1.6
alterparam cm_end=1.6
reset
tran 4u 12m 0 4u
wrdata powerup_ramp_1v6.txt v(vcm_rx) v(vcm_ck) v(padp) v(padn) v(ckpadp) v(ckpadn) v(drv_p)

* Step the driver's CM from 0 V to 1.6 V with avdd up
alterparam supply_start=1
alterparam cm_start=0
reset
tran 4u 10m 0 4u
wrdata powerup_step.txt v(vcm_rx) v(vcm_ck) v(padp) v(padn) v(ckpadp) v(ckpadn) v(drv_p)
.endc

.end
