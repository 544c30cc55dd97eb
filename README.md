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
matched dummy load. The divider's input pair and load are sized from the latch's small-signal unity-gain bound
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

## Results

Every binding row of the specification is met. The figures come from one whole `.ci/run` on a clean clone of
commit 027a4fe, with the kit's models. cml_div is the netlist extracted from its layout (wiring capacitance, no
wire resistance) and every other block is its schematic with the wire-load estimates drawn in it, which the From
column calls "schematic". The lane runs carry PRBS7 on transistors through the channel, 592 bits a corner, and
compare the received symbols with those sent. A count of zero errors over a few hundred symbols proves no error
rate, so the error rates below are the model's estimates. The logic's figures are from the routed design at the
kit's ss_100C_1v60 and ff_n40C_1v95 views (see Logic flow below).

| Row | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| PRBS7 symbol errors | 0 | 0 | 0 | 0 | lane, schematic |
| PRBS7 symbols compared | ≥ 254 | 272 | 272 | 272 | lane, schematic |
| smallest eye at the slicer inputs (mV) | ≥ 50 at ss | 165.5 | 168.9 | 129.4 | lane, schematic |
| energy of the analog blocks with clock buffers (pJ/bit) | ≤ 13 at tt | 5.13 | 4.76 | 5.51 | lane, schematic |
| model against transistors on the sampling margin (%) | ≤ 20 | 0.9 | 0.5 | 0.1 | lane, model and schematic |
| divider output over input period, 2.6 GHz | 1.99 to 2.01 at ss | 2.0000 | 2.0000 | 2.0000 | divider, extracted |
| slicer offset after trim, worst of 20 samples (mV) | ≤ 15 | 7.25 | | | offset, schematic |
| threshold DAC reach, the smaller end (mV) | ≥ 280 | 445.7 | 517.5 | 376.9 | dac, schematic |
| largest threshold DAC step (mV) | ≤ 10 | 7.08 | 8.23 | 5.98 | dac, schematic |
| smallest threshold DAC step (mV) | ≥ 0 | 6.57 | 7.55 | 5.59 | dac, schematic |
| smallest DAC step over 20 mismatch samples (mV) | ≥ 0 | 4.09 | | | dac_mismatch, schematic |
| CTLE boost at 1 GHz over DC (dB) | ≥ 6 at ss | | 8.73 | | ctle, schematic |
| channel loss at 1 GHz with pads (dB) | 8.0 to 8.5 | 8.25 | | | channel |
| reset to PRBS7 lock, worst of five seeds (µs) | ≤ 25 | 8.41 | 8.41 | 8.41 | model |
| timing margin at 1e-12, smallest eye (UI), stretch | ≥ 0.3 | 0.596 | 0.548 | 0.577 | model |
| warm restart to lock (µs), stretch | ≤ 2 | 0.648 | 0.648 | 0.648 | model |
| logic bench failures, of 24 cases | 0 | 0 | | | logic bench, RTL |
| worst setup slack of the routed logic (ns) | ≥ 0 | 0.178 | | | flow, routed |
| worst hold slack of the routed logic (ns) | ≥ 0 | 0.154 | | | flow, routed |
| worst pad or CTLE gate at the stated CM steps (V), project row | ≤ 1.95 | 1.897 | 1.859 | 1.939 | powerup, schematic |
| violations after detailed routing | 0 | 0 | | | flow, routed |

The slack rows are the worse of the slow and fast views, so they stand in the tt column. That run took 1407 s of
wall time and 132.6 CPU-minutes on 8 cores, within CI's aim of 30 minutes and 150 CPU-minutes, with a helper's
last ngspice run beside it for its first minutes. `signoff/giera.toml` signed off (SIGNOFF PASS) in 1367 s, of
which the faults took 198 s, and `signoff/cml_div.toml` in 235 s. The flow bench took 831 s and the lane benches
998, 980 and 1166 s at tt, ss and ff. CI prints the wall time of every bench, corner and fault.

## Power-up and reset

The board capacitors charge through the bias dividers, so the pads reach their common modes slowly. The powerup
bench ramps avdd and IREF from zero in 10 us with the driver's CM at 0 V and at 1.6 V. vcm_rx, vcm_ck and the
pad CMs stay within 20 mV of their final values after 3458, 3994 and 2982 us at tt, ss and ff,
and the clock pads settle last. You must therefore hold rst_n low for at least 5 ms after avdd and IREF are valid.
The lock time counts from the release of rst_n.

When the link partner turns its driver on after giera is up, a step of its CM passes the board capacitors whole
and lifts the pads until the bias dividers recharge them. Every data and clock pad carries the kit's diodes to
avdd and vss (pad_esd). A diode to avdd conducts only near avdd plus a diode drop, so the 1.95 V to which the
1.8 V devices are rated (SkyWater PDK documentation, Device Details, 1.8V NMOS FET) is kept by a limit on the
step. With avdd up, the partner's data CM may step from 0 V by at most 0.29 V, and the bench clock's CM by at
most 0.60 V. The powerup bench finds the largest steps at every corner with the driver at its top level and the
clock at its crest, and the stated limits are ff's less 10 mV of margin.

| Powerup bench, schematic | tt | ss | ff |
|---|---|---|---|
| largest data CM step within 1.95 V (V) | 0.353 | 0.408 | 0.300 |
| largest clock CM step within 1.95 V (V) | 0.653 | 0.691 | 0.616 |
| worst pad or CTLE gate at the stated steps (V), pad_rating ≤ 1.95 | 1.897 | 1.859 | 1.939 |
| worst pad or CTLE gate after a 1.6 V step (V) | 2.73 | 2.42 | 2.94 |
| recovery within 20 mV after the 1.6 V step (us), cm_step_recover ≤ 5000 | 1321 | 1436 | 1160 |

A 1.6 V step is outside the rating. Release rst_n or a warm restart no earlier than 5 ms after the partner's
driver is on. These figures are from the powerup bench in the CI run named under Results.

Training then takes 1051 clk125 cycles (8.4 us) on the model of every corner: SETTLE, OFFSET (mid, lo and hi of
both halves by a 7-step binary search with cal asserted), THRESH (hi and lo placed midway between the level
medians found on live data) and LOCK. A warm restart keeps the codes and locks in 81 cycles. The registers, the
training states and their time-outs are described in [doc/registers.rst](doc/registers.rst).

The divider needs a strong, fast clock. At ss it divided a 2.6 GHz clock of 0.3 V per side open circuit, but
not one of 0.2 V per side, nor a 0.5 GHz clock of 0.4 V per side (scratch copies of the divider bench, on the
schematic and again on the extracted layout). The bench clock is 0.4 V per side at 2 GHz.

## Getting started

You need the machine's tools on PATH (ngspice, xschem, magic, iverilog, verilator, yosys, make, python3), the SKY130 PDK
under `$PDK_ROOT`, and the sign-off command `signoff`, which this project uses and does not ship. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. The Python packages (numpy, scipy, matplotlib, pytest and cocotb) are installed from
`requirements.txt` into `.venv` by make.

| Command | What it does |
|---|---|
| `make lane` | builds the netlists, trains the RTL on the model of the typical corner, runs the whole transistor lane with those codes and PRBS7, and draws its eye into `doc/img/eye_tt.png` (about 12 minutes) |
| `make check` | creates the Python environment, builds the netlists and the divider layout, lints and synthesises the logic, runs the unit tests, and runs `signoff run` on every configuration in `signoff/` side by side with the unit tests (giera on 8 jobs, whose flow bench routes on 6 threads, and cml_div on 1), printing the wall time of each and of the whole |

`make plots` runs the model bench at ss and ff and draws its statistical eye and bathtub into `doc/img` (about
5 minutes a corner). `make rtl-check` runs Verilator's lint and a yosys synthesis of the logic, which must report no latch and no
multiply driven net. `make afe-cases` rewrites the logic bench's model parameters in `tests/cases/` from the model
bench at each corner. `make channel` rewrites the channel's SPICE ladder and its loss plot from
`model/channel.py`, and `make div-sizing` reruns the divider sizing sweep and its large-signal confirmation.
`make layout` draws the divider into `build/layout` (GDS and Magic cells, never committed), and `make layout-plot`
draws `doc/img/cml_div_layout.png` from that GDS with KLayout's Python module (`$PYTHON_EXE`). `make flow` builds the
logic through ORFS into `build/flow` (about 15 minutes on 6 cores) and `make flow-plot` draws its layout.
`make digital-load` measures, at every corner, the clock load of both clock buffers and the input charge of the
lane's digital cells, which the front-end deck of the lane and model benches takes in their place (about 6 minutes
on 3 cores). The I buffer carries three slicers and 17 TSPC stages on each phase, and the Q buffer carries ckload.

| Clock load, charge over a rail-to-rail edge (fF) | tt | ss | ff |
|---|---|---|---|
| I buffer, ck_e | 124.6 | 123.8 | 126.6 |
| I buffer, ck_o | 113.2 | 112.1 | 115.3 |
| ckload, ck | 124.5 | 142.2 | 108.2 |
| ckload, ckb | 113.1 | 129.3 | 98.1 |

ckload's MIM capacitors are matched at tt. They follow the kit's cap corner (+15 % at ss, −15 % at ff), while the
gate charge they stand for moves by less than 2 %. The divider bench loads ck_e and ck_o with 125 and 113 fF.
The table is from one run of `make digital-load` on the schematics committed in 027a4fe, outside CI.

## Characterisation

The figures below come from the CI run of 8e33711 unless a paragraph names another. The CI run of 027a4fe, after
the pad diodes and the matched ckload, gave the results table above and moved the model bench's peak-distortion
eyes and budgets by at most 0.8 mV (pda_eye 146.4, 138.0 and 112.3 mV, budget_eye 118.9, 100.3 and 86.2 mV). cml_div is the netlist
extracted from its layout, with wiring capacitance and no wire resistance, in every bench of both configurations.
Every other block is its schematic netlist with the wire-load estimates drawn in it. In the From column,
"schematic" stands for that mix. At each corner the lane bench trains the RTL in Icarus on the model of that corner's nominal lane
(no offsets, no noise) and reads the six codes from its registers. It then runs the whole lane on transistors with
those codes in one PRBS7 run of 296 symbols and compares 272 of them from rx_data. PRBS7's period is odd, so each
half sees all 127 positions of the pattern. That is 592 bits
simulated a corner. The pulse response, level run and clock delay that set the model's parameters and the bench
clock's phase come from a front-end deck, the lane without its decoders, retime flops, TSPC divider and shift
registers, whose input charge (`make digital-load`) stands on the slicer clocks and outputs. The whole lane's
slicer clock delay in the PRBS runs differed from the front end's by 0.22, 0.16 and 0.23 ps at tt, ss and ff.

| Figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| symbol errors over 272 PRBS7 symbols | 0 | 0 | 0 | 0 | lane, schematic |
| PRBS7 positions seen by each half | 127 | 127, 127 | 127, 127 | 127, 127 | lane, schematic |
| codes trained by the RTL (lo, mid, hi of each half) | | 36 63 91, 36 63 91 | 34 63 92, 34 63 92 | 36 63 91, 36 63 91 | lane, model |
| smallest of the three eyes at the slicer inputs (mV) | ≥ 50 at ss | 166.1 | 168.9 | 129.6 | lane, schematic |
| sampling margin, transistors (mV) | | 77.9 | 79.8 | 64.1 | lane, schematic |
| sampling margin, model at the same codes, symbols and instants (mV) | | 78.1 | 78.9 | 64.3 | lane, model |
| model against transistors on the sampling margin (%) | ≤ 20 | 0.3 | 1.1 | 0.3 | lane |
| energy of the analog blocks with clock buffers (pJ/bit) | ≤ 13 at tt | 5.13 | 4.76 | 5.51 | lane, schematic |
| avdd and dvdd power (mW) | | 20.3, 0.70 | 18.8, 0.66 | 21.8, 0.74 | lane, schematic |
| pulse cursor h0 at the slicer input | | 0.719 | 0.906 | 0.616 | front end, schematic |
| sum of the other cursors' magnitudes, to h20 and with the tail | | 0.043, 0.057 | 0.128, 0.130 | 0.063, 0.066 | front end, schematic |
| mid-band gain at 1 MHz, the sum of every cursor | | 0.702 | 0.794 | 0.655 | model bench's front-end .ac, schematic |
| bench clock to slicer clock delay, modulo 500 ps (ps) | | 321.5 | 390.2 | 253.4 | front end, schematic |
| symbol sampling to its rx_data capture edge (ns) | | 6.83 | 6.94 | 6.76 | lane, schematic |

The model bench repeats the lane's characterisation and training at each corner, takes the noise from .noise runs
of the CTLE with its six slicers in reset and their DACs as load (integrated to 10 GHz) and of the clock buffer,
and adds an assumed 1 mV rms of slicer noise and 1.0 ps rms of bench clock jitter. Its budget takes a trimmed
offset of one DAC step of the corner and half a step of placement from each side of every threshold, and the outer
eyes' compression from the level map. Its training runs draw slicer offsets of 30 mV sigma and 2 mV rms of noise a
decision, both stated assumptions of the model, with seeds 1 to 5. A training that ends in a time-out would count
as 25.12 us, the longest training before STATUS reports it. Every error rate below is an estimate.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| reset to PRBS7 lock, worst of five seeds (us) | ≤ 25 | 8.41 | 8.41 | 8.41 |
| warm restart to lock with the codes kept (us) | ≤ 2, stretch | 0.648 | 0.648 | 0.648 |
| peak-distortion eye, 2a (h0 − 3 Σ\|h_k\|) (mV) | ≥ 50 | 146.4 | 137.2 | 111.6 |
| statistical eye at 1e-12, smallest (mV) | | 145.5 | 129.8 | 108.3 |
| voltage budget of the smallest eye at 1e-12 (mV) | > 0 | 118.9 | 99.6 | 86.2 |
| timing margin of the smallest eye at 1e-12 (UI) | ≥ 0.3, stretch | 0.596 | 0.548 | 0.578 |
| noise at the slicer input, CTLE, DAC and slicer (mV rms) | | 1.34 | 1.47 | 1.27 |
| clock jitter, buffer and bench clock (ps rms) | | 1.72 | 2.24 | 1.47 |

The block benches load every block with its next stage and drive it through a real source impedance.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| CTLE boost at 1 GHz over DC, six slicers and their DACs as load (dB) | ≥ 6 at ss | | 8.73 | | ctle |
| threshold DAC reach, the smaller end, as the slicer sees it (mV) | ≥ 280 | 445.7 | 517.5 | 376.9 | dac |
| largest and smallest DAC step (mV) | ≤ 10, ≥ 0 | 7.08, 6.57 | 8.23, 7.55 | 5.98, 5.59 | dac |
| DAC CM against the CTLE output, worst code (mV) | ≤ 20 | 3.6 | 6.5 | 5.5 | dac |
| DAC settling after a full-scale step (ns) | ≤ 11 | 7.55 | 10.21 | 5.60 | dac |
| smallest DAC step over 20 mismatch samples (mV) | ≥ 0 | 4.09 | | | dac_mismatch |
| slicer offset after trim, worst of 20 samples (mV) | ≤ 15, and ≤ 7.34 | 6.75 | | | offset |
| raw slicer offset, sigma of 20 samples (mV) | ≤ 30 | 27.8 | | | offset |
| divider output over input period, 2.6 GHz, extracted | 1.99 to 2.01 at ss | 2.0000 | 2.0000 | 2.0000 | divider |
| divider I/Q skew, extracted (ps) | ≤ 10 | 0.369 | 0.436 | 0.317 | divider |
| rx_clk rising edge to rx_data change, earliest and latest (ns) | 0.1 to 1.8 | 0.344, 0.377 | 0.458, 0.475 | 0.255, 0.321 | demux |
| power-up settle of the input CMs (us) | ≤ 5000 | 3458 | 3994 | 2982 | powerup |
| recovery after a 1.6 V CM step of the link partner (us) | ≤ 5000 | 1338 | 1498 | 1166 | powerup |
| channel loss at 1 GHz with pads (dB) | 8.0 to 8.5 | 8.25 | | | channel |

The logic bench runs 24 self-checking cases in Icarus around the model of each corner, among them cold training,
PRBS15, a slicer offset beyond the DAC's reach on lo and on hi in each polarity, the outer level at 300 mV, the
margin scan at the model's latency and at 2 cycles more, the registers, the error counter, reset in each training
state, rx_data changing 0.1 to 1.8 ns after the rising edge of rx_clk and the reset test that fails on any unknown
output, and four cases of the PRBS generator: its words against model/prbs.py in both patterns, a loopback
of gen_word through the model of tt in PRBS7 and of ss in PRBS15 that the checker locks on with no error, and 16
errors planted in the loopback that ERRCNT counts exactly. All 24 pass. The planted faults ctle_degeneration (at ctle_boost), dac_sign (at lock_time_nominal, the model bench's
nominal training at tt, which it turns into a time-out of 25.12 us) and prbs15_tap (at logic_prbs15) must each be
caught by the row they aim at, and divider_contact by the lvs check of `signoff/cml_div.toml`. All four were caught.

The eye below is the slicer input at typical, folded on the slicers' sampling instants, from the lane bench at tt
of the same run. The dashed lines are the thresholds that the RTL trained on the model. The statistical eye at ss
and the bathtub at ff are from the model bench of the CI run of 44b7c56, before the model's parameters came from
the front-end deck (`make plots` draws them at ss and ff).

![eye at typical](doc/img/eye_tt.png)

![statistical eye at ss](doc/img/stat_eye_ss.png)

![bathtub at ff](doc/img/bathtub_ff.png)

The divider's latch is sized by `tools/div_sizing.py` and confirmed by the transient runs of
`benches/divider_sweep/run_sweep.py`, both run by `make div-sizing` (about 11 minutes on 3 jobs, run whole). A
point divides at a frequency when every edge of both outputs, counted with the divider bench's ±50 mV hysteresis,
lies within a quarter input period of a grid of two input periods from 16 to 39 input periods, and each output
keeps 100 mV at its best sampling phase. The sweep runs the cell with its two-finger input pairs, as drawn. The
bound of Eq. (1) peaks at W = 6 um and R = 468 ohm (9.91 GHz at ss), which was not run in transient. The highest
bound among the points that divide at every swept frequency at ss is W = 8 um and R = 944 ohm at 125 °C
(7.00 GHz), which divides from 1 to 14 GHz at ss and from 1 to 5 GHz at tt and ff.

The cell is still drawn at W = 8 um and R = 785 ohm, the point that the sweep chose before it counted edges and
before the input pairs had two fingers. It divides from 1.5 to 14 GHz at ss, and at 1 GHz its outputs toggle in
bursts (44 edges where 23 are due), so it fails there. The lane's 2 GHz clock and the 2.6 GHz row are inside its
range. Redrawing the loads at 944 ohm stays open in `signoff/pending` (divider_point). At ff the W = 6 um points
cannot be simulated, because their 3 um fingers fall in a model bin that ngspice rejects at −40 °C.
`doc/div_sizing.csv` holds every grid point with its transient result, failures too. These figures are from one
whole run of `make div-sizing` on the code committed in 027a4fe, outside CI, on the schematic with its wire-load
estimates.

![divider sizing](doc/img/div_sizing.png)

### Logic flow

`make flow` builds giera_logic through ORFS at `$FLOW_HOME` on sky130hd (`flow/config.mk`,
`flow/constraint.sdc` and the hooks beside them, with no copy of ORFS's scripts). slang reads `rtl/*.sv` as they
are, and the netlist is mapped against the slow view. clk125 is a generated clock on the output of a kit clock
buffer that `clock_buffer` instantiates under the SYNTHESIS define and the flow keeps with set_dont_touch. The
flow bench (`signoff/giera.toml`, bench flow) runs the same script in its own folder on 6 cores, times the routed
design in a session of its own at each view with that view's extraction rules, and fails on any unclocked
register or unconstrained endpoint that check_setup reports. `make flow-plot` draws `doc/img/logic_layout.png`
from the routed GDS.

| Figure | slow | fast |
|---|---|---|
| setup slack (ns) | 0.178 | 0.294 |
| hold slack (ns) | 0.351 | 0.154 |
| standard cells, without taps and fillers | 6518 | |
| core area (um²) | 104087 | |
| violations after detailed routing, antenna violations | 0, 0 | |
| wall time and CPU time of the flow (s) | 831, 2099 | |

The figures are from the flow bench of the CI run of 027a4fe (50 % utilisation, placement density 0.60, 6
threads), and the picture below is drawn from the routed GDS of that run.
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

![logic layout](doc/img/logic_layout.png)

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

| Figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| area of the drawn divider (um²) | | 1039.6 | | | lvs, layout |
| wiring capacitance, every net (fF) | | 146.3 | | | pex, extracted |
| wire-load estimates of the schematic, removed (fF) | | 26 | | | schematic |
| output over input period, 2.6 GHz | 1.99 to 2.01 | 2.0000 | 2.0000 | 2.0000 | divider, extracted |
| output over input period, 2.6 GHz | | 2.0000 | 2.0000 | 2.0000 | divider, schematic |
| I/Q skew (ps) | ≤ 10 | 0.369 | 0.436 | 0.317 | divider, extracted |
| I/Q skew (ps) | | 0.002 | 0.004 | 0.002 | divider, schematic |

The layout and extracted figures are from the cml_div configuration of the same CI run, and its own divider
figures equal those of giera's divider bench. The schematic rows are from `signoff sim signoff/cml_div.toml divider
--schematic` at each corner, on the schematic without its wire loads. In the extracted netlist each output
carries 11.1 to 11.9 fF of wiring, counting its coupling to every other net, against the schematic's estimate of
3 fF, and ckp and ckn carry 11.1 and 11.0 fF, so the loop is slower but stays balanced. Scratch copies of the
divider bench at ss, with the bench clock's 0.4 V per side at 4, 6, 8 and 10 GHz, divided by two on the extracted
netlist as on the schematic.

![cml_div layout](doc/img/cml_div_layout.png)

![channel loss](doc/img/channel_loss.png)

Rows that are not met yet, and every part of the design that is not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf cells, each device with the reason for its size, and `rx_lane.spice`, the hand-written lane above them |
| `rtl/` | giera_logic in SystemVerilog, one module a file, and `check.sh` (lint and synthesis) |
| `model/` | the model's equations: the channel, the pulse and level map (`pulse.py`), the peak-distortion and statistical eyes (`pda.py`), the voltage and timing budget (`budget.py`), the lane at the rx_data port (`afe.py`) and the PRBS patterns |
| `benches/` | ngspice block benches, `blocks/` with their result readers, `parts/` with the bench channel, `lane/` with the lane and model benches and their measurements, `flow/` with the flow bench and its report reader, and the divider sweep |
| `tb/` | the cocotb harness, the training runner that the lane and model benches call, and the logic bench |
| `layout/` | the Magic script that draws cml_div, and the script that draws the pictures of its layout and of the routed logic |
| `flow/` | the ORFS configuration, constraints and hooks of giera_logic |
| `tools/` | the divider sizing script, the script that signs off every configuration side by side, and the reader of each bench's wall time |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | register guide, design review, design failures, plots |
| `tests/` | unit tests of every measurement the project writes, `cases/` with the logic bench's model parameters and `faults/` with the planted faults |
