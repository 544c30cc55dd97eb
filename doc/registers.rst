Logic registers
===============

giera_logic trains the six slicer thresholds and the sampling phase from reset, checks the received PRBS, runs
the margin scan, can send a PRBS of its own on ``gen_word`` and sets the phase interpolator's code on ``pi_sel``.
You control it through a register port of 32-bit words on clk125. A write takes effect on the rising edge of
clk125 with ``reg_we`` high. ``reg_rdata`` is registered: at each rising edge of clk125 it takes the register that
``reg_addr`` selects, so you set up the address before an edge and sample the value after it. Reading a register
has no side effect. Addresses that are not listed read 0, and ``reg_rdata`` reads 0 in reset.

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
       the phase and skip OFFSET, PHASE, THRESH and CENTRE. [2] prbs15, the checker expects PRBS15 instead of
       PRBS7. [3] scan_start, write 1 to start a margin scan (clears itself). [6:4] scan_slicer, the slicer to
       scan, or 6 for the phase (7 is ignored). [7] code_override, drive ``dac_code`` from CODE0 to CODE5 and
       pause training. [8] gen_enable, send the generator's pattern on ``gen_word``, which reads 0 while this bit
       is clear. [9] gen_prbs15, the generator sends PRBS15 instead of PRBS7.
   * - 0x01
     - STATUS
     - ro
     - 0x00000000
     - [3:0] state (0 SETTLE, 1 OFFSET, 2 PHASE, 3 THRESH, 4 CENTRE, 5 LOCK, 6 LOCKED, 7 SCAN, 8 FAILED, 15 IDLE
       while code_override is set). [4] locked. [10:5] time-out bits of SETTLE, OFFSET, PHASE, THRESH, CENTRE and
       LOCK, in that order from bit 5. [16:11] unreachable slicers, one bit per slicer. [17] order, 1 when the odd
       half holds the earlier symbol of each pair. [18] scan_done.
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
     - [6:0] lowest error-free code. [14:8] highest error-free code. [16] valid. For the phase scan the lowest
       code reads above the highest when the opening spans code 0.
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
     - [7:0] code wait in cycles (8). [15:8] SETTLE length in cycles (64). [23:16] training limit of OFFSET,
       PHASE, THRESH and CENTRE, each, in units of 16 cycles (80, so 1280 cycles). [31:24] LOCK limit in units of
       16 cycles (32, so 512 cycles).
   * - 0x0C
     - PHASE
     - rw
     - 0x00000000
     - [6:0] host code. [7] override, the host code replaces the trained one and training skips PHASE and
       CENTRE. [14:8] code in use (read only). [22:16] trained code (read only). [24] trained valid (read only).
       See Clock phase below.
   * - 0x0D
     - EDGES
     - ro
     - 0x00000000
     - [6:0] low and [14:8] high edge of all three eyes, found in CENTRE. [22:16] low and [30:24] high edge of the
       mid eyes, found in PHASE.

Training
--------

Training runs through the states below. Every code change is followed by the code wait before any decision is
counted, because a new code reaches the received words only after the DAC settles and the symbols pass the
slicers, the demultiplexer and the gearbox. The dac bench measures up to 10.2 ns for a full-scale code step to
settle within half an LSB (ss, schematic), the lane bench measures about 7 ns from a symbol's sampling instant to the
rx_clk edge that captures it (schematic, every corner), and the model takes 4 rx_clk cycles for a code's effect.
The default code wait of 8 clk125 cycles (64 ns) covers both. An interpolator code moves one step a cycle, and the
code wait starts again on every step, so it always runs from the code's arrival. The cycle counts are for the
default TIMEOUT value. PHASE and CENTRE are those of the datasheet's training trace (the tt model of the CI
run of 99be268, seeded offsets), the total that of the logic bench's tt case in the same run.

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
   * - PHASE
     - With ``cal`` released, searches the interpolator code at which the mid eyes of both halves are open, and
       sets the code midway between their edges.
     - 648 (limit 1280)
   * - THRESH
     - Searches hi in [mid, 127] on symbols with msb = 1 for the codes where 75 % and 25 % of them fire it, and lo
       in [0, mid] on symbols with msb = 0 likewise, about 128 symbols a step. Each slicer is placed at the
       rounded mean of its two codes.
     - 590 (limit 1280)
   * - CENTRE
     - Searches again from the PHASE code, now for the code at which all three eyes of both halves are open, and
       sets the code midway between their edges.
     - 393 (limit 1280)
   * - LOCK
     - Seeds the checker from the received bits and locks after 64 error-free symbols. A failed attempt swaps the
       symbol pairs and tries again.
     - 16, or 20 with a swap (limit 512)
   * - LOCKED
     - Counts symbol errors into ERRCNT. The checker seeds itself again after 8 words in a row each with 8 or more
       wrong symbols.
     - until restart
   * - SCAN
     - Steps one slicer's code, or the interpolator code, down from its trained value and then up, 512 symbols a
       step.
     - up to about 5400
   * - FAILED
     - Holds the codes in use when training stopped, with ``cal`` released.
     - until restart

From reset to lock takes 2092 cycles (16.74 µs) on the logic bench's tt case (CI run of 99be268), where training
sets code 84. With the
PHASE override set, PHASE and CENTRE last one cycle each, and training locks in about 1053 cycles. Each step of
OFFSET and THRESH ends two cycles after its last counted word, because the counts are judged a cycle after the window
and acted on a cycle later, and a state ends a cycle after its limit or its SETTLE length, because the limits are
compared a cycle late. Both keep every path inside one clk125 period at the slow corner. ``word_valid`` is high
while STATUS.locked is set, and ``word`` then holds 16 symbols in stream order, symbol 0 the earliest in bits
[1:0].

Phase search
------------

PHASE and CENTRE judge a code by checking each half's received bit streams for the PRBS recurrence. Every fourth
bit of PRBS7 or PRBS15 follows the pattern's own recurrence, so the checkers synchronise themselves and need no
seed. A run of 7 zeros (15 for PRBS15) also counts as an error, so that a stream stuck at 0 fails. PHASE checks the
msb stream of each half. CENTRE checks the msb and lsb streams of each half, which covers all three eyes. At each
step the code moves to the step's code, the code wait runs, and the checkers take 16 words, which are 128 symbols a
half. The step passes when every checked stream is free of errors.

PHASE starts from the code in use, which is 0 after reset or a cold restart. It steps up by 8 codes until a step
fails and then until one passes, at most 16 steps each. From that passing code it bisects the lower edge over
the 7 codes below and the upper edge over the 55 codes above, and sets the code midway between the two edges,
rounding up. CENTRE starts from the PHASE code, which must pass, and bisects each edge within the PHASE edges.
Each search ends once the interpolator has reached the new code, so that the next state counts from it. EDGES then
holds the edges of both searches, and PHASE reads the trained code with trained valid set.

The half's 128 symbols cover every position of PRBS7, whose period of 127 is odd, so an edge is found to the code
even when a single pattern position fails past it. On the tt, ss and ff model cases the trained code lies within
0.05 UI of the centre of the model's opening, and every edge within one code of the model's. These figures hold
for training on PRBS7. With PRBS15 a step of 128 symbols a half sees only a sample of the pattern, so an edge that
only rare symbol sequences close can be placed outside the true one.

Time-outs and unreachable slicers
---------------------------------

A state that runs past its limit sets its time-out bit, and training ends in FAILED. Training also ends in FAILED
with the OFFSET bit set when OFFSET flags a slicer it cannot trim. It then still trims every other slicer of both
halves, and STATUS[16:11] shows the flagged ones. PHASE and CENTRE set their bit in the same way when their
search fails, which is when PHASE finds no failing code or then no passing code within 16 steps, or when the
PHASE code fails in CENTRE. A lane with no open eye at any code therefore ends in FAILED with the PHASE bit alone.
FAILED keeps the DAC codes in use and the last code searched.

A slicer is flagged when its search ends on code 0 or 127 without a change of decision, three times in a row.
Before the outer slicers of a half are trimmed, lsb must read 1 with lo at 0 and hi at 127. Otherwise lo and hi of
that half are both flagged, because the decoder cannot tell a lo slicer that never fires from a hi slicer that
always fires. The SETTLE bit always reads 0, because SETTLE has a fixed length.

The worst training time before a time-out is reported is 65 + 4 × 1281 + 513 = 5702 cycles (45.62 µs).

Restart and warm restart
------------------------

To train again, write CTRL with start set. A cold restart returns the slicer codes to 64 and the interpolator code
to 0, and clears trained valid. To keep the codes, the trained phase and the pair order, set warm in the same
write. A warm restart runs SETTLE and then LOCK, so it locks in 81 cycles (0.65 µs), and the code in use does not
move.

Margin scan
-----------

When STATUS shows LOCKED, write CTRL with scan_start set and the slicer in scan_slicer. The scan steps that
slicer's code down by one from its trained value, waits the code wait and counts 32 words (512 symbols) at each
step, and keeps the lowest code with no error. It then steps up from the trained value the same way. Finally it
restores the trained code and waits the code wait once more. SCAN then holds the two codes with valid set, and
STATUS.scan_done is set. STATUS.locked stays set throughout, the checker does not seed itself again during the
scan, and the scan's errors are not added to ERRCNT.

With scan_slicer set to 6 the scan steps the interpolator code instead, one code a step from the trained code,
and goes at most 63 codes each way. The whole PAM4 decision is judged against the seeded checker, so a code at
which the received stream slips by a symbol fails even where the eye is open. Because PRBS7 repeats every 127
symbols, each step of 512 symbols sees every position. Each step takes the code's move, the code wait and 32
words. On the tt model case the phase scan gives codes 62 to 105, the edges that CENTRE found.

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
about 7.8 ps a code, and one UI is 64 codes. The logic holds the code in use and moves it towards its target one
code a clk125 cycle, by the shorter way round the codes, so that a jump of any size arrives as a run of single
steps. The target is the search's code during PHASE and CENTRE, the scan's code during the phase scan and the
trained code otherwise, unless you set the override in PHASE.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 68

   * - Bits
     - Field
     - Reset
     - Meaning
   * - [6:0]
     - host
     - 0
     - The host's code. It sets the target only while override is set.
   * - [7]
     - override
     - 0
     - The host's code replaces the trained one, in every state except SCAN, and training skips both searches.
   * - [14:8]
     - code
     - 0
     - The code whose selects ``pi_sel`` drives now. Writes are ignored.
   * - [22:16]
     - trained
     - 0
     - The trained code, which the slicer scans, the phase scan and a warm restart use. Writes are ignored.
   * - [24]
     - valid
     - 0
     - Set when CENTRE finishes, cleared by a cold restart. Writes are ignored.

The other bits read 0. To set the phase by hand, write PHASE with the code and override set. The write takes effect
on the rising edge of clk125, and the code makes its first step on the next edge. From a code at rest it reaches
the host's code d edges after the write, where d is the distance the shorter way round (from 127 to 0 is one step,
and from 120 to 5 is 13 up). For a distance of exactly 64 the code counts up. A write during a move turns the move
towards the new code from the code reached, and a write of the code in use holds it there. A write without the
override moves nothing.

The host's code also takes the place of the trained code, so the trained field reads it a cycle after the write,
and the code stays there when you clear the override. A later warm restart keeps it, and only a cold restart
trains the phase again. Writes with the override move the code while code_override pauses training as well. With
the override set before training starts, training locks at the host's code without a search, so trained valid
stays clear and EDGES keeps its value.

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
state 15, and training, including LOCKTIME, is paused. In LOCKED the checker keeps counting ERRCNT, so you can use
the override, with the PHASE override for the sampling phase, to measure errors at codes of your choice. Clearing
code_override resumes training where it paused.
