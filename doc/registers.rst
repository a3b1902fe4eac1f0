Controller registers
====================

The controller ``elvaquad_ctrl`` is programmed through a 4-bit address, 8-bit
data register interface clocked by ``clk``. A write is taken on the rising edge
of ``clk`` while ``reg_we`` is high. ``reg_rdata`` follows ``reg_addr`` without
a clock and always returns the shadow registers, so you read back what you
wrote, not what is in effect.

Writing a programme
-------------------

Writes to the code, sign, array, mode and offset registers go to shadow registers and
have no effect on the biquad until you commit them. Writing 1 to ``COMMIT``
makes every shadow register take effect together on the clock edge that starts
the next slot 0 of the frame while the filter runs, or the next slot 18 before
it runs. You can spread the writes over as many frames as
your bus needs. Note that a programme applied one register at a time could
pass through codes whose poles lie outside the unit circle, which is why there
is no other way to change the programme.

To program a filter:

#. Write the seven branch codes, ``SIGN``, ``ARRAY`` and ``MODE``. The
   coefficient compiler (``python3 -m elvaquad.compiler``) prints these words.
#. Write ``CONTROL`` with ``COMMIT`` set, and ``SKIP_CAL`` set if calibration
   is to be skipped.
#. Wait for ``cal_done``, or poll ``STATUS``. The new programme is in effect
   from the next slot 0, and ``sample_valid`` marks the held output in slots 18
   and 19 of every frame.

After reset you can write and commit the programme during the start-up wait or
during calibration. The filter starts once calibration has finished.

Register map
------------

=========  =======  ======  =====  ==============================================
Register   Address  Bits    Reset  Meaning
=========  =======  ======  =====  ==============================================
CODE_A     0x0      7:0     0x00   code of branch A (v1 into integrator 2)
CODE_C     0x1      7:0     0x00   code of branch C (vout into integrator 1)
CODE_F1    0x2      7:0     0x00   code of branch F1 (damping of integrator 1)
CODE_F2    0x3      7:0     0x00   code of branch F2 (damping of integrator 2)
CODE_G     0x4      7:0     0x00   code of branch G (vin into integrator 1)
CODE_H     0x5      7:0     0x00   code of branch H (vin into integrator 2)
CODE_J     0x6      7:0     0x00   code of branch J (vin into integrator 2)
SIGN       0x7      6:0     0x00   ``neg`` of each branch, bit n for branch n
                                   in the order A, C, F1, F2, G, H, J
ARRAY      0x8      2:0     0      ``kd``, integrator 1 array (1 + 2 kd) pF
ARRAY      0x8      6:4     0      ``kb``, integrator 2 array (1 + 2 kb) pF
MODE       0x9      0       1      ``HOLD_I``, I capacitor tied to vref; clear
                                   it only for a highpass programme
CONTROL    0xA      0       0      ``COMMIT``, write 1 to apply every shadow
                                   register at the next slot 0; reads 1 while
                                   the commit is pending
CONTROL    0xA      1       0      ``SKIP_CAL``, skip calibration and hold
                                   every trim at code 8 (see Calibration)
CONTROL    0xA      2       0      ``CAL_TEST``, run one test decision in place
                                   of calibration (see Test decision)
STATUS     0xB      0       0      ``cal_done`` (read only)
STATUS     0xB      1       0      frames running with the integrators released
                                   (read only)
STATUS     0xB      2       0      ``TEST_DONE``, a test decision has been
                                   taken (read only)
STATUS     0xB      3       0      ``TEST_DECISION``, ``cmp_out`` at the test
                                   decision (read only)
WAIT       0xC      4:0     16     start-up wait in frames; takes effect at once
OFFSET1    0xD      5:0     0x00   magnitude of integrator 1's offset trim
OFFSET1    0xD      7       0      sign of integrator 1's offset trim, 1 for
                                   negative
OFFSET2    0xE      5:0     0x00   magnitude of integrator 2's offset trim
OFFSET2    0xE      7       0      sign of integrator 2's offset trim, 1 for
                                   negative
TEST       0xF      3:0     8      trim code held during a test decision
TEST       0xF      6:4     0      branch of a test decision, 0 to 6 in the
                                   order A, C, F1, F2, G, H, J
TEST       0xF      7       0      ``ONE_TRIPLE``, one triple a half in a test
                                   decision instead of 8
=========  =======  ======  =====  ==============================================

Unused bits read as 0. A branch whose code is 0 is
idle (``en`` low), whatever its sign bit. ``F1`` and ``F2`` must be programmed
negative so that they damp, and ``A`` and ``C`` must have opposite signs.

Offset trims
------------

Each integrator has an offset trim that draws a fixed charge from its summing
node in every EOC. A positive code draws charge as a positive branch does and
raises the integrator's output, and a negative code does the opposite. One
step is 0.72 to 0.83 LSB of a branch (C1a x 0.3 V / 256) over the corners, and
code 63 is 45 to 52 LSB of either sign (``offset_trim`` bench).
At magnitude 0 the trim is idle and adds no charge, whatever its sign bit.

The trim takes out the fixed charge of the branches and their share of the
OTA's offset. In a programme whose F1 is 0, only ``OFFSET1`` moves the settled
``vout``, by the charge of one step over the capacitance of branch C for each
code, and ``OFFSET2`` moves ``v1``.

Calibration does not search these codes. The right code depends on the
programme and the supply, and calibration already takes most of the 1,536
samples that the specification allows after reset. Both codes stay at the
value you write, which is 0 after reset, and every figure of the specification
is taken with both at 0. While calibration runs, both trims are held idle so
that their charge does not add up over a half, and the written codes take
effect again with the programme.

Start-up
--------

After ``rst_n`` is released the controller runs frames with both integrators
held in reset (``rst1`` and ``rst2`` high) and every branch idle for the number
of frames in ``WAIT``, 16 frames (16 us at 1 MS/s) after reset, to let the bias
settle. The slowest start-up of the bias and both OTAs is well under one frame
(``startup`` bench), so a testbench can write a shorter wait before its first
commit. The trims stay at code 8 throughout.
When the wait has ended, calibration runs unless ``SKIP_CAL`` is set.
Outside the running state a commit is applied at the next slot 18 after it is
written. The filter starts running at the first slot 0 after the wait at which
calibration has finished or ``SKIP_CAL`` is set, and a commit has been applied.
In slot 18 of the frame before, the branches with non-zero codes are enabled,
``HOLD_I`` takes its programmed value and the trims take their final codes,
with both integrators still held. The integrators are released in slot 19, so
that no array or enable switches while they are released, and ``cal_done``
goes high at slot 0.

Phase requests
--------------

The controller drives ``soc``, ``s``, ``t`` and ``eoc`` in the slot that they
request, shortly after the rising clock edge, and ``phases`` gates them with
the blanking window that follows the same edge. Each serial bit changes at the
start of its S slot and is low in an idle branch. The enables (``pos`` and
``neg`` of each branch), array codes, trims and offset codes change only at
slot 0 while the filter runs, or at slot 18 before it starts, and go straight
to the analog core. Calibration keeps the same two slots (below).


Calibration
-----------

Calibration trims the C1b of each branch against its C1a, in the order A, C,
F1, F2, G, H, J. Each branch gets a 4-bit successive-approximation search that
starts from code 8 and decides the MSB first, so every branch takes four
decisions. The filter runs in first-order mode throughout. Every branch but the
one under test is idle, ``hold_i`` is high, and the branch under test has its
``cal`` line high, so that it samples ``vcal`` instead of its input. Its
integrator uses the 3 pF array (code 1), and the offset trims are idle.

A decision adds up 16 triples, each a conversion of code 128 on the branch's
positive network followed by codes 127 and 1 on its negative network. The
triples run in two halves of 8, and the integrator under test is reset before
each half. The first half runs with ``cal_pol`` high, which puts ``vcal`` above
vref. The comparator then tracks and holds ``vout``. The second half runs with
``cal_pol`` low (``vcal`` below vref), the preamplifier auto-zeroes in slot 17
of the deciding frame, and the comparator compares ``vout`` with the held value
in slot 19. Slot 18 lets the preamplifier settle on ``vout`` after the auto-zero,
because a latch on the edge that ends it does not follow its input. The fixed charge of each conversion is the same in both halves and
cancels, while the ratio error changes sign with ``vcal`` and adds up.

``vcal`` comes from the level generator (cell ``vcal``), two resistor strings
that are switched on by ``cmp_en``, so it draws no current outside
calibration. ``vcal`` then rests at vref. ``cal_pol`` selects one string's
tap. Because the branch's ratio depends on the level it samples, the levels
sit near those of the signal rather than at the rails:

==============  ==============================  ==============================
``cal_pol``     ``vcal``                        Measured (``cal``, 4 seeds)
==============  ==============================  ==============================
high            vref + (vdd - vref) / 3         +0.293 to +0.300 V at tt,
                                                +0.352 to +0.360 V at ff_hot
low             vref - vref / 3                 -0.289 to -0.300 V at tt and
                                                ff_hot
==============  ==============================  ==============================

The high level follows vdd, so it is about +0.23 V at 1.62 V. The generator
settles a 1 pF sample to within a few microvolts by the end of an S slot.
While it is on, it draws about 170 uA at tt, and vref carries a constant
current of at most 35 uA, the same in both halves.

A branch that dumps into integrator 1 (C, F1 and G) cannot reach the
comparator directly. Integrator 2 is held in reset during its triples, and
after each half one frame passes ``v1`` to ``vout`` through branch A at code
255, positive, with integrator 2's array at 1 pF (``kb`` = 0).

=====================  ========================  ========================
Frame of a decision    Integrator-2 branch       Integrator-1 branch
                       (A, F2, H, J)             (C, F1, G)
=====================  ========================  ========================
setup                  0                         0
first half             1 to 24                   1 to 24
transfer through A                               25
track and hold         25                        26
second half            26 to 49                  27 to 50
transfer through A                               51
decision               50                        52
frames a decision      51                        53
=====================  ========================  ========================

The 28 decisions take 1,452 frames. One more frame holds both integrators
while the programme's lines settle, so with the default wait of 16 frames
``cal_done`` rises 1,469 frames after reset, within the specification's 1,536
samples. This needs a commit to have been applied by then. Otherwise the
controller holds the integrators with the trims at the codes found and starts
the filter at the first frame after a commit lands. ``cal_done`` means that the
filter runs with the trims in place, so it also rises when calibration was
skipped.

Within a frame the lines move in the same two slots as the programme does:

==================  =========================================================
Line                Timing during calibration
==================  =========================================================
``pos``, ``neg``    set for each frame at slot 0, so the sign of the branch
                    under test changes from frame to frame
``cal``, ``kd``,    set in slot 18 of the setup frame, with the integrators
``kb``, ``trim``    held
``cal_pol``         high from slot 18 of the setup frame, low from slot 18 of
                    the track frame
``rst1``, ``rst2``  the integrator under test is held in slots 0 to 18 of the
                    setup frame and in slots 16 to 18 of the track frame;
                    integrator 1 is held throughout for an integrator-2
                    branch, and integrator 2 is released for an integrator-1
                    branch only from slot 19 of each half's last conversion
                    to slot 15 of the track frame, and in the deciding frame
``smp``             slots 0 to 14 of the track frame
``az``              slot 17 of the deciding frame
``cmp_clk``         slot 19 of the deciding frame
``cmp_en``          high for the whole of calibration and low otherwise
==================  =========================================================

The comparator's track-and-hold needs ``smp`` high for at least 500 ns (ten
slots). At ss_cold a 0.2 V step settles to 0.05 mV on the 2 pF hold capacitor
in 401 ns, and a start from an unknown level takes about 470 ns
(``comparator`` bench, row ``comparator_track``). The 750 ns of ``smp`` fall
between two EOCs, because ``vout`` must not move while it is tracked, and the
integrator is reset only after the hold has closed.

``cmp_out`` high at the decision means that C1b is larger than C1a at the trial
code, and the bit under test is cleared. The search therefore keeps the highest
code at which C1b is not too large, which is the code nearest C1a or the one
below it. The sense was found on the real-number model with ratio errors of
both signs. With it inverted, every search ends at code 0 or 15.

Test decision
-------------

A test decision runs one decision of the calibration sequence on one branch at
a trim code that you choose, and then stops. It lets a testbench compare the
comparator's decision on transistors with the model's at a known code, at a
small fraction of the cost of a whole calibration. To run one:

#. Write ``TEST`` with the branch, the trim code and ``ONE_TRIPLE``.
#. Write ``CONTROL`` with ``CAL_TEST`` set, during the start-up wait or before
   calibration starts. ``WAIT`` can be 1, because the bias settles well within
   a frame (``startup`` bench) and the setup frame holds the integrator for
   most of another.
#. Poll ``STATUS`` until ``TEST_DONE`` is set, and read ``TEST_DECISION``.

When the wait ends, the controller enters calibration with that branch
under test instead of branch A. The decision has the frames, lines and timing
of a normal decision (table above), with the trim of the branch under test
held at the ``TEST`` code from slot 18 of the setup frame. With ``ONE_TRIPLE``
set each half has one triple, so a decision takes 9 frames for an integrator-2
branch and 11 for an integrator-1 branch. With it clear a decision takes 51 or
53 frames, as in calibration. With one triple a half, one trim step moves the
compared difference by 0.7 to 0.9 mV on the model, against the comparator's
residual offset of up to 1 mV, so a single triple resolves only codes well
away from the balance.

At the decision ``cmp_out`` is latched into ``TEST_DECISION``, the search
codes are left unchanged and ``cal_done`` stays low. The controller then
holds both integrators in reset with every branch idle, and the branch under
test keeps the ``TEST`` code on its trim. Every further write of ``CONTROL``
with ``CAL_TEST`` set clears ``TEST_DONE`` and runs one more decision at the
next frame. If you clear ``CAL_TEST`` instead, the normal calibration starts
from branch A. The mode and the branch are taken when calibration is entered,
while the code and ``ONE_TRIPLE`` act throughout, so do not write ``TEST``
while a decision runs.

If you set ``SKIP_CAL`` while calibration runs, it stops at the end of the
current frame, every trim returns to code 8, and the filter starts one frame
later if a commit has been applied. If you clear ``SKIP_CAL`` again before the
filter starts, calibration restarts from branch A.

Calibration results
-------------------

``make logic-bench`` runs calibration on the real-number model four times,
with the model's ideal defaults apart from C1b and the comparator's residual
offset. C1b is set off C1a by the error below at every trim code (3 fF a code),
and the second set of runs uses the opposite errors. Every code lands at the
nearest code or one below it. The runs also check the order of branches and
decisions, the frames of each decision, the triples and ``cal_pol`` of each
half, the resets, the timing of ``smp``, ``az`` and ``cmp_clk``, and that
``vout`` stays still while ``smp`` is high. A whole calibration has not been
run on transistors, and the test decisions on transistors are in the README's
section Calibration on transistors.

=======  =========  =======  ==============  ==============
Branch   C1b error  Nearest  Found, +1 mV    Found, -1 mV
=======  =========  =======  ==============  ==============
A        +0.9%      5        4               5
C        +0.5%      6        6               6
F1       -0.5%      10       9               9
F2       -0.9%      11       10              11
G        +0.2%      7        7               7
H        -0.4%      9        9               9
J        +0.7%      6        5               5
A        -0.9%      11       10              11
C        -0.5%      10       9               9
F1       +0.5%      6        6               6
F2       +0.9%      5        4               5
G        -0.2%      9        8               8
H        +0.4%      7        6               6
J        -0.7%      10       10              10
=======  =========  =======  ==============  ==============

The logic bench also runs four test decisions on the model, each from a
one-frame wait and with the comparator's offset set against the expected
decision. Each run checks the frames of the decision, the triples and
``cal_pol`` of each half, the held trim code, the idle lines and held trim
after the decision, and ``TEST_DECISION`` against the sign of the C1b error at
the held code.

=======  ====  =======  =========  ======  ==========  ========
Branch   Code  Triples  C1b error  Offset  vout diff   Decision
=======  ====  =======  =========  ======  ==========  ========
C        0     1        -2.90%     +1 mV   -8.55 mV    0
C        15    1        +1.60%     -1 mV   +4.82 mV    1
F2       15    1        -1.90%     +1 mV   -5.60 mV    0
F2       0     8        +1.60%     -1 mV   +38.4 mV    1
=======  ====  =======  =========  ======  ==========  ========

The vout difference is the second half's level less the held first half.
