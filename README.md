# giera

giera is a 2 GBd PAM4 receiver slice (4 Gb/s) for the ports of a network switch or retimer, on SKY130 at
1.8 V ±5 % from −40 to 125 °C. It takes the pad pair of a port through a poly termination and a
source-degenerated CTLE to six StrongARM slicers, three for each half-rate phase, whose reference pairs are set
by 7-bit current DACs. Thermometer-to-Gray decoders and four 1:4 demultiplexers give rx_data[15:0] at 250 MHz.
A CML divide-by-two, two CML D-latches in a loop, turns a 2 GHz differential bench clock into quadrature 1 GHz
phases. The in-phase pair is buffered to the CMOS slicer clocks ck_e and ck_o, and the quadrature pair drives a
matched dummy load. The divider's input pair and load are sized from the latch's small-signal unity-gain bound
("Design and Optimization of CMOS Current Mode Logic Dividers", Section IV, Eq. (1)) by `tools/div_sizing.py`.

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
```

The bench couples data and clock through 100 nF board capacitors on each side, so giera sets its own input
common modes. giera has no CDR. The bench sets the phase of its 2 GHz clock against the data from the lane's own
pulse response, less the clock path delay that the same run measures.

## Getting started

You need the machine's tools on PATH (ngspice, xschem, make, python3), the SKY130 PDK under `$PDK_ROOT`, and the
sign-off command `signoff`, which this project uses and does not ship. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | builds the netlists, runs the whole transistor lane at the typical corner with PRBS7, and draws its eye into `doc/img/eye_tt.png` |
| `make check` | creates the Python environment, builds the netlists, runs the unit tests and `signoff run` on every configuration in `signoff/` |

`make channel` rewrites the channel's SPICE ladder and its loss plot from `model/channel.py`, and `make div-sizing`
reruns the divider sizing sweep and its large-signal confirmation.

## Results

Every figure below is from a run of `signoff run signoff/giera.toml` (its lane bench or block bench, as named) on
the schematic netlists of the leaf cells with the kit's models. None is from a layout yet, and none is from the
model. The lane's DAC codes are stand-ins computed by the lane bench from the corner's own pulse response and
settled levels, with outer thresholds midway between the level estimates, no offsets and no noise, because the
logic that trains them does not exist yet. A transistor run has no noise, so a count of zero errors over a few
hundred symbols proves no error rate.

The lane figures come from the lane bench of `signoff run signoff/giera.toml`, which runs the whole lane on
transistors at each corner: 330 PRBS7 symbols (660 bits) are simulated and the last 304 are compared from
rx_data, 152 on each half, so each half sees all 127 positions of the pattern.

| Figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| symbol errors over 304 PRBS7 symbols | 0 | 0 | 0 | 0 | lane, schematic |
| smallest of the three eyes at the slicer inputs (mV) | ≥ 50 at ss | 122.1 | 150.5 | 71.3 | lane, schematic |
| energy of the analog blocks with clock buffers (pJ/bit) | ≤ 13 at tt | 4.93 | 4.55 | 5.31 | lane, schematic |
| avdd and dvdd power (mW) | | 19.7, 0.66 | 18.2, 0.61 | 21.3, 0.70 | lane, schematic |
| pulse cursor h0 at the slicer input | | 0.648 | 0.843 | 0.543 | lane, schematic |
| sum of the other cursors' magnitudes | | 0.115 | 0.193 | 0.137 | lane, schematic |
| peak-distortion eye, 2a (h0 − 3 Σ\|h_k\|) (mV) | | 81.2 | 70.8 | 35.4 | lane, schematic |
| bench clock to slicer clock delay, modulo 500 ps (ps) | | 300.6 | 366.6 | 235.6 | lane, schematic |
| DAC step at the corner, fitted (mV) | | 6.84 | 8.20 | 5.76 | lane, schematic |
| CTLE boost at 1 GHz over DC (dB) | ≥ 6 at ss | 5.80 | 6.91 | | ctle bench, schematic |
| channel loss at 1 GHz with pads (dB) | 8.0 to 8.5 | 8.25 | | | channel bench |

The eye below is the slicer input at typical, folded on the slicers' sampling instants, from `make lane`. The
dashed lines are the stand-in thresholds. The sampling instant sits on the pulse peak, which lies about 60 ps
after the eye's widest opening, so a phase scan will find margin that this fixed phase leaves unused.

![eye at typical](doc/img/eye_tt.png)

The divider's latch was sized by `tools/div_sizing.py` and the transient runs of `benches/divider_sweep/run_sweep.py`, the two steps that `make div-sizing` runs (the target itself was not run whole). The bound of Eq. (1) peaks at W = 5 um and R = 627 ohm
(7.96 GHz at ss), where the latch's loop gain is about 1, and that point does not divide in transient at ss. The
latch uses the highest bound among the points that transient runs confirm, W = 8 um and R = 785 ohm at 125 °C
(6.57 GHz), which divides from 1 to 12 GHz at ss. `doc/div_sizing.csv` holds every grid point with its
transient result, failures too.

![divider sizing](doc/img/div_sizing.png)

![channel loss](doc/img/channel_loss.png)

Rows that are not met yet, and every part of the design that is not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf cells, generated by `tools/schematics` (`make schematics`), and `rx_lane.spice`, the hand-written lane above them |
| `benches/` | ngspice block benches, and `parts/` with the bench channel |
| `model/` | the channel model, the lane bench (`lane.py`) and its measurements |
| `tools/` | the divider sizing sweep and the schematic generator, which holds every device size with its reason |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
| `tests/` | unit tests of every measurement the project writes, and `faults/` with the planted faults |
