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
     - The dac bench drives the slicer's main pair from a loaded ctle with cal asserted and prints cm_offset_mv,
       the worst over all 128 codes, held to 20 mV by the project row dac_cm_match. It read 23.0 mV at ss with the
       first CTLE, whose tail had left saturation. With vcm_rx at 7/9 of avdd and 81 units of fixed DAC current it
       reads 3.6, 6.5 and 5.5 mV at tt, ss and ff (dac bench, schematic).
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
       front end behind the channel, and once on the whole lane. The divider bench drives the clock term through
       50 ohm and the board capacitors and starts from the operating point.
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
       model/pda.py gives the peak-distortion and statistical eyes from those cursors, and tests/test_pda.py
       checks it against a hand-worked pulse.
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
     - The dac_mismatch bench reads every code by operating point on 20 fixed-seed samples at tt, and the row
       dac_monotonic_mismatch holds its smallest step at or above 0.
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
     - CI prints its wall time and CPU time, ``make signoff`` prints the wall time of each configuration and of
       the whole, and the lane bench prints the time of each of its steps. In the CI run of 44b7c56 the cml_div
       configuration took 37 s beside the 857 s of giera. See R14.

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
     - rst_n must stay low for 5 ms after avdd and IREF are valid, which the datasheet states. The lock time counts
       from the release of rst_n.
     - The powerup bench ramps avdd and IREF from zero with the driver's CM at 0 V and at 1.6 V at every corner.
       The project row powerup_settle holds cm_settle_us under the 5 ms hold. The clock pads settle last, in
       3.46, 3.99 and 2.98 ms at tt, ss and ff (powerup bench, schematic).
   * - R12
     - No timing was agreed for rx_data into the logic. demux14 changes rx_data just after the rising edge of
       rx_clk, and a capture on that edge after the logic's clock tree takes new data on some bits at ff, while
       a flow input delay typed as a share of the period reports positive hold slack.
     - high
     - The logic captures rx_data on the falling edge of rx_clk, 2 ns from where it changes.
     - The logic bench case with rx_data changing 0.1 to 1.8 ns after the rising edge, held at no failure by the
       project row logic_rx_delay. The demux bench measures 0.26 to 0.48 ns from the rising edge of rx_clk to any
       rx_data change over the corners (schematic, in the CI run of 6368e4d), and the project rows demux_clk_q_min and demux_clk_q_max bind it to the
       case's 0.1 to 1.8 ns window, which the flow's input delays will use. flow_hold_slack waits for the flow.
   * - R13
     - The eye budget used an ISI figure that its own main cursor rules out, because pulse samples add up to the
       DC level. On the lane as built, with cursors to h20, the peak-distortion eye is 71 mV at tt, 79 mV at ss
       and 19 mV at ff (lane characterisation, schematic), against the plan's 104 mV.
     - high
     - The budget starts from the cursors measured on the lane at each corner, and pulse.py refuses a cursor set
       that is not taken at its peak or holds a value that is not finite.
     - The lane and model benches print pda_eye_mv at every corner, and model/budget.py takes the voltage budget
       of each threshold from the same cursors. The project row budget_eye holds it above zero at every corner.
   * - R14
     - The CI time could not close with the lane as first built: 28 minutes a corner, 83 CPU-minutes for a CI
       that had not yet the model, logic and block benches.
     - high
     - One whole-lane operating point with the driver CM cases on the front end alone, an 8 ns first pulse and a
       34 ns characterisation, KLU for every whole-lane run, and one PRBS7 run of 296 symbols on the bench's one
       core.
     - The lane bench prints the time of each of its steps, 10 to 12 minutes a corner in CI with every bench side
       by side. CI prints its wall time and CPU time: a whole .ci/run on a clean clone took 1431 s and 87.6
       CPU-minutes on 8 cores, with the three planted faults after the spec runs. With the block benches and the
       model's budget, a whole run on a clean clone of 3b9372f took 1557 s and 141.9 CPU-minutes, and with the
       routed logic flow, the pad diodes and the matched ckload, one of 027a4fe took 1407 s and 132.6 CPU-minutes.
   * - R15
     - The ff corner has no voltage budget, because the CTLE's gain falls with the low poly corner.
     - high
     - The CTLE must hold its gain over the corners, so that the peak-distortion eye is at least 50 mV at every
       corner. The cause turned out to be the channel's slow tail and a zero that moves up at ff, not the gain,
       so the CTLE gained a second degeneration section near 90 MHz (see the reading of the CTLE change below).
     - The project row pda_eye holds the model bench's peak-distortion eye at 50 mV or more at every corner.
   * - R16
     - A far-end CM step lifts the AC-coupled pads above avdd for about as long as the power-up settle.
     - medium
     - The powerup bench steps the driver's CM from 0 V to 1.6 V with avdd up and gives the peak pad voltage and
       the recovery time. The datasheet states a 5 ms wait after the partner's driver turns on.
     - The project row cm_step_recover holds the recovery under the datasheet's 5 ms wait. The pads recover in 1.5 ms
       at ss (powerup bench, schematic). Their peak of 2.65 to 2.94 V over the corners is R23.
   * - R17
     - A noise-free binary trim leaves up to one DAC step of offset, so a 5 mV budget for it cannot be met.
     - high
     - The budget and the offset bench's project row use one DAC step of the corner plus the bisection's
       resolution.
     - The offset bench's project row offset_residual_step holds every sample's residual under 7.34 mV, one DAC
       step at tt plus the 0.5 mV bisection, and model/budget.py takes one DAC step of the corner.
   * - R18
     - A replica bias that holds the CTLE's I R constant breaks the DAC's CM match.
     - high
     - The DAC's currents come from the same replica, and the change is reviewed before it is built. No replica
       was built, because the change of R15 took another route and the tail current stays a mirror of IREF.
     - The dac bench's cm_offset_mv and the row dac_cm_match (see R1).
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
     - The offset bench runs the logic's binary search at one decision a step. Each step clocks the slicer twice
       and counts the second, because the first decision after the operating point can differ from the next within
       about 2 mV of the trip point. 20 samples cost about 4 CPU-minutes (250 s with signoff sim on 3 jobs).
   * - R21
     - Two runs of 127 compared symbols, one symbol apart, leave one half one PRBS7 position short.
     - medium
     - At least 128 compared symbols in each run.
     - The lane bench compares 272 symbols of one run of 296, whose odd period shows each half every position,
       and prints 127 positions for each half.

Reading of the CTLE change
--------------------------

The change of R15 was first worked out on a front-end deck of the channel, board capacitors, term, bias, ctle
and six clocked slicers with their DACs, which gave the lane's cursors within 1 % on h0. It was then read by one
reviewer who had no part in it, who worked the headroom, the common modes and the gain at every corner and ran
short front-end simulations of the cases below (schematic). The change was built with the fixes of findings 1 to 4.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The DAC's CM moves with code, so at the trained hi code at ss it sat 30.5 mV below the CTLE output, and the
       offered fix of 76 units of fixed DAC current left 1.9 mV of margin.
     - high
     - The tail's headroom was restored (C2) and the fixed current chosen on the dac bench's sweep of every code:
       81 units.
     - dac_cm_match at every corner.
   * - C2
     - The CTLE tail left saturation at ss in long runs of an outer level. Its drain fell to 0.184 V against a
       0.220 V saturation voltage and the output CM rose 14.7 mV.
     - medium
     - vcm_rx moved from 2/3 to 7/9 of avdd. In the reviewer's long-run pattern the tail now keeps 106 mV over
       saturation at ss, and the output CM spans 20 mV instead of 54 mV.
     - dac_cm_match, and the lane at ss.
   * - C3
     - The two sections in series were not symmetric, so a CM input became differential with a gain of 0.075 at
       1 GHz at ss once the LF capacitor's bottom plate was counted.
     - medium
     - The HF section is split in two halves mirrored about the LF section, and the LF capacitor in two halves
       reversed against each other, so both inner nodes carry equal bottom plates. The gain is 2.4e-9.
     - A front-end .ac at ss (schematic).
   * - C4
     - The planted fault ctle_degeneration no longer applied to the cell.
     - low
     - The patch sets both HF capacitors to a tenth of their value. The ctle bench then gives 3.84 dB at ss.
     - The faults check.
   * - C5
     - The peak-distortion eye was shown on the front-end deck only.
     - medium
     - The lane was run at every corner with the change.
     - pda_eye, prbs_errors, eye_slow and model_agreement.
   * - C6
     - Settling after cal is released and the noise of the new node.
     - low
     - None needed. The LF section's time constant is 1.8 ns at tt and 2.4 ns at ss, and the output noise fell
       from 0.523 to 0.518 mV rms up to 2 GHz at ss.
     - The model bench's .noise of the CTLE.

Readings during the block benches
---------------------------------

The block benches found the cases below. Each was shown by a run, which the table names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The odd half's output register in demux14 is clocked by rx_clk 600 ps after ck_e at ss, about 100 ps after
       ck_o, where the odd shift register changes, so its D changed from 26 ps before to 70 ps after its clock
       edge (demux bench with inner nodes, schematic). Shifting the odd demuxes on ck_e instead cut the odd
       slicer's resolution time to 500 ps and lost every decision within 10 mV of a threshold at ss.
     - high
     - A retime flop on ck_o after each odd decoder output, and all four shift registers on ck_e.
     - The demux bench wires the lane's retiming, and the lane's PRBS rows at every corner.
   * - R23
     - A far-end CM step of 1.6 V lifts the pads and the CTLE's gates to 2.65 V at ss and 2.94 V at ff (powerup
       bench, schematic) for about 0.3 ms, above the rating of the 1.8 V devices on the pads.
     - high
     - The kit's P+/N-well and N+/P-well diodes on every data and clock pad (pad_esd, 41.5 fF a pad at vcm_rx at
       tt, taken out of the channel's receive-end 200 fF). A diode to avdd conducts only near avdd plus a diode
       drop, so the rating is kept by a limit on the partner's CM step from 0 V with avdd up: 0.29 V on the data
       pads and 0.60 V on the clock pads, ff's largest steps (0.300 and 0.616 V) less 10 mV of margin.
     - The project row pad_rating holds the worst pad or CTLE gate at the stated steps, with the driver at its top
       level and the clock at its crest, at or under 1.95 V at every corner (1.897, 1.859 and 1.939 V at tt, ss
       and ff, powerup bench, schematic, signoff sim). The bench prints each corner's largest steps and the
       1.6 V case (2.73, 2.42 and 2.94 V) as figures.
   * - R24
     - The divider does not divide at ss with a 2.6 GHz clock of 0.2 V per side or a 0.5 GHz clock of 0.4 V per
       side (divider bench, scratch runs).
     - medium
     - The bench clock is 0.4 V per side at 2 GHz. The datasheet states the clock's least amplitude, 0.3 V per
       side, and the divider's range, 0.6 to 4 GHz at 0.4 V per side, beside the 2 GHz at which the lane is
       characterised.
     - divider_toggle at 2.6 GHz at every corner, on the extracted divider. Scratch copies of the divider bench on
       the cell drawn at L = 5.38 um (extracted, longer records) divided at 0.25 V per side at 2 and 2.6 GHz at ss
       but not at 0.2 V, and at 0.4 V per side from 0.6 to 4 GHz at ss and ff, but not at 0.5 or 0.55 GHz at any
       corner.
   * - R25
     - The pulse's tail past h20 sits at the level of the slicers' kickback ripple, so a geometric fit of h11 to
       h20 read 0.11 at tt in one run and nothing in another 12 ps of clock delay apart, and the peak-distortion
       eye read 58 mV and 155 mV.
     - medium
     - The tail's sum is taken from the mid-band gain, which a front-end .ac gives, because pulse samples add up
       to the DC level (R13).
     - tests/test_pulse.py, and pda_eye at every corner.

Reading before the logic flow
-----------------------------

After the divider layout, the plan and the three work orders that finish the specification were read against
the specification, by reading alone. The fault-check cost and the Liberty views were checked against the sign-off
command's rules and the kit's files, and the PAM4 run lengths against model/prbs.py (PRBS7 holds the top level for
at most 3 symbols, PRBS15 for 7).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - clk125's generated clock had no cell to sit on. clock_buffer was only an assignment, so synthesis flattened
       it away and left the divider register's Q driving every clk125 register. A clock on that Q pin crashes the
       tree builder, and one on the clk125 port reaches no register, so the flow would have timed the rx_clk
       registers alone.
     - high
     - Under the SYNTHESIS define, clock_buffer instantiates a kit clock buffer that the flow keeps with
       set_dont_touch, and clk125 is created on its output pin. The flow bench fails on any unclocked register or
       unconstrained endpoint that check_setup reports.
     - The flow bench and its rows flow_setup_slack, flow_hold_slack and flow_violations, and the tests of its
       report reader (tests/test_flow.py).
   * - R27
     - The partner's CM-step limit was to come from the bias point with the driver idle. A partner that turns its
       driver on also sends data, ±0.2 V on each pad held at the top level for up to 7 PRBS15 symbols, so a step
       that reads 1.95 V idle puts the p pad near 2.15 V at ff. The clock pads were never stepped.
     - high
     - The powerup bench is to hold the driver at its top level through the step and to step the clock source's
       CM too, and the limit it gives goes into the datasheet.
     - The powerup bench and pad_rating, as R23.
   * - R28
     - A model-row fault rerun at every corner breaks CI's budget. A fault reruns its row at each of the row's
       corners on 8 divided by the number of faults cores, and when dac_sign reran the model bench at three
       corners the faults check took 962 s and CI 2274 s and 157.3 CPU-minutes.
     - high
     - dac_sign is aimed at training_lock, a project row held at tt alone on the training bench, which trains the
       RTL on a short model of the front end (its pulse cursors and the DAC transfer of the transistor DACs) in
       31 s at tt, where the model bench took about 5 minutes on the faults' longest path. lock_time_nominal and
       lock_time still judge the whole model at every corner. The lane and model benches take the model's parameters from a front-end deck
       (rx_lane without its decoders, retime flops, TSPC divider and shift registers, whose input charge stands on
       the slicer clocks and outputs), and only the lane bench runs the whole lane. At tt the characterisation
       fell from 271 to 133 s and the first pulse from 76 to 33 s (model bench), and the clock delay moved by
       1.9 ps against the whole lane's in the same lane bench run.
     - CI prints the faults check's wall time and that of each bench, corner and fault (tools/bench_times.py),
       and the lane bench prints clock_delay_shift_ps. model_agreement at every corner.
   * - R29
     - A row still missed after three attempts cannot stand at a release by the project's own hand, because
       signoff lets it stand only with an out_of_reach key on a locked row.
     - medium
     - Three attempts go into doc/failures.rst and the closing note, and the key is added in the locked limits.
     - The release run's verdict, in the order that ends with the release.
   * - R30
     - The datasheet, the pad fix, the clock load, the divider sweep and a release run were one order, which
       could not end within one session.
     - medium
     - Split into two orders: the pads, the clock load and the sweep first, then the datasheet and the release.
     - Each order's closing note.

Logic flow constraints and the generator
----------------------------------------

The constraints of the logic's flow (flow/constraint.sdc) and the generator's loopback were read against the RTL
and the lane's timing rows. Each exception is listed with the reason that it stands on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - rx_data is captured on the falling edge of rx_clk, and demux14 changes it 0.1 to 1.8 ns after the rising
       edge. An input delay counted from the clock tree would hide the tree's latency inside the window.
     - high
     - rx_data's input delays are 0.1 ns (min) and 1.8 ns (max) against rx_clk at the port.
     - demux_clk_q_min and demux_clk_q_max at every corner, logic_rx_delay in the logic bench, and
       flow_setup_slack and flow_hold_slack.
   * - F2
     - dac_code and cal drive the threshold DACs and the CTLE, where no register captures them, so no setup or
       hold check reaches them.
     - medium
     - A max delay of one clk125 period to every dac_code bit and cal, and no hold check. They change only in
       training, and every change is followed by the code wait (8 clk125 cycles by default) before a decision
       is counted.
     - dac_settle at every corner (11 ns for a full-scale step against the code latency), and the logic
       bench's margin scan at the model's latency and at two cycles more.
   * - F3
     - rst_n is asynchronous, so a path from the port would time nothing real.
     - low
     - A false path from rst_n. The reset synchronisers' outputs are timed as recovery and removal on rx_clk
       and clk125.
     - The flow bench's check_setup, which fails on an unclocked register or an unconstrained endpoint, and the
       logic bench's reset cases in every training state.
   * - F4
     - rx_word loads only on the rx_clk edges where clk125 falls, and raw_word takes it at the next rise of
       clk125, so the default hold check at the same edge is one rx_clk period too early.
     - low
     - A hold multicycle of 1 (start) from words.rx_word to words.raw_word.
     - flow_hold_slack at the fast corner, and the logic bench's rx_data_delay case.
   * - F5
     - The register port, word, word_valid and gen_word go to a host clocked from the clk125 port.
     - medium
     - The host's inputs and outputs each take 25 % of the clk125 period (2 ns), counted from a forwarded clock
       on the clk125 port after the tree is built.
     - flow_setup_slack at the slow corner.
   * - G1
     - A generator that shares the checker's shift register would agree with it on any wrong tap, so a loopback
       would pass a checker that never matches the pattern.
     - medium
     - rtl/prbs_gen.sv has a shift register of its own.
     - The logic bench's generator_matches_model (words against model/prbs.py in both patterns), the loopbacks
       through the model of tt and ss in PRBS7 and PRBS15, and loopback_errors_counted (16 planted errors
       counted exactly). A run of the logic bench on a copy with the prbs15_tap patch failed prbs15_lock,
       loopback_lock_prbs15 and loopback_errors_counted, and nothing else.
   * - C1
     - ckload stood for the I buffer's load as it was before the odd half's retiming, 80.6 fF against the 124.6
       and 113.2 fF that ck_e and ck_o now carry at tt (three slicers and 17 TSPC stages each), so the Q phase
       sat 9.5 ps early at the buffer outputs at tt.
     - medium
     - ckload matched at tt by charge over a rail-to-rail edge (124.5 and 113.1 fF) with MIM capacitors, which
       followed the cap corner (Q/I 1.15 at ss, 0.85 at ff) and put Q 8.7 ps late at ss. ckload is now nfet and
       pfet gates at the TSPC stages' size, three quarters nfet by charge, within 0.5 % of the I load at every
       corner (125.1 and 112.8 fF at tt).
     - Retired with the Q buffer when the interpolator went into the clock path (R36). Until then make
       digital-load printed both buffers' loads at every corner, and the project row buffer_iq_skew held the Q
       buffer's rising outputs within 5 ps of the I buffer's plus a quarter period on the whole lane at every
       corner (0.20, 0.25 and 0.72 ps at tt, ss and ff in the lane benches of the CI run of 25a5b8f).
   * - D1
     - The divider sweep sampled each output once an input period, so a point whose outputs toggle three times
       an input period passed wherever the extra pair fell between samples. On the sweep of the drawn cell it
       would have chosen W = 6 um and R = 785 ohm, which toggles three to five times an input period from 1 to
       3.8 GHz at ss.
     - high
     - The sweep counts edges with the divider bench's hysteresis and passes a frequency only if each edge lies
       within a quarter input period of a grid of two input periods.
     - tests/test_divider_sweep.py, and one whole run of make div-sizing (doc/div_sizing.csv).
   * - D2
     - The drawn point, W = 8 um and R = 785 ohm, fails at 1 GHz at ss, where its outputs toggle in bursts, and
       the sweep now chooses R = 944 ohm.
     - medium
     - The loads were redrawn at 944 ohm (L = 6.64 um), and then again at the point of D3.
     - tests/test_divider_load.py requires the drawn length to be the sweep's chosen length on Magic's 10 nm grid,
       in the schematic, the layout and every stand-in of the load.
   * - D3
     - The sweep took the kit's process sections, which hold the typical resistor and capacitor sheets, and a
       fixed typical sheet to turn ohms into length. The sign-off corners take the high sheets at ss and the low
       ones at ff, so the load drawn as the sweep's 944 ohm at ss was 1073 ohm at sign-off's ss.
     - medium
     - Both scripts build their model header from the sign-off corners and measure each corner's sheet in
       ngspice. The tt and ff runs take the ss grid's lengths. The sweep chooses W = 8 um and R = 900 ohm at ss
       (L = 5.376 um, 7.07 GHz), which divides from 1 to 14 GHz at ss and from 1 to 5 GHz at tt and ff, and the
       cell is drawn there.
     - tests/test_divider_sweep.py checks the header against the one that signoff writes at ss, and one whole
       run of make div-sizing on 03ada87, on the schematic (doc/div_sizing.csv).

Reading before the phase interpolator
-------------------------------------

After the release of 4bf0fbd, the plan's new part (the phase interpolator, the phase training and timing scan,
and the drawn slicer) was read against its own figures. The PRBS decimations, the interpolator's sums and the
centre's quantisation were worked in numpy from those figures. The CPU figures come from the CI of 6ba03aa run
again on a clean clone (1614 s and 146.2 CPU-minutes) and from the flow's stage logs. R33 is built, the
interpolator's parts of R32, R34 and R35 have their benches in CI, and the others name the test that will cover
them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - A one-bit PRBS check on the interleaved msb stream passes only when the half order is right, which only
       LOCK finds. On an odd-first lane about half the msb bits break the recurrence at every code, so phase
       training would time out on a working lane.
     - high
     - One one-bit checker per half, each on its own half's msb (every fourth bit of the pattern, the same
       sequence shifted), 8 symbols a word each. A step passes only when both are error-free.
     - Built as planned (rtl/stream_check.sv, four instances in rtl/phase_search.sv, each self-synchronising on
       the pattern's recurrence with a zero-run check). The logic bench's odd_first_training case trains an
       odd-first lane through both searches to the model's centre, and the ff model case trains odd-first too
       (project rows logic_phase_odd and logic_phase_ff, CI run of 99be268).
   * - R32
     - The divider's outputs are nearly square (about 0.9 V of swing, 37 ps output pole), so a linear sum of I
       and Q jumps from one edge to the other near mid-quadrant, about 128 ps in one step with a 30 ps summing
       pole and still 40 ps with 150 ps.
     - high
     - The summing node's edges are made about as long as the 250 ps between I and Q by two poles of about
       270 ps, and the least output swing over the codes gets a row. The pairs are shared by the slices, so they
       steer fully instead of working in their linear range: a linear shared pair weighs its slices by its
       transconductance, which grows as the square root of their current and moves with the corner.
     - The pi bench's pi_step, pi_monotonic, pi_inl and pi_swing rows at every corner, in CI (signoff sim on the
       sources of 6982c74, extracted divider, other cells' schematics: largest steps of 8.9 to 9.3 ps, INL of
       2.45, 4.68 and 4.86 ps, least swing 263 mV).
   * - R33
     - CI had 4 CPU-minutes left under 150, and the phase table in three benches at three corners, its
       temperature cases and a fault would cost several times that.
     - high
     - Room is made first. The flow routes once with pin access once, giera's divider bench runs at ss alone and
       divider_iq_skew moves to cml_div's divider bench, and the offset, dac, dac_mismatch and demux benches run
       only as long as their figures need.
     - CI's printed wall and CPU time and the time of each bench in its log.
   * - R34
     - rx_clk and clk125 are divided from ck_e, so a jump of 12 to 14 codes moves them about 200 ps at once and
       shortens one period by more than the setup slack, and a binary code with skewed bits can decode a code
       far from either end for a moment.
     - high
     - The logic drives the slices' Gray-coded selects one code step a clk125 cycle, one wire a step, the flow
       adds one step (7.8 ps) of clock uncertainty, and the settling budget is 11 ns.
     - The pi bench drives the selects one wire a step and the pi_settle row holds the settling in CI (1.96,
       3.05 and 1.85 ns at tt, ss and ff, signoff sim on the sources of 6982c74). The logic bench's
       phase_stepping case watches pi_sel at every clk125 edge through 64 PHASE writes (23 across the wrap, 3
       half turns, 16 cut short by a later write) and fails on a move of more than one step, a value off the
       select map or an unknown bit. Eight broken copies of the RTL (a jump, the long way round, swapped select
       bits, a lagging pi_sel and wrong register fields among them) each failed it in scratch runs. The flow
       times every clock with 7.8 ps of setup uncertainty, and its three rows hold (setup 0.1519 ns, hold
       0.1432 ns, no violation, routed layout, CI run of d546084).
   * - R35
     - 64 codes cannot hold the trained centre within 0.05 UI. With 15.6 ps steps and 15 ps of INL, placements of
       a 150 to 350 ps opening give 28 to 38 ps of error.
     - high
     - 128 codes of 7.8 ps, slice sizes fitted to the summed waveform, INL at most 5 ps, and the ck_e to ck_o
       duty error held to 5 ps, so the centre's error is at most 7.8 + 10 + 3 + 2.5 ps.
     - The pi bench's pi_step, pi_inl and pi_duty rows in CI (signoff sim on the sources of 6982c74, extracted
       divider: INL at most 4.86 ps and ck_o against ck_e within 4.37 ps at every corner), and the phase_centre
       row on the transistor lane at every corner: the sampling instant within 0.0073, 0.0128 and 0.0131 UI of
       the narrowest eye's centre at tt, ss and ff (CI run of 99be268).

The interpolator in the lane
----------------------------

When phase_interp went into the clock path, the lane, the divider bench, the model and the logic were read again
against the plan's interpolator section, and each case below was shown by a run or a test that the table names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - With the interpolator between the divider and ckbuf, the Q buffer and ckload only loaded the divider's Q
       output. Kept, they would have drawn avdd for nothing (the lane bench's avdd power at tt fell from 22.5 mW
       in the CI run of 5bd07b5 to 20.3 mW in signoff sim on the sources of 172a745, with the interpolator in)
       and left the divider's outputs with unequal loads, because the interpolator hangs on both.
     - medium
     - The Q buffer and ckload are removed from rx_lane and from the cell lists. The interpolator's Q input is
       the same circuit as its I input, so the divider sees matched loads by construction. buffer_iq_skew, which
       timed the Q buffer against the I buffer, had nothing left to time and was removed with them, and make
       digital-load measures ckbuf's loads alone (its ck_e and ck_o figures did not move). The divider bench of
       both configurations loads the divider with the interpolator at code 0, where every conducting pair sits on
       I, the worst of the codes run for the skew.
     - divider_toggle and divider_iq_skew on that load (skew 0.661, 0.779 and 0.512 ps at tt, ss and ff in the
       CI run of c15c506, extracted divider; 0.65, 0.35 and 0.04 ps at codes 0, 16 and 32 at tt in scratch runs),
       and the lane rows at every corner with the interpolator in place (the same CI run).
   * - R37
     - A pulse taken with the interpolator at code 0 peaked about 10 ps later than the characterisation at the
       code chosen from it (765.2 against 755.3 ps at tt), because the slicers kick back at another instant of
       the pulse. A code chosen from the first pulse then sampled 11.7 ps from the peak that the model keeps.
     - low
     - Superseded by the phase training. The first pulse is gone, the characterisation runs at the reset code,
       and the RTL trains the code on the model (R46 gives what the reset code costs the model).
     - The lane bench's phase_code (84, 71 and 31) and centre_offset_ui at every corner (CI run of 99be268).
   * - R38
     - An asynchronous reset returns pi_sel to code 0 at once from any code, so the interpolator's output can
       jump by up to half a period, and by a half turn it inverts, which can drop or add a ck_e edge. rx_clk and
       clk125 follow ck_e.
     - low
     - None needed while the logic is held in reset: no register captures through it, and tspc_div and the
       demultiplexers hold no state that training depends on. A warm restart, which keeps the code, never passes
       through reset.
     - Not covered by a bench. The lane benches start from reset at code 0 and step once to their code in the
       model only; the transistor lane runs at one static code.

Settling and CI time
--------------------

After the interpolator went into the lane, a clean-clone CI was run again and the interpolator's table was read
again with every code held 6 to 8 ns. These two findings were worked on here. R40 and R41 of that reading were
taken with the phase training (next section), and R43 to R45 belong to the energy work and the duty under
mismatch, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - The pi bench reads each code 1.99 ns after its select edge, while a one-code step takes up to 3.05 ns at ss
       to settle within 0.5 ps, so its steps at the quadrant boundaries differ from a settled table's by up to
       1.9 ps and its INL at ss is read as 4.70 against 4.74 to 4.86 ps settled.
     - high
     - Not fixed. The slow modes were found (ckbuf's self-bias, the summing network, an idle pair's source on its
       bleed), and no cut tried brought the settling to one period; stronger bleeds took the INL at ss to
       5.16 ps. The pi bench keeps windows of two periods and the phase tables six.
     - Scratch runs recorded in doc/failures.rst (interpolator and pi bench entries), and pi_settle in CI (1.96,
       3.05 and 1.85 ns at tt, ss and ff, CI run of d546084, extracted divider). The cure is still to come.
   * - R42
     - CI's CPU time did not add up and drifts with the machine: 135.9 to 172.9 CPU-minutes for the same benches,
       and 210.8 on a slower machine, against 150.
     - high
     - The faults run on short decks (pi_slice0 for pi_swap, the training bench for dac_sign), the driver sets
       no breakpoints, the phase table runs beside the benches' short runs, the flow needs no repair route, and
       .ci/run prints a fixed reference deck's CPU time before and after.
     - The CI run of d546084: 1157 s and 117.6 CPU-minutes on 8 cores, reference deck 14.41 and 15.20
       CPU-seconds, faults 109 s.

Phase training
--------------

When the logic took over the sampling phase, PHASE and CENTRE were built from the plan's phase-training section,
and the lane and model benches were made to run on the code that the RTL trains. R40 and R41 are that reading's
findings on the searches, and R46 was found here, in signoff sim of the lane bench at tt on the sources of b43c4f4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R40
     - Each half's msb stream is PRBS7 decimated by four, 127 positions long, so a check of 64 symbols sees half
       of them and an edge found on it lands a code out about half the time.
     - high
     - Every step of both searches counts 16 words, 128 symbols a half, after the code wait, which starts again
       while the code still moves. A step passes only when both halves' checks see no error. Each edge is found by
       bisection from the first passing coarse code. The datasheet gives the trained phase's figures for training
       on PRBS7.
     - The logic bench's one_position_edge case, whose first failing code past the mid eye's low edge fails on one
       position of one half alone, trained to that edge exactly (project row logic_phase_edge), and lock_time at
       every corner and seed (worst 16.75 us, CI run of 99be268).
   * - R41
     - A second search with the whole PAM4 checker needs the half order, which only LOCK finds, so an odd-first
       lane would time out in it.
     - high
     - CENTRE checks each half's msb and lsb on their own (four stream checkers, lsb = t_lo AND NOT t_hi), within
       the mid eyes' edges from the mid eyes' centre.
     - The odd-first cases (R31) and the phase_centre row on the narrowest of the three eyes at every corner.
   * - R46
     - With the first pulse gone the characterisation runs at the reset code, whose slicer clocks lie about 0.3 UI
       from the trained code's at tt. Its level run then reads the four levels about 2.5 % larger than the
       characterisation at the code near the peak did (scratch run of the CI's tt characterisation deck at code 0:
       −281.2, −98.2, 96.2 and 283.4 mV against −274.5, −95.7, 94.1 and 276.3 mV), because the slicers kick back
       at another instant. model_agreement at tt went from 0.53 % to 6.08 %.
     - low
     - None: the bench must not choose a code from the pulse, and a second characterisation at the trained code
       would cost about 100 s a corner. The model's margin errs on the large side by the kickback's share, within
       the 20 % row.
     - model_agreement at every corner (6.08, 2.61 and 2.07 %, CI run of 99be268).

