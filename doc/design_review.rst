Design review
=============

The plan was reviewed before design work by reading it against the specification and its limits, with concrete
failing cases worked through by hand. Nothing was simulated in the review itself. The table keeps each finding,
the fix taken into the design, and the test or run that covers it now. A finding whose test waits for a part that
is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DAC whose output CM is a replica of the CTLE's sits 150 to 190 mV below the CTLE output, because the
       steered current drops half the full scale across its loads. The reference pair's gm falls 15 to 45 % and the
       reach at ff comes to 170 to 260 mV against the 280 mV limit.
     - high
     - thr_dac ties its two poly resistors to avdd and draws a fixed current from each, so its CM drop
       (63.5 Iu + Ifix) Rdac equals the CTLE's 0.5 V load drop. Both are IREF times kit poly and track.
     - Not covered by a bench yet. The dac bench (loaded ctle with cal asserted, CM difference printed beside span
       and step) waits for the block benches. The lane's operating point is printed by the lane bench.
   * - R2
     - A linear model against a CTLE that compresses and six slicers that kick back gives 35 to 70 % margin error
       against the 20 % agreement limit.
     - high
     - The model takes a static odd level map and a pulse response, both from the lane's characterisation with
       the six slicers clocking at codes and a clock phase placed as in the PRBS runs.
     - model/pulse.py fits the map g1 x + g3 x^3 to a 40-symbol PRBS7 run that follows the pulse, and its test of
       a cubic compression at a level-mismatch ratio of 0.9 checks the outer eye's hand-worked loss.
       model_agreement holds at every corner with margin errors of 6.7 % at tt, 1.4 % at ss and 1.4 % at ff
       (lane bench, schematic). The 2 mV aim on levels and eye centres is met at ss (1.4 mV) but not at ff
       (2.3 mV) or tt (7.2 mV), where the model's outer levels sit outside the transistors' PRBS7 means.
   * - R3
     - Codes trained with seeded offsets and noise that the nominal transistor lane does not have cancel offsets
       that are not there.
     - high
     - The lane's codes come from the RTL trained in Icarus on the model of the nominal lane at its corner, with
       no offsets and no noise. Offsets and noise stay in the logic bench and the lock-time runs.
     - tests/test_afe.py and tests/test_lane.py check that a +30 mV offset on one slicer of the logic bench's
       parameters leaves the nominal model's ideal codes and the lane bench's parameters unchanged.
       model_agreement at every corner.
   * - R4
     - DC-coupled bench sources set the pad CM, so vcm_rx and vcm_ck are never tested.
     - medium
     - The bench couples data and clock through 100 nF board capacitors per side and starts from the operating
       point.
     - The lane bench's operating-point check at every corner, with the driver's CM at 0, 0.8 and 1.6 V on the
       front end behind the channel, and once on the whole lane. The divider bench waits for the block benches.
   * - R5
     - Taking the DC level as the main cursor closes the ss eye to 48 mV, and a stronger CTLE pushes the ff outer
       level past what end-code parking allows.
     - high
     - The budget is in cursor terms. THRESH searches hi and lo without parking. The DAC LSB is 7 mV. The plan's
       aim of 8 dB of CTLE boost at tt was not kept: on this channel it gave h1 = -0.19 and a 28 mV
       peak-distortion eye (lane characterisation, schematic), so the degeneration capacitor was cut to 0.54 pF (5.8 dB at tt, 6.9 dB at ss against
       the 6 dB row, ctle bench, schematic), which gives h1 near 0.
     - The lane bench prints h0, the sum of the other cursors and their magnitudes, and the eyes at every corner.
       The logic bench places hi and lo within 1 code of the level midpoints with the ff outer level at 300 mV.
       pda.py waits for the model's budget.
   * - R6
     - A beyond-reach hi slicer is reported as lo and stops OFFSET for all six.
     - medium
     - OFFSET trims mid first, checks lsb with lo at 0 and hi at 127, keeps a retry count per position and
       finishes the other positions before it sets its time-out bit.
     - The four beyond-reach cases of the logic bench (lo and hi, each polarity) check the exact STATUS bits and
       that every other code was trimmed. The decoder's AND cannot tell lo that never fires from hi that always
       fires, so those two cases flag both outer slicers of their half, as the fix says.
   * - R7
     - The margin scan counts the previous code's errors because the code-to-rx_data latency is 30 to 35 ns.
     - medium
     - The logic waits the latency plus 2 cycles after each code change (TIMEOUT field, 8 cycles by default).
     - The lane bench measures the delay from a symbol's sampling instant to the rx_clk edge that captures it
       (6.8 ns at tt, schematic), which with a 2 ns allowance for the DAC's settling needs 2 rx_clk cycles of code
       latency against the model's 3. The logic bench's margin scan cases at the model's latency and at 2 cycles more
       match the model's error-free range.
   * - R8
     - dac_monotonic cannot fail on nominal devices, since a binary DAC's steps are equal without mismatch.
     - medium
     - A dac_monotonic_mismatch row on 20 fixed-seed samples, and three unary MSBs in thr_dac.
     - Not covered yet. The dac_mismatch bench waits for the block benches.
   * - R9
     - 160 compared symbols show each half only 80 of the 127 PRBS7 positions.
     - medium
     - The lane compares at least 254 symbols and prints eye and count for each half.
     - The PRBS rows of the lane bench, which prints the PRBS7 positions each half saw (127 each at every
       corner), and the tests that two runs one symbol apart cover every position.
   * - R10
     - The CPU budget was 2.4 times low, and the offset row cannot run at ss and ff.
     - medium
     - The plan carries a CPU table by bench and corner.
     - CI prints its wall time and CPU time, and the lane bench prints the time of each of its steps. See R14.

Later readings
--------------

After the first lane was built, the plan was read again three times against the specification, by reading
alone: for three cases of a second review (R11 to R13), after the plan changed (R14 to R16), and together with
the next work (R17 to R21). Where a case could be shown by a short simulation of one block at one corner, it was
run, and the table names that run. A finding that waits for a block bench or for the model's budget says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The AC-coupled inputs reach their CM long after training has started. The board capacitors charge through
       the bias dividers, so a power-up ramp of term and bias with 2 x 100 nF at ss and the driver's CM at 0 V
       brought the data pads within 20 mV of vcm_rx after 1.93 ms and the clock pads within 20 mV of vcm_ck after
       3.99 ms (a short ngspice run of those two cells, schematic). SETTLE lasts 0.5 us, so training would run
       mid-ramp and keep codes found at the wrong bias.
     - high
     - rst_n must stay low for 5 ms after avdd and IREF are valid, which the README states. The lock time counts
       from the release of rst_n.
     - Not covered by a bench yet. The powerup bench at every corner, with its project row at the stated hold,
       waits for the block benches and stands in signoff/pending.
   * - R12
     - No timing was agreed for rx_data into the logic. demux14 changes rx_data just after the rising edge of
       rx_clk, and a capture on that edge after the logic's clock tree takes new data on some bits at ff, while
       a flow input delay typed as a share of the period reports positive hold slack.
     - high
     - The logic captures rx_data on the falling edge of rx_clk, 2 ns from where it changes.
     - The logic bench case with rx_data changing 0.1 to 1.8 ns after the rising edge, held at no failure by the
       project row logic_rx_delay. The demux bench that sets the flow's input delays, and flow_hold_slack, wait for
       the block benches and the flow.
   * - R13
     - The eye budget used an ISI figure that its own main cursor rules out, because pulse samples add up to the
       DC level. On the lane as built, with cursors to h20, the peak-distortion eye is 71 mV at tt, 79 mV at ss
       and 19 mV at ff (lane characterisation, schematic), against the plan's 104 mV.
     - high
     - The budget starts from the cursors measured on the lane at each corner, and pulse.py refuses a cursor set
       that is not taken at its peak or holds a value that is not finite.
     - The lane and model benches print pda_eye_mv at every corner. The budget itself (budget.py) waits for the
       model's budget, and the CTLE's gain over the corners (R15) is still open.
   * - R14
     - The CI time could not close with the lane as first built: 28 minutes a corner, 83 CPU-minutes for a CI
       that had not yet the model, logic and block benches.
     - high
     - One whole-lane operating point with the driver CM cases on the front end alone, an 8 ns first pulse and a
       34 ns characterisation, KLU for every whole-lane run, and two PRBS7 runs of 160 symbols side by side, the
       second one symbol later in the pattern.
     - The lane bench prints the time of each of its steps, 10 to 12 minutes a corner in CI with every bench side
       by side. CI prints its wall time and CPU time: a whole .ci/run on a clean clone took 1431 s and 87.6
       CPU-minutes on 8 cores, with the three planted faults after the spec runs.
   * - R15
     - The ff corner has no voltage budget, because the CTLE's gain falls with the low poly corner.
     - high
     - The CTLE must hold its gain over the corners, so that the peak-distortion eye is at least 50 mV at every
       corner.
     - Not covered yet. The CTLE change and its review wait for the block benches.
   * - R16
     - A far-end CM step lifts the AC-coupled pads above avdd for about as long as the power-up settle.
     - medium
     - The powerup bench will step the driver's CM with avdd up and give the peak pad voltage and the recovery
       time, which the datasheet will state.
     - Not covered yet. The powerup bench waits for the block benches.
   * - R17
     - A noise-free binary trim leaves up to one DAC step of offset, so a 5 mV budget for it cannot be met.
     - high
     - The budget and the offset bench's project row use one DAC step of the corner plus the bisection's
       resolution.
     - Not covered yet. The offset bench waits for the block benches.
   * - R18
     - A replica bias that holds the CTLE's I R constant breaks the DAC's CM match.
     - high
     - The DAC's currents come from the same replica, and the change is reviewed before it is built.
     - Not covered yet. The dac bench's cm_offset_mv waits for the block benches.
   * - R19
     - The PRBS15 fault cannot be caught while any logic case is a listed miss.
     - medium
     - The logic bench prints each case's failures as its own figure, and a project row holds the PRBS15 case's
       figure at 0.
     - The faults check catches prbs15_tap through the row logic_prbs15.
   * - R20
     - An offset bench with 64 decisions a trim step would cost a third of the CPU budget.
     - medium
     - One slicer decision a trim step, stated in the bench.
     - Not covered yet. The offset bench waits for the block benches.
   * - R21
     - Two runs of 127 compared symbols, one symbol apart, leave one half one PRBS7 position short.
     - medium
     - At least 128 compared symbols in each run.
     - The lane bench compares 136 symbols in each run and prints 127 positions for each half.
