Design review
=============

The plan was reviewed before design work by reading it against the specification, without simulation. Two rounds of cases were found. Each case that held for the plan is listed below with the fix that the design carries and the test or run that covers it. A case marked *open* is not covered by any run yet, and its row stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The I capacitor, left connected in a lowpass, adds a term in z² to the numerator that no H or J code cancels. The Fs/16, Q = 1 lowpass then misses its target by 5.7% of full step.
     - serious
     - I is tied to vref unless the programme is highpass (``hold_i``). The loop needs sA·sC = -1.
     - Compiler tests (step within 0.5% of the target); ``step`` at tt.
   * - DR2
     - After reset the controller always calibrates for 1468 frames, so no step run can hold the trims at mid-scale within its CPU budget.
     - serious
     - A register bit skips calibration and holds every trim at code 8.
     - Logic bench (skip bit case); ``step`` runs with the bit set.
   * - DR3
     - Two 1 pF samplers on one OTA output through 5 kΩ switches leave 0.53% of settling error in S7, which gives F2 0.67 LSB of DNL.
     - serious
     - S switches near 1.5 kΩ and an S-phase settling budget with both samplers.
     - ``sampling`` at every corner, F2 and C sampling vout in one S window (row ``two_samplers``); ``dnl`` reads F2's residue with C beside it and carries it into the model (row ``dnl_trimmed``).
   * - DR4
     - A negative branch made by exchanging S and T of the positive network shares bit 7 only after the next SOC, so negative code 128 dumps vin/256.
     - serious
     - The negative branch is the series network of the reference paper.
     - ``branch`` bench, codes 1, 127, 128 and 255 of both signs.
   * - DR5
     - A 0.3 V step up from vref overshoots by 17% to 1.252 V, above the output range at 1.62 V.
     - moderate
     - The step input goes from vref - 0.15 V to vref + 0.15 V.
     - ``step`` prints ``peak_out_v``.
   * - DR6
     - A comparator auto-zeroed at the level left by the first half loses preamplifier gain at -40 °C and errs by a trim step.
     - serious
     - Track-and-hold of vout, preamplifier auto-zeroed with its inputs shorted, decision against the held value.
     - ``comparator`` at every corner: residual offset and droop over a 25 us hold (rows ``comparator_offset`` and ``comparator_droop``).
   * - DR7
     - Integrator-1 branches reach vout through A with a gain of 0.33 at B = 3 pF, so a 1 mV offset is half a trim step.
     - serious
     - B is at 1 pF during the transfer through A.
     - Logic bench: calibration on the model with the comparator's residual offset at +1 mV and at -1 mV lands every branch at its nearest trim code or one below. *open*: the ``cal`` bench at ss_cold is not built.
   * - DR8
     - No trim step meets both range and DNL over the cap corners.
     - serious
     - Step 0.30%, range -2.4% to +2.1%, C1a's and C1b's nodes balanced with dummy junctions.
     - ``trim`` over 20 seeds at tt and at every corner (rows ``trim_covers`` and ``ratio_untrimmed``). The trim step is 0.24 to 0.28%, under the plan's 0.30%, because each 1 um trim switch adds series junction capacitance that weighs most on the smallest unit.
   * - DR9
     - Writing coefficients one register at a time passes through unstable programmes.
     - moderate
     - Shadow registers and a commit bit applied at slot 0.
     - Logic bench (writes over several frames).
   * - DR10
     - The whole-circuit transient may cost 15 to 40 CPU minutes a corner.
     - moderate
     - About 40 frames with calibration skipped; only switching lines through kit buffers.
     - ``step`` prints ``cpu_s``; the README's CPU-time table.
   * - DR11
     - Integrator 1 in hold with D = 15 pF crosses over about three times higher than the case in the plan.
     - serious
     - The ``pm`` bench covers both OTAs in hold, at EOC and in reset, at array codes 0 and 7.
     - ``pm`` at every corner.
   * - DR12
     - EOC settling closes only while the OTA's gm stays at or above about 1.15 mS at the slow corners.
     - moderate
     - The OTA budget states gm at ss_hot. With the two-stage OTA the EOC loop's bandwidth is the first stage's gm over the Miller capacitor, so the ``ota`` bench reads that gm with the first stage's output held at ac ground, and the row ``ota_gm`` holds it at 2.0 mS or more.
     - ``eoc`` and ``ota`` at every corner.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RC1
     - C1a kept its charge from code 128 on the positive network into code 127 on the negative one, whose S0 assumes an empty C1a. The leftover adds 0.5 LSB to every calibration triple and trims the branch to a false balance.
     - serious
     - SOC resets C1a as well as C1b to vref in both polarities.
     - ``branch`` at every corner: a branch whose sign changes every frame against fixed-sign branches (row ``branch_sign_change``). The model does not exist yet, so nothing checks that it carries C1a's charge.
   * - RC2
     - The dnl bench measured the weights with the OTA feed and gave the same weights to calibration, which on chip samples vcal and cannot see the OTA's settling error.
     - serious
     - The dnl bench must measure two sets of weights a seed: the set fed from vcal for the search, and the set fed from the OTA for DNL at the code found.
     - ``dnl`` over 40 seeds at tt (row ``dnl_trimmed``). It reads F2's ratio fed from vcal for the search, and the residue of the OTA feed with branch C beside it for DNL at the code found.
   * - RC3
     - No transistor run passed through the calibration path, so a swapped latch or an inverted ``cal_pol`` could ship.
     - serious
     - ``cmp_out`` high means vout is above the held value, and ``cal_pol`` high drives vcal to vdd. A whole-circuit run with one triple a half at trim codes 0 and 15 must agree with the model.
     - *open*: the controller clears the bit under test when ``cmp_out`` is high, a sense found on the model (logic bench), but no whole-circuit run passes through the calibration path.
   * - RC4
     - A 1 µs supply ramp can start the reference through capacitance even when its start-up circuit does nothing.
     - serious
     - The ``startup`` bench also ramps the supply over 10 ms and releases a forced zero-current state with the supply up, and reports the slowest.
     - ``startup`` at every corner.
   * - RC5
     - Nothing checked that the routed controller's outputs change within the blanking gap.
     - serious
     - The flow must constrain every phase-request output to change within the gap less the buffer delay, at the slow and fast corners.
     - ``flow``: every line to the analog blocks against the gap of its corner (``branch``, ``gap_ns``) at ss_cold, ss_hot, ff_cold and ff_hot, with a 5% derate. ``step`` still runs the RTL without routed delays.

Third round
-----------

The first whole circuit was read as a designer would, over its waveforms at tt and ss_cold and short checks of single devices and cells. These cases concern that circuit rather than the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Every tie near 0.9 V is a lone lvt NMOS. At ss_cold and 1.62 V the bit-0 sample loop has a time constant near 29 ns and the EOC loop about 8 kOhm, which gives most of the 73 LSB branch error and the 19.9% step error there.
     - serious
     - *open*: lvt transmission gates on every tie and EOC switch were built twice. The first cell removed the balancing devices, and the whole-circuit step error at tt reached 16.5%. The second kept and re-trimmed them and brought the branch's worst error at ss_cold to 8.3 LSB, but the whole-circuit step error at tt reached 17.7% with a +30.3 mV offset. A third, with a bit-symmetric S path and junction replicas in place of the MOS capacitors, brought the worst error at ss_cold to 26.2 LSB and met ``sampling`` and ``trim`` there, but missed the branch's bars at tt. None landed (design notes).
     - ``branch`` and ``eoc`` at ss_cold; rows ``branch_sign_change``, ``eoc_settle``, ``trim_covers``, ``ratio_untrimmed`` and ``two_samplers`` stand pending there.
   * - R2
     - The OTA's cascode bias falls to 0.165 V at ss_hot, so its gain drops to 26 dB at 1.25 V, and integrator 2 leaks.
     - serious
     - A two-stage OTA, whose output stage needs no cascode under the top of the range, reads 70.9 dB or more at every corner, extracted. A gain-boosted OTA had slowed the EOC transfer to 51 ns at tt (design notes).
     - ``ota`` bench at every corner (row ``ota_gain``, at least 66 dB over 0.55 to 1.25 V).
   * - R3
     - The negative network's gain depends on the input's sign (+0.64% and +3.08% at tt) because the plate balancing used MOS capacitors.
     - serious
     - *open*: the MOS capacitors were removed in the transmission-gate cell, and a 30 fF MIM load on a2 brought its sign dependence to 0.88% at tt. That cell did not land (R1). A third balanced the plates with junction replicas and MIM units and read 1.49% at tt and 3.47% at ss_cold on ``branch_sign``, against 6.21% and 10.08% for the landed branch, which still carries the MOS capacitors. It did not land either.
     - ``branch_sign`` at every corner (row ``branch_gain_sign``), pending.
   * - R4
     - The fixed charge of each conversion becomes an output offset, and each active branch also dumps 1 pF times the OTA's mismatch offset.
     - serious
     - *open*: an explicit early-EOC phase was built with the transmission-gate cell and left 1.8 to 9.8 LSB of fixed charge. Each integrator now has an offset trim of 63 steps of 0.72 to 0.83 LSB of either sign (registers ``OFFSET1`` and ``OFFSET2``), but the calibration that must find its code is not built, so the code stays at zero.
     - ``step`` prints ``offset_mv``; ``ota`` prints the offset over 20 seeds; goal ``branch_charge``; ``offset_trim`` at every corner (rows ``offset_trim_range``, ``offset_trim_zero`` and ``offset_trim_cancel``).
   * - R5
     - The I capacitor's switches are regular-threshold 2/4 um devices of about 1.1 MOhm at ss_cold, so a highpass programme loses its input term.
     - serious
     - The ``icap`` cell has lvt transmission gates of at most 1.26 kOhm at ss_cold.
     - ``highpass`` at every corner (rows ``highpass_transfer`` and ``icap_switch``).
   * - R6
     - ``eoc`` took its final value 0.3 ns before EOC ended and stepped one way only.
     - moderate
     - The EOC slot of the bench is 200 ns long, the final value is taken at its end, and vout steps up to about 1.2 V and down to about 0.5 V.
     - ``eoc`` at every corner.
   * - R7
     - The comparator bench had no mismatch, and its track-and-hold switches are about 27 kOhm at ss_cold.
     - serious
     - A second auto-zeroed preamplifier stage, a trip point bisected to 0.031 mV, and ``smp`` held for at least 500 ns (``doc/registers.rst``).
     - ``comparator`` over 20 seeds at tt (row ``comparator_offset``), row ``comparator_track`` at every corner.
   * - R8
     - The phase requests race the blanking window inside ``phases``.
     - moderate
     - *open*: registers in ``phases`` with requests one slot ahead were built with the transmission-gate cell, whose bit latch they need. They did not land with it.
     - ``branch`` gap figure at every corner.
   * - R9
     - ``pm`` loads the OTAs with stand-in switches, and neither ``pm`` nor ``eoc`` has the comparator on vout.
     - moderate
     - ``pm`` carries the real branches in each phase state and the comparator with its track switch closed. ``eoc`` carries branch C and the comparator with its track switch open, because calibration never holds ``smp`` across an EOC.
     - ``pm`` and ``eoc`` at every corner.
   * - R10
     - The step bench cost 47 to 78 CPU minutes a corner, half of it in the start-up wait.
     - serious for delivery
     - The ``WAIT`` register, a 10 ns maximum time step, the enable decode moved into the controller, the KLU solver, one active frame before the step, and a reduced extracted netlist with merged fingers (design notes). At tt the bench takes 1179 CPU seconds on the schematic and 1295 s with the extracted OTA.
     - ``step`` prints ``cpu_s`` at every corner; the README's CPU table.

Fourth round
------------

The circuit of the corner round was read again with its benches, design notes and frame records. These cases concern how the branch's charge is set and judged, and the cost of the runs. Most are answered by the rebuilt branch and the registered phase generator, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - The order in which a branch's switches open comes from local drivers a fraction of a nanosecond apart, so a balance tuned at tt does not hold at the other corners, with the drawn wiring or beside a neighbour of the other sign. A transmission gate does not cancel its own channel charge over the corners.
     - serious
     - *open*: ``phases`` must give each of S, T and EOC an early edge for the plate ties and a late edge for the signal and summing-node switches, at least about 0.5 ns apart at ff_cold. The branch is to be rebuilt on those edges, with the bottom plate released first, one switch for a bit of 1 and of 0, and plates balanced only with MIM, metal or junction replicas.
     - *open*: ``branch`` and ``branch_sign`` at every corner in real surroundings, and ``step`` at every corner, once the branch is rebuilt.
   * - R12
     - With F1 at code 0 the output offset is the fixed charge on sum1 over C's capacitance. The step row holds the offset codes at zero, and a reset-time offset search does not fit the frame budget and depends on the programme and the supply.
     - serious
     - Calibration does not search the offset trims, which stay registers for the host (``doc/registers.rst``). *open*: the compiler's choice of the largest D that keeps C, G and F1 within 255, and the fixed charge brought near 0.8 LSB a branch at every corner.
     - ``step`` prints ``offset_mv`` at every corner with every trim at mid-scale and the offset codes at zero. The model carries each network's fixed charge (``model_agreement``).
   * - R13
     - ``eoc`` converts F2 on its positive network while every programme makes it negative, and its steps leave the output range. ``branch``, ``branch_sign`` and ``offset_trim`` hold the summing node on an ideal source and drive the input and phase lines ideally, so their balance does not carry into ``step``.
     - serious
     - *open*: ``eoc`` on both networks with 0.4 V steps inside the range, and the branch decks on the real integrator, an OTA in hold as input and phase lines from a loaded ``phases``.
     - *open*: ``eoc``, ``branch``, ``branch_sign`` and ``offset_trim`` rebuilt so.
   * - R14
     - At ss_cold the EOC transfer leaves a slow tail on vout from the lone NMOS switches and from the OTA's first stage, whose top sources keep only 0.24 V at 1.62 V.
     - serious
     - *open*: EOC switches of at most about 1 kOhm at ss_cold, and a wide-swing bias for the first stage with about 20% more gm over Cc.
     - ``eoc`` at every corner on both networks, ``ota`` and ``pm`` at ff_cold. ``eoc_settle`` stands pending at ss_cold.
   * - R15
     - Transmission-gate branches and the drawn branch would take the step bench past the CPU budget, and ``phases`` does not register its requests, so a routed controller's late outputs could bring back the old phase.
     - serious for delivery
     - *open*: the order moved into ``phases`` removes the local drivers that pay for the transmission gates. The registered ``phases`` lands with the early and late edges.
     - ``step`` prints ``cpu_s`` at every corner; the README's CPU table. ``branch`` prints the gap, and ``flow`` times the routed outputs against it. *open*: the registered ``phases``.
   * - R16
     - The drawn branch's switches sit about 100 um from its capacitors, so each plate carries 60 to 120 fF of wiring. The Miller resistor is a committed GDS.
     - serious for the drawn core
     - *open*: switches at the array's edge with short, equal plate nets. The Miller resistor to be drawn by its Magic script at build time.
     - *open*: ``eoc`` in ``branch.toml`` and ``step`` with the drawn branch.
   * - R17
     - The two-stage OTA raised the power at tt to 4.21 mW and 6.83 mW at ff_hot, most of it in the two output stages.
     - moderate
     - *open*: the output stages sized to their EOC load. The power row holds 5.5 mW at tt.
     - ``step`` prints ``power_mw`` at every corner; the row is judged at tt.
   * - R18
     - The drawn branch's T switch opens after the next S begins, so codes lose their lower bits (-120 LSB at code 127).
     - serious
     - *open*: release order from ``phases``; a first rebuild read 4.26% on ``step`` at tt.
     - ``codes``, ``dnl`` in ``branch.toml``.
