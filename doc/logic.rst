Logic
=====

``rx_logic`` recovers the sampling phase from the demultiplexed data and edge samples, checks PRBS7,
runs the offset trim and lock sequences and hands out 16-bit words. It runs on the single clock
``clk_div4`` (250 MHz, taken from ``ckd`` by the demultiplexer). ``rst_n`` is asserted
asynchronously and released through a two-flop synchroniser, and every register returns to the
value given below. The RTL is in ``rtl/``, one module a file. The link model holds a cycle-exact
behavioural copy of the same logic (``model/logic.py``), so that the training code can run on the
model alone.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - meaning
   * - clk_div4
     - in
     - 1
     - the only clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - d, e
     - in
     - 8, 8
     - data and edge samples of one cycle, bit 0 earliest; e[n] is the sample 250 ps before d[n], and
       e[0] lies between the previous cycle's d[7] and d[0]; both launch on the falling edge of
       clk_div4 and are registered on its rising edge
   * - addr, wdata, we, re
     - in
     - 6, 16, 1, 1
     - register port, decoded and registered on the rising edge; a write takes effect on the next
       rising edge
   * - rdata
     - out
     - 16
     - read data, registered on the rising edge after the one that samples ``re``, and held until the
       next read
   * - tap, dly
     - out
     - 4, 3
     - FFE post-tap and delay codes
   * - off_de, off_do, off_ee, off_eo
     - out
     - 7 each
     - slicer offset codes, two's complement; a positive code raises the slicer's threshold
   * - pid_th, pid_quad
     - out
     - 16, 2
     - data interpolator: thermometer and Gray-coded quadrant
   * - pie_th, pie_quad
     - out
     - 16, 2
     - edge interpolator, 16 codes after the data interpolator
   * - word, word_valid
     - out
     - 16, 1
     - received data; word[7:0] is the earlier cycle's d; word_valid is high on every second cycle

Every output is driven from a register, so no output is unknown after reset. After reset the data
interpolator is at code 0 and the edge interpolator at code 16.

Slicer streams
--------------

The demultiplexer puts the data slicer ``do`` (clocked on ``ckdb``) on the even bits d[0], d[2],
d[4], d[6] and ``de`` (``ckd``) on the odd bits. The edge slicer ``ee`` (``cke``) gives the even edge
bits and ``eo`` (``ckeb``) the odd ones.

Phase detector
--------------

For each n from 0 to 7 the detector looks at the previous data bit a (d[n−1], or the previous
cycle's d[7] for n = 0), the edge bit x = e[n] and the data bit b = d[n]. Where a ≠ b, an edge bit
equal to b means that the clocks sample late (vote −1) and an edge bit equal to a means that they
sample early (vote +1). The cycle's output is the sign of the sum of the eight votes (+1, 0 or −1).
A larger interpolator code delays the clocks, so +1 raises the code.

The votes of each half word are tallied as the samples arrive, half a cycle after their falling-edge
launch: for each half the register holds whether at least one, two, three and four of its four
transitions vote early, and the same for late. The vote compares the two halves' leads in a few
levels of and-or logic.

Loop
----

The loop keeps a phase accumulator P (16 bits, the top 6 bits are the data interpolator code, the
low 10 bits its fraction, wrapping modulo 64 codes), an integral register F (signed, in units of
2^−10 code a cycle, saturating at −512 and +511) and a registered step S. With the detector output p of the
word just registered and the shifts kp and ki from LOOP_GAIN, every cycle in which the loop is
enabled does

* P ← (P + S) mod 2^16, with the step of the previous cycle,
* S ← clamp(p·2^kp + F, −1024, +1024), with F as it stood before this cycle,
* F ← sat(F + p·2^ki), only while the integral path is enabled and not held (otherwise F holds),

so the code, P[15:10], moves by at most one step a cycle. F stops at half a step a cycle (about
1,950 ppm), well inside the step clamp. The integral is held while the data thresholds are moved,
by MARGIN outside a sequence or by the lock sequence, and over the lock sequence's gap, because a
moved threshold misreads bits and the detector then votes late on the false transitions.
With the loop disabled P and F hold.
Under interpolator override, P is loaded with the PI_CODE register's value and a zero fraction. The
shifts are decoded into registers, so a LOOP_GAIN write takes effect one cycle later. A write of
PI_CODE or of CTRL.loop_en waits a cycle in a register of the next value, and the integral's hold
is registered, so these also act one cycle later.

A word's decisions reach the sample register late. Its earliest decision, e[0], is taken 8.3 to
8.7 ns before the rising edge that registers the word, and its last, d[7], 4.5 to 4.9 ns before
(demux bench at tt, ss and ff, −20 and 85 °C, schematic), so they were decided on the codes
registered three and two cycles before that edge. The tally register, S, P and the interpolator
register then take four edges, so a code moves 6 cycles after the code on which a word's earliest
decision was taken. The link model serves every decision of a word on the code of its earliest one,
two cycles before the sample register takes it, which errs on the slow side. The demux bench fails
when its measured latency gives another count.

Loop latency and slew
---------------------

The logic bench measures both figures on the RTL around the link model. For the latency the loop
runs at one step a vote (kp 10) with the integral off, so every vote moves the code by one step. The
data is then moved by half a UI at a known cycle, and the bench counts the cycles from the code on
which the first moved words are decided to the first code that differs from a twin run of the same
seed without the step. A step does not always turn the very next vote, so the figure is the least
count over 32 steps, taken 7 cycles apart in alternate directions. The same run on the behavioural
copy must give the same count, so the loop on which the model's dither and tracking are judged is
the loop as built. Every register between a slicer decision and the interpolator lines adds one
cycle to the figure.

For the slew the sample register is fed words in which every bit is a transition that votes the same
way, first early and then late, at the LOOP_GAIN that the training writes (read back after a
training run). The code's movement is averaged over 1024 cycles after 512 cycles of settling. With
the integral free it saturates at half a step a cycle and the proportional path adds 2^kp/1024.
With the integral held by a MARGIN write, as it is through the lock windows and every margin count,
only the proportional path moves the code: 0.125 step a cycle at kp 7, against the 0.077 that
±300 ppm needs (``loop_slew_held``, at least 0.096). The slower direction is the figure.

Interpolator decoder
--------------------

The interpolator lines are registered from an applied code A and an applied quarter Q. A follows
the loop's code P[15:10] one step a cycle, the short way round. At codes 0, 16, 32 and 48 one pair
of the interpolator carries no current, and only there does Q change, on an edge on which no
thermometer line changes: moving up from such a code Q first takes the code's own quarter, and
moving down it first takes the quarter below. At these codes the interpolators therefore wait one
cycle, and after a jump under override they walk one step a cycle. With k = A[3:0], the number of
ones is k where A[4] is 0 and 16 − k where it is 1, th[u] is high for u < ones, and the quadrant
lines carry the Gray code Q XOR (Q >> 1). The edge interpolator takes A + 16 and Q + 1 alike. Every
edge thus changes one thermometer line or one quadrant line, and a quadrant line only while its
pair is empty. With Q equal to A[5:4] this is the map that the lane bench applies, and with Q one
quarter below at those four codes the phase is the same because the switched pair is empty.

PRBS7 checker
-------------

The pattern is x^7 + x^6 + 1, each bit the XOR of the bits 7 and 6 places before it, and bit 0 of
a cycle is the earliest. The checker hunts until the last seven received bits are not all zero,
loads them as its state and then predicts every bit from its own state. A predicted bit that differs
from the received bit is an error. A run of more than seven equal received bits counts one error
for every bit past the seventh, in any state, because a dead input would otherwise pass. A bit counts
at most one error. Four or more prediction errors in one cycle send the checker back to the hunt.
After reset the run history holds alternating bits, so no run error is counted before data
arrives. The checker hunts and predicts whether or not it is enabled, and check_en gates only the
counters: while it is set, BITS counts every received bit and ERRORS every error, both saturating.
The counters run two cycles behind the comparison, so a count read just after check_en clears still
grows by the last two cycles' bits. A write to ERRORS clears both. STATUS.prbs_sync is high while the checker is not hunting.

Ones counter
------------

The counter adds the four bits of the slicer selected by ONES_SEL, a cycle after they arrive, over a
window of 256 cycles (1024 decisions) and then holds the count in ONES until the next window ends. A write to ONES_SEL restarts
the window, so a count read at least 512 cycles after that write belongs to the selected slicer.

Thresholds moved by a margin
----------------------------

The data slicers' codes leave as OFFSET_DE + m and OFFSET_DO + m, saturated to the 7-bit range,
where m is the MARGIN register, or the lock sequence's own margin while that sequence is busy. The
move and the sums are each registered, so the codes leave two cycles after the move. The edge
slicers' codes are never moved.

Offset trim sequence
--------------------

Writing CTRL with start set and seq = 1 trims the slicer chosen by ONES_SEL while the light is
unmodulated. The search runs on u = code + 64 (0 to 127), most significant bit first. For each bit
the trial value u with that bit set is applied, 32 cycles are allowed to settle, and the selected
slicer's ones are counted over 256 cycles. The bit is kept where the ones exceed 512, because the
threshold then still lies below the input. After the seventh bit the final code is applied and
counted once more. The trim has railed when u = 127 and the ones still exceed 512, or u = 0 and they
do not. A railed trim sets STATUS.trim_rail, leaves the code in place and ends the sequence. The
result is written to the selected OFFSET register. While the trim runs, MARGIN is held at zero and
the slicer selected at the start is kept even if ONES_SEL is written. A start written while a
sequence is busy is ignored, although the other CTRL fields are still written. The flags of STATUS
are raised on the same edge that clears busy.

Lock sequence
-------------

Writing CTRL with start set and seq = 2 sets loop_en and int_en and then runs rounds of a raised
window, a lowered window, a gap and a trained window. Each window counts 256 cycles (2048 bits) and
then takes a cycle that judges its totals and one that acts on the judgement, 258 cycles in all. The
sequencer sees the detector's tallies, the checker's verdict and F two cycles late.
The raised and lowered windows count transitions between successive data bits with the data
thresholds moved by +LOCK_MARGIN and −LOCK_MARGIN codes, and each needs at least 256. The thresholds
then return to their trained values for a gap of 16 cycles, which is longer than the offset
register, slicer, demultiplexer and sample register pipeline (5 cycles), and the gap's words are
not counted. The integral is held from the start of the raised window to the end of the gap.

The trained window decides the round. It passes with at least 512 transitions, early and late votes
over its bits that differ by at most a quarter of its transitions, an integral that moved by at most
40 (net, over the window) and reached neither limit in any of its cycles, and, with check_en set,
the checker in PRBS sync with no error in any of its cycles. Lock needs the trained windows of two
successive rounds to pass, so it comes at the end of round 2 at the earliest. Then STATUS.locked is
set and the sequence ends. With check_en clear the data cannot be confirmed, so two such rounds set
STATUS.tracking instead and locked is never set. Otherwise the rounds go on until TIMEOUT windows
have ended (gaps are not counted), which sets STATUS.timeout. The time-out is
checked at the end of each window against the TIMEOUT value of two cycles before, and a TIMEOUT of
zero times out after the first window. The loop keeps running after the sequence ends, until CTRL clears
loop_en.

The balance test rejects a loop that is still pulling in or slipping, whose votes lean one way. It
cannot reject a wrong lock point, because at a data crossing early and late votes come with equal
odds, and only the checker rejects that. The integral bound rejects a loop whose frequency is still
moving. 40 is about 150 ppm, half the ±300 ppm that the loop must track, and 20 net votes at ki 1.
In runs of the behavioural copy around the typical link model (tap 8, dly 4, LOCK_MARGIN 6, two
seeds at starts from 0 to 1,500 ps, 30 links), a link at 0 ppm moved the integral by at most 12 in a
trained window and locked in round 2. At ±300 ppm the first trained window moved it by 64 to 100
while the loop pulled in, later ones by at most 28, and every link locked in round 3. With data and
edge words swapped the loop ran off towards a limit, by 44 to 316 in the first trained window, and
sat at the limit from about the fourth, where the integral no longer moves and only the limit test
and the checker reject the window. All 30 swapped links ended in the time-out.
LOCK_MARGIN must lie beyond the noise and crosstalk that a
dark input leaves at the slicers, because a dark input toggles the slicers at zero threshold but
not at ±LOCK_MARGIN. It must also stay below the data eye, so that the moved windows still count
transitions.

Training outcome
----------------

The C training (``training/rx_train.c``) trims every slicer, brings the link up at tap 8 and delay 4,
steps the data thresholds out until the bring-up codes show errors, sweeps every tap and delay code
at that margin and picks the cell deepest inside the best region. A margin window that shows errors
is counted once more at the same margin and sign, and the search stops only if the second window
shows errors too, so a single stray error does not end it early and leave most cells tied. The same
holds for the bring-up count at zero margin.

After the pick the training counts errors over 4,096 cycles (32,768 bits) at the picked codes and
zero margin. It ends in ``link_failed`` when that count shows any error, when errors were already
counted at zero margin on the picked codes (in the sweep when the margin stayed 0, or at bring-up
when the pick is the bring-up cell), when the checker is out of sync, or when no cell scores better
than the rest. The failure field names every trigger that fired. With one data bit flipped every
4,001 or every 10,007 bits the link fails through the final count, with 5 to 8 errors (link model
at tt, four seeds each, unit tests). A clean link trains in about 117,600 cycles at tt.

Registers
---------

Addresses are in hexadecimal. A write to a read-only register is ignored, except ERRORS, where it
clears the counters.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - fields
   * - 00
     - CTRL
     - rw
     - 0000
     - [0] loop_en, [1] int_en, [2] check_en, [3] start (reads 0), [5:4] seq (1 trim, 2 lock),
       [6] pi_override
   * - 01
     - STATUS
     - ro
     - 0000
     - [0] locked, [1] timeout, [2] prbs_sync, [3] busy, [4] trim_rail, [5] tracking; locked,
       timeout, trim_rail and tracking clear when a sequence starts
   * - 02
     - PI_CODE
     - rw
     - 0000
     - [5:0] reads the loop's data code P[15:10]; the written value is used under pi_override, from
       the second edge after the write
   * - 03
     - FFE
     - rw
     - 0000
     - [3:0] tap, [6:4] dly
   * - 04 to 07
     - OFFSET_DE, OFFSET_DO, OFFSET_EE, OFFSET_EO
     - rw
     - 0000
     - [6:0] offset code, two's complement; reads sign-extended to 16 bits
   * - 08
     - LOOP_GAIN
     - rw
     - 0017
     - [3:0] kp, [7:4] ki
   * - 09
     - TIMEOUT
     - rw
     - 0040
     - lock time-out in windows
   * - 0A
     - ERRORS
     - ro, write clears
     - 0000
     - checker errors, saturating
   * - 0B, 0C
     - BITS_LO, BITS_HI
     - ro
     - 0000
     - bits checked, 32 bits, saturating; reading BITS_LO holds BITS_HI for the next read
   * - 0D
     - ONES
     - ro
     - 0000
     - [10:0] ones of the last complete window
   * - 0E
     - ONES_SEL
     - rw
     - 0000
     - [1:0] slicer: 0 de, 1 do, 2 ee, 3 eo
   * - 0F
     - FREQ
     - ro
     - 0000
     - integral register F
   * - 10
     - MARGIN
     - rw
     - 0000
     - [6:0] data threshold move, two's complement
   * - 11
     - LOCK_MARGIN
     - rw
     - 000C
     - [5:0] threshold move of the lock test, in offset codes

Timing and layout
-----------------

The logic is built by the kit's OpenROAD flow on sky130hd from ``flow/config.mk`` and
``flow/constraint.sdc``, which ``flow/run.sh`` runs into a work folder; the ``flow`` bench runs it
and reads the slacks and violations from the flow's own reports. ``clk_div4`` has a 4 ns period with
0.05 ns of uncertainty and a 5 % derate on every cell and wire, early and late. Timing is checked at
two corners. The slow one is ``sky130_fd_sc_hd__ss_100C_1v60``, the only slow Liberty of the kit at
85 °C or above; its 1.60 V lies below the slice's 1.71 V, so it bounds the slow end from the slow
side. The fast one is ``sky130_fd_sc_hd__ff_n40C_1v95``, colder and at a higher supply than the
slice's fast end (−20 °C, 1.89 V). One nominal extraction serves both corners.

d and e are constrained from the falling edge of ``clk_div4`` with the demultiplexer's measured
launch times (−2.4 to 76.4 ps over the corners, rounded outward). The host is taken to drive the
register port from registers on the same clock tree (at least 0.4 ns after the clock pin at the fast
corner) and to use a quarter of the period. Every output gets a quarter of the period too.

At 1.60 V and 100 °C a gate of the library takes 0.3 to 0.6 ns, so a cycle holds six or seven levels
of logic after the register. The loop still takes no cycle more than before (``loop_latency`` 6 on
the RTL and the copy). It is built as follows:

* the phase detector's votes are tallied per half word before the input register, as each half's
  lead of early over late votes in thermometer form, so the vote is two levels of and-or logic;
* every candidate of the step and of F (F ± 2^ki with its limit, F ± 2^kp with its clamp, and F) is
  formed from registers by parallel-prefix incrementers, together with the flags of the code's move;
  the clamps and enables are registers too, so they join the vote in its selects and the vote picks
  one of six cases (the free sum or the clamped value each way, F held, or no step) in one and-or
  level;
* P adds S through a parallel-prefix tree, the code takes one of three values formed from registers,
  chosen by the fraction's carry alone;
* the interpolator stepper keeps the difference between the loop's code and the applied code as a
  register of its own, with a flag of a difference other than zero, and updates it from eight
  candidates summed from registers; the carried and the uncarried choice each pick one in a single
  one-hot level, by selects formed from the loop's choice and the stepper's own step, and the
  fraction's carry picks between them last, so no subtraction lies in its path;
* the flags on these paths are kept in the sense that reset clears them, since a flip-flop with a set
  input takes about 0.4 ns longer from its clock at the slow corner, and the step and the phase have
  no reset at all (a flip-flop with one takes about 0.17 ns longer to fall): in reset the loop
  neither steps nor integrates, so the step takes its reset value at the first clock edge, and the
  phase is held at the override code, zero, while reset lasts and for one cycle after;
* the modules that hold these structures are kept whole through synthesis, which otherwise maps
  against the typical Liberty and turns the trees into ripple chains;
* majority, three-input XOR, wide OR and the single-size and-or-invert of three pairs are not used,
  being the slowest cells at 1.60 V.

Outside the loop the sequencer sees the detector, the checker and F two cycles late and takes two
cycles to judge a window; its window sums keep a six-bit low part whose carry reaches the high part a
cycle later; the integral bound is a range fixed when the trained window starts; the checker's
counters run two cycles behind the comparison, and the bit counter flags a full low part a cycle
ahead.
The register port is decoded and registered at the inputs, a start command with it, so that
only the sequencer's busy flag meets the start after the register.
