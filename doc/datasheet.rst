giera datasheet
===============

giera is a 2 GBd PAM4 receiver slice (4 Gb/s) on SKY130 for the ports of a switch or retimer. It takes one
AC-coupled differential pair from the pad through a poly termination and a source-degenerated CTLE to six
StrongARM slicers, three on each half-rate phase, whose thresholds and offset trims are set by 7-bit current DACs.
A CML divide-by-two turns a 2 GHz differential clock into quadrature 1 GHz phases, a phase interpolator mixes
them into one clock at any of 128 phases, and ckbuf turns it into the slicer clocks. Thermometer-to-Gray decoders
and four 1:4
demultiplexers give 16 bits at 250 MHz on rx_data, and the logic, giera_logic, widens them to a 32-bit word at
125 MHz. The logic trains the six DAC codes by itself after reset, locks a PRBS7 or PRBS15 checker, can send
PRBS7 or PRBS15 to a link partner, and runs a vertical margin scan from its registers, so that you can bring a
board up without a scope.

giera has no CDR. Its clock must come from a source at a fixed phase against the data. Training sets the sampling
instant with the interpolator's code, and you can override it in the PHASE register.

.. code-block:: text

     link partner           channel                giera
     PAM4 driver  --||----- pad + ESD | ~~~~ | --- padp/padn -> term -> ctle -+-> 3 slicers (ck_e) -+
     800 mVppd                                       ^ vcm_rx                   +-> 3 slicers (ck_o) -+
                                                                                     ^ 6 x thr_dac    |
     2 GHz clock  --||-- ckpadp/ckpadn -> term -> cml_div -I,Q-> phase_interp -> ckbuf -> ck_e, ck_o  v
                                                                 ^ pi_sel[63:0]
     IREF 100 uA -------------------------------- iref -> bias       therm2gray, retime, demux14 x 4
                                                                                     | rx_data[15:0]
                                                                                     v rx_clk 250 MHz
                                         giera_logic: gearbox, sequencer, PRBS checker and generator,
                                         registers, margin scan -> word[31:0], clk125, gen_word[31:0]
                                         dac_code[41:0], cal and pi_sel[63:0] back to the lane

giera is delivered as two parts: rx_lane, the analog lane in SPICE (``cells/rx_lane.spice`` with the xschem leaf
cells, and cml_div drawn in Magic), and giera_logic in SystemVerilog, placed and routed through the kit's
OpenROAD flow on sky130hd. You connect them as the pin table shows.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Pin
     - Direction
     - Domain
     - Description
   * - padp, padn
     - in
     - avdd
     - Data pair from the channel, AC-coupled through your board capacitors. The 50 Ω termination per side and
       the pad diodes to avdd and vss are inside.
   * - ckpadp, ckpadn
     - in
     - avdd
     - 2 GHz differential clock, AC-coupled, terminated 50 Ω per side inside.
   * - iref
     - in
     - avdd
     - Reference current of 100 µA sourced into the pin.
   * - rx_data[15:0]
     - out
     - dvdd
     - Eight PAM4 symbols a rx_clk cycle, symbol k in bits 2k+1 (msb) and 2k (lsb). Connect to giera_logic.
   * - rx_clk
     - out
     - dvdd
     - 250 MHz word clock from the TSPC divider. rx_data changes 0.1 to 1.8 ns after its rising edge.
   * - ce_lo[6:0] … co_hi[6:0]
     - in
     - dvdd
     - The six slicers' DAC codes (even half lo, mid, hi, then odd half), from dac_code[41:0] of giera_logic.
   * - cal
     - in
     - dvdd
     - High switches the CTLE inputs to the common mode for offset trim. Driven by giera_logic.
   * - pi_sel63 … pi_sel0
     - in
     - dvdd
     - The interpolator's 32 slice selects, two wires a slice (Phase interpolator, below), from pi_sel[63:0] of
       giera_logic. A code step flips one wire. Hold them static or step them one code at a time.
   * - avdd, dvdd, vss
     - supply
     -
     - Analog and digital supplies of the lane, and ground.
   * - rst_n
     - in
     - logic
     - Asynchronous reset of giera_logic, low active, released through synchronisers.
   * - clk125
     - out
     - logic
     - 125 MHz clock derived from rx_clk, the clock of every register port and of word. Held low in reset.
   * - reg_addr[4:0], reg_wdata[31:0], reg_we
     - in
     - logic
     - Register port on clk125 (see the logic register guide, doc/registers.rst).
   * - reg_rdata[31:0]
     - out
     - logic
     - The register that reg_addr selected at the last rising edge of clk125.
   * - word[31:0], word_valid
     - out
     - logic
     - Sixteen received symbols a clk125 cycle in stream order, valid while the checker is locked.
   * - gen_word[31:0]
     - out
     - logic
     - The pattern generator's sixteen symbols a clk125 cycle for the link partner's driver or a loopback.
   * - pi_sel[63:0]
     - out
     - logic
     - The interpolator's selects from flops on clk125, moving one code a cycle towards PHASE. Code 0 in reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - avdd and dvdd
     - 1.71 to 1.89 V
     - 1.8 V ±5 %
   * - Temperature
     - −40 to 125 °C
     - The slow corner is simulated at 125 °C and the fast one at −40 °C.
   * - IREF
     - 100 µA
     - Sourced into iref from a bench current source.
   * - Board capacitors
     - 100 nF
     - One on each pin of padp, padn, ckpadp and ckpadn.
   * - Link partner's driver
     - 800 mVppd into 100 Ω
     - 50 Ω per side, about 60 ps edges. Bit pairs (msb first) map to the levels from the lowest up as 00, 01, 11,
       10 (Gray), as rx_data, word and gen_word carry them.
   * - Channel
     - about 8 dB at 1 GHz
     - The channel that every lane figure is simulated with. No compliance with a standard is claimed.
   * - Clock frequency
     - 2 GHz
     - The lane and the logic are characterised at 2 GHz only. The divider alone divides from 0.6 to 4 GHz.
   * - Clock amplitude
     - at least 0.3 V per side open circuit, through 50 Ω
     - 0.4 V per side is the bench's and the characterised value.
   * - Clock phase
     - fixed against the data
     - The lane has no CDR. Training sets the interpolator's code, whose 128 codes span the whole 1 GHz period of
       the slicer clocks.
   * - rst_n hold after avdd and IREF are valid
     - at least 5 ms
     - The input common modes settle through the bias dividers and the board capacitors.
   * - Wait after the link partner's driver turns on
     - at least 5 ms
     - Before rst_n is released or a warm restart is written.
   * - Link partner's data CM step with avdd up
     - at most 0.29 V from 0 V
     - Keeps every pad and CTLE gate within 1.95 V.
   * - Clock source's CM step with avdd up
     - at most 0.60 V from 0 V
     - As above, for the clock pads.

The clock must be strong and fast, because the divider is a CML latch pair with no input amplifier. With 0.4 V
per side, the drawn divider divides every frequency tried from 0.6 to 4 GHz at ss and at ff, and at 0.5 and
0.55 GHz it toggles three times in two clock periods at every corner, because the latch loop runs on its own in
the clock's slow zero crossings. At ss it divides a clock of 0.25 V per side at 2 and at 2.6 GHz, but not one of
0.2 V per side, so the least amplitude above leaves 50 mV of margin. These figures come from copies of the
divider bench on the extracted layout with longer records, run outside CI on the cell as committed for the run
named under Characteristics. The divider's own 2.6 GHz figures at every corner are in the characteristics.
In simulation, start the divider's loop latched, as the divider bench does with an initial condition on its I
outputs (the nets ip and in of rx_lane). From ngspice's operating point the netlist without mismatch is balanced,
with ip equal to in and qp to qn. A copy of the divider bench on the extracted layout at 2 GHz without that
condition, run outside CI on the same cell, stopped at its first time step at tt, ss and ff and at ff at 85 and
125 °C.

Power-up and reset
------------------

The board capacitors charge through the bias dividers, so the pads reach their common modes slowly. Hold rst_n low for at least 5 ms after avdd and IREF are valid. The lock time
counts from the release of rst_n.

When the link partner turns its driver on after giera is up, the step of its common mode passes the board
capacitors whole and lifts the pads until the bias dividers recharge them. The 1.8 V devices are rated to 1.95 V
(SkyWater PDK documentation, Device Details, 1.8V NMOS FET), and the pad diodes to avdd conduct only near avdd plus
a diode drop, so the step itself must be limited. With avdd up, the partner's data CM may step from 0 V by at most
0.29 V and the clock source's CM by at most 0.60 V. These are the fast corner's largest steps less 10 mV of
margin, found by the powerup bench with the driver sending its top level through the step and the clock at its
crest. A step of 1.6 V is outside the rating, and the table shows how far. After the partner's driver is on, wait
5 ms before you release rst_n or write a warm restart.

.. begin generated: powerup

Generated by tools/datasheet.py from the sign-off reports of the CI run of commit 99be268 (giera SIGNOFF OPEN, cml_div SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Powerup bench, schematic
     - tt
     - ss
     - ff
   * - largest data CM step from 0 V within 1.95 V (V)
     - 0.3531
     - 0.4078
     - 0.3000
   * - largest clock CM step from 0 V within 1.95 V (V)
     - 0.6531
     - 0.6906
     - 0.6156
   * - data CM step applied at the stated limit (V)
     - 0.2900
     - 0.2900
     - 0.2900
   * - clock CM step applied at the stated limit (V)
     - 0.6000
     - 0.6000
     - 0.6000
   * - worst pad or CTLE gate at the stated steps (V)
     - 1.897
     - 1.859
     - 1.939
   * - worst pad or CTLE gate after a 1.6 V step (V)
     - 2.726
     - 2.423
     - 2.940
   * - input CMs settled within 20 mV after avdd and IREF (us)
     - 3458
     - 3994
     - 2982
   * - recovery within 20 mV after a 1.6 V step (us)
     - 1321
     - 1436
     - 1160

.. end generated: powerup

Training
--------

Training starts by itself at the third rising edge of clk125 after you release rst_n, and runs SETTLE, OFFSET,
PHASE, THRESH, CENTRE and LOCK. OFFSET trims every slicer with cal asserted by a binary search on its own
decisions. PHASE then sets the sampling phase on live data. It steps the interpolator's code by 8 from the reset
code (0) until the mid eyes of both halves fail and then pass, finds each edge by bisection and sets the code
midway. Each step counts 128 symbols a half after the code wait, on one checker per half that follows the PRBS
recurrence of that half's msb stream, so it needs neither the pattern's phase nor the half order. THRESH places the
outer slicers of each half midway between the level medians that it finds at that phase. CENTRE searches the
edges again from the PHASE code with the msb and lsb of each half checked, so that all three eyes are judged, and
sets the code midway between them. LOCK seeds the PRBS checker from the received bits and locks after 64
error-free symbols.

On the model of every corner, in the model bench of the run named under Characteristics, training takes 1849 to
2094 clk125 cycles (14.79 to 16.75 µs), and the worst of five seeds with slicer offsets of 30 mV sigma and 2 mV rms
of noise takes 16.75 µs. A warm restart keeps the DAC codes, the interpolator code and the pair order and locks in
81 cycles (0.65 µs). Each state has a time-out, and the longest training before STATUS reports one is 5702 cycles
(45.62 µs). A slicer whose offset is beyond the DAC's reach, and a lane with no error-free code, are reported in
STATUS. The trained phase's figures hold for training on PRBS7. With PRBS15 a step of 128 symbols a half sees only
a sample of the pattern, so an edge can land a code or two outside the true one. The logic register guide
(doc/registers.rst) gives the register map, the states, the time-outs, the margin scans, the pattern generator and
the overrides.

You can also set the phase yourself. With PHASE's override bit set, the host's code replaces the trained one,
training skips PHASE and CENTRE, and the logic moves pi_sel one code a clk125 cycle towards it, the shorter way
round. Every code step moves rx_clk and clk125 by one step of the interpolator (about 7.8 ps), which the logic's
timing allows for.

giera has no CDR, so the trained phase is held until you train again, and it moves as the clock path's delay moves
against the data path's with temperature. At tt the clock path's delay at code 0 is 95.4, 94.2 and 101.2 ps at
−40, 27 and 125 °C (pi_temp bench, CI run of d546084). On the training bench's short model of the tt front end,
whose interpolator is ideal, the RTL trains codes 35, 36 and 37 at the same temperatures (signoff sim on the
sources of b43c4f4), so the data path's eye centre moves by about a code (7.8 ps) across each interval. The worst
net drift between two of these temperatures is 9.7 ps, and the model's timing margin at the trained code takes
17.5 ps off each side for it, one code more than that for the codes' rounding. A lane trained anywhere from −40 to
125 °C therefore needs no retraining for temperature within that range at tt. The drift with the supply is not
measured, so train again after the supply has moved, or when the timing scan below shows less margin than you
need.

The trace below is one training run of giera_logic in Icarus on the model of the typical corner, with seeded
slicer offsets and 2 mV rms of noise a decision, followed by a margin scan of each slicer through the registers.
Its parameters are the model bench's at tt in the run named under Characteristics (``make datasheet``, which calls
``make traces``).

.. image:: img/training_trace.png

.. image:: img/margin_scan.png

Each bar of the margin scan is the range of codes that SCAN reports as error-free for that slicer, with the
trained code marked. The open bars are the model's noise-free range for the same codes. The right axis gives the
DAC's output for each code, without the slicer's own offset.

.. image:: img/timing_scan.png

The timing margin scan (SCAN with scan_slicer 6) steps the interpolator code down from the trained code and then
up, 512 symbols a step with the whole PAM4 checker, and reports the last error-free code on each side. The bar is
that range on the same run, and the open bar is the model's noise-free opening at the trained DAC codes. The top
axis gives the delay from the trained code at 7.8 ps a code.

The transistor lane was also run once at tt at the trained code and at the model's two edge codes (``make
timing-scan``), each with PRBS7 and the codes that the RTL trained, and its result is below, failures included.


.. begin generated: timing_scan

Timing scan of the transistor lane at tt, make timing-scan on the sources of b43c4f4.

.. list-table::
   :header-rows: 1
   :widths: 22 8 16 16 10 28

   * - Point
     - code
     - from the trained code (ps)
     - symbol errors
     - bits
     - narrowest opening
   * - trained code
     - 84
     - +0.0
     - 0 in 264
     - 576
     - 0.706 UI, centre 0.0073 UI away
   * - model's low edge
     - 62
     - -173.7
     - 0 in 264
     - 576
     - 0.699 UI, centre 0.3416 UI away
   * - model's high edge
     - 105
     - +163.8
     - 25 in 264
     - 576
     - 0.702 UI, centre 0.3372 UI away

.. end generated: timing_scan

Characteristics
---------------

.. begin generated: run

Generated by tools/datasheet.py from the sign-off reports of the CI run of commit 99be268 (giera SIGNOFF OPEN, cml_div SIGNOFF PASS).

.. end generated: run

Every row of the specification and every project row is listed below with its limit and its figure at each
corner. The corners are tt (27 °C, 1.80 V), ss (125 °C, 1.71 V, high resistance and capacitance) and ff
(−40 °C, 1.89 V, low resistance and capacitance). A row limited to one corner has a figure only there. The logic
bench, the flow and the channel have no transistor corner, and their one figure stands in the tt column. A row
with samples is a fixed-seed mismatch run of 20 samples at tt.

The From column says where a figure comes from. "lane, transistors" is the whole lane in ngspice with every block
as its schematic netlist, with its wire-load estimates, and cml_div as the netlist extracted from its layout. The
lane carries PRBS7 through the channel and compares the received symbols with those sent. A few hundred symbols
prove no error rate, so the lane gives its count of bits and the error rates are the model's estimates. "model" is
the Python model with parameters from block and front-end runs of the same corner. "extracted" is cml_div's
extracted layout with wiring capacitance and no wire resistance. A stretch row is printed and gates nothing.

.. begin generated: characteristics

Generated by tools/datasheet.py from the sign-off reports of the CI run of commit 99be268 (giera SIGNOFF OPEN, cml_div SIGNOFF PASS).

**giera, rows of the specification**

.. list-table::
   :header-rows: 1
   :widths: 10 34 10 8 8 8 12 8

   * - Row
     - What it holds
     - Limit
     - tt
     - ss
     - ff
     - From
     - Status
   * - prbs_tt_errors
     - PRBS7 symbol errors, lane on transistors, typical corner
     - ≤ 0 symbols at tt
     - 0
     -
     -
     - lane, transistors, cml_div extracted
     - met
   * - prbs_tt_symbols
     - PRBS7 symbols compared, lane on transistors, typical corner; 254 lets each half see every position of the pattern
     - ≥ 254 symbols at tt
     - 264
     -
     -
     - lane, transistors, cml_div extracted
     - met
   * - prbs_errors
     - PRBS7 symbol errors, lane on transistors with the extracted divider
     - ≤ 0 symbols
     - 0
     - 0
     - 0
     - lane, transistors, cml_div extracted
     - met
   * - prbs_symbols
     - PRBS7 symbols compared, lane on transistors with the extracted divider; 254 lets each half see every position of the pattern
     - ≥ 254 symbols
     - 264
     - 264
     - 264
     - lane, transistors, cml_div extracted
     - met
   * - eye_slow
     - Smallest of the three eyes at the slicer inputs, transistors with the extracted divider
     - ≥ 50 mV at ss
     -
     - 168.5
     -
     - lane, transistors, cml_div extracted
     - met
   * - energy
     - Energy of the analog blocks with clock buffers, transistors
     - ≤ 13 pJ/bit at tt
     - 5.063
     -
     -
     - lane, transistors, cml_div extracted
     - met
   * - model_agreement
     - Sampling margin of the model against the transistor lane
     - ≤ 20 %
     - 6.083
     - 2.606
     - 2.069
     - lane, transistors, cml_div extracted
     - met
   * - divider_toggle
     - CML divider output period over input period with a 2.6 GHz input, extracted, block bench
     - 1.99 to 2.01 at ss
     -
     - 2.000
     -
     - divider, extracted
     - met
   * - offset_trimmed
     - Slicer offset after trim, worst sample of a fixed-seed mismatch run, block bench
     - ≤ 15 mV
     - 7.250 (worst of 20 samples)
     -
     -
     - offset, schematic
     - met
   * - dac_span
     - Threshold DAC reach, the smaller of its two ends, block bench
     - ≥ 280 mV
     - 445.7
     - 517.5
     - 376.9
     - dac, schematic
     - met
   * - dac_step
     - Largest threshold DAC step, block bench
     - ≤ 10 mV
     - 7.075
     - 8.228
     - 5.980
     - dac, schematic
     - met
   * - dac_monotonic
     - Smallest threshold DAC step, block bench; a negative step is a non-monotonic DAC
     - ≥ 0 mV
     - 6.570
     - 7.550
     - 5.586
     - dac, schematic
     - met
   * - dac_monotonic_mismatch
     - Smallest threshold DAC output step over a fixed-seed mismatch run, block bench
     - ≥ 0 mV
     - 4.089 (worst of 20 samples)
     -
     -
     - dac_mismatch, schematic
     - met
   * - ctle_boost
     - CTLE gain at 1 GHz over its gain at DC, block bench
     - ≥ 6 dB at ss
     -
     - 8.729
     -
     - ctle, schematic
     - met
   * - channel_loss
     - Channel insertion loss at 1 GHz with its pad and ESD capacitance, between 50 ohm ports
     - 8 to 8.5 dB
     - 8.251
     -
     -
     - channel, RLGC model
     - met
   * - lock_time
     - Reset to PRBS lock, logic trained on the model
     - ≤ 25 us
     - 16.75
     - 16.16
     - 14.79
     - model
     - met
   * - timing_margin
     - Timing margin of the smallest eye at an estimated 1e-12 error rate, model
     - ≥ 0.3 UI
     - 0.4970
     - 0.4214
     - 0.4696
     - model
     - met, stretch
   * - warm_restart
     - Warm restart to PRBS lock with trained codes kept, model
     - ≤ 2 us
     - 0.6480
     - 0.6480
     - 0.6480
     - model
     - met, stretch
   * - logic_failures
     - Failed cases of the logic's self-checking bench, closed around the model
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_cases
     - Cases run by the logic's self-checking bench
     - ≥ 8 cases
     - 35
     -
     -
     - logic bench, RTL on the model
     - met
   * - flow_setup_slack
     - Worst setup slack of the routed logic at the slow and fast corners, 5% derate
     - ≥ 0 ns
     - 0.0417
     -
     -
     - flow, routed layout
     - met
   * - flow_hold_slack
     - Worst hold slack of the routed logic at the slow and fast corners, 5% derate
     - ≥ 0 ns
     - 0.1467
     -
     -
     - flow, routed layout
     - met
   * - flow_violations
     - Violations left after detailed routing of the logic
     - ≤ 0 violations
     - 0
     -
     -
     - flow, routed layout
     - met

**giera, project rows**

.. list-table::
   :header-rows: 1
   :widths: 10 34 10 8 8 8 12 8

   * - Row
     - What it holds
     - Limit
     - tt
     - ss
     - ff
     - From
     - Status
   * - logic_prbs15
     - Failures of the logic bench's PRBS15 lock case, held apart so that its fault is caught while another case is a listed miss
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_rx_delay
     - Failures of the logic bench's case with rx_data changing 0.1 to 1.8 ns after the rising edge of rx_clk, the capture timing agreed with demux14
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_phase_tt
     - Failures of the logic bench's case of the RTL trained on the tt model with its code within 0.05 UI of the centre of the model's noise-free opening of all three eyes and its edges within a code of the model's
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_phase_ss
     - Failures of the logic bench's case of the same on the ss model
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_phase_ff
     - Failures of the logic bench's case of the same on the ff model
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_phase_odd
     - Failures of the logic bench's case of an odd-first lane trained through both phase searches to the model's centre
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_phase_edge
     - Failures of the logic bench's case of an eye whose first failing code past its edge fails on one PRBS7 position of one half alone, trained to the model's edge
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_phase_timeout
     - Failures of the logic bench's case of a lane with no error-free code, which must end FAILED with PHASE's time-out alone and the codes reported
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - logic_phase_scan
     - Failures of the logic bench's case of the phase scan's two edges within 2 codes of the model's opening at 512 symbols a step, the trained code restored with no error counted
     - ≤ 0 cases
     - 0
     -
     -
     - logic bench, RTL on the model
     - met
   * - offset_raw_sigma
     - Sigma of the slicer's trip point at DAC code 64 before trim, with the CTLE's output offset under cal, over a fixed-seed mismatch run, block bench; the model's lock-time runs and the logic bench assume 30 mV
     - ≤ 30 mV
     - 22.27 (sigma of 20 samples)
     -
     -
     - offset, schematic
     - met
   * - offset_residual_step
     - Slicer offset after trim, every sample of a fixed-seed mismatch run, within one DAC step at tt (6.84 mV) plus the bisection's 0.5 mV, the figure that the model's budget assumes
     - ≤ 7.34 mV
     - 7.250 (worst of 20 samples)
     -
     -
     - offset, schematic
     - met
   * - demux_clk_q_min
     - Earliest rx_data change after the rising edge of rx_clk, any bit rising or falling, demux bench; the start of the logic bench's rx_delay window and the flow's minimum rx_data input delay
     - ≥ 0.1 ns
     - 0.3450
     - 0.4588
     - 0.2555
     - demux, schematic
     - met
   * - demux_clk_q_max
     - Latest rx_data change after the rising edge of rx_clk, any bit rising or falling, demux bench; the end of the logic bench's rx_delay window and the flow's maximum rx_data input delay
     - ≤ 1.8 ns
     - 0.3778
     - 0.4756
     - 0.3218
     - demux, schematic
     - met
   * - powerup_settle
     - Time from avdd and IREF valid until vcm_rx, vcm_ck and the data and clock pad CMs stay within 20 mV of their final values, the worse of the driver CMs 0 V and 1.6 V, against the datasheet's 5 ms rst_n hold
     - ≤ 5000 us
     - 3458
     - 3994
     - 2982
     - powerup, schematic
     - met
   * - cm_step_recover
     - Time from a 0 to 1.6 V step of the far-end driver's CM with avdd up until the data pads and vcm_rx stay within 20 mV of their final values, against the datasheet's 5 ms wait after the link partner's driver turns on
     - ≤ 5000 us
     - 1321
     - 1436
     - 1160
     - powerup, schematic
     - met
   * - pad_rating
     - Worst stress of the data and clock pads and the CTLE's gates, the higher of a node's voltage over vss and avdd less its voltage, with the link partner's data CM and the bench clock's CM stepped from 0 V by the datasheet's limits, the driver at its top level and the clock at its crest, powerup bench; the 1.8 V devices' models hold to 1.95 V (SkyWater PDK documentation, Device Details, 1.8V NMOS FET)
     - ≤ 1.95 V
     - 1.897
     - 1.859
     - 1.939
     - powerup, schematic
     - met
   * - dac_cm_match
     - CM of the threshold DAC's reference pair against the CTLE output under cal, worst magnitude over every code, block bench; design review R1 holds it to 20 mV so that the slicer's two pairs sit at one bias
     - ≤ 20 mV
     - 3.580
     - 6.450
     - 5.500
     - dac, schematic
     - met
   * - dac_settle
     - Settling of the threshold DAC to half an LSB after a full-scale code step, worse direction, block bench; with the lane's 7 ns from sampling to the rx_data capture on the falling edge of rx_clk it must fit in the model's code latency of 4 rx_clk cycles, 16 + 2 - 7 = 11 ns
     - ≤ 11 ns
     - 7.554
     - 10.21
     - 5.600
     - dac, schematic
     - met
   * - pda_eye
     - Peak-distortion eye 2a (h0 - 3 sum |h_k|) from the pulse cursors measured at the slicer input to h20 and a tail that brings their sum to the mid-band gain, model bench; design review R15 needs 50 mV at every corner for a budget with a trimmed offset
     - ≥ 50 mV
     - 142.3
     - 114.9
     - 108.3
     - model
     - met
   * - lock_time_nominal
     - Reset to PRBS lock of the nominal training (no slicer offset, no noise), logic trained on the model of each corner, model bench; lock_time holds the worst seeded training
     - ≤ 25 us
     - 16.75
     - 16.14
     - 14.79
     - model
     - met
   * - training_lock
     - Reset to PRBS lock of the RTL trained on a short model of the tt lane, training bench: cursors h-2 to h8 of a pulse on the front end's transistors with every DAC at mid-scale, a linear slicer input, and the DAC transfer by operating points of the transistor DACs, with no offset and no noise; the dac_sign fault is aimed here, because the model bench took about 5 minutes on the faults' longest path
     - ≤ 25 us at tt
     - 15.10
     -
     -
     - training, short model
     - met
   * - phase_centre
     - Sampling instant against the centre of the narrowest eye's horizontal opening at the slicer input, each half about its own instants at its trained thresholds, the larger of the two halves, on the transistor lane's PRBS run at the interpolator code that the RTL trained on the model of the corner, lane bench; the centre budget of one step, twice the INL, the model's offset and half the duty error is 25 ps
     - ≤ 0.05 UI
     - 0.0073
     - 0.0128
     - 0.0131
     - lane, transistors, cml_div extracted
     - met
   * - budget_eye
     - Voltage budget of the smallest eye at an estimated 1e-12 error rate, twice the smallest per-side margin after a trimmed offset of one DAC step of the corner, half a step of placement and the outer eyes' compression, with the noise that the model bench prints
     - ≥ 0 mV
     - 121.3
     - 91.35
     - 89.83
     - model
     - met
   * - pi_step
     - Largest step of ck_e's rising edge against the bench clock over the interpolator's 128 codes, the wrap from 127 to 0 included, clock path alone (cml_div, phase_interp and ckbuf), pi bench; the timing scan's resolution, and 1.5 steps of INL headroom
     - ≤ 12 ps
     - 8.994
     - 8.909
     - 9.282
     - pi, clock path, cml_div extracted
     - met
   * - pi_monotonic
     - Smallest step of ck_e's rising edge over the 128 codes, the wrap from 127 to 0 included, pi bench; the phase training walks edges code by code, so every step must move the phase on. A min is met at equality, so the bar is 0.1 ps, the figures' agreement with a run at half the time step, and a zero step fails
     - ≥ 0.1 ps
     - 6.567
     - 6.074
     - 6.149
     - pi, clock path, cml_div extracted
     - met
   * - pi_slice0_step
     - Smallest step of ck_e's rising edge over codes 126, 127, 0, 1 and 2, each read at the end of its 6 ns hold, the wrap and slice 0's first move from +I to +Q included, pi_slice0 bench; the pi_swap fault is aimed here, with the 0.1 ps bar of pi_monotonic
     - ≥ 0.1 ps at tt
     - 6.783
     -
     -
     - pi_slice0, clock path, cml_div extracted
     - met
   * - pi_inl
     - Largest deviation of ck_e's phase over one period from the best straight line, its slope fixed at the measured period over 128 codes and its offset chosen to minimise the deviation, pi bench; the phase-centre budget takes twice this INL, 7.8 + 10 + 3 + 2.5 <= 25 ps
     - ≤ 5 ps
     - 2.436
     - 4.704
     - 4.869
     - pi, clock path, cml_div extracted
     - met
   * - pi_swing
     - Least peak-to-peak of the interpolator's output pp - pn over the codes, each over the last period of its code's window, pi bench; the mid-quadrant dip, held to four times the least swing swept, 25 mV, at which ckbuf still switched rail to rail with its duty error within 0.02 ps of that at 1 V at every corner and input CM of 1.1 and 1.5 V (1 GHz sines, scratch runs of ckbuf as built with its second stage)
     - ≥ 100 mV
     - 263.3
     - 263.1
     - 269.7
     - pi, clock path, cml_div extracted
     - met
   * - pi_duty
     - ck_o's rising edge against ck_e's plus half the measured period, worst code, magnitude, pi bench; one interpolator serves both halves, so half of this error lands on each half's sampling centre
     - ≤ 5 ps
     - 2.387
     - 4.393
     - 1.843
     - pi, clock path, cml_div extracted
     - met
   * - pi_settle
     - Longest time from a select edge until every later ck_e rising edge stays within 0.5 ps of its phase at the end of the code's 13 ns hold, over the quadrant boundary (31 to 32 to 33) and the wrap (127 to 0), pi_settle bench; the DAC's latency arithmetic leaves 11 ns before symbols are counted
     - ≤ 11 ns
     - 1.958
     - 3.047
     - 1.855
     - pi_settle, clock path, cml_div extracted
     - met
   * - pi_interp
     - Largest error of the phase table interpolated linearly from every 8th code (0, 8, ..., 128), as the model and lane benches measure it in their own runs, pi bench
     - ≤ 1 ps
     - 1.310
     - 1.375
     - 1.430
     - pi, clock path, cml_div extracted
     - error
   * - pi_delay_temp
     - Clock path delay at code 0, from a pad clock rising crossing to the next ck_e rising crossing, at tt at -40, 27 and 125 C, pi_temp bench; it feeds the phase training's drift allowance, and the bar is only the figure's range, one bench clock period
     - 0 to 500 ps at tt
     - 95.37, 94.21, 101.2 at temp -40, 27, 125
     -
     -
     - pi_temp, clock path, cml_div extracted
     - met, stretch

**cml_div, rows of the specification**

.. list-table::
   :header-rows: 1
   :widths: 10 34 10 8 8 8 12 8

   * - Row
     - What it holds
     - Limit
     - tt
     - ss
     - ff
     - From
     - Status
   * - divider_toggle
     - output period over input period of the drawn divider, extracted, with a 2.6 GHz sine through 50 ohm per side, its outputs loaded as the lane loads them; the specification names the slow corner at 125 C, and the drawn block is held to it at every corner
     - 1.99 to 2.01
     - 2.000
     - 2.000
     - 2.000
     - divider, extracted
     - met

**cml_div, project rows**

.. list-table::
   :header-rows: 1
   :widths: 10 34 10 8 8 8 12 8

   * - Row
     - What it holds
     - Limit
     - tt
     - ss
     - ff
     - From
     - Status
   * - divider_iq_skew
     - Worst deviation of the drawn divider's Q edge from a quarter output period after its I edge, extracted, 2.6 GHz input, outputs loaded as the lane loads them, block bench
     - ≤ 10 ps
     - 0.6610
     - 0.7790
     - 0.5120
     - divider, extracted
     - met

.. end generated: characteristics

The lane bench's own figures at each corner are below. The sampling margin is the smallest distance of a symbol
from a threshold at the sampling instant, and the model computes it at the same codes, symbols and instants.

.. begin generated: lane

Generated by tools/datasheet.py from the sign-off reports of the CI run of commit 99be268 (giera SIGNOFF OPEN, cml_div SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Lane bench, transistors
     - tt
     - ss
     - ff
   * - bits simulated
     - 576
     - 576
     - 576
   * - PRBS7 symbols compared
     - 264
     - 264
     - 264
   * - symbol errors
     - 0
     - 0
     - 0
   * - smallest of the three eyes at the slicer inputs (mV)
     - 165.8
     - 168.5
     - 121.0
   * - sampling margin, transistors (mV)
     - 77.61
     - 78.93
     - 59.09
   * - sampling margin, model at the same codes and instants (mV)
     - 82.33
     - 80.98
     - 60.31
   * - avdd power (mW)
     - 20.25
     - 18.70
     - 21.94
   * - dvdd power (mW)
     - 0.6965
     - 0.6602
     - 0.7450
   * - energy of the analog blocks with the interpolator and clock buffer (pJ/bit)
     - 5.063
     - 4.674
     - 5.486
   * - interpolator code trained by the RTL on the model
     - 84.00
     - 71.00
     - 31.00
   * - sampling instant from the centre of the narrowest eye's horizontal opening (UI)
     - 0.0073
     - 0.0128
     - 0.0131
   * - narrowest horizontal opening, even half (UI)
     - 0.7072
     - 0.6909
     - 0.7061
   * - narrowest horizontal opening, odd half (UI)
     - 0.7063
     - 0.6911
     - 0.7066
   * - symbol sampling to its rx_data capture edge (ns)
     - 6.856
     - 6.940
     - 6.672

.. end generated: lane

The model bench estimates the eyes, the budget and the timing margin at an error rate of 1e-12. Its noise comes
from .noise runs of the CTLE with its slicers and DACs as load and of the clock buffer, plus an assumed 1 mV rms of
slicer noise and 1.0 ps rms of bench clock jitter. Its budget takes a trimmed offset of one DAC step and half a
step of placement from each side of every threshold. Its lock times come from training the RTL on the model with
slicer offsets of 30 mV sigma and 2 mV rms of noise a decision, seeds 1 to 5.

.. begin generated: model

Generated by tools/datasheet.py from the sign-off reports of the CI run of commit 99be268 (giera SIGNOFF OPEN, cml_div SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Model bench, estimates
     - tt
     - ss
     - ff
   * - pulse cursor h0 at the slicer input
     - 0.7144
     - 0.9113
     - 0.6133
   * - peak-distortion eye (mV)
     - 142.3
     - 114.9
     - 108.3
   * - noise at the slicer input, CTLE, DAC and slicer (mV rms)
     - 1.339
     - 1.472
     - 1.272
   * - clock jitter, interpolator, buffer and bench clock (ps rms)
     - 2.853
     - 5.519
     - 2.406
   * - statistical eye at 1e-12, smallest (mV)
     - 143.1
     - 120.6
     - 108.1
   * - voltage budget of the smallest eye at 1e-12 (mV)
     - 121.3
     - 91.35
     - 89.83
   * - width of the smallest eye's opening at 1e-12 (UI)
     - 0.5816
     - 0.4940
     - 0.5782
   * - interpolator code trained by the RTL on the nominal model
     - 84.00
     - 71.00
     - 31.00
   * - timing margin at the trained code, twice the nearer side less the drift allowance (UI)
     - 0.4970
     - 0.4214
     - 0.4696
   * - reset to PRBS7 lock, nominal (us)
     - 16.75
     - 16.14
     - 14.79
   * - reset to PRBS7 lock, worst of the nominal and five seeds (us)
     - 16.75
     - 16.16
     - 14.79
   * - warm restart to lock with the codes kept (us)
     - 0.6480
     - 0.6480
     - 0.6480

.. end generated: model

Eyes
----

The eyes below are the slicer input on transistors, folded on the slicers' sampling instants, from the lane bench
of the run named under Characteristics (extracted divider, the other cells' schematics), with the interpolator at
the code that the bench wrote into PHASE (81, 9 and 106 at tt, ss and ff). The dashed lines are the thresholds that
the RTL trained on the model.

.. image:: img/eye_tt.png

.. image:: img/eye_ss.png

.. image:: img/eye_ff.png

The statistical eye and the bathtub come from the model bench of the same run, with the interpolator in the clock
path.

.. image:: img/stat_eye_tt.png

.. image:: img/stat_eye_ss.png

.. image:: img/stat_eye_ff.png

.. image:: img/bathtub_tt.png

.. image:: img/bathtub_ss.png

.. image:: img/bathtub_ff.png

The channel's insertion loss, from the channel model with its pad and ESD capacitance at each end:

.. image:: img/channel_loss.png

Logic
-----

giera_logic is routed on sky130hd at 50 % utilisation and timed with a 5 % derate at the kit's ss_100C_1v60 and
ff_n40C_1v95 Liberty views, with the extraction rules for maximum and minimum RC. The kit has no view at 125 °C or
1.71 V. The slow view stands for the ss corner, because the missing 0.11 V of supply slows the cells far more than
the missing 25 °C, and the fast view has the design's coldest temperature and a higher supply than ff.

.. begin generated: flow

Generated by tools/datasheet.py from the sign-off reports of the CI run of commit 99be268 (giera SIGNOFF OPEN, cml_div SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow view (ss_100C_1v60)
     - fast view (ff_n40C_1v95)
   * - worst setup slack, 5 % derate (ns)
     - 0.0417
     - 0.2800
   * - worst hold slack, 5 % derate (ns)
     - 0.3302
     - 0.1467
   * - standard cells, without taps and fillers
     - 8659
     -
   * - core area (um²)
     - 194992
     -
   * - violations after detailed routing
     - 0
     -
   * - antenna violations
     - 0
     -

.. end generated: flow

.. image:: img/logic_layout.png

The host's register inputs and outputs and word, word_valid and gen_word each take 2 ns (25 % of the clk125
period), counted from clk125 at the port. reg_rdata is registered, so a read takes one clk125 period from
reg_addr to reg_rdata and no path runs through the block from one to the other.

Divider layout
--------------

cml_div is drawn in Magic by ``layout/cml_div.tcl``. The latch is drawn once and placed twice, the second copy
flipped about the loop's axis, so the two latches are mirror images. It passes the kit's DRC decks and an LVS
match with netgen, and the lane simulates its extracted netlist.

.. image:: img/cml_div_layout.png

Phase interpolator
------------------

phase_interp mixes the divider's in-phase and quadrature outputs into one clock whose phase you set with a 7-bit
code, 128 codes to the 1 GHz period (7.8 ps, 0.0156 UI a code). It sits between the divider and ckbuf, and its Q
input, the same circuit as its I input, is the divider's matched Q load.

Its 32 slices share four CML pairs (+I, +Q, −I and −Q) on one pair of poly loads. Code 32·q + k places 32 − k
slices on quadrant q's leading phase and k on its lagging one (quadrant 0: +I and +Q, 1: +Q and −I, 2: −I and −Q,
3: −Q and +I). Each slice takes two of the 64 select inputs, sel[2j+1:2j] for slice j, as a Gray code in the
order +I, +Q, −I, −Q (00, 01, 11, 10), so that codes p and p + 1, and 127 and 0, differ in exactly one wire. Step
the code one code at a time. The pairs steer fully, and two summing poles of about 270 ps (estimated) make the
summed edges long enough to interpolate. ckbuf turns the sum into ck_e and ck_o.

The table below gives the clock path alone: the 2 GHz bench clock through the pads, term, the extracted divider,
phase_interp and ckbuf, with the lane's clock load on ck_e and ck_o. The code is stepped down once a window of
1.992 ns through all 128 codes in one transient. The figures come from the pi, pi_settle and pi_temp benches of
the run named under Characteristics.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - limit
   * - largest step between adjacent codes, the wrap included (ps)
     - 8.99
     - 8.91
     - 9.28
     - ≤ 12
   * - smallest step (ps)
     - 6.57
     - 6.07
     - 6.15
     - > 0.1
   * - INL over one period, from the best line with the period as full scale (ps)
     - 2.44
     - 4.70
     - 4.87
     - ≤ 5
   * - least output swing over the codes (mV peak-to-peak)
     - 263
     - 263
     - 270
     - ≥ 100
   * - ck_o's rising edge against ck_e's plus half a period, worst code (ps)
     - 2.39
     - 4.39
     - 1.84
     - ≤ 5
   * - error of the table interpolated linearly from every 8th code (ps)
     - 1.31
     - 1.38
     - 1.43
     - ≤ 1, missed
   * - settling after a quadrant boundary or the wrap, to 0.5 ps (ns)
     - 1.96
     - 3.05
     - 1.85
     - ≤ 11
   * - measured period over the table (ps)
     - 999.71
     - 999.35
     - 999.94
     -

At tt the clock path delay at code 0, from a pad clock rising crossing to the next ck_e rising crossing, is 95.4,
94.2 and 101.2 ps at −40, 27 and 125 °C. The interpolator draws about 0.5 mA of avdd at tt: 60 um of tails at
about 8 uA an um (an operating point of the clock path, scratch run) and four bleeds of about 4 uA.

.. image:: img/pi_table.png

The plot shows ck_e's phase at each code less the straight line through code 0 and code 128, and the step to the
next code, at each corner, from the same runs.

In the lane, the lane and model benches measure ck_e's delay at every 8th code on the clock path alone at their
own corner, and interpolate the rest. The bench clock is at one crossing against the data at every corner, the RTL
trains the code on the model of the corner, and every lane row is met with the interpolator clocking the slicers at
that code:

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12

   * - Lane on the trained phase
     - tt
     - ss
     - ff
   * - interpolator code trained by the RTL on the model
     - 84
     - 71
     - 31
   * - sampling instant from the narrowest eye's horizontal centre (UI)
     - 0.0073
     - 0.0128
     - 0.0131
   * - symbol errors in 264 compared
     - 0
     - 0
     - 0
   * - smallest eye at the slicer inputs (mV)
     - 165.8
     - 168.5
     - 121.0
   * - model against transistors, sampling margin (%)
     - 6.08
     - 2.61
     - 2.07
   * - avdd power (mW)
     - 20.25
     - 18.70
     - 21.94
   * - energy (pJ/bit)
     - 5.06
     - 4.67
     - 5.49
   * - jitter of the interpolator and ckbuf, estimate (ps rms)
     - 2.67
     - 5.43
     - 2.19

These come from the lane and model benches of the run named under Characteristics, extracted divider, 576 bits a
corner on transistors. The jitter is the model's estimate from .noise at the clock path's
operating point and ck_e's slope.

Limitations
-----------

- giera has no CDR. The logic trains the sampling phase once, and the phase then drifts with temperature against
  the data path's delay, by the allowance given under Training at tt. The drift with the supply is not measured.
- The trained phase's figures hold for training on PRBS7. With PRBS15 a search step sees only a sample of the
  pattern.
- The table that the lane and model benches interpolate from every 8th code misses its 1 ps aim against the pi
  bench's full table (1.31 to 1.43 ps, under a fifth of a code step).
- The lane's error counts are from a few hundred symbols a corner. Every error rate given here is an estimate of
  the model, with the noise and jitter stated above.
- The extraction of cml_div holds no wire resistance, and antenna rules are not run on it. Every other block of
  the lane is its schematic with wire-load estimates.
- The logic is timed at the kit's Liberty views named above, not at 125 °C and 1.71 V.
