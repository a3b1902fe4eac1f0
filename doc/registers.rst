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
                                   every trim at code 8; takes effect at once
STATUS     0xB      0       0      ``cal_done`` (read only)
STATUS     0xB      1       0      frames running with the integrators released
                                   (read only)
WAIT       0xC      4:0     16     start-up wait in frames; takes effect at once
OFFSET1    0xD      5:0     0x00   magnitude of integrator 1's offset trim
OFFSET1    0xD      7       0      sign of integrator 1's offset trim, 1 for
                                   negative
OFFSET2    0xE      5:0     0x00   magnitude of integrator 2's offset trim
OFFSET2    0xE      7       0      sign of integrator 2's offset trim, 1 for
                                   negative
=========  =======  ======  =====  ==============================================

Unused bits and address 0xF read as 0. A branch whose code is 0 is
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
Calibration will find the codes. Until it does, they stay at the value you
write, which is 0 after reset.

Start-up
--------

After ``rst_n`` is released the controller runs frames with both integrators
held in reset (``rst1`` and ``rst2`` high) and every branch idle for the number
of frames in ``WAIT``, 16 frames (16 us at 1 MS/s) after reset, to let the bias
settle. The slowest start-up of the bias and both OTAs is well under one frame
(``startup`` bench), so a testbench can write a shorter wait before its first
commit. The trims stay at code 8 throughout.
Outside the running state a commit is applied at the next slot 18 after it is
written. Once the wait has ended, the filter starts running at the first slot 0
at which ``SKIP_CAL`` is set and a commit has been applied. In slot 18 of the
frame before, the branches with non-zero codes are enabled and ``HOLD_I`` takes
its programmed value, with both integrators still held. The integrators are
released in slot 19, so that no array or enable switches while they are
released, and ``cal_done`` goes high at slot 0.

Phase requests
--------------

The controller drives ``soc``, ``s``, ``t`` and ``eoc`` in the slot that they
request, shortly after the rising clock edge, and ``phases`` gates them with
the blanking window that follows the same edge. Each serial bit changes at the
start of its S slot and is low in an idle branch. The enables (``pos`` and
``neg`` of each branch), array codes, trims and offset codes change only at
slot 0 while the filter runs, or at slot 18 before it starts, and go straight
to the analog core.

Calibration timing
------------------

The comparator's track-and-hold needs ``smp`` high for at least 500 ns (ten
slots) before it opens. At ss_cold a 0.2 V step settles to 0.05 mV on the
2 pF hold capacitor in 401 ns, and a start from an unknown level takes about
470 ns (``comparator`` bench, row ``comparator_track``).

Calibration is not yet implemented in the controller. With ``SKIP_CAL`` clear
the controller stays idle after the wait, with ``cal_done`` low, until you set
``SKIP_CAL``.
