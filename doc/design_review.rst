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
     - The model will take a static odd level map fitted to the loaded CTLE at each corner and pulse responses
       with the slicers clocking.
     - Not covered yet. The model and model_agreement wait for the model. The lane bench already measures the four
       settled levels and the pulse response with the six slicers clocking on the CTLE output.
   * - R3
     - Codes trained with seeded offsets and noise that the nominal transistor lane does not have cancel offsets
       that are not there.
     - high
     - The lane's codes come from the nominal lane at its corner, with no offsets and no noise. Until the logic
       exists they are computed from the lane's own level estimates.
     - The lane bench prints that its codes are stand-ins. The lane.py test with a +30 mV model offset waits for
       the model and the logic.
   * - R4
     - DC-coupled bench sources set the pad CM, so vcm_rx and vcm_ck are never tested.
     - medium
     - The bench couples data and clock through 100 nF board capacitors per side and starts from the operating
       point.
     - The lane bench's operating-point check at every corner, with the driver's CM at 0 V and 1.6 V as well. The
       divider bench waits for the block benches.
   * - R5
     - Taking the DC level as the main cursor closes the ss eye to 48 mV, and a stronger CTLE pushes the ff outer
       level past what end-code parking allows.
     - high
     - The budget is in cursor terms. THRESH searches hi and lo without parking. The DAC LSB is 7 mV. The plan's
       aim of 8 dB of CTLE boost at tt was not kept: on this channel it gave h1 = -0.19 and a 28 mV
       peak-distortion eye (lane characterisation, schematic), so the degeneration capacitor was cut to 0.54 pF (5.8 dB at tt, 6.9 dB at ss against
       the 6 dB row, ctle bench, schematic), which gives h1 near 0.
     - The lane bench prints h0, the sum of the other cursors and their magnitudes, and the eyes at every corner.
       pda.py and the logic case at a 300 mV outer level wait for the model and the logic.
   * - R6
     - A beyond-reach hi slicer is reported as lo and stops OFFSET for all six.
     - medium
     - OFFSET trims mid first, checks lsb with lo at 0 and hi at 127, keeps a retry count per position and
       finishes the other positions before it sets its time-out bit.
     - Not covered yet. The logic bench cases wait for the logic.
   * - R7
     - The margin scan counts the previous code's errors because the code-to-rx_data latency is 30 to 35 ns.
     - medium
     - The logic waits the latency plus 2 cycles after each code change (TIMEOUT field, 8 cycles by default).
     - Not covered yet. The lane's code-latency run and the logic scan case wait for the logic.
   * - R8
     - dac_monotonic cannot fail on nominal devices, since a binary DAC's steps are equal without mismatch.
     - medium
     - A dac_monotonic_mismatch row on 20 fixed-seed samples, and three unary MSBs in thr_dac.
     - Not covered yet. The dac_mismatch bench waits for the block benches.
   * - R9
     - 160 compared symbols show each half only 80 of the 127 PRBS7 positions.
     - medium
     - The lane compares at least 254 symbols and prints eye and count for each half.
     - The PRBS rows of the lane bench, and the comparison test that each half's compared indices cover every
       residue modulo 127.
   * - R10
     - The CPU budget was 2.4 times low, and the offset row cannot run at ss and ff.
     - medium
     - The plan carries a CPU table by bench and corner.
     - CI prints the wall time of each configuration. The lane bench takes about 35 minutes a corner (28 of them
       in the 166 ns PRBS run), three times the plan's 12, and signoff/giera.toml took 2224 s and 1573 s
       in two whole runs of .ci/run on a clean clone, on 8 cores with the three corners side by side.
