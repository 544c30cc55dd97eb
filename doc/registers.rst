Logic registers
===============

giera_logic trains the six slicer thresholds from reset, checks the received PRBS, runs the margin scan, can
send a PRBS of its own on ``gen_word`` and sets the phase interpolator's code on ``pi_sel``. You control it through a register port of 32-bit words on clk125. A write
takes effect on the rising edge of clk125 with ``reg_we`` high, and ``reg_rdata`` is a combinational read of
``reg_addr``, so you can sample it before the next rising edge. Reading a register has no side effect. Addresses
that are not listed read 0.

clk125 is held low while ``rst_n`` is low, because the divider that makes it is reset. After you release
``rst_n``, the registers take writes from the third rising edge of clk125. Training starts on its own at that
point, so you only write CTRL to change the pattern, to restart or to scan.

Register map
------------

Slicer ``i`` below is 0 e_lo, 1 e_mid, 2 e_hi, 3 o_lo, 4 o_mid, 5 o_hi, which is also the order of the 7-bit
fields of ``dac_code``.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 12 60

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CTRL
     - rw
     - 0x00000000
     - [0] start, write 1 to restart training (clears itself). [1] warm, written with start to keep the codes and
       skip OFFSET and THRESH. [2] prbs15, the checker expects PRBS15 instead of PRBS7. [3] scan_start, write 1 to
       start a margin scan (clears itself). [6:4] scan_slicer, the slicer to scan (6 and 7 are ignored).
       [7] code_override, drive ``dac_code`` from CODE0 to CODE5 and pause training. [8] gen_enable, send the
       generator's pattern on ``gen_word``, which reads 0 while this bit is clear. [9] gen_prbs15, the generator
       sends PRBS15 instead of PRBS7.
   * - 0x01
     - STATUS
     - ro
     - 0x00000000
     - [2:0] state (0 SETTLE, 1 OFFSET, 2 THRESH, 3 LOCK, 4 LOCKED, 5 SCAN, 6 FAILED, 7 IDLE while code_override
       is set). [3] locked. [7:4] time-out bits of SETTLE, OFFSET, THRESH and LOCK, in that order from bit 4.
       [13:8] unreachable slicers, one bit per slicer. [14] order, 1 when the odd half holds the earlier symbol
       of each pair. [15] scan_done.
   * - 0x02
     - LOCKTIME
     - ro
     - 0x00000000
     - [15:0] clk125 cycles from the release of reset (or from start) to lock. The count stops at lock or on
       entry to FAILED.
   * - 0x03
     - ERRCNT
     - rw
     - 0x00000000
     - [15:0] symbol errors counted in LOCKED since lock, saturating at 0xFFFF. A symbol is wrong if either of its
       bits is. Any write clears it.
   * - 0x04
     - SCAN
     - ro
     - 0x00000000
     - [6:0] lowest error-free code. [14:8] highest error-free code. [16] valid.
   * - 0x05 to 0x0A
     - CODE0 to CODE5
     - rw
     - 64
     - [6:0] read, the code that slicer ``i`` is using now. Write, the code that slicer ``i`` takes while
       code_override is set.
   * - 0x0B
     - TIMEOUT
     - rw
     - 0x20504008
     - [7:0] code wait in cycles (8). [15:8] SETTLE length in cycles (64). [23:16] OFFSET and THRESH limit, each,
       in units of 16 cycles (80, so 1280 cycles). [31:24] LOCK limit in units of 16 cycles (32, so 512 cycles).
   * - 0x0C
     - PHASE
     - rw
     - 0x00000000
     - [6:0] target, the interpolator code that ``pi_sel`` moves to. [14:8] code in use (read only).

Training
--------

Training runs through the states below. Every code change is followed by the code wait before any decision is
counted, because a new code reaches the received words only after the DAC settles and the symbols pass the
slicers, the demultiplexer and the gearbox. The dac bench measures up to 10.2 ns for a full-scale code step to
settle within half an LSB (ss, schematic), the lane bench measures about 7 ns from a symbol's sampling instant to the
rx_clk edge that captures it (schematic, every corner), and the model takes 4 rx_clk cycles for a code's effect.
The default code wait of 8 clk125 cycles (64 ns) covers both. The cycle counts are for the default TIMEOUT value.

.. list-table::
   :header-rows: 1
   :widths: 12 64 24

   * - State
     - What it does
     - clk125 cycles
   * - SETTLE
     - Holds every code at 64 (or at the kept codes for a warm restart) with ``cal`` asserted.
     - 65
   * - OFFSET
     - With ``cal`` asserted, trims mid, then lo, then hi of both halves by a 7-step binary search of 64 decisions a
       step. While lo is trimmed, hi is parked at 127, and while hi is trimmed, lo is parked at 0.
     - 380 (limit 1280)
   * - THRESH
     - With ``cal`` released, searches hi in [mid, 127] on symbols with msb = 1 for the codes where 75 % and 25 %
       of them fire it, and lo in [0, mid] on symbols with msb = 0 likewise, about 128 symbols a step. Each
       slicer is placed at the rounded mean of its two codes.
     - 590 (limit 1280)
   * - LOCK
     - Seeds the checker from the received bits and locks after 64 error-free symbols. A failed attempt swaps the
       symbol pairs and tries again.
     - 16, or 20 with a swap (limit 512)
   * - LOCKED
     - Counts symbol errors into ERRCNT. The checker seeds itself again after 8 words in a row each with 8 or more
       wrong symbols.
     - until restart
   * - SCAN
     - Steps one slicer's code down from its trained value and then up, 512 symbols a step.
     - up to about 5100
   * - FAILED
     - Holds the codes in use when training stopped, with ``cal`` released.
     - until restart

From reset to lock takes 1051 cycles (8.41 µs) on a lane without offsets, or 1055 when the pairs must be swapped.
Each step of OFFSET and THRESH ends two cycles after its last counted word, because the counts are judged a cycle
after the window and acted on a cycle later, and a state ends a cycle after its limit or its SETTLE length, because
the limits are compared a cycle late. Both keep every path inside one clk125 period at the slow corner.
``word_valid`` is high while STATUS.locked is set, and ``word`` then holds 16 symbols in stream order, symbol 0 the
earliest in bits [1:0].

Time-outs and unreachable slicers
---------------------------------

A state that runs past its limit sets its time-out bit, and training ends in FAILED. Training also ends in FAILED
with the OFFSET bit set when OFFSET flags a slicer it cannot trim. It then still trims every other slicer of both
halves, and STATUS[13:8] shows the flagged ones.

A slicer is flagged when its search ends on code 0 or 127 without a change of decision, three times in a row.
Before the outer slicers of a half are trimmed, lsb must read 1 with lo at 0 and hi at 127. Otherwise lo and hi of
that half are both flagged, because the decoder cannot tell a lo slicer that never fires from a hi slicer that
always fires. The SETTLE bit always reads 0, because SETTLE has a fixed length.

The worst training time before a time-out is reported is 65 + 1281 + 1281 + 513 = 3140 cycles (25.12 µs).

Restart and warm restart
------------------------

To train again, write CTRL with start set. To keep the codes and the pair order, set warm in the same write.
A warm restart runs SETTLE and then LOCK, so it locks in 81 cycles (0.65 µs).

Margin scan
-----------

When STATUS shows LOCKED, write CTRL with scan_start set and the slicer in scan_slicer. The scan steps that
slicer's code down by one from its trained value, waits the code wait and counts 32 words (512 symbols) at each
step, and keeps the lowest code with no error. It then steps up from the trained value the same way. Finally it
restores the trained code and waits the code wait once more. SCAN then holds the two codes with valid set, and
STATUS.scan_done is set. STATUS.locked stays set throughout, the checker does not seed itself again during the
scan, and the scan's errors are not added to ERRCNT.

Pattern generator
-----------------

The generator drives ``gen_word`` with PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) as 16 PAM4 symbols a
clk125 cycle, which is 2 GBd, for the link partner's driver or for a loopback. ``gen_word`` is registered on clk125
and reads 0 after reset and while gen_enable is clear. Symbol j of the word is in bits [2j+1:2j] with its first
bit (the msb) in bit 2j+1, and symbol 0 is sent first. This is the order in which the checker expects the
received symbols and in which ``word`` holds them.

Setting gen_enable starts the generator from the all-ones seed, and so does a change of gen_prbs15 while it runs.
The first word then follows one clk125 cycle after the write takes effect, and it is 0x8F283080 for PRBS7 and
0x30008000 for PRBS15. A state whose pattern bits are all zero, which the shift register would never leave, also
restarts it from the seed. The generator has its own shift register and its own pattern bit, so to loop it back
into the checker you set gen_prbs15 and prbs15 alike.

Clock phase
-----------

The phase interpolator between the divider and the clock buffer sets the phase of ck_e and ck_o, and so the
sampling instant of every slicer, from the 64 selects on ``pi_sel``. Its 128 codes span the 1 GHz period of ck_e,
about 7.8 ps a code. The logic holds the code in use and moves it towards the target in PHASE, one code a clk125
cycle, by the shorter way round the codes, so that a jump of any size arrives as a run of single steps.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 68

   * - Bits
     - Field
     - Reset
     - Meaning
   * - [6:0]
     - target
     - 0
     - The code that the logic moves to. A write of PHASE sets it.
   * - [14:8]
     - code
     - 0
     - The code whose selects ``pi_sel`` drives now. Writes are ignored.

The other bits read 0. A write takes effect on the rising edge of clk125, and the code makes its first step on the
next edge. From a code at rest it reaches the target d edges after the write, where d is the distance the shorter
way round (from 127 to 0 is one step, and from 120 to 5 is 13 up). For a distance of exactly 64 the code counts up.
A write during a move turns the move towards the new target from the code reached, and a write of the code in use
holds it there.

At code 0 every slice of the interpolator is on +I, and ``pi_sel`` reads 0, which is also its value in reset.
Slice j (0 to 31) takes the select pair ``pi_sel[2j+1:2j]`` in the Gray order +I, +Q, −I, −Q (00, 01, 11, 10) and
moves on at codes j + 1, j + 33, j + 65 and j + 97, modulo 128. ``pi_sel`` is registered, so each step flips
exactly one wire and no skew between the wires can show a code more than one step away.

ck_e also clocks tspc_div, so rx_clk and clk125 are the interpolator's clock divided down. Every step shortens or
lengthens one period of ck_e, rx_clk and clk125 by one step of the interpolator, and the register port moves with
clk125. The flow takes one step (7.8 ps) as setup uncertainty on every clock, which holds only because the code
never moves more than one step a cycle.

Code override
-------------

To drive the slicers by hand, write the six codes to CODE0 to CODE5, then set code_override. STATUS then reads
state 7, and training, including LOCKTIME, is paused. In LOCKED the checker keeps counting ERRCNT, so you can use
the override to measure errors at codes of your choice. Clearing code_override resumes training where it paused.
