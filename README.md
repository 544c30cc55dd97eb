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
The SystemVerilog logic, giera_logic, captures rx_data on the falling edge of rx_clk, widens it to a 32-bit word
at 125 MHz, trains the six DAC codes from reset (offset trim with the CTLE inputs switched to the common mode,
then threshold adaptation on live data), locks a PRBS7 or PRBS15 checker and runs a vertical margin scan from its
registers.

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
                                         giera_logic: gearbox, sequencer, PRBS checker, registers, margin scan
                                         -> word[31:0] and clk125, dac_code[41:0] and cal back to the lane
```

The bench couples data and clock through 100 nF board capacitors on each side, so giera sets its own input
common modes. giera has no CDR. The bench sets the phase of its 2 GHz clock against the data from the lane's own
pulse response, less the clock path delay that the same run measures.

## Power-up and reset

The board capacitors charge through the bias dividers, so the pads reach their common modes slowly. A power-up
ramp of term and bias with 2 x 100 nF at ss and the driver's CM at 0 V brought the data pads within 20 mV of
vcm_rx after 1.93 ms and the clock pads within 20 mV of vcm_ck after 3.99 ms (a short ngspice run of those two
cells on their schematics). You must therefore hold rst_n low for at least 5 ms after avdd and IREF are valid.
The lock time counts from the release of rst_n. The powerup bench that measures this at every corner is not built
yet.

Training then takes 979 clk125 cycles (7.8 us) on the model of every corner: SETTLE, OFFSET (mid, lo and hi of
both halves by a 7-step binary search with cal asserted), THRESH (hi and lo placed midway between the level
medians found on live data) and LOCK. A warm restart keeps the codes and locks in 79 cycles. The registers, the
training states and their time-outs are described in [doc/registers.rst](doc/registers.rst).

## Getting started

You need the machine's tools on PATH (ngspice, xschem, iverilog, verilator, yosys, make, python3), the SKY130 PDK
under `$PDK_ROOT`, and the sign-off command `signoff`, which this project uses and does not ship. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. The Python packages (numpy, scipy, matplotlib, pytest and cocotb) are installed from
`requirements.txt` into `.venv` by make.

| Command | What it does |
|---|---|
| `make lane` | builds the netlists, trains the RTL on the model of the typical corner, runs the whole transistor lane with those codes and PRBS7, and draws its eye into `doc/img/eye_tt.png` (about 12 minutes) |
| `make check` | creates the Python environment, builds the netlists, lints and synthesises the logic, runs the unit tests and `signoff run` on every configuration in `signoff/` |

`make plots` runs the model bench at ss and ff and draws its statistical eye and bathtub into `doc/img` (about
5 minutes a corner). `make rtl-check` runs Verilator's lint and a yosys synthesis of the logic, which must report no latch and no
multiply driven net. `make afe-cases` rewrites the logic bench's model parameters in `tests/cases/` from the model
bench at each corner. `make channel` rewrites the channel's SPICE ladder and its loss plot from
`model/channel.py`, and `make div-sizing` reruns the divider sizing sweep and its large-signal confirmation.

## Results

The figures below come from the lane, model, logic and block benches of `signoff run signoff/giera.toml`, on the
schematic netlists of the leaf cells with the kit's models. None is from a layout yet. At each corner the lane
bench trains the RTL in Icarus on the model of that corner's nominal lane (no offsets, no noise) and reads the six
codes from its registers. It then runs the whole lane on transistors with those codes in two PRBS7 runs of 160
symbols side by side, the second one symbol later in the pattern, and compares 136 symbols of each from rx_data,
so each half sees all 127 positions of the pattern. That is 640 bits simulated a corner. A transistor run has no
noise, so a count of zero errors over a few hundred symbols proves no error rate.

| Figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| symbol errors over 272 PRBS7 symbols | 0 | 0 | 0 | 0 | lane, schematic |
| PRBS7 positions seen by each half | | 127, 127 | 127, 127 | 127, 127 | lane, schematic |
| codes trained by the RTL (lo, mid, hi of each half) | | 39 63 88, 39 63 88 | 36 63 91, 36 63 91 | 39 63 87, 39 63 87 | lane, model |
| smallest of the three eyes at the slicer inputs (mV) | ≥ 50 at ss | 120.4 | 127.9 | 69.5 | lane, schematic |
| sampling margin, transistors (mV) | | 56.0 | 57.2 | 31.2 | lane, schematic |
| sampling margin, model at the same codes, symbols and instants (mV) | | 59.8 | 56.3 | 30.8 | lane, model |
| model against transistors on the sampling margin (%) | ≤ 20 | 6.7 | 1.4 | 1.4 | lane |
| reset to PRBS7 lock, worst of five seeds (us) | ≤ 25 | 7.83 | 7.83 | 7.83 | model |
| warm restart to lock with the codes kept (us) | ≤ 2, stretch | 0.63 | 0.63 | 0.63 | model |
| energy of the analog blocks with clock buffers (pJ/bit) | ≤ 13 at tt | 4.92 | 4.55 | 5.30 | lane, schematic |
| avdd and dvdd power (mW) | | 19.7, 0.66 | 18.2, 0.61 | 21.2, 0.70 | lane, schematic |
| pulse cursor h0 at the slicer input | | 0.645 | 0.847 | 0.547 | lane, schematic |
| sum of the other cursors' magnitudes, to h20 | | 0.126 | 0.183 | 0.159 | lane, schematic |
| peak-distortion eye, 2a (h0 − 3 Σ\|h_k\|) (mV) | | 71.4 | 79.4 | 18.8 | lane, schematic |
| bench clock to slicer clock delay, modulo 500 ps (ps) | | 299.6 | 365.9 | 235.1 | lane, schematic |
| symbol sampling to its rx_data capture edge (ns) | | 6.82 | 6.93 | 6.75 | lane, schematic |
| DAC step at the corner, fitted (mV) | | 6.84 | 8.20 | 5.76 | lane, schematic |
| CTLE boost at 1 GHz over DC (dB) | ≥ 6 at ss | 5.80 | 6.91 | | ctle bench, schematic |
| channel loss at 1 GHz with pads (dB) | 8.0 to 8.5 | 8.25 | | | channel bench |

The model bench trains the RTL on the model of each corner five more times, with slicer offsets drawn from a
normal distribution of 20 mV sigma and 2 mV rms of noise a decision, both stated assumptions of the model, with
seeds 1 to 5. Every training locked in 979 clk125 cycles. A training that ends in a time-out would count as
25.088 us, the longest training before STATUS reports it. The logic bench runs 20 self-checking cases in
Icarus around the model of each corner, among them cold training, PRBS15, a slicer offset beyond the DAC's reach on
lo and on hi in each polarity, the outer level at 300 mV, the margin scan at the model's latency and at 2 cycles
more, the registers, the error counter, reset in each training state, rx_data changing 0.1 to 1.8 ns after the
rising edge of rx_clk and the reset test that fails on any unknown output. All 20 pass. The planted faults
ctle_degeneration, dac_sign and prbs15_tap must each be caught by the row they aim at.

The model's four levels, from a pulse and a short PRBS7 run of the characterisation, match the transistors'
PRBS7 means within 7.2 mV at tt, 1.4 mV at ss and 2.3 mV at ff (lane bench, model against schematic). The peak-distortion eye at ff is below the 50 mV
that a budget with a trimmed offset needs, which stays open in `signoff/pending` with the CTLE's gain over the
corners.

The eye below is the slicer input at typical, folded on the slicers' sampling instants, from the lane bench at tt.
The dashed lines are the thresholds that the RTL trained on the model. The sampling instant sits on the pulse peak.

![eye at typical](doc/img/eye_tt.png)

The divider's latch was sized by `tools/div_sizing.py` and the transient runs of
`benches/divider_sweep/run_sweep.py`, the two steps that `make div-sizing` runs (the target itself was not run
whole). The bound of Eq. (1) peaks at W = 5 um and R = 627 ohm
(7.96 GHz at ss), where the latch's loop gain is about 1, and that point does not divide in transient at ss. The
latch uses the highest bound among the points that transient runs confirm, W = 8 um and R = 785 ohm at 125 °C
(6.57 GHz), which divides from 1 to 12 GHz at ss. `doc/div_sizing.csv` holds every grid point with its
transient result, failures too. Those transient runs were made while each latch still had one load 4 % longer to
start the loop. Both loads are now equal and every transient deck starts the divider with an `.ic` on the first
latch's outputs. The chosen point was run again that way at ss (`benches/divider_sweep/run_sweep.py --corner ss
--points 8:750`) and divides at 1, 2, 2.6, 4, 6, 8, 10 and 12 GHz. The rest of the grid was not run again.

![divider sizing](doc/img/div_sizing.png)

![channel loss](doc/img/channel_loss.png)

Rows that are not met yet, and every part of the design that is not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf cells, each device with the reason for its size, and `rx_lane.spice`, the hand-written lane above them |
| `rtl/` | giera_logic in SystemVerilog, one module a file, and `check.sh` (lint and synthesis) |
| `model/` | the model's equations: the channel, the pulse and level map (`pulse.py`), the peak-distortion and statistical eyes (`pda.py`), the voltage and timing budget (`budget.py`), the lane at the rx_data port (`afe.py`) and the PRBS patterns |
| `benches/` | ngspice block benches, `blocks/` with their result readers, `parts/` with the bench channel, `lane/` with the lane and model benches and their measurements, and the divider sweep |
| `tb/` | the cocotb harness, the training runner that the lane and model benches call, and the logic bench |
| `tools/` | the divider sizing script |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | register guide, design review, design failures, plots |
| `tests/` | unit tests of every measurement the project writes, `cases/` with the logic bench's model parameters and `faults/` with the planted faults |
