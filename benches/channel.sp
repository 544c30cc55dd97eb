channel insertion loss at 1 GHz between 50 ohm ports

.include benches/parts/channel.spice

* Drive 2 V across the pair, so v(diff) is S21
vsrcp srcp 0 dc 0 ac 1
vsrcn srcn 0 dc 0 ac -1
rsrcp srcp inp 50
rsrcn srcn inn 50

xchannel inp inn outp outn channel

* Load each side
rloadp outp 0 50
rloadn outn 0 50

* Receive pads' diodes (pad_esd) as their 41.5 fF at vcm_rx at tt, which the channel's receive-end pad leaves out
cesdp outp 0 41.5f
cesdn outn 0 41.5f

* Probe the pair difference
ediff diff 0 outp outn 1

* Save the probe by name, because a batch .meas on vdb() alone leaves the
* analysis with no vectors
.save v(diff)
.ac dec 50 10meg 5g

.meas ac gain_db find vdb(diff) at=1g
.meas ac loss_db param='-gain_db'

.end
