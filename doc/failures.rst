Design failures
===============

Each failure met while designing giera, with its cause and the fix taken. The newest entries are last.
Every figure here comes from an ngspice run of the schematic netlists with the kit's models, with the drawn
divider extracted wherever the run includes it (the lane, divider, clock-path and pi decks): a block's own
testbench at the corner it names, the lane bench's runs for the lane, the divider sweep, or the channel's own
bench. The logic flow entries come from ORFS runs of the routed layout. An entry that compares the model with the transistors says so. The cml_div layout entries come from
Magic's full DRC rules, run on the GDS that ``make layout`` writes, and from the checks of ``signoff/cml_div.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Block
     - Symptom
     - Cause
     - Fix
   * - channel bench
     - ``.meas ac ... find vdb(outp,outn)`` failed in batch mode with "can't parse 'vd'" and no AC data.
     - The batch measure parser does not take a two-node ``vdb()``.
     - The bench probes the pair difference on one node and saves that node.
   * - channel bench
     - A measure on ``vdb(diff)`` still found no AC data.
     - With only ``vdb()`` in the measures, ngspice saved no vectors.
     - ``.save v(diff)`` was added.
   * - channel
     - The first fit gave 59 ohm of characteristic impedance at 1 GHz.
     - The inductance inside the skin-effect branches was not counted.
     - The branches' inductance at 1 GHz is subtracted from the series L, as the dielectric branches' capacitance
       already was from C.
   * - term
     - One side read 197 ohm instead of 49 ohm with four legs in parallel.
     - ``res_high_po_5p73`` given both mult=4 and m=4, as its symbol writes them, did not put the legs in parallel.
     - The legs are ``res_high_po`` W=5.73 with mult=4, which reads 50.05 ohm at tt.
   * - ctle
     - The output CM was 1.345 V at tt, 45 mV high.
     - The tail mirror sat at 0.28 V of drain voltage and gave 1.82 mA instead of 2 mA.
     - The pair was widened from W=40 to W=120 (tail at 0.37 V, 1.88 mA) and the load set to 265 ohm, which holds
       the 0.5 V drop.
   * - ctle bench
     - The boost read 9.61 dB where the response showed 9.72 dB.
     - In .ac, ``v()`` in a measure takes the real part.
     - The bench measures ``vm()``.
   * - demux14
     - Every word read 1111.
     - SPICE ignores case, so the internal net ``S1_b`` and the stage output ``s1_b`` were one net.
     - The internal nets were renamed.
   * - lane bench
     - A 30 ns characterisation run of the lane had not finished after 15 minutes.
     - ngspice caps its time step at the print step, so ``tran 1p`` forced 1 ps steps over 1,500 devices.
     - The lane runs with a 10 ps print step. The whole lane then takes about 10 s of CPU a nanosecond, so its
       166 ns PRBS run takes about 28 minutes.
   * - lane bench
     - The settled levels at the slicer input were 0, 191, 394 and 613 mV instead of about ±290 and ±100 mV.
     - The board capacitors charged at the operating point to the driver's first symbol, so that level became the
       lane's zero.
     - The driver idles at its CM until the first symbol.
   * - ctle
     - With 9.7 dB of boost at 1 GHz the lane's pulse had h1 = -0.19 against h0 = 0.89, and the peak-distortion
       eye was 28 mV at tt.
     - A 1.2 pF degeneration capacitor put the zero near 260 MHz and over-equalised this channel.
     - Cs is 0.54 pF. A sweep of Cs on term, channel and ctle gave h1 near 0 and peak-distortion eyes of 77 to
       83 mV at tt, ss and ff, with 5.8 dB of boost at tt and 6.9 dB at ss.
   * - slicer
     - With 2 mV of overdrive, q repeated the previous decision.
     - A 0.5 um precharge device left about 20 mV on the regeneration nodes in the 500 ps reset phase.
     - The precharge devices are 0.7 um wide, and equalisers are placed across both node pairs.
   * - slicer
     - The previous decision still showed through the SR latch.
     - The NAND latch loaded the regeneration nodes differently in its two states.
     - A two-inverter buffer is placed between the regeneration nodes and the NAND latch.
   * - slicer
     - A NOR latch behind one inverter gave about 440 ps from clock to q at tt.
     - The rise through two PMOS in series was slow.
     - The output stage is two inverters and a NAND latch.
   * - slicer
     - The second output of the NAND latch lagged the first by about 90 ps.
     - It waited on the series hold NMOS.
     - Direct pull-down NMOS are driven from the opposite buffer, and the hold pull-ups are weak (0.5 um).
   * - thr_dac
     - The bias chain gave 94 uA instead of 100 uA.
     - A W=20 L=1 PMOS diode needs 1.38 V of Vsg, which left the ib unit at 0.42 V of Vds.
     - The diode is four PMOS units of W=10 L=0.5, mirrored by one unit at 25 uA.
   * - thr_dac
     - An NMOS of W=2.5 L=0.5 on ib gave 20.9 uA instead of 25 uA.
     - Narrow-width effect, so width ratios do not track.
     - The full ib unit and identical PMOS units set the ratio.
   * - cml_div
     - The latch tail gave 0.94 mA with its node at 0.14 V.
     - A W=10 clock pair needs about 0.96 V of Vgs at vcm_ck = 1.1 V, so the tail was in triode.
     - The clock pair is W=40 (nf=4). The tail node sits at 0.2 to 0.25 V and gives 1.05 to 1.1 mA per latch.
   * - cml_div
     - The divider never toggled from the operating point (1e-13 V of output difference).
     - The netlist is exactly symmetric, so it sat at its metastable balance, and the simulator has no noise.
     - One load of each latch is about 4 % longer (ΔL = 0.28 um, about 30 ohm). A 6 ohm offset was not enough at
       ss with -20 % poly. The layout must keep this offset.
   * - cml_div
     - The optimum of the unity-gain bound (W=5 um, R=627 ohm, 7.96 GHz at ss) did not divide at any input
       frequency at ss in transient.
     - The bound peaks where 1/R + 2/rds equals gm, at a latch loop gain of about 1, which leaves no regeneration
       margin with this kit's threshold and 0.2 V of tail headroom.
     - The divider uses the highest bound among the points that transient runs confirm (W=8 um, R=785 ohm at
       125 C, 6.57 GHz), which divides from 1 to 12 GHz at ss.
   * - ckbuf
     - The ff grid returned no data.
     - A W=7 nf=2 driver NMOS falls in a model bin whose Pclm is negative at ff and -40 C, a fatal BSIM4 error.
     - The driver NMOS is W=8 nf=2.
   * - ckbuf
     - ck_e rose in 64 ps (20 to 80 %) at ss.
     - The driver PMOS was too weak.
     - The driver PMOS is W=20 (nf=2) and the stage before it 6.5/3.
   * - cml_div
     - The 4 % longer load in each latch was a built-in offset, a static quadrature error that the layout would
       have had to copy.
     - The offset was there only to start the divider in a simulator without noise.
     - Both loads of each latch are equal (L = 5.321 um). Every transient deck starts the loop with
       ``.ic v(ip)=0.8 vdd v(in)=0.55 vdd`` on the first latch's outputs, with no source. The lane carries PRBS7
       with no error at tt, ss and ff on the symmetric divider (lane bench, schematic).
   * - lane bench
     - The thr_dac transfer at all 128 codes in one operating point, with KLU, was stopped after 3 minutes at
       9.6 GB of memory.
     - 128 DAC instances with their high-impedance unit mirrors made one very large operating point.
     - The transfer is taken at ten probe codes (0, 16, 32, 48, 63, 64, 80, 96, 112, 127) in 4 s, and the model
       interpolates between them.
   * - lane bench
     - With the characterisation shortened to 8-UI stair steps, the settled levels at tt read -288.9, -107.9,
       87.8 and 289.8 mV, 20 mV apart at the inner pair.
     - The pulse decays slowly over tens of UIs, so each step had not settled, and cursors to h8 leave out about
       3 % of the DC gain at tt and 12 % at ss.
     - The pulse is recorded to h20 and continued by a geometric tail fitted to h11 to h20.
   * - lane bench
     - A level map fitted to the stair's samples expanded the outer levels (cubic +0.09 per V^2 at tt and +0.26
       at ss) and put them 10 mV (tt) and 35 mV (ss) outside the PRBS7 means on transistors. A free offset term
       took +6.6 mV at ss.
     - The CTLE compresses fast swings more than the slow ones of a stair, and at ss the stair's response also
       depends on its history, which a static map cannot follow. The lane is symmetric, so an offset term only
       absorbed that history.
     - The map is odd (g1 x + g3 x^3) and is fitted to a 40-symbol PRBS7 run that follows the pulse in the
       characterisation.
   * - lane bench
     - At ff the two PRBS7 runs decoded 104 symbols instead of 136 and the bench stopped, because ck_e missed
       edges. At tt and ss the slicers sampled 110 to 128 ps after the pulse peak instead of on it.
     - The bench clock's phase put up to 345 mV on each side at time zero. The operating point charged the
       100 nF board capacitors to it, so the clock pads carried a DC offset for the whole run and moved the clock
       buffers' crossings.
     - The bench clock is a sine that starts from zero after a delay, with no phase, so the board capacitors
       charge to no offset.
   * - model bench
     - A training that ended in a time-out raised an error, so the DAC-sign fault would have crashed the bench
       instead of failing lock_time.
     - The bench required a locked training before it printed anything.
     - A time-out is printed as lock_us of 25.088 us, the longest training before STATUS reports it. With the
       fault's patch the training ends in FAILED with all six slicers unreachable.
   * - training runner
     - The simulator's Python could not import the training test when the caller put the project root on its
       path as a relative name.
     - cocotb starts the simulator in the run folder and passes the caller's path on.
     - tb/train.py puts the root on the path by its absolute name.
   * - lane bench
     - With every DAC at mid-scale and the bench clock at phase 0 in the characterisation, the pulse's slow tail
       fitted past h20 summed to 0.12 at ss, the peak-distortion eye read 57, 18 and -6 mV at tt, ss and ff, and
       the level map expanded at ff.
     - The slicers' kickback on the CTLE output depends on where their thresholds sit and on when they regenerate
       against the data, and both differed from the PRBS runs.
     - An 8 ns first pulse at mid-scale gives h0, the peak and the clock delay. The characterisation then runs at
       codes midway between the isolated levels and with the bench clock at the PRBS runs' phase. The tail now
       spans 32 to 40 cursors, the peak-distortion eye reads 71, 79 and 19 mV, the map compresses at every corner,
       and the model's four levels match the transistors' PRBS7 means within 1 mV at ss, 2.3 mV at ff and 7.2 mV
       at tt (lane bench, schematic).
   * - ctle bench
     - With the CTLE loaded by six slicers and their DACs, the operating point's supply current moved from 5.9 to
       7.3 mA at ss with a 10 mV change of DAC CM.
     - A slicer held in evaluation with a balanced input sat at its metastable balance.
     - The bench holds all six slicers in reset. The boost with one half in evaluation was within 0.02 dB.
   * - dac bench
     - With a 2 GHz slicer clock read at the end of the high phase, the slicer gave the wrong sign at code 0 with
       its input 8.7 mV below the trip point.
     - At full-scale codes the two reference gates differ by 0.44 V, regeneration is slow, and the NAND latch was
       still racing at the end of the shorter high phase.
     - The bench clocks the slicer at 1 GHz, the rate of ck_e and ck_o in the lane, and reads it before the
       falling edge.
   * - dac bench
     - The settling run never stepped the code.
     - In ``alter @vc$bit[pulse]`` ngspice reads ``$bit[...]`` as an index into the variable.
     - The seven code sources are altered by name.
   * - thr_dac with ctle
     - The reference pair's CM sat 23.0 mV below the CTLE output at ss against the 20 mV of design review R1, and
       30.5 mV below it at the trained hi code in a front-end run.
     - The CTLE tail had only 95 mV over its saturation voltage at ss, gave 1.835 mA against 1.873 mA at tt and
       left saturation in long runs of an outer level, while the DAC's sink held its current.
     - vcm_rx moved from 2/3 to 7/9 of avdd, which gives the tail 1.93 mA and keeps it 106 mV over saturation at
       ss in long outer-level runs, and the DAC's fixed sink went from 79 to 81 units to match the CTLE's new load
       drop. The worst CM difference over every code is now 3.6, 6.5 and 5.5 mV at tt, ss and ff (dac bench).
   * - ctle
     - The peak-distortion eye with cursors to h20 was 71, 79 and 19 mV at tt, ss and ff (lane bench), against the
       50 mV that a budget needs at every corner.
     - Most of the ISI was the channel's slow tail, h2 to h20 summing to 0.11 to 0.14 at every corner, which the
       single zero near 550 MHz did not cancel, and that zero moved up at ff with the low poly and MIM corners. A
       replica bias holding I R constant was worked out and not built, because gm R was already highest at ff.
     - A second degeneration section of 243 ohm and 7.3 pF adds a shelf near 90 MHz against the tail. The
       sections are mirrored about it, with the LF capacitor split in two reversed halves, so that a CM input stays
       CM.
   * - model budget, bathtub
     - A geometric tail fitted at each phase off the peak gave cursor sums 4 to 7 % off the DC level at tt.
     - The pulse record carries the slicers' kickback at the record's own clock phase, which shows as a ripple of
       about 0.25 mV at UI spacing in the tail.
     - h-2 to h10 are read from the record at each phase and the later cursors come from the peak set shifted by
       the phase. Each phase's set is checked against the DC level with 5 % allowed.
   * - model budget, clock noise
     - .noise at ckbuf's clock output gave no crossing figure.
     - At the operating point ck sits at 1.64 V, because the inverter chain's trip points differ, so only the
       preamplifier and the two self-biased inverters sit on the crossing.
     - The noise is taken at s2p and s2n and divided by their own slope at that voltage.
   * - cml_div
     - At ss the divider failed with a 2.6 GHz clock of 0.2 V open circuit per side, and at 0.5 GHz with the
       bench's 0.4 V (divider bench, scratch runs).
     - The latch is sized near a loop gain of 1 for speed. A slow or weak clock crossing leaves both latches
       partly transparent, and the loop rings at 4.2 to 4.5 GHz on its own.
     - None at the lane's 2 GHz, 0.4 V clock or the 2.6 GHz row, which both divide. The datasheet must state a
       minimum clock amplitude and frequency.
   * - demux14
     - At ss the odd half's output register saw its D change from 26 ps before to about 70 ps after its clock
       edge (demux bench, inner nodes).
     - rx_clk comes from ck_e through tspc_div, 600 ps after ck_e at ss, which is about 100 ps after ck_o, where
       the odd shift register changes.
     - See the next entry.
   * - demux14, first fix
     - Shifting the odd demuxes on ck_e captured the previous symbol for every odd decision within 10 mV of a
       threshold at ss, 21 of 112 captures.
     - The odd slicer then has only 500 ps to resolve. Its decision with the decoder takes 482 ps at 10 mV at ss,
       and the TSPC stage's falling setup is 104 ps.
     - A retime flop on ck_o after each odd decoder output takes the decision at the next ck_o edge, and all four
       shift registers run on ck_e. All 112 captures were right at every corner, and the output registers of both
       halves keep at least 281 ps on either side of their clock.
   * - slicer, offset bench
     - After the CTLE change the raw offset's sigma over 20 samples at tt read 27.8 mV, with samples from -33.8 to
       +53.3 mV, against the 20 mV that the model stated for its lock-time runs (19.1 mV before).
     - The slicer dominates the raw offset (the CTLE gives at most 14 mV), and its draws moved with the cells'
       instances. Neither figure is a limit of the specification, and 20 samples place a sigma only to about 16 %.
     - The model's lock-time runs and the logic bench now draw offsets of 30 mV sigma, and the project row
       offset_raw_sigma holds the measured sigma under that figure. Every raw offset is far inside the DAC's reach.
   * - model, pulse tail
     - With the new CTLE, a geometric tail fitted to h11 to h20 added 0.11 to the cursors' magnitudes at tt in one
       characterisation and nothing in another 12 ps of clock delay apart, so the peak-distortion eye read 57.6 mV
       and 155 mV. A 90 UI scratch pulse at tt measured only +0.030 beyond h20.
     - h11 to h20 sit at about 0.1 mV, the level of the slicers' kickback ripple, and a flat tail fits a ratio near
       1 that runs for 200 cursors.
     - The lane bench reads the mid-band gain at 1 MHz from a front-end .ac with the real slicer load, and the tail
       past h20 brings the cursors' sum to it. The eye reads 134, 132 and 113 mV at tt, ss and ff (model bench,
       schematic).
   * - CI
     - The first whole CI with the block benches and the model's budget took 2274 s of wall time and 157.3
       CPU-minutes, against 30 minutes and 150 CPU-minutes.
     - The dac_sign fault reran the model bench at every corner after the spec runs, 962 s of the faults check.
     - The fault is aimed at dac_monotonic on the dac bench, which reads every step negative under it. The dac
       bench's reader took half an LSB as the settling band with its sign, so it refused the reversed DAC's
       settling run, and it now takes the magnitude.
   * - cml_div layout
     - The divider cell came out empty, and Magic said "Cell cml_latch couldn't be read" when the divider placed it.
     - The script saved the latch as ``build/layout/cml_latch``, which names the cell by that path, so no cell
       cml_latch was on Magic's search path.
     - The script works inside ``build/layout`` and saves every cell there by its own name (``writeall force``).
   * - cml_div layout
     - Magic's full DRC listed, in the divider, 258 metal1 spacing boxes (met1.2) along the gate spines of the four
       pair transistors, 3 metal1 minimum-area boxes (met1.6) and 12 LU.2 boxes (N-diffusion too far from a P-tap),
       and in the latch cell alone 7 metal1 width boxes (met1.1).
     - ``magic::gencell`` puts the lower left corner of the device's Magic bounding box at the cursor box. The
       script had taken it from the GDS, whose implants reach 0.125 um further, so every pair transistor sat
       0.125 um off its wires and the tap.
     - Each device is generated at the origin, then moved so that the centre of its bounding box lands on the
       intended point. The devices then lay where the script's wires expect them, and only the 12 met3.6 boxes
       of the next entry were left.
   * - cml_div layout
     - 12 metal3 minimum-area errors (met3.6) remained, at the via2 pads on the outputs and on the input gate spines.
     - Each pad was a lone 0.34 um square of metal3, under the 0.24 um2 minimum.
     - The loop's cross wires were drawn, and a metal3 riser now leaves every pad. Magic's full DRC and the
       KLayout deck then found no violation.
   * - cml_div layout
     - Magic crashed (segmentation fault) while placing the second latch.
     - The second copy was placed on the first, which Magic refuses ("Can't place a cell on an exact copy of
       itself"), so no instance was selected when the script flipped it.
     - The second copy is placed 30 um away, flipped and then moved to the left of the axis.
   * - cml_div layout
     - After the vss and avdd rails were widened to 1.6 um, lvs failed: port ib lacked two gates, and a net of two
       gates was left over at (-10.095, 2.515).
     - The vss rail moved the latch's lower edge to y = -0.8 um, and ``getcell`` places a cell by its bounding box,
       so both latches rose by 0.8 um under the divider's own wires and port labels.
     - Each copy is moved back onto the latch's own origin after it is placed, from the latch's bounding box read
       before it is saved. lvs matched again.
   * - logic bench
     - The first loopback model, which turns gen_word into rx_data through the model of a corner, cost about
       213 us a step of the cocotb loop.
     - Half of it was the model's conversion of bits to symbols and its input checks, repeated every step.
     - A direct table from each 2-bit field to its level, and the slicer thresholds computed once, brought it to
       about 78 us a step. The rest is cocotb's conversion of signal values, which the other cases pay too.
   * - logic bench
     - A guard against more pre-cursors than the loopback's one-step delay covers could never fire.
     - The model's parameters already refuse cursors before h-2, so the guard's test exercised the model.
     - The guard and its test were removed.
   * - front-end deck
     - The first run of the digital cells' load measurement printed every charge and still failed with "no
       charge" for all five inputs.
     - ngspice prints a ``.meas ... integ`` result with its ``from=`` and ``to=`` after the number, and the name =
       number reader of the lane benches takes only lines that end with the number.
     - benches/lane/digital_load.py reads its measures with a pattern of its own that expects the ``from=``.
   * - logic flow
     - The first routed logic missed setup by 3.74 ns at the slow corner (ss_100C_1v60), on 354 endpoints of the
       clk125 domain, the worst at threshold adaptation's placed codes.
     - Each word went through its popcount, the window's count, the 75 % or 25 % comparison, the bisection and
       the placement of the code in one clk125 period. Offset trim, the sequencer's time-out compares and the
       checker's count into ERRCNT had paths of the same kind, 9 to 12 ns long at that view.
     - trim and adapt count every word of the window, compare the complete counts a cycle after the window and
       act on the result a cycle later. The sequencer compares with its limits a cycle late, and the checker
       registers the wrong symbols of a word, counts them in the next cycle and adds that count into ERRCNT in the
       one after. LOCK skips the checker's result of the word before the seed. Lock takes 1051 cycles instead of
       979, and the worst time-out 3140 cycles instead of 3136.
   * - logic flow
     - Global placement stopped with RSZ-3006 on the pipelined logic: no buffer could be put before the loads of
       the clk125 divider's output.
     - The divider register also drove the gearbox, and the resizer's buffer would have gone before the clock
       buffer, which is dont_touch.
     - A twin register, toggled on the same edges, gives the gearbox its phase, so the divider drives the clock
       buffer alone.
   * - logic flow
     - The register port missed its budget after the tree was built, and repair asked for hold buffers on the
       combinational read of reg_rdata.
     - The tree builder left the clk125 port on the root net of the clk125 tree, so the host's clock led the
       registers' by the whole tree, 1.3 ns at the slow view.
     - flow/post_cts.tcl moves the clk125 port onto the nearest leaf buffer of the tree, and the SDC counts the
       port budgets from a forwarded clock on that port once the tree is built.
   * - logic flow
     - A port buffer cost 0.45 ns at the slow view.
     - Left to itself, the resizer buffered the ports with a delay cell, which the footprint match then kept.
     - BUFFER_PORTS_ARGS names a plain buffer (sky130_fd_sc_hd__buf_4).
   * - logic flow
     - Detailed routing took 18.5 CPU-minutes, and a repair of one antenna after it ran pin access and routing
       again for another 9 CPU-minutes (flow on the pipelined logic, 2 cores).
     - Detailed routing repeats the pin access that global routing has already done, and ORFS's own antenna
       repair after routing reuses it. Reused after a diode is inserted, that pin access crashes the router's
       guide processing.
     - Detailed routing takes global routing's pin access (-no_pin_access), and the antenna repair after it runs
       in flow/antennas.tcl with a pin access of its own. The flow still takes about 50 CPU-minutes on 4 cores,
       most of it in detailed routing.
   * - logic flow
     - rtl/check.sh failed on an unknown module sky130_fd_sc_hd__clkbuf_8 once clock_buffer instantiated it.
     - read_slang defines SYNTHESIS itself, so the generic synthesis of the check saw the kit cell too.
     - check.sh reads the kit's typical Liberty as black boxes (read_liberty -lib) first, and fails if it is
       missing.
   * - logic flow
     - A 22 ns path at the slow view in an early run.
     - ORFS's adder map builds adders from the kit's fa_1 and ha_1 cells, about 1 ns each at ss_100C_1v60.
     - ADDER_MAP_FILE is set empty, so that adders are mapped to gates (12.5 ns on the first RTL).
   * - logic flow
     - The flow reported a −2.5 ns hold miss from rx_word to raw_word, and −1.3 and −2.1 ns setup and hold misses
       on reg_rdata, that neither corner shows alone.
     - With both corners in one session, the divided and forwarded clocks take mixed latencies.
     - The flow bench times the routed design one view to a session (flow/timing.tcl), the flow repairs the worst
       5 % of the failing endpoints (TNS_END_PERCENT), and rx_word to raw_word has its hold multicycle.
   * - CI time
     - The CI runs of 8e33711 and 1bdd9ee took 2065 and 2108 s of wall time and 159.6 and 158.0 CPU-minutes,
       above the aim of 30 minutes and 150 CPU-minutes. The lane bench at tt took 1409 s there, against about
       510 s alone.
     - signoff counts each bench as one job, one to a core, but the flow bench routes on 4 threads and the lane
       bench ran its two PRBS runs side by side, so about 14 threads shared the 8 cores, with cml_div's run
       beside them. Sixteen copies of one offset deck on the 8 cores each took 1.45 times the CPU time of one
       alone (28 s of user time against 19 s), and eight copies 1.12 times.
     - The lane bench ran its two PRBS runs one after the other (at tt alone 1022 s of wall time and 1024 s of
       CPU time, with the same figures as before), and giera's run took 6 jobs and cml_div's 2.
   * - CI time
     - That CI run, of 275a490, took 2291 s and 161.4 CPU-minutes.
     - Contention was not the cause. signoff starts the flow bench after the block, model and logic benches, so
       with 6 jobs it started 623 s into giera's run, and the flow then took 1292 s. Of the CPU time, the three
       lane benches took about 56 minutes and the flow 54, of which 9 went to pin access again after detailed
       routing, for the repair of one antenna (net634, a placement buffer's 200 um route to an a21oi input, 657
       on met3 against the side-area limit of 400, which global routing had put on met5).
     - The flow places at 50 % utilisation and a density of 0.60, where no antenna is left after detailed
       routing and the flow takes 44 CPU-minutes (flow runs in scratch folders, 4 and 6 threads, the same
       routing at both). It runs on 6 threads, giera's run on 7 jobs and cml_div's on 1, the unit tests beside
       the sign-off, and the lane bench compares 272 symbols of one PRBS7 run of 296, which shows each half all
       127 positions, in place of two runs of 160.
   * - logic flow
     - Three other ways round the antenna repair's second pin access failed (scratch sessions on the routed
       design of 275a490).
     - repair_antennas -jumper_only inserted nothing and left the violation. A diode inserted inside an
       incremental global route stopped detailed routing with DRT-0218 (net634's guide not connected to the
       design). Global routing adjustments of 0.7 on met1 and 0.6 on met2 cut detailed routing to 17
       CPU-minutes but left 3 antenna violations at 40 % and 4 at 50 % utilisation.
     - None kept. The placement density above removes the violation instead.
   * - logic flow
     - With the unit tests beside the sign-off (make -j2), the flow bench stopped after 2 s on "No rule to make
       target 2_1_floorplan.sdc".
     - ORFS's make took the calling make's -j2 and job server from MAKEFLAGS, through signoff and the bench, and
       its finish target does not build that way.
     - flow/run.sh unsets MAKEFLAGS, MFLAGS and MAKELEVEL before it calls ORFS.
   * - logic flow
     - In CI the flow's global placement took 579 CPU-seconds on 6 threads, against 207 in a scratch run.
     - OpenMP's idle threads spin by default, so every thread that waits on a core that another bench holds
       burns that bench's time. A scratch global placement of the committed configuration on 6 threads, beside
       other runs, took 279 s of wall time and 1104 CPU-seconds with spinning threads and 53 s and 62
       CPU-seconds with OMP_WAIT_POLICY=PASSIVE, and placed the design byte for byte the same.
     - flow/run.sh sets OMP_WAIT_POLICY=PASSIVE, and giera's run takes 8 jobs. In the CI run of 027a4fe the flow
       started 329 s into giera's run and took 831 s and 35 CPU-minutes, and CI took 1407 s and 132.6
       CPU-minutes.
   * - pad_esd
     - An .ac of the pad diodes gave 0.05 F.
     - The kit's xschem diode symbol scales area by 1e12 per um², which the combined models do not expect:
       they take area in um² and perimeter in um as they are.
     - The cell gives area 40 and perimeter 82 for the diode to avdd, and 10 and 22 for the diode to vss.
   * - pad_esd
     - 22 powerup runs stopped on "Timestep too small" once a diode conducted.
     - The kit's rs_int of 600e-12, divided by the area, left 15 pΩ in series, and its inner node broke
       convergence. A plain diode model fails the same way with rs = 15e-12 and runs with 0 or 1e-6 and more.
     - rs_int=0, passed as the kit's own ESD diode models pass it.
   * - powerup bench
     - The settle run (1 us steps) stopped with a time step too small at the end of a 60 ps level edge that
       followed the CM edge.
     - A 60 ps segment in a run of microsecond steps.
     - The driver's level edge is 1 ns, which moves no peak.
   * - divider sweep
     - The sweep passed records whose outputs toggle three or five times an input period, at ss W = 6 um from 1
       to 3.8 GHz and W = 8 um with R = 627 ohm at 1 GHz. On those records it would have chosen W = 6 um and
       R = 785 ohm.
     - Each output was sampled once an input period at its best phase, so a pair of extra toggles between two
       samples left the samples alternating.
     - run_sweep.py counts edges with the divider bench's ±50 mV hysteresis and passes a frequency only if every
       edge lies within a quarter input period of a grid of two input periods, beside the old swing check.
   * - div_sizing
     - The ff grid stopped tools/div_sizing.py on "not enough values to unpack".
     - Since the layout the input pairs have two fingers, so W = 6 um gives 3 um fingers in an nfet_01v8 bin
       whose u0 and Pclm are not positive at ff and −40 °C. ngspice aborted those 20 points, and their echoes
       lost a value or repeated the point before.
     - An aborted point is kept in doc/div_sizing.csv as "ngspice failed" with no figures, and the pick and the
       plot leave it out. The ff transient at W = 6 um fails as "no data".
   * - cml_div
     - At ss the drawn point (W = 8 um, R = 785 ohm) fails at 1 GHz, with 44 edges where 23 are due, where the
       sweep before the layout had it dividing.
     - The two-finger input pairs. A scratch run of the same deck with one-finger pairs divided at 1 and 2 GHz
       at ss.
     - Not fixed. The sweep now chooses R = 944 ohm, and redrawing the loads stays open (divider_point).
   * - front-end deck
     - The digital cells' load deck clocked ck_e and ck_o with a 500 ps period, twice the lane's rate, and the
       slicers that it now carries need the 500 ps low phase to precharge.
     - The clock pulses had the unit interval as their period.
     - 1 GHz clocks, ck_o the complement of ck_e, and the mean of four edges. The digital loads rose by 0.4 to
       0.6 fF and DIGITAL_LOADS was rewritten.
   * - ckload
     - The load deck read ckload at 80.6 fF at every corner.
     - The combined library's tt, ss and ff sections take the typical resistor and capacitor corner, where the
       sign-off's ss and ff corners take high and low (92.6 and 69.6 fF).
     - The deck builds its model header from each corner's resistor and capacitor corners in the locked limits.
   * - ckload
     - The load deck with the slicers took 6 min 43 s and 1.8 GB at tt.
     - ngspice kept every vector.
     - The deck saves only its probe currents (5 min 24 s).
   * - ckload
     - A scratch run of the divider bench with the lane's loads put the Q buffer's outputs 8.7 ps late at ss and
       3.0 ps early at ff against I + T/4.
     - ckload's MIM capacitors, matched at tt, followed the kit's cap corner (+15 % at ss, −15 % at ff), while the
       gate charge of the slicers and TSPC stages that they stand for moves by less than 2 %.
     - ckload is built from nfet and pfet gates at the TSPC stages' W = 1 um and L = 0.15 um, three quarters nfet
       by charge, which stays within 0.5 % of the I load at every corner. The lane benches of the CI run of
       25a5b8f (cml_div extracted) put Q 0.20, 0.25 and 0.72 ps off at tt, ss and ff, and the project row
       buffer_iq_skew holds it to 5 ps.
   * - div_sizing
     - The load drawn as the sweep's 944 ohm at ss (L = 6.64 um) is 1073 ohm at the sign-off's ss.
     - The sweep took the kit's process sections, which hold the typical resistor and capacitor sheets, and a
       fixed typical sheet to turn ohms into length.
     - The sweep builds its header from the sign-off corners and measures each corner's sheet in ngspice. It now
       chooses R = 900 ohm at ss (L = 5.376 um), and the loads are drawn there.
   * - div_sizing
     - After the header fix, the tt and ff confirmation runs of a point named 900 ohm simulated 6.644 um and
       8.192 um, not the 5.376 um device chosen at ss.
     - Each corner's run turned the point's ohms into length on its own sheet.
     - run_sweep.py takes the sheet that names the points (--sheet ss for tt and ff), and --confirm matches the
       rows to the ss grid by width and drawn length.
   * - divider bench
     - Scratch copies of the divider bench at 2 GHz and below stopped on "holds 41 periods, 50 needed".
     - The bench records 42 ns, which holds 50 output periods only above about 2.4 GHz.
     - The scratch copies record max(46 ns, 4 ns + 108 / f). The committed bench runs at 2.6 GHz and keeps 42 ns.
   * - divider bench
     - The schematic divider at ss aborted at 22 fs with "Timestep too small" at ck_r_p.
     - Four things together: `.option klu`, signoff's hsa compatibility mode, pad_esd's diodes with rs_int = 0
       and the 100 nF board capacitors. Removing any one of them removed the abort, so KLU's first pivot order
       fails on the first step from the operating point.
     - Not fixed. No sign-off bench runs the schematic divider, and the extracted divider runs at every corner.
   * - cml_div
     - With a 0.4 V per side sine clock at 0.5 or 0.55 GHz, the extracted divider gives three rising edges every
       two clock periods at tt, ss and ff (ratio 0.66).
     - The waveform shows the latch loop toggling on its own during the sine's slow zero crossings. That reading
       of the waveform was not tested further.
     - None in the cell. The datasheet gives 0.6 GHz as the lower end of the divider's range, well below the
       2 GHz at which the lane runs.
   * - dac_mismatch bench
     - A DC sweep of one code voltage, with B-sources taking each bit from it at half-code points, gave the same
       code table as 128 operating points but saved nothing. 84 of 128 points fell back to gmin stepping, 17,011
       iterations against 16,384 (sample 1 at tt, scratch copy of the bench).
     - Newton from the previous code's solution fails at most code changes, and the sweep then solves the point
       afresh. A larger itl2, two visits a code and a short transient before the sweep changed nothing.
     - Not kept. Each code keeps its own operating point and goes straight to gmin stepping (noopiter), 9,746
       iterations, and all 20 code tables match those of the bench before the change bit for bit.
   * - offset and dac benches
     - A deck from a signoff run, run again by ngspice in a scratch folder, gave another code table for
       dac_mismatch sample 1 (code 0 at −0.429414 V against −0.421824 V), and scratch copies of the dac bench
       seemed to show that noopiter moved a trip point and the settling.
     - signoff starts ngspice with a start-up file of its own (SPICE_USERINIT_DIR), which sets ngbehavior=hsa,
       numdgt=10 and num_threads=1.
     - Scratch runs take a copy of that file. The decks then reproduce the signoff runs bit for bit, and noopiter
       changes no figure.
   * - offset bench
     - With a 20 ps maximum time step, 17 of 20 samples changed. raw_mv moved by up to 4 mV (sample 13, 14.25 to
       18.25 mV) and the trim code changed in samples 9, 11 and 17 (signoff sim at tt, 20 samples).
     - Near the trip point the decision that counts depends on the first one after the operating point, which
       moves with the integration error. Sample 7's trip point is −7.445 mV with 10 ps steps, −7.440 mV with 5 ps
       and −7.476 mV with 20 ps, 55 uV from the bracket edge that would give it 7.75 mV.
     - Not kept. The step stays 10 ps.
   * - offset bench
     - With .option bypass=1, 14 of 20 samples changed raw_mv or residual_mv, and sample 9's trim code went from 61
       to 60 (residual 0.25 to 7.25 mV).
     - Device bypass perturbs the solution as a coarser step does.
     - Not kept.
   * - dac bench
     - Trip transients with a 20 ps maximum step moved the trip points at codes 0, 32, 96 and 127 by 1.2 mV at tt
       and 2.0 mV at ff, and span_mv from 445.72 to 446.90 mV at tt and from 376.92 to 374.58 mV at ff.
     - The single decision after the clock edge depends on the integration step at the millivolt level.
     - Not kept. The trip transients stay at 10 ps.
   * - offset bench
     - With two decisions a step instead of three, raw_mv or residual_mv moved by one 0.5 mV bisection step in
       samples 12, 13, 14, 15, 16 and 19. No trim code changed, the worst residual stayed 7.25 mV and the raw sigma
       went from 22.282 to 22.266 mV (signoff sim at tt, 20 samples, before and after).
     - The third decision differed from the second only at the last step of a bisection, within 0.25 mV of the
       trip point.
     - Kept, with the reason in the deck. The deck counts first_disagreements, the steps whose first decision
       differs from the one that counts, in place of late_disagreements.
   * - demux bench
     - With steps of up to 20 ps and the record ending at 17 ns, clk_q_min rose by up to 0.33 ps and clk_q_max
       moved by up to 1.02 ps (signoff sim at tt, ss and ff, before and after).
     - A coarser step places each crossing slightly differently. The rx_clk statistics now cover two periods
       instead of four.
     - Kept.
   * - logic flow
     - The flow of 6ba03aa took 2413 CPU-seconds in a scratch run on 6 threads. Pin access took 486 of them, and
       detailed routing 1312, starting from 2524 violations and needing four passes of about 5.5 CPU-minutes.
     - Cells abut, so pins of neighbouring cells crowd the same met1 and met2 tracks. The thread count does not
       matter (a first pass took 271 CPU-seconds on one thread and 264 on six), and spreading the padded cells
       further does not help (at 35 % utilisation and a density of 0.50 the route still started from 1253
       violations).
     - Every cell is padded by a site on each side (45 %, density 0.70), global routing leaves 90 % of met1 and
       50 % of met2 to the pins, and the tools run on jemalloc. Pin access takes 150 CPU-seconds, the route starts
       from 1238 violations and ends in five passes with none, and the flow takes 1598 CPU-seconds (scratch run
       of the committed configuration, 6 threads).
   * - logic flow
     - Antenna diodes placed before pin access with ratio margins of 20, 50 and 80 % (11, 71 and 561 diodes)
       still left one or two nets breaking the antenna rules after detailed routing, so the repair route and its
       own pin access ran in every one of those runs, about 5 CPU-minutes each (scratch routes from one clock
       tree).
     - Detailed routing takes a net off its guide onto met3, which global routing did not count. Net _01313_ at
       an a22o input reached a met3 side-area ratio of 517 against the limit of 400 with the 80 % margin.
     - The 20 % margin is kept, and the hook after detailed routing stays as the repair. The committed
       configuration leaves no antenna after its first route, but a change of the logic can bring the second
       route back.
   * - logic flow
     - At two sites of padding global routing ended congested (GRT-0116), and with signals routed no higher than
       met4 the detailed route started from 1436 violations against 1366.
     - Two sites take more of the rows than the 45 % floorplan leaves, and met5 carries some long wires.
     - Neither kept.
   * - ckbuf
     - The lane bench of 6ba03aa measured ck_o's rising edge 6.5, 15.3 and 3.4 ps early against ck_e's plus half
       a period at tt, ss and ff, more than the interpolator's 5 ps duty budget.
     - Most of it was start-up settling, not a steady duty error. The divider's .ic starts the preamplifier
       fully switched, so the two 100 fF coupling capacitors start 0.2 V apart and settle through the 60 kohm
       feedback resistors (about 4.5 ns at ss, with ck_o still 10 ps early at 14 ns), and the lane bench averages
       every edge from 4 ns. The steady part, 2.7 to 3.9 ps, came from the unequal loads (125 fF on ck_e against
       113 fF on ck_o). With ideal sines every stage up to the output inverters is balanced within 0.04 ps.
     - The feedback resistors are cut to about 24 kohm at tt (L = 3.3 um; 27.7 kohm at ss), and dummy gates on
       ckb (8 nfet and 2 pfet of 1/0.15 um, the difference between ckload's two sides) balance the loads. Lane
       bench at tt and ss: 0.13 and 0.86 ps (signoff sim, scratch runs on the tree after 27720d8), and within
       0.45 ps at every corner for the divider
       and for ideal sines of 250 mV to 1.8 V peak-to-peak.
   * - ckbuf
     - A lighter output driver for the lighter ck_o load made the error worse, −3.68 to −4.06 ps at ss with a 250
       mV input sine, and scaling the stage before it too gave −8.13 ps (scratch decks of ckbuf alone).
     - Each lighter stage speeds up the one before it, so the mismatch moves one stage back.
     - Not kept. The loads are balanced with dummy gates instead.
   * - ckbuf
     - Feedback resistors of about 30 kohm still left −2.4 ps averaged over 4 to 34.5 ns at ss (scratch clock-path
       deck).
     - The coupling capacitors still settled too slowly after the operating point.
     - Not kept. The shorter resistor, about 24 kohm at tt and 27.7 kohm at ss, settles in about 7 ns at ss.
   * - phase_interp
     - At the first operating point the slice tails sat at 0.26 V, close to triode (scratch deck of the clock path
       at ss).
     - The least-width pairs need about 0.95 V of gate-source voltage at the divider's CM.
     - 25 kohm pull-ups to avdd on the attenuated inputs hold the gates about 0.1 V above the divider's CM.
   * - phase_interp
     - The output swing at code 0 was 0.48 V with a CM of 1.40 V at tt, which projected to 1.55 V at ff, above
       ckbuf's 1.5 V.
     - The tails gave 480 uA instead of 600, and an attenuation of 0.25 left the pairs at about 60 % steering.
     - A 2.0 kohm load (from 1.63 kohm) and an attenuation of 0.35 (scratch code-0 decks at tt, ss and ff).
   * - phase_interp
     - With 30 to 60 kohm in the attenuators the inputs' CM took 2 to 4 ns to settle after the start and after a
       code step.
     - The divider's CM reached the gates through the attenuators' large resistors.
     - 7.5 kohm across the series capacitor and 25 kohm pull-ups, about 0.5 ns.
   * - pi bench
     - ck_e drifted by about 6 ps in the first 11 ns, so the first code windows read a phase that was still
       moving.
     - ckbuf's self-biased stages settle after the operating point. Initial conditions on pp and pn or on ckbuf's
       preamplifier did not help, and a current kick in place of .ic stopped ngspice on "timestep too small".
     - Code 0's window starts at 16 ns.
   * - pi bench
     - With a 20 ps maximum step the phases moved by up to 1.3 ps against 10 ps, and with a 2 ps step the bench
       ran past signoff's 30 minutes at tt.
     - The crossing of each ck_e edge is interpolated between time points.
     - 10 ps, within 0.07 ps of every figure of a run at 5 ps at tt. The code-0 deck, whose figure is a delay,
       takes 5 ps.
   * - phase_interp
     - The INL missed its 5 ps bar at ss and ff in three fits of the slice tails: fitted once at tt, 2.97 ps at
       tt; fitted twice at tt, 2.45, 6.77 and 8.15 ps at tt, ss and ff; fitted to the mean quadrant shape of the
       three corners, 3.99, 6.20 and 6.41 ps (scratch runs with ckbuf as built in 27720d8).
     - The summed waveform's shape moves with the RC of the summing poles, and ckbuf's delay moves with its input
       swing (12 ps over the codes at tt, 22.5 ps at ss), so the mid-quadrant dip turns into a phase error that
       differs by corner.
     - None yet. The third fit is kept, and the INL stays open.
   * - phase_interp
     - The table interpolated from every 8th code missed its 1 ps bar by 2.3 to 3.3 ps at every corner, the error
       lying after the quadrant boundaries (codes 33 to 38 and 66 to 69).
     - At a quadrant boundary the output swing rises by about 7 %, ckbuf's delay falls by about 5 ps at once and
       recovers over about 6 ns, and the 2 ns code windows catch the recovery.
     - None yet.
   * - pi bench
     - The pi bench took 9 to 11 CPU-minutes a corner, and with its settling and code-0 decks and the fault about
       60 CPU-minutes in all, against about 18 left in CI's 140. A 1 ns code window halved the time but leaves
       under two periods a window, device bypass saved 12 % and a 10 ps output step 5 % (scratch runs at tt).
     - Each Newton iteration costs about 6 ms, most of it the 608 transistors of the 32 slices, and the 10 ps
       step that the figures need sets the number of time points.
     - None yet. The pi benches are not in CI.
   * - lane bench
     - With ckbuf's duty corrected, model_agreement rose from 0.96, 0.59 and 0.11 % to 12.38, 1.00 and 7.54 % at
       tt, ss and ff (CI runs of 27720d8 and 6fa3926), within its 20 % bar. At tt the transistor lane's smallest
       margin fell from 77.4 to 68.9 mV while the model's stayed at about 78 mV (signoff sim at tt).
     - The bench sets the sampling instant at the argmax of the pulse response at the slicer inputs, and that
       pulse is flat within 1 mV from 765 to 865 ps at tt, with the slicers' kickback on top. A 14 ps shorter
       clock path moved the argmax from 775 to 855 ps (peak_delay_ps 855.1 at tt in the CI run of 6fa3926), so
       the lane samples about 80 ps later than before.
     - None in this change. The bench's choice of sampling instant is replaced when the logic trains the phase
       through the interpolator.
   * - phase_interp
     - With 32 slices of four pairs each, 608 transistors, the pi bench took 9 to 11 CPU-minutes a corner.
     - Every slice carried its own +I, +Q, -I and -Q pairs, and all 256 pair devices switch on every time point
       whether or not their slice steers current to them.
     - Four pairs shared by the 32 slices, each slice a tail and a switch tree, 360 transistors in all. The whole
       bench at tt took 317 CPU-seconds (scratch run).
   * - phase_interp
     - With shared pairs of 4 um kept in their linear range, the best fit of the tails to the tables of the three
       corners would still have left the phase 11 ps early at ss and 11 ps late at ff at mid-quadrant (scratch
       quadrant decks).
     - A shared pair carries the current of every slice steered to it, so its weight in the sum is its
       transconductance, which grows as the square root of that current and with a slope that moves with the
       corner, not the current itself.
     - Pairs of 12 um that steer fully at the attenuated swing, so each pair's output is the sum of its slices'
       tails at every corner; the summing poles do the interpolating.
   * - phase_interp
     - With shared pairs, the step from code 32 to 33 was 2.4 ps and the next 17.0 ps, and the step from 96 to
       97 went 0.02 ps backwards (pi bench, scratch run at tt).
     - An idle shared pair carries no current, so its source and the switch nodes on it drift up, and the first
       slice steered to it spent longer than a code window pulling them down.
     - A bleed of about 4 uA into each of the four pairs keeps every source biased. The bleeds of +I and -I, and
       of +Q and -Q, cancel at the output.
   * - phase_interp
     - With MIM summing capacitors the best fit of the tails would still have left 9.2 to 9.8 ps of phase error
       at mid-quadrant at ss and ff (scratch quadrant decks).
     - The summing poles moved with the resistor and the MIM sheet together, +27 % at ss and -25 % at ff, and
       the summed waveform's shape moves with them.
     - MOS gate capacitors (40 fF of nfet moves by about 1 % over the corners against 15 % for MIM), 7.5 ps, and
       longer poles of about 270 ps, which make the summed waveforms closer to sines, 6.7 ps. With ideal resistors
       in place of the loads the error fell from 6.7 to 2.9 ps, so most of what remains is the poly load.
   * - phase_interp
     - Tails of L = 1.5 um and three times the width, to cut their output conductance, doubled the error at ss
       and ff (scratch quadrant decks).
     - The tails no longer matched the 0.5 um bias diode, so the total current moved over the corners and the
       output swing with it (255 to 387 mV at ss against 457 to 672 mV at ff).
     - Not kept. The tails stay at L = 0.5 um.
   * - pi bench
     - Device bypass moved ck_e's phase by up to 0.72 ps against a run without it (scratch quadrant decks at tt).
     - Bypass skips a device's evaluation while its terminal voltages move less than the tolerances.
     - Not used. It saved little CPU time with the shared pairs anyway.
   * - phase_interp
     - With the shared pairs and ckbuf as it was, tails fitted to ck_e met the INL bar (2.69, 3.22 and 4.24 ps at
       tt, ss and ff) but left ck_o 5.9 and 7.6 ps from half a period at tt and ss and a 13.1 ps step at ss (pi
       bench, scratch runs).
     - The old ckbuf's delay moved with its input's slope by an amount that partly cancelled the interpolator's
       own spread over the corners, and its duty error grew at the lower swing of the longer summing poles.
     - Not kept. ckbuf got its second stage (below) and the tails were fitted again.
   * - ckbuf
     - A second CML stage of 400 uA ahead of the old inverters left the delay's spread over the interpolator's
       waveforms at 8.2, 15.3 and 2.8 ps at tt, ss and ff with a 4 um pair, and 5.0, 8.8 and 1.6 ps with 8 um
       (scratch decks of five ckbufs on summed, filtered squares).
     - The delay follows the input's slope at the crossing, and the CML stays linear there, so the inverters still
       saw the slope change.
     - The stage was kept, with wider first inverters and the feedback triangle as the correction (below).
   * - ckbuf
     - Larger second and third inverters, and a coupling capacitor or feedback resistor four times larger, made
       the ss spread worse (3.5 to 5.5 ps against 2.9 to 3.2).
     - The heavier load slowed the first inverter, the stage most sensitive to slope, and a larger RC removed the
       feedback triangle that had been cancelling part of the inverters' lag.
     - Not kept. The feedback resistor was cut to about 16 kohm instead.
   * - ckbuf
     - The feedback alone could not balance the corners (24 kohm: 0.84, 1.43 and 1.77 ps; 18 kohm: 1.31, 1.51 and
       2.43 ps), and a DC cross resistor of 145 kohm from the other side met the spread but left ck_o 11.9 ps early
       over 4 to 8 ns after the start at ss (clock-path deck), against 2.8 ps before.
     - The triangle's lead is about the same at every corner while the inverters' lag is about 2.5 times larger
       at ss than at ff, and a DC path from the other side is positive feedback for the coupling capacitors'
       start-up charge.
     - An AC-coupled cross path (37 kohm and 30 fF), a 20 um second pair and a 7 um preamplifier pair, whose
       input capacitance is 1.84 to 1.94 times the old 4 um pair's. The start-up error at ss is 3.6 ps over 4 to
       8 ns.
   * - pi bench
     - With shared pairs the step from code 71 to 72 was 6.0 ps against 7.9 ps in the other quadrants (pi bench,
       scratch runs at 10 and 5 ps steps at tt).
     - With windows of two whole periods, ck_e's last edge in a window slid by a step a code and wrapped once a
       table, at code 72 there, so from that code on every code was read 1 ns after its select edge instead of 2 ns,
       before the summing poles had settled.
     - The bench steps the code down in windows of two periods less a step, so the last edge comes the same time
       after every select edge.
   * - pi bench
     - The table did not close: code 128 landed 0.7 to 1.5 ps short of code 0 plus the measured period (998.5 to
       999.3 ps, scratch runs).
     - Code 0 in the first window had been held since the start, while every other code was entered by a step.
     - The bench holds code 1 until the first window (999.35 to 999.93 ps).
   * - phase_interp
     - The table interpolated from every 8th code still missed its 1 ps bar. With the shared pairs and tails fitted
       at the interpolator's output, the output came close (0.56, 0.88 and 1.02 ps at tt, ss and ff) but ck_e gave
       2.5, 1.7 and 2.6 ps with an early version of the new ckbuf. Tails refitted to ck_e of the final ckbuf by a
       linear program on the worst INL and interpolation error over the three corners gave 1.30, 1.37 and 1.45 ps
       (scratch runs, and signoff sim on the sources of 6982c74).
     - The early ckbuf added 3 to 8 ps of code-dependent delay at the interpolator's lower swing (its delay was not
       taken apart in the final version), and the fitted tails leave a bend at the quadrants' ends that differs by
       corner. The linear program's own prediction was 1.23 ps.
     - None. The row stays in signoff/pending with its best figure, after three attempts (this one, the shared
       pairs fitted at the output, and the fits of the per-slice interpolator above).
   * - pi bench
     - The CI run of d6c5192, the first with the pi, pi_settle and pi_temp benches and the pi_swap fault, took
       152.3 CPU-minutes against the 150 allowed (1608 s of wall time). Its bench times summed to 22.9 minutes
       for the pi benches, 5.1 for the fault, 7.0 for pi_settle and 3.5 for pi_temp, and 58.0 for the lane bench
       against 50.5 before ckbuf's second stage.
     - Each pi run costs 4.7 to 5.8 CPU-minutes alone and more under CI's load, and the time step set by the
       figures' accuracy fixes the number of time points.
     - The pi bench runs at a 12.5 ps maximum step (phases within 0.16 ps of 10 ps), pi_temp at 10 ps (0.38 ps on
       the delay), and pi_settle holds each code 13 ns instead of 15.
   * - model
     - Cursors sampled off the pulse peak were refused: a triangle pulse sampled 200 ps early gave h1 = 0.42
       against h0 = 0.36 (unit test of the model).
     - The cursor check took h0 as the largest cursor, which holds at the peak only, and PHASE drives codes up
       to half a UI from it.
     - Cursors taken at an interpolator code are checked for h0 > 0 alone.
   * - model
     - Keeping each code's whole word table would have needed about 4 MB a code with PRBS15, about 0.5 GB for
       the 128 codes.
     - The table holds every word's slicer inputs ready-made, and each code needs its own.
     - Each code keeps one pattern period of slicer inputs and error inputs, and each step gathers its 8 rows
       (about 25 ms to build a new code with PRBS15).
   * - phase table
     - The lane and model benches' deck of every 8th code missed its aim of 60 CPU-seconds a corner. Windows of
       two or three periods read codes up to 7.1 ps (tt) and 6.4 ps (ss) off their settled phase (scratch runs of
       every 8-code step held 10 to 12 periods, extracted divider).
     - ck_e rings after an 8-code step and needs 5.7 ns at tt and 6.8 ns at ss to stay within 0.5 ps, against 2 to
       3 ns after one code.
     - Windows of eight periods (within 0.37 ps of the long runs at ss), 109 to 124 CPU-seconds a corner.
   * - phase table
     - At a 25 ps maximum time step every delay came 2.1 to 2.8 ps later than at 12.5 ps (scratch, tt).
     - The step is too coarse for the interpolator's slow edges.
     - The deck keeps 12.5 ps.
   * - divider bench
     - Loaded by the interpolator instead of the two clock buffers, the bench took 245, 206 and 190 s at tt, ss
       and ff (signoff sim of cml_div.toml) against 52 s before.
     - The 32 slices and the larger ckbuf in a 46 ns record at a 2 ps maximum step.
     - A 5 ps maximum step, 84 to 98 s a corner, with the worst I/Q skew within 0.015 ps of the 2 ps runs.
   * - lane benches
     - The code chosen from the first pulse at code 0 sampled 11.7 ps from the peak of the characterisation at
       that code (signoff sim of the model bench at tt).
     - The slicers kicked back at another instant of the first pulse, whose peak came 9.9 ps later.
     - The code is taken from the characterised pulse by the model's own table (design review R37), within
       2.5 ps of its peak at every corner (signoff sim on the sources of 172a745).
   * - logic flow
     - Global routing stopped with 10 overflows (GRT-0116) at the die's top edge, where the pin placer had put
       reg_rdata, reg_wdata and 32 of the 64 new pi_sel pins (flow bench, scratch run of the logic with the phase
       stepper).
     - 64 more output ports and about 310 stepper cells at the same 45 % utilisation.
     - CORE_UTILIZATION of 42 % (a scratch run met every flow row; pi_sel's pins on the left edge alone left one
       overflow).
   * - logic flow
     - With pi_sel's 64 pins constrained to the die's left edge at 42 % utilisation, setup slack fell to
       −0.0377 ns at the slow corner, and the flow took the same 1654 CPU-seconds as without the constraint
       (1652, signoff sim of the flow bench, scratch).
     - Not taken apart: the failing path was not read.
     - Not kept. The pins are placed by the flow, at 42 % (setup 0.1985 ns, hold 0.1440 ns, no violation).
   * - CI
     - The first CI run with the interpolator in the lane, of 6f4da56, was green but took 159.2 CPU-minutes against
       the 150 allowed (1766 s of wall time).
     - The phase tables of the lane and model benches and of the dac_sign fault's model bench (seven decks of
       about 2 CPU-minutes), the interpolator in every front-end and whole-lane deck, the larger flow and the
       divider bench's new load.
     - The table holds each code six periods at a 15 ps step (within 1.1 ps of eight periods at 12.5 ps after a
       common offset), the first pulse's record ends 3 ns after the launch instead of 8, the front-end
       characterisation runs at 15 ps (h0 within 0.07 % and the level means within
       0.5 mV of 10 ps), the divider bench at 10 ps, pi_settle at 12.5 ps, and the flow on 4 threads (1343
       against 1652 CPU-seconds, the same routed figures). A pi bench at 15 ps was not kept, because its INL at
       ff rose to 4.996 ps against the 5 ps bar.
   * - logic bench
     - With the corner cases carrying the model bench's phase table, cold_training_ff failed on the pair order
       (odd_first against the case's even_first) and outer_level_300mv_ff on its solved level map (the outer
       median 1.4 mV from 300 mV), while every other case passed (logic bench runs on the two sets of cases
       regenerated on the way).
     - Both cases took the model at its pulse peak, while the harness trains at the code nearest that peak, 0.3
       to 3.3 ps from it, and at ff that code's sampled symbol is the other one of its pair.
     - The cases take the order, the ideal codes and the level medians from the model at the code in force.
   * - lane benches
     - The CI run of 6659303 was green at 148.0 CPU-minutes but took 1827 s of wall time, over the 30 minutes
       allowed. Its dac_sign fault ran 486 s on the faults' critical path, 215 s of it in the first pulse.
     - The first pulse then ran on the front end with its slicers in reset and no clock path, and with the
       fault's DAC sign that deck needed gmin stepping and 203 to 215 s, against 10 s without the fault.
     - The first pulse runs on the clocked front end again, with its record cut to 3 ns (28 s at tt, scratch).

   * - pi_slice0 bench
     - With codes held 4 ns each, the deck's steps at tt differed by up to 0.40 ps from those of a run with 10 ns
       holds (0 to 1 read 8.450 against 8.848 ps).
     - Between the last two edges of a 4 ns hold ck_e still moved by 0.3 to 0.5 ps. That is inside pi_settle's
       0.5 ps band, but not small against the 0.1 ps bar of a step.
     - Each code is held 6 ns and read about 5.7 ns after its select edge, which puts every step within 0.03 ps
       of the 10 ns run. The first step comes at 12 ns instead of 16 ns, because code 126's phase at 12 ns was
       within 0.04 ps of that at 16 ns, so the deck runs 36.5 ns.
   * - phase interpolator
     - After a one-code step ck_e took up to 1.96, 3.05 and 1.85 ns at tt, ss and ff to stay within 0.5 ps of
       its settled phase (pi_settle bench), and 5.76, 6.86 and 3.67 ns after an 8-code step from code 0 to 8 (a
       copy of the pi_settle deck with that step added, signoff sim with the extracted divider). The aim was one
       period, so that the pi bench and the phase table could read each code sooner.
     - Three slow modes, found in scratch runs of the pi_settle deck that wrote the stages' crossings, the bias
       nodes' period means and the shared pairs' drain currents. ckbuf's self-biased inverters: Rp3's triangle
       integrates the output, so a phase step leaves an offset on sbp and sbn that decays in about 1 ns at tt
       and 1.4 ns at ss (after the 31 to 32 step at tt ck_e was 0.50 and 0.16 ps off 2 and 3 ns on while pid
       was within 0.06 ps; with Rxp and Rxn open ck_e rang by up to 36 ps). The summing network: its two
       2 kohm sections load each other, and the envelope decays in about 0.65 ns (with 16 uA bleeds at tt, pid
       was 8.6, 1.9 and 0.4 ps off 1.5, 2.5 and 3.5 ns after the 8-code step, while the pairs' summed drain
       current was within 0.2 ps from 1.1 ns on). An idle shared pair's source on its 4 uA bleed, loaded by the
       32 slices' switch nodes, about 120 fF, which rests in about 1.1 ns (after the wrap at tt the -Q pair's
       excess current still moved the sum by 0.74, 0.28 and 0.12 ps in the second to fourth periods). The
       divider and the attenuators are not slow: their crossings were within 0.1 ps of their final times 1.2 ns
       after each step and within 0.01 ps 2.2 ns after.
     - None yet. Each mode was cut in scratch runs, and no combination brought the settling to one period
       (below). A clock buffer input without the self-bias's memory, a faster summing network and stronger
       bleeds, with the slices refitted at every corner, are the candidates.
   * - phase interpolator
     - With bleeds of 16 uA (W = 2) and every slice tail scaled by 0.9 to hold the summing CM, pi_settle rose to
       3.70, 4.80 and 1.86 ns at tt, ss and ff, and the pi bench's INL at ss to 5.16 ps (2.12 and 4.48 ps at tt and
       ff, swing 231 mV at ss; signoff sim of both benches).
     - The idle pairs' sources then rested within a period, but ckbuf's self-bias set the settling, and its
       overshoot after the wrap (0.83 ps at 2.7 ns, tt) outlasted the interpolator's old lag. The bleeds, no
       longer small against a slice's 13.5 uA, moved the INL's shape at ss.
     - Not kept, nor the other cuts (scratch pi_settle runs at tt). Bleeds of 48 uA with 0.5 um slice switches,
       about half the switch nodes' capacitance, left pid 3.4 to 4.4 ps off 0.7 ns after the boundary steps and
       0.7 to 1.1 ps a period later. Halving the summing network's MOS capacitors, with the 16 uA bleeds, brought
       pid within 0.3 ps 0.63 ns after the boundary steps and within 1.4 ps 1.45 ns after the 8-code step, but
       ck_e stayed 7.6 ps off 1.7 ns after it. Rp3 halved, with Rxp halved or cut to 11 kohm, sped ckbuf's tail
       but left the one-code steps 1.9 to 2.7 ns. A source follower on each side in place of Cp1 and the
       self-bias stopped ck_e: the inverters' Miller load held sbp to 76 mV of swing at 100 uA.
   * - pi bench
     - A pi bench of one period less a step a code, its edge 0.85, 0.95 and 0.75 ns after each select edge at tt,
       ss and ff, read steps up to 12.9 ps from a deck that holds each code 8 ns less a step, and an INL of
       10.01 against 4.74 ps, at ss (scratch runs of the unchanged circuit, 123 against 235 CPU-seconds for the
       bench of two periods). With the 16 uA bleeds its INL was 5.68, 8.66 and 5.70 ps and its smallest step -3.58,
       -4.71 and -1.30 ps at tt, ss and ff (signoff sim).
     - The slow modes above: the clock path is still several ps from a new code one period after its select
       edge. The worst steps are the codes entered from an idle pair loaded by every slice's switch node (127
       from 0, 63 from 64), whose new slice had not yet reached the output.
     - Not kept: the bench keeps two periods less a step. Against the 8 ns holds at ss it reads steps up to
       1.90 ps off (62 to 63), an INL of 4.70 against 4.74 ps and a duty error of 4.39 against 0.66 ps, so most
       of pi_duty at ss is the half period by which ck_o's edge is read sooner than ck_e's.
   * - CI
     - The CI run of 5570d98 was green but took 1881 s of wall time and 172.9 CPU-minutes, over both of CI's bounds
       (30 minutes and 150 CPU-minutes), with the same benches as the run of c15c506 (1697 s, 135.9 CPU-minutes).
     - The machine's speed drifts: the dac bench alone at tt took 59 s of CPU and, ten minutes later, 87 s
       (signoff sim). Its CPU time did not grow with load: the reference ring's user time was 14.5 to 15.0 s alone
       and 14.0 to 15.0 s in each of eight concurrent runs. The work itself was at the bounds with a margin of
       nothing: the faults reran the whole model bench (about 5 CPU-minutes, the faults' longest path) and the whole
       pi bench (about 3.5), and about a fifth of the PRBS deck's time points fell on the driver's edge corners.
     - The pi_swap fault runs on the pi_slice0 deck (30 CPU-seconds) and dac_sign on the training bench (31 s), the
       driver is a behavioural source that sets no breakpoints, the phase table runs beside the benches' short runs,
       the flow routes on 2 threads with no repair route, and cml_div's run yields its core to the lane benches. .ci/run prints a fixed
       reference deck's CPU time before and after, so that each log states its machine's speed.
   * - reference deck
     - The reference ring's time as ngspice printed it ("Total analysis time") read 11.7 to 16.2 s in eight
       concurrent runs against 8.2 to 9.7 s alone, while the same runs' user time under /usr/bin/time stayed at
       14.0 to 15.0 s (scratch runs).
     - In ngspice's OpenMP build that figure is a wall time, so it counts the time a run waits for a core.
     - tools/reference_deck.py takes the CPU time from the process's own rusage.
   * - logic flow
     - The flow of 5570d98 took 1409 CPU-seconds on 2 threads, of which 142 s of wall time went to the antenna
       repair after detailed routing, its own pin access and a second route, for four nets over the met3 side-area
       limit of 400 (``net724`` at 1510, ``pattern_check.word[8]`` at 584, ``net1316`` at 465 and ``_01808_`` at
       408). A ratio margin of 50 % before pin access (122 diodes) still left two nets, and ``-or_seed 1`` gave the
       same route (scratch routes from one clock tree).
     - The timing repair after global routing adds buffers and reroutes nets after the diodes are placed, and ORFS's
       antenna repair there fixes them with jumpers and with diodes at no margin, which detailed routing does not
       keep. ``net1316`` is driven by one of that repair's hold buffers, and ``net724``'s unmargined diode sits at
       another of its sinks.
     - ORFS's repair after global routing is skipped (``SKIP_ANTENNA_REPAIR``), and flow/route_diodes.tcl places
       diodes on the repaired route with the same 20 % margin and no jumpers (32 more diodes). No antenna is left
       after the first route, and the flow takes 1131 CPU-seconds (flow bench runs side by side on 2 threads).
   * - logic flow
     - With the incremental repair after global routing skipped (``SKIP_INCREMENTAL_REPAIR``), setup slack at the
       slow view was −0.0667 ns (scratch run of the flow bench, 2 threads).
     - That repair does real work on the routed estimate: 107 cells resized, 6 buffers and 16 hold buffers.
     - Not kept.
   * - logic flow
     - A detailed route stopped after its first pass (``-droute_end_iter 0``) and continued by a second
       ``detailed_route`` never converged. The second route's three first passes ran in incremental mode, about 75
       CPU-seconds each with nothing to route, and its repair passes stayed at 1413 violations up to pass 64
       (scratch route from one global route, 2 threads).
     - A route that starts from existing wires treats them as done in its first three passes, and the repair passes
       alone did not clear the first pass's violations.
     - Not kept. Every route runs all its passes in one ``detailed_route``.
   * - logic flow
     - The antenna repair after detailed routing was tried without its second pin access, on the first route of
       5570d98. Reusing global routing's pin access still aborts the router in ``GuideProcessor::coverPins`` on the
       new diodes, and ``pin_access`` run on its own on the routed design took 166 CPU-seconds, no less than the one
       inside ``detailed_route`` (scratch sessions, 2 threads).
     - The new diodes have no access points until pin access runs again over the whole design.
     - Not kept. The repair in flow/antennas.tcl still routes with a pin access of its own.
   * - unit tests
     - In the CI run of 67ffe11 the model's cost tests failed: Afe.step took 161 us a call against the 100 us bar,
       and a new interpolator code 190 ms against 50 ms, while the unit tests, run at niceness 10 beside the
       sign-off, took 808 s. Every bench and row of that run passed.
     - The tests timed the calls with a wall clock, which counts the time a low-priority process waits for a core.
     - The tests time the process's CPU (18.4 us a call and 17 to 18 ms a code alone), and the unit tests run at the
       normal priority again.
   * - phase training
     - The logic bench's phase_stepping and phase_from_host cases failed on the first RTL of PHASE's override: a
       host code reached pi_sel one cycle later than the written distance (code 75 51 cycles after a write of 74,
       and 41 against 40), and a PHASE write while code_override was set did not move the code.
     - The host code went through the sequencer's kept code before the stepper saw it, and the kept code was only
       updated while training advanced, which code_override pauses.
     - The stepper takes the host code straight from PHASE under override, and the kept code follows it whether
       training is paused or not. Both cases and the new host_phase_override case pass.
   * - phase training
     - model/opening.py, the model's own opening over the codes against which the logic bench and make timing-scan
       judge the RTL, decided each PRBS7 position on one half only, by its parity, so an edge set by one position on
       the other half was missed (the ff mid-eye low edge read one code off in the logic bench's own check).
     - One pattern period is 127 symbols, and the halves take alternate symbols, so each half met only half of the
       positions.
     - The opening is judged over two periods, in which each half decides every position.
   * - logic flow
     - With PHASE, CENTRE, their four stream checkers and the phase scan in, the flow stopped in global routing
       (GRT-0116) with 147 overflows, 80 of them on met3, at the core utilisation of 42 % (signoff sim of the flow
       bench, 2 threads). The synthesised area had grown from 56153 to 71452 um^2.
     - The router ran out of tracks. The utilisation rose from 44 % after floorplan to 51 % before global routing as
       the timing repair sized and buffered the added paths, against 42 to 47 % before.
     - CORE_UTILIZATION is 36 % and global routing keeps 15 % of each layer in reserve instead of 20 %. With the
       20 % reserve, 36 % routed clean the first time but ended congested after the timing repair (281 cells sized
       up, 28 buffers), 38 % left 15 overflows on the first route once the timing below was closed, and 32 % left
       19.
   * - logic flow
     - At 36 % the flow routed, but after clock tree synthesis 264 endpoints missed setup at the slow view, the worst
       by 3.965 ns on the D input of ``phase_step.pi_sel`` (signoff sim of the flow bench, 2 threads).
     - The stepper's target came combinationally from the phase search's bisection arithmetic and the sequencer's
       code select, and the stepper's distance, step and decode of all 64 selects followed it in the same clk125
       cycle.
     - Registering the sequencer's code before the stepper moved the worst path to the hold of the search's code
       wait, which compared the code in use with the unregistered code: 1.191 ns short at the slow view after
       routing at 38 % (1.684 ns at 40 %, 1.217 ns at 36 % with a placement density of 0.6), from the bisection's
       registers through its adder and the code select into ``phase_find.timer.wait_left``. The phase search
       registers its code instead, so that the stepper, the hold and the scans start from flops. The host's code
       under override still goes straight from its register, and a search step's code reaches the stepper one
       cycle after the step starts, inside the code wait.
   * - logic flow
     - With the phase search's timing closed, the flow still took about 30 minutes and 50 CPU-minutes (signoff sim
       of the flow bench at 38 %, 2 threads), against 772 s and 1254 CPU-seconds in the CI run of d546084: 93 and
       355 s of timing repair after the tree and after global routing (13 and 76 s before), with 189 and 340
       endpoints short of setup, led by reg_rdata at −2.75 and −2.19 ns, and a detailed route of 735 s.
     - reg_rdata was a combinational read of reg_addr through the chip, within the 4 ns that the host's two port
       budgets leave, and with PHASE and EDGES its read mux grew. With both corners in one session the forwarded
       host clock's mixed latencies put those paths far short, and the repair worked on them in every pass.
     - reg_rdata is registered: it takes the addressed register at each rising edge of clk125, so a read takes one
       period and the paths from reg_addr end at a flop. The logic bench's reads set the address up on a falling
       edge and sample after the next rising edge.
   * - logic flow
     - With reg_rdata registered and a 15 % routing reserve, the routed design still missed setup at the slow view
       by 0.133 ns (36 %) and 0.211 ns (38 %), from the sequencer's state through its choice of code into the
       stepper's decode of the 64 selects (signoff sim of the flow bench, 4 threads, two flows side by side).
     - The code select by state, override and scan sat in front of the stepper's distance, step and decode in one
       period.
     - The sequencer registers the training's code before the stepper. The host's code under override still goes
       straight to it, and the hold of the code waits also counts the cycle that the code spends in that register.
       At 36 % on 3 threads the flow then met setup by 0.0417 ns and hold by 0.1467 ns with no violation, in 20
       minutes of wall time and 2428 CPU-seconds beside another flow (at 38 % on 4 threads setup missed by
       0.0485 ns).

   * - cml_div in simulation
     - A copy of the divider bench at 2 GHz with its initial condition removed stopped at its first time step at
       tt, ss and ff, and at ff at 85 and 125 °C with 1.71 and 1.89 V (scratch runs on the sources of 4509370).
       Started from zero volts instead (uic) at tt, its I output held no swing. The same copies with the initial
       condition divided by two at ff at 85 and 125 °C. The datasheet did not say that a simulation must start
       the loop latched, so a user's simulation of the divider from its operating point gives no clock.
     - The netlist without mismatch has a balanced operating point, with ip equal to in and qp to qn (1.400 V at
       tt), and nothing in it moves the loop off that point. Every bench that holds the divider starts the loop
       with ``.ic`` on ip and in.
     - The datasheet's clock paragraph under Operating conditions tells you to start the loop latched, as the
       divider bench does.
