giera datasheet
===============

giera is a 2 GBd PAM4 receiver slice (4 Gb/s) on SKY130 for the ports of a switch or retimer. It takes one
AC-coupled differential pair from the pad through a poly termination and a source-degenerated CTLE to six
StrongARM slicers, three on each half-rate phase, whose thresholds and offset trims are set by 7-bit current DACs.
A CML divide-by-two turns a 2 GHz differential clock into quadrature 1 GHz phases. The in-phase pair clocks the
slicers and the quadrature pair drives a matched dummy load. Thermometer-to-Gray decoders and four 1:4
demultiplexers give 16 bits at 250 MHz on rx_data, and the logic, giera_logic, widens them to a 32-bit word at
125 MHz. The logic trains the six DAC codes by itself after reset, locks a PRBS7 or PRBS15 checker, can send
PRBS7 or PRBS15 to a link partner, and runs a vertical margin scan from its registers, so that you can bring a
board up without a scope.

giera has no CDR. Its clock must come from a source that you phase against the data, as the bench does.

.. code-block:: text

     link partner           channel                giera
     PAM4 driver  --||----- pad + ESD | ~~~~ | --- padp/padn -> term -> ctle -+-> 3 slicers (ck_e) -+
     800 mVppd                                       ^ vcm_rx                   +-> 3 slicers (ck_o) -+
                                                                                     ^ 6 x thr_dac    |
     2 GHz clock  --||--------------------------- ckpadp/ckpadn -> term -> cml_div -I-> ckbuf        v
                                                                             -Q-> ckbuf -> ckload
     IREF 100 uA -------------------------------- iref -> bias       therm2gray, retime, demux14 x 4
                                                                                     | rx_data[15:0]
                                                                                     v rx_clk 250 MHz
                                         giera_logic: gearbox, sequencer, PRBS checker and generator,
                                         registers, margin scan -> word[31:0], clk125, gen_word[31:0]
                                         dac_code[41:0] and cal back to the lane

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
     - Combinational read of reg_addr.
   * - word[31:0], word_valid
     - out
     - logic
     - Sixteen received symbols a clk125 cycle in stream order, valid while the checker is locked.
   * - gen_word[31:0]
     - out
     - logic
     - The pattern generator's sixteen symbols a clk125 cycle for the link partner's driver or a loopback.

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
     - 50 Ω per side, about 60 ps edges.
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
     - set against the data
     - The lane has no CDR. The bench takes the phase from the lane's own pulse response, less the clock path
       delay measured in the same run.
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

Power-up and reset
------------------

The board capacitors charge through the bias dividers, whose source resistance at vcm_rx is about 2 kΩ, so the
pads reach their common modes slowly. Hold rst_n low for at least 5 ms after avdd and IREF are valid. The lock time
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

.. end generated: powerup

Training
--------

Training starts by itself at the third rising edge of clk125 after you release rst_n, and runs SETTLE, OFFSET,
THRESH and LOCK. OFFSET trims every slicer with cal asserted by a binary search on its own decisions. THRESH places
the outer slicers of each half midway between the level medians that it finds on live data. LOCK seeds the PRBS
checker from the received bits and locks after 64 error-free symbols. On the model of every corner this takes 1051
clk125 cycles (8.41 µs), or 1055 when the two halves must swap their symbol pairs. A warm restart keeps the codes
and the pair order and locks in 81 cycles (0.65 µs). Each state has a time-out, and the longest training before
STATUS reports one is 3140 cycles (25.12 µs). A slicer whose offset is beyond the DAC's reach is reported in STATUS.
The logic register guide (doc/registers.rst) gives the register map, the states, the time-outs, the margin scan,
the pattern generator and the code override.

The trace below is one training run of giera_logic in Icarus on the model of the typical corner, with seeded
slicer offsets and 2 mV rms of noise a decision, followed by a margin scan of each slicer through the registers.
Its parameters are the model bench's at tt in the run named under Characteristics (``make datasheet``, which calls
``make traces``).

.. image:: img/training_trace.png

.. image:: img/margin_scan.png

Each bar of the margin scan is the range of codes that SCAN reports as error-free for that slicer, with the
trained code marked. The open bars are the model's noise-free range for the same codes. The right axis gives the
DAC's output for each code, without the slicer's own offset.

Characteristics
---------------

.. begin generated: run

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

.. end generated: characteristics

The lane bench's own figures at each corner are below. The sampling margin is the smallest distance of a symbol
from a threshold at the sampling instant, and the model computes it at the same codes, symbols and instants.

.. begin generated: lane

.. end generated: lane

The model bench estimates the eyes, the budget and the timing margin at an error rate of 1e-12. Its noise comes
from .noise runs of the CTLE with its slicers and DACs as load and of the clock buffer, plus an assumed 1 mV rms of
slicer noise and 1.0 ps rms of bench clock jitter. Its budget takes a trimmed offset of one DAC step and half a
step of placement from each side of every threshold. Its lock times come from training the RTL on the model with
slicer offsets of 30 mV sigma and 2 mV rms of noise a decision, seeds 1 to 5.

.. begin generated: model

.. end generated: model

Eyes
----

The eyes below are the slicer input on transistors, folded on the slicers' sampling instants, from the lane bench
at each corner of the named run. The dashed lines are the thresholds that the RTL trained on the model.

.. image:: img/eye_tt.png

.. image:: img/eye_ss.png

.. image:: img/eye_ff.png

The statistical eye and the bathtub come from the model bench of the same run at each corner.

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

.. end generated: flow

.. image:: img/logic_layout.png

The host's register inputs and outputs and word, word_valid and gen_word each take 2 ns (25 % of the clk125
period), counted from clk125 at the port. reg_rdata is a combinational read of reg_addr, so a read path gets the
remaining half of the period.

Divider layout
--------------

cml_div is drawn in Magic by ``layout/cml_div.tcl``. The latch is drawn once and placed twice, the second copy
flipped about the loop's axis, so the two latches are mirror images. It passes the kit's DRC decks and an LVS
match with netgen, and the lane simulates its extracted netlist.

.. image:: img/cml_div_layout.png

Limitations
-----------

- giera has no CDR and no phase interpolator. The quadrature phases drive only the dummy load.
- The lane's error counts are from a few hundred symbols a corner. Every error rate given here is an estimate of
  the model, with the noise and jitter stated above.
- The extraction of cml_div holds no wire resistance, and antenna rules are not run on it. Every other block of
  the lane is its schematic with wire-load estimates.
- The logic is timed at the kit's Liberty views named above, not at 125 °C and 1.71 V.
