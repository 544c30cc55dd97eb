# giera

giera is a 2 GBd PAM4 receiver slice (4 Gb/s) for the ports of a network switch or retimer, on SKY130 at
1.8 V ±5 % from −40 to 125 °C. It takes the pad pair of a port through a poly termination and a
source-degenerated CTLE, whose degeneration has a second, low-frequency section against the channel's slow tail, to
six StrongARM slicers, three for each half-rate phase, whose reference pairs are set
by 7-bit current DACs. Thermometer-to-Gray decoders and four 1:4 demultiplexers give rx_data[15:0] at 250 MHz. The odd half's
decisions are retimed by one flop on ck_o, so that all four demultiplexers shift on ck_e and their output registers
see the same timing.
A CML divide-by-two, two CML D-latches in a loop, turns a 2 GHz differential bench clock into quadrature 1 GHz
phases. The in-phase pair is buffered to the CMOS slicer clocks ck_e and ck_o, and the quadrature pair drives a
matched dummy load of MOS gates. The divider's input pair and load are sized from the latch's small-signal unity-gain bound
("Design and Optimization of CMOS Current Mode Logic Dividers", Section IV, Eq. (1)) by `tools/div_sizing.py`.
The divider is drawn in Magic, and every bench of the lane simulates the netlist extracted from its layout.
The SystemVerilog logic, giera_logic, captures rx_data on the falling edge of rx_clk, widens it to a 32-bit word
at 125 MHz, trains the six DAC codes from reset (offset trim with the CTLE inputs switched to the common mode,
then threshold adaptation on live data), locks a PRBS7 or PRBS15 checker, generates PRBS7 or PRBS15 on gen_word
for a link partner or a loopback, and runs a vertical margin scan from its registers. It is placed and routed
through the kit's stock OpenROAD flow on sky130hd.

```
 bench PAM4 driver       channel (RLGC ladder)    giera
 800 mVppd, 50 ohm/side  8.25 dB at 1 GHz,         +-----------------------------------------------------+
 60 ps edges --||------- 200 fF | ~~~~~ | 200 fF --| term -> ctle -+-> 3 slicers (ck_e) -> therm2gray --+ |
                                                   |  ^ vcm_rx     +-> 3 slicers (ck_o) -> therm2gray --+ |
                                                   |                     ^ 6 x thr_dac (7-bit codes)    | |
 bench clock 2 GHz --||-------------------------------> term -> cml_div -I-> ckbuf -> ck_e, ck_o      | |
 50 ohm/side                                       |                    -Q-> ckbuf -> ckload          v |
 bench IREF 100 uA -----------------------------------> bias -> ib, vcm_rx, vcm_ck    tspc_div -> demux14 x4
                                                   +---------------------------- rx_data[15:0], rx_clk 250 MHz
                                                                                                |
                                 giera_logic: gearbox, sequencer, PRBS checker and generator, registers, margin scan
                                 -> word[31:0], gen_word[31:0] and clk125, dac_code[41:0] and cal back to the lane
```

The bench couples data and clock through 100 nF board capacitors on each side, so giera sets its own input
common modes. giera has no CDR. The bench sets the phase of its 2 GHz clock against the data from the lane's own
pulse response, less the clock path delay that the same run measures.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the guide for integrating giera: its pins, operating
conditions, power-up and reset, training, every row of the specification and every project row at each corner,
the eyes, the margin scan, the training trace and both layouts. [doc/registers.rst](doc/registers.rst) describes
the logic's registers, [doc/design_review.rst](doc/design_review.rst) the faults found in the plan and the test
that covers each, and [doc/failures.rst](doc/failures.rst) every design failure met, with its cause and fix.

## Results

<!-- begin generated: results -->
<!-- end generated: results -->

`make datasheet` fills the table above and the datasheet's tables from the sign-off reports of one CI run, which
they name. Until it has run on a CI run of the design as it stands, the table is empty.

## Getting started

You need the machine's tools on PATH (ngspice, xschem, magic, iverilog, verilator, yosys, make, python3), the SKY130 PDK
under `$PDK_ROOT`, and the sign-off command `signoff`, which this project uses and does not ship. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. The Python packages (numpy, scipy, matplotlib, pytest and cocotb) are installed from
`requirements.txt` into `.venv` by make.

| Command | What it does |
|---|---|
| `make lane` | builds the netlists, trains the RTL on the model of the typical corner, runs the whole transistor lane with those codes and PRBS7, and draws its eye into `doc/img/eye_tt.png` (about 12 minutes) |
| `make datasheet RUN=DIR` | writes the datasheet's tables and the results above from the sign-off reports in `DIR/build/signoff`, the clean checkout in which `.ci/run` ran, and draws the eyes, statistical eyes, bathtubs, training trace, margin scan and both layouts into `doc/img` from the same run |
| `make check` | creates the Python environment, builds the netlists and the divider layout, lints and synthesises the logic, runs the unit tests, and runs `signoff run` on every configuration in `signoff/` side by side with the unit tests (giera on 8 jobs, whose flow bench routes on 6 threads, and cml_div on 1), printing the wall time of each and of the whole |

`make plots` runs the model bench at every corner and draws its statistical eye and bathtub into `build/img`
(about 5 minutes a corner). `make traces` trains the RTL in Icarus on a model parameter file (`AFE`, by default
`tests/cases/afe_tt.json`) with seeded slicer offsets, scans the margin of every slicer through the registers, and
draws both into `build/img` (about 15 seconds). `make rtl-check` runs Verilator's lint and a yosys synthesis of
the logic, which must report no latch and no multiply driven net. `make afe-cases` rewrites the logic bench's
model parameters in `tests/cases/` from the model bench at each corner. `make channel` rewrites the channel's
SPICE ladder and its loss plot from `model/channel.py`, and `make div-sizing` reruns the divider sizing sweep and
its large-signal confirmation. `make layout` draws the divider into `build/layout` (GDS and Magic cells, never
committed), and `make layout-plot` draws its picture into `build/img` with KLayout's Python module
(`$PYTHON_EXE`). `make flow` builds the logic through ORFS into `build/flow` (about 15 minutes on 6 cores) and
`make flow-plot` draws its layout. `make digital-load` measures, at every corner, the clock load of both clock
buffers and the input charge of the lane's digital cells, which the front-end deck of the lane and model benches
takes in their place (about 6 minutes on 3 cores).

## Design notes

### Clock loads

The I buffer carries three slicers and 17 TSPC stages on each phase, and the Q buffer carries ckload, a dummy of
nfet gates with source, drain and body at vss and pfet gates at avdd, all at the TSPC stages' W = 1 um and
L = 0.15 um, three quarters nfet by charge. Gates stand for gates, so the dummy follows the I load over process,
supply and temperature, where the MIM capacitors that it replaced followed the cap corner. The project row
buffer_iq_skew holds the Q buffer's rising outputs within 5 ps of the I buffer's plus a quarter period on the whole
lane at every corner.

| Clock load, charge over a rail-to-rail edge (fF) | tt | ss | ff |
|---|---|---|---|
| I buffer, ck_e | 124.6 | 123.8 | 126.6 |
| I buffer, ck_o | 113.2 | 112.1 | 115.3 |
| ckload, ck | 125.1 | 124.2 | 127.2 |
| ckload, ckb | 112.8 | 112.1 | 114.7 |

The table is from one run of benches/lane/digital_load.py (the script behind `make digital-load`) on the schematics
committed in 9461bd4, outside CI. The divider bench loads ck_e and ck_o with 125 and 113 fF.

### Divider sizing

The divider's latch is sized by `tools/div_sizing.py` and confirmed by the transient runs of
`benches/divider_sweep/run_sweep.py`, both run by `make div-sizing` (about 15 minutes on 3 jobs, run whole). Both
build their model header from the sign-off corners, so ss takes the high resistor and capacitor sheets and ff the
low ones, and a load's length comes from its resistance on the ss sheet, measured by ngspice. A point divides at a
frequency when every edge of both outputs, counted with the divider bench's ±50 mV hysteresis, lies within a
quarter input period of a grid of two input periods from 16 to 39 input periods, and each output keeps 100 mV at
its best sampling phase. The sweep runs the cell with its two-finger input pairs, as drawn. The bound of Eq. (1)
peaks at W = 6 um and R = 500 ohm (9.85 GHz at ss), which was not run in transient. The highest bound among the
points that divide at every swept frequency at ss is W = 8 um and R = 900 ohm at ss (L = 5.376 um, 755 ohm at tt
and 633 ohm at ff, 7.07 GHz), which divides from 1 to 14 GHz at ss, and from 1 to 5 GHz, the highest frequency
swept there, at tt and ff with the same length. The cell is drawn at that point. At ff the W = 6 um points cannot
be simulated, because their 3 um fingers fall in a model bin that ngspice rejects at −40 °C.
`doc/div_sizing.csv` holds every grid point with its transient results, failures too. These figures are from one
whole run of `make div-sizing` on the code committed in 03ada87, outside CI, on the schematic with its wire-load
estimates.

![divider sizing](doc/img/div_sizing.png)

### Logic flow

`make flow` builds giera_logic through ORFS at `$FLOW_HOME` on sky130hd (`flow/config.mk`,
`flow/constraint.sdc` and the hooks beside them, with no copy of ORFS's scripts). slang reads `rtl/*.sv` as they
are, and the netlist is mapped against the slow view. clk125 is a generated clock on the output of a kit clock
buffer that `clock_buffer` instantiates under the SYNTHESIS define and the flow keeps with set_dont_touch. The
flow bench (`signoff/giera.toml`, bench flow) runs the same script in its own folder on 6 cores, times the routed
design in a session of its own at each view with that view's extraction rules, and fails on any unclocked
register or unconstrained endpoint that check_setup reports. The routed design's slack at each view, its cell
count and its area are in the datasheet.

The kit's sky130_fd_sc_hd Liberty has no view at 125 °C or 1.71 V. The slow view ss_100C_1v60 stands for the
design's ss corner at 1.71 V, and the fast view ff_n40C_1v95 for its ff corner at 1.89 V. Supply moves the
routed design far more than temperature does. On the routed design of 8e33711 (40 % utilisation), timed at
other views of the kit, the clk125 paths' setup slack went from −3.36 to +0.31 ns between ss_100C_1v40 and
ss_100C_1v60, but only from 3.582 to 3.568 ns between tt_025C_1v80 and tt_100C_1v80, and at 1.60 V the hot view
was the faster one, so the missing 0.11 V outweighs the missing 25 °C at the hot end. The fast view has the
design's coldest temperature and a higher supply, so it bounds ff at 1.89 V and −40 °C, and ff_100C_1v95 had more
hold slack there (0.189 ns against 0.164 ns). At the cold end (ss, 1.71 V, −40 °C) the cells slow down when cold.
On the routed design of 027a4fe, with the slow view's max-RC extraction, ss_n40C_1v60 gives −1.570 ns on clk125
and −0.015 ns on rx_clk, and ss_n40C_1v76 gives +1.238 and +0.254 ns. Linear interpolation to 1.71 V, a lower
bound because delay is convex in supply, gives at least +0.360 ns on the clk125 paths, above the slow view's
+0.300 ns, and at least +0.170 ns on the rx_clk paths, which is positive but up to 0.008 ns below the slow view's
+0.178 ns, so the slow view does not quite bound the rx_clk paths at the cold end. These view-to-view figures
were timed in scratch OpenSTA sessions, not in the flow bench.

The host's inputs (reg_addr, reg_wdata, reg_we) and outputs (reg_rdata, word, word_valid, gen_word) each take
25 % of the clk125 period, 2 ns, counted from a forwarded clock on the clk125 port. reg_rdata is a combinational
read of reg_addr, so the read path gets the remaining half of the period. rx_data's input delays are the demux
bench's window of 0.1 to 1.8 ns after the rising edge of rx_clk. dac_code and cal keep a bound of one clk125
period and no hold check, because they change only in training and every change is followed by the code wait.
rst_n has no timed path from its port, because it is released through synchronisers, and rx_word to raw_word has
a hold multicycle of one rx_clk period, because rx_word loads only where clk125 falls. doc/design_review.rst lists
each exception with its reason.

### Divider layout

`layout/cml_div.tcl` draws the divider in Magic with the kit's device generators. The latch is drawn once and
placed twice, the second copy flipped about the loop's axis, so the two latches are mirror images. From the bottom,
each latch holds the vss rail with a substrate tap, the 12-finger tail source, the clock pair, a second tap, the
track and hold pairs, and the two loads under the avdd rail. ckp and ckn each run across both latches to one inner
and one outer clock spine, so both carry the same wire. The loop crosses the axis on metal2 tracks over the loads,
reached by metal3 risers. Every port is labelled on metal in the top cell.

`signoff/cml_div.toml` (kind analog) checks the layout with the kit's KLayout deck and Magic's full rules, matches
it to the schematic with netgen, extracts its wiring capacitance and runs the divider bench on that netlist at
every corner. `signoff/giera.toml` names the same layout, so its lane, model and divider benches simulate the
extracted divider too. The schematic's wire-load estimates, 26 fF in all, were removed when the layout was drawn.
Antenna rules are not run, and the extraction holds no wire resistance. The planted fault `divider_contact` leaves
out the via between qb and the lower end of one load, and lvs must catch it.

The area, the wiring capacitance and the divider figures of the drawn cell at every corner are in the datasheet.

Rows that are not met yet, and every part of the design that is not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf cells, each device with the reason for its size, and `rx_lane.spice`, the hand-written lane above them |
| `rtl/` | giera_logic in SystemVerilog, one module a file, and `check.sh` (lint and synthesis) |
| `model/` | the model's equations: the channel, the pulse and level map (`pulse.py`), the peak-distortion and statistical eyes (`pda.py`), the voltage and timing budget (`budget.py`), the lane at the rx_data port (`afe.py`) and the PRBS patterns |
| `benches/` | ngspice block benches, `blocks/` with their result readers, `parts/` with the bench channel, `lane/` with the lane and model benches and their measurements, `flow/` with the flow bench and its report reader, and the divider sweep |
| `tb/` | the cocotb harness, the training runner that the lane and model benches call, the logic bench, and the training trace and margin scan runner with its plots |
| `layout/` | the Magic script that draws cml_div, and the script that draws the pictures of its layout and of the routed logic |
| `flow/` | the ORFS configuration, constraints and hooks of giera_logic |
| `tools/` | the divider sizing script, the datasheet's table generator, the script that signs off every configuration side by side, and the reader of each bench's wall time |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, register guide, design review, design failures, plots |
| `tests/` | unit tests of every measurement the project writes, `cases/` with the logic bench's model parameters and `faults/` with the planted faults |
