Design notes
============

Each design failure met while building the first cut is kept here with its cause and the fix that the design carries. Figures name the bench and corner that produced them.

Whole circuit
-------------

Transient too slow for sign-off
   A scratch run of the whole circuit at tt, with the comparator left out, took 365 s of CPU for 3 us of simulated time, which is about 130 minutes for the step bench. Profiling with the branches removed showed that the seven branches took nine tenths of the time, because each had 182 MOSFETs and every SKY130 MOSFET adds about five internal nodes. The branch was rewritten with 103 MOSFETs (119 after the accuracy work below): every switch whose one side is always near 0.9 V (a vref tie or a summing-node switch) is a lone lvt NMOS, each vref tie is switched by a phase edge so that the blanking gap keeps it apart from the signal switch on the same plate, and the static decode of ``en`` and ``neg`` is shared. Looser tolerances were tried and not kept (``reltol`` of 3e-3 saved 31% of the iterations), and so was a sine clock, which removed breakpoints but added Newton iterations.

Controller time reversal voided the step run
   The first complete step run at tt (55 CPU minutes) was voided by sign-off, because the Icarus shim printed 655 ``Error: time reversal`` lines. Each came from a rejected analog time step that went back a few picoseconds behind the Verilog time, which the shim reports once the step back exceeds one tick of the simulation precision (1 ps). The controller and its host now use a precision of 100 ps, and a 2.5 us scratch run showed no such line. Outputs still change about 0.13 ns after the clock edge.

Co-simulated controller doubles the time points
   With the controller in ``d_cosim``, a 500 ns window needed 1424 time points against 797 with ideal pulse sources. Delays and bridge edges were varied without effect. The cost is accepted, and the step bench is kept to 34 frames.

Start-up wait as long as the active frames
   The first step bench waited the controller's 16 start-up frames before any active frame, and those idle frames cost as much as active ones (6 us of either took about 830 s in one loaded run). The wait is now the ``WAIT`` register, whose reset value keeps 16 frames. The step bench writes its programme on consecutive clocks with a wait of one frame, and runs one active frame before the input step instead of two, so it simulates 18.3 us instead of 34.3 us.

Static decode in every branch
   Each branch decoded its own ``en`` and ``neg`` (14 devices) behind a buffered ``en`` line, and the serialiser sent every branch's bits even while the branch was idle, so idle branches sampled in every S phase. The controller now drives ``pos`` and ``neg`` of each branch straight from its bridges, since they change only at slot 0 while the integrators are reset, and holds the bits of an idle branch low. The first 5.3 us of the step bench (the start-up wait) took 508.5 CPU seconds at tt before the change and 345.4 s after it.

Device bypass moved the held outputs
   ``.option bypass=1`` cut a 5.3 us window of the step bench at tt from 486.8 to 409.8 CPU seconds, but the held outputs after two active frames moved by 18 mV (``v1``) and 30 mV (``vout``) against the same window without it. Bypass is not used. These windows ran before the port fix described below, with every ``neg`` line undefined, which changes the circuit's state but not the comparison.

   A whole step run at tt with ``option bypass=1`` in the deck's control block, on the circuit with the offset trims, took 1194 CPU seconds against 1304 s without it, and read 7.14% of full step with an output offset of -10.9 mV, against 0.935% and +0.75 mV (``signoff sim signoff/elvaquad.toml step --corner tt``, scratch copy). Bypass stays off.

Maximum time step of the branch benches
   ``branch`` and ``branch_sign`` give ``tran`` no maximum step, so ngspice takes their 0.1 ns print step as the maximum. With a 2 ns maximum, ``branch_sign`` at tt took 71 CPU seconds against about 145 s, but read 27.5% of gain difference between the signs against 6.21%, and ``branch`` read a worst fixed charge of 84.9 LSB against 3.53 LSB, with both gains 29 to 34% low (``signoff sim``, tt, scratch copy). The charges of these benches are integrated from the ammeter currents at the time points, so both benches keep the 0.1 ns step.

Programme applied as the integrators were released
   With a one-frame start-up wait the commit reached the active registers on the same clock edge that released both integrators and enabled the branches, so the array code of integrator 1 (0 to 1) and every ``pos`` and ``neg`` line switched while the integrators let go. ``v1`` jumped by +11.3 mV at that edge, and the step error at tt read 2.70% of full step (``signoff sim signoff/elvaquad.toml step --corner tt``). A fit of the frame equations to the error gave an initial +11.7 mV on ``v1`` and a constant -5.1 mV on ``vout``, within 0.9 mV. The landed bench of the earlier round had hidden this, because its commit landed 15 frames before the release. Outside RUN the controller now applies a commit in slot 18 and releases the integrators in slot 19, so the programme is in place while they are still held. In a 1.25 us window the release then moved ``v1`` by less than 1 mV, and the step error at tt fell to 2.06% (2161 CPU seconds).

Offset of the step response
   After that mend, the step error at tt is set by an output offset near -5 mV that is already present in frame 0. A fit gives a fixed charge of about -1.8 mV a frame on integrator 2 (1 pF) and -0.95 mV a frame on integrator 1 (3 pF), and with F1 at code 0 the second sets the offset of ``vout`` (-q1/c, about -5 mV). The negative network converts with a charge error that depends on its input level. On the ``branch`` deck at tt with the input moved to vref + 0.3, + 0.15, - 0.15 and - 0.3 V, its gain error from code 1 to 255 reads +1.04%, -1.17%, +4.59% and +3.00%, against +0.53%, +0.72%, +0.40% and +0.11% for the positive network. The branch had been balanced at vref + 0.3 V only, which is the open item of both-sign conversion. The plate-side dummy on b1, which sets the negative network's fixed charge, was therefore sized on the whole circuit's offset at tt instead. At 12 um the step error read 4.04% (offset -9.5 mV), and at 18 um 1.09% with an offset of 0.03 mV (``step`` at tt, 1820 CPU seconds, against 2.06% at 15 um). The cost is in the ``branch`` deck at vref + 0.3 V, where the negative network's error at code 1 went from -0.5 to -3.5 LSB at tt and the worst fixed charge is 14.7 LSB at ff_cold. An offset trim per integrator is still what the fixed charge needs at the other corners and over mismatch.

Maximum time step
   ngspice takes the print step of ``tran`` (1 ns) as its maximum time step unless one is given. An explicit maximum of 10 ns cut the same 5.3 us window from 486.8 to 439.8 CPU seconds (9.7%), and the held outputs moved by less than 0.06 mV. A maximum of 25 ns saved nothing more (531.3 against 514.6 s on a 6.3 us window of the corrected circuit, outputs within 0.05 mV). The step bench uses 10 ns.

Sparse solver
   ngspice used its default Sparse 1.3 solver. On a 2.5 us window of the step bench at tt (reset, programme and two active frames) it took 241 CPU seconds, of which 168 s went to loading the matrix, 40.6 s to factoring and 16.6 s to solving. With KLU (``options = "klu"`` in each configuration) the same window took 160 s, and ``v1`` and ``vout`` stayed within 0.04 mV of the Sparse run at every point.

Two active frames before the step
   Once the programme was applied in slot 18 of the start-up frame, the integrators were released a frame earlier than before, so the step bench ran two active frames ahead of the input step where one was meant. The step now comes at 2.16 us and the bench simulates 18.3 us.

Extracted core tripled the step bench
   Magic writes every finger as its own device and every coupling as its own capacitor. The extracted branch held 200 devices against 103 in the schematic, the OTA 157 against 18, and each branch 1308 coupling capacitors, 641 of them under 0.1 fF. The 2.5 us window took 482 CPU seconds with the extracted core against 160 s on the schematic. Merging the fingers of each device (``layout/reduce_extracted.py``) brought it to 316 s with the held outputs within 0.01 mV. Taking the 901 couplings under 0.2 fF of each branch to ground at both ends brought it to 216 s, and moved the held ``vout`` by 0.06 mV and ``v1`` by 0.09 mV. A threshold of 0.5 fF moved ``vout`` by 3.8 mV, so 0.2 fF is used. The block configurations ``branch`` and ``ota`` simulate Magic's own extraction, unreduced.

Time points at the falling clock edge
   Of the accepted time points of that window, 62% fall within 5 ns after a rising clock edge and 29% within 5 ns after a falling edge, where only the clock buffers and the phase generator's delay line switch. The delay line toggles on both edges.

Co-simulation ports shifted by a copy-edit
   When the enable decode moved into the controller, the port list of ``controller_cosim`` was edited twice by one substitution, so it named the ``pos`` lines twice and dropped ``cal``. The ``neg`` lines of every branch were left to the undefined level of the output bridges, 0.84 V, and after two active frames ``vout`` stood 0.16 V above vref where the ideal is 0.03 V below. A diagnostic window of the step bench showed it, and the port list was corrected.

Amplifiers and bias
-------------------

Low OTA gain with lvt PMOS
   The first OTA used ``pfet_01v8_lvt`` current sources and cascodes, whose gm/gds of 8 to 25 gave 44 dB. Regular ``pfet_01v8`` (gm/gds of 40 to 100) raised it to about 56 dB at tt. The plan's 66 dB is still not reached (see the open items in the README).

Gain lost at the top of the output range
   The OTA's cascode gate comes from a W/L = 1 diode, and at ss_hot its output PMOS cascode leaves saturation above about 1.2 V, so the ``ota`` bench reads 29.2 dB at 1.25 V (51.5 dB worst at tt). Two redesigns were tried and neither landed. Wider, lower-current cascodes biased from a top-source replica reached 62.8 to 71 dB, but the folding pole fell near 57 MHz and ``pm`` dropped to 5.8 degrees at ff_cold. Gain boosters on all four cascodes reached 70.6 to 80.7 dB with 69 to 73 degrees of phase margin at every corner, but the complete EOC transfer then settled in 51.1 ns at tt and 72.8 ns at ss_hot against 28.4 and 43.1 ns for the original OTA (``eoc``, schematic), from the boosters' slow settling, and over 20 seeds its offset sigma rose to 3.2 mV and six seeds fell below 66 dB. The OTA is now two-stage. The folded cascode drives an internal node (``first``) that no PMOS cascode has to stack under, and a common-source stage (60/0.18 um NMOS against a 224/0.5 um PMOS load of about 560 uA) drives ``out``, with a Miller network of about 640 Ohm and 1.4 pF. Its gain reads 70.9 dB worst (ss_hot) and 87.4 to 91.5 dB at the other corners with the extracted OTA (``ota`` at each corner). Each OTA draws about 1.15 mA at tt against 0.65 mA before.

Common-mode gain in the gain reading
   The ``ota`` bench drives ``inp`` alone, so its reading holds the OTA's common-mode gain too. With a 120/1 um tail the two-stage OTA read 62.8 dB at ss_hot at 1.25 V, although a deck with ``inn`` held gave 82.5 dB of differential gain and +0.6 dB of common-mode gain, set by a tail conductance of 135 uS at 0.27 V of Vds. A 480/1 um tail with 13.5/1 um bias devices keeps about 300 uA and reads 70.7 dB there.

Miller network of the two-stage OTA
   A 0.35 um wide resistor of 1.46 kOhm put the compensation zero near 100 MHz, below the crossover, and the loop crossed at 720 MHz with 21.6 degrees. With Cc of 2.5 pF and about 416 Ohm the margin was 67.3 degrees, but the EOC loop, whose bandwidth is set by the first stage's gm over Cc, settled in 43.8 ns at tt. A cascode (Ahuja) compensation was unstable. About 460 Ohm and 1.3 pF met every row on the schematic.

Non-dominant poles too low
   With 75 uA cascode branches and long devices, the folding and mirror poles sat near 400 MHz, and integrator 1 in reset at array code 0 had 48.5 degrees. The cascode branches now carry about 150 uA with shorter cascode, source and mirror devices, which gives 70.3 degrees in the ``pm`` bench at tt.

Scratch runs disagreed with sign-off
   Phase margins from plain ngspice runs differed by 2 degrees and unity-gain frequencies by 10% from ``signoff sim``, because sign-off runs ngspice with ``ngbehavior=hsa``. Scratch runs now use the same setting.

Trapezoidal ringing in the start-up bench
   After the forced-off core was released, samples alternated between 9.9 and 9.2 uA and the case never read as settled. The ``startup`` deck uses Gear integration.

Array switches too slow
   The integrating-array switches had a 1.6 ns time constant at ss_cold, because lvt transmission gates are weak near 0.9 V at 1.62 V and -40 C. They were widened 3.5 times to 0.45 ns. Their junctions on the summing node then slowed the EOC loop by about 20%, so the OTA tail was raised from about 260 to 300 uA.

Branch, phases and comparator
-----------------------------

Switches sized for resistance alone
   The first S, T and EOC transmission gates were PMOS-heavy and left about 13 LSB of fixed charge and +2.7% of gain in each conversion (``branch`` at tt). S and T now have equal NMOS and PMOS gate areas. The fixed charge of the summing-node switches is still the largest error of the branch (see the open items).

Bottom-plate release in the positive network
   Releasing a2, b2 and b1 early left them floating beside large junctions in the gaps, and the positive network's step from code 127 to 128 came out about -9.5 LSB. The change was reverted.

b2 floating in negative S
   Opening b2's vref tie together with the a2 to b1 switch made a signal-dependent race and +1.5 to +2.5 LSB of DNL at tt. b2 stays tied to vref through S and T in the negative network.

Fixed charge from the EOC switches
   The lean branch dumped -20.6 LSB (positive) and -4.9 LSB (negative) of fixed charge in each conversion at tt, and its gains were off by 4.7% and 10.2% (``branch``, 1 LSB being 1.17 fC). b2's vref tie closed one gate delay before the summing-node switch opened, so that switch's channel refilled partly from vsum. b2's tie now has its own gate, open in every blanking gap and in positive EOC, so the summing-node switch always opens into a floating plate. Plate-side dummies on the complementary EOC gates (now 18 um on b1, 6.3 um on b2) take up the half of each channel that lands on the plate.

Gain set by the releases of the ties
   The a1 tie released about 5 fC onto a1 in every S phase whose bit is 0, unlike a sampled bit, which gave +3.7% of positive gain. The tie was narrowed from 20 to 8 um. The T switch opened before the b2 tie and left its signal-dependent channel charge on b1 (+1.2%), so its turn-off drivers are long-channel devices. The series switch of the negative network was halved and given slower turn-off drivers, and a1 and a2 carry dummy junctions. At tt the worst charge error is now 0.46 LSB, with gains of +0.03% and -0.25%.

Lone NMOS ties at the slow corner
   Every tie to vref or to the summing node is a lone lvt NMOS. With its source near 0.9 V, the body effect lifts its threshold to about the 0.72 V of gate drive left at 1.62 V and -40 C, so at ss_cold a 20 um tie is 7.1 kOhm and the EOC path about 4.4 kOhm. The branch's worst error there is 73 LSB, and the step error 19.9% (``signoff run``, ``branch`` and ``step`` at ss_cold). The ties need transmission gates, which is left for the corner work, after the whole circuit works at tt.

Transmission-gate branch did not hold its gain
   A branch with lvt transmission gates on every tie and EOC switch, an explicit early-EOC phase (plate ties released before the summing-node switches), a bit latch, and no MOS plate-balancing devices brought the worst conversion error at ss_cold from 73 to 5.3 LSB and the sign-change error there to 0.003 LSB (``branch`` at every corner). Its gains moved to -3.8% (positive) and +3.8% (negative) at tt, and the whole-circuit step error at tt to 16.5% with a 19 mV offset, because the removed devices had balanced the plate parasitics. A 30 fF MIM load on a2 brought the negative gain to +0.33% and the sign dependence to 0.88% at tt, but the positive network stayed at -3.5%, with 8.4 LSB at code 1 from an asymmetry between the a1 tie's release after a bit-0 sample (+2.4 mV on C1a) and the S switch's after a bit-1 sample (-2.45 mV). Opening the a2 tie after the T switch, and slowing the a1 tie, each made it worse (12 LSB at code 1). That cell therefore did not land, and the branch still has lone NMOS ties. The registered ``phases`` cell, whose earlier bit timing needs the branch's bit latch, stayed with it.

Second transmission-gate branch lost the whole circuit's offset
   A second branch made every tie (a1, a2, b1 and b2 to vref, b1 and b2 to the summing node) and every trim switch a transmission gate, kept the plate-balancing devices and re-trimmed them (a1 tie NMOS 14 um, a1 dummy 60 um, a2 dummy 132 um, b1 and b2 plate dummies 22.4 and 11.5 um). Each tie's PMOS half opens first, through a two-inverter driver, so that the charge left on a plate is the NMOS channel's, as before. On the ``branch`` deck the worst error at ss_cold fell from 73.5 to 8.3 LSB and the sign-change error to 0.0019 LSB, ``sampling`` at ss_cold read 0.067% and ``trim`` at ss_cold accepted its shares, while at tt the worst error stayed at 3.7 LSB (negative code 1) with gains of -0.01% and +0.88%. In the whole circuit at tt, with the extracted OTA, the step error read 17.7% with an output offset of +30.3 mV (``step``, 2198 CPU seconds against 1295 s), because the negative network's fixed charge depends on the input level and the deck balances it at vref + 0.3 V only. The branch grew from 103 to 137 devices, and its drawing (DRC clean, LVS matched) from 22690 to 32630 um2, with extracted EOC settling of 35.4, 61.7, 45.5, 27.7 and 33.3 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot. That cell did not land. Its offset must be balanced on the whole circuit over the input levels that the biquad sees, which an offset trim per integrator would take over.

Gain at both input signs
   The ``branch_sign`` bench converts codes 1 and 255 with the input 0.15 and 0.3 V above and below vref and takes each network's gain from the two. On the landed branch it reads the following (``branch_sign``, scratch copies of ``elvaquad.toml``).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Network
        - +0.3 V
        - -0.3 V
        - +0.15 V
        - -0.15 V
        - Worst difference
      * - tt
        - positive
        - -0.31%
        - -0.10%
        - -0.23%
        - +0.45%
        - 0.69%
      * - tt
        - negative
        - +0.12%
        - +3.80%
        - -0.84%
        - +5.38%
        - 6.21%
      * - ss_cold
        - positive
        - -15.87%
        - -7.93%
        - -10.31%
        - -0.23%
        - 10.08%
      * - ss_cold
        - negative
        - -22.47%
        - -21.77%
        - -12.53%
        - -7.14%
        - 5.39%

   At tt the negative network's difference nearly doubles from 0.3 to 0.15 V. A nonlinear plate capacitance would give the opposite trend, so most of it is a charge that differs between a bit of 1 and a bit of 0. In the landed cell a bit of 1 is sampled through the S switch and a bit of 0 through the a1 tie, and the two release different charges onto C1a. Their difference scales with the code like a gain, but it does not change sign with the input. The bench's three branches load the phase lines as in the ``branch`` deck. Without the third branch the positive gain at +0.3 V read -1.11% instead of -0.31%, so the landed balance also depends on the phase edges' rate.

Third transmission-gate branch did not hold its balance
   A third branch kept the second one's transmission-gate ties, EOC switches and trim PMOS halves. A bit of 0 is sampled through the S switch from a vref leg that copies the input leg, so the S switch closes in every S slot and releases the same charge onto a1 whichever the bit, and the a1 tie serves only SOC and negative T. The MOS capacitors are gone. a1 and a2 carry off NMOS and PMOS devices whose junctions copy those that b1 carries and they lack, and b1's EOC dummy is a 27 fF MIM unit on the complementary gate, matched by 27 fF MIM units from a1 and a2 to ground. The S switch's turn-off drivers are 0.84/0.6 um, so that it opens after the plate ties. The cell has 141 transistors against 103.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Landed branch
        - Third branch
      * - worst charge error (``branch``)
        - tt
        - 3.53 LSB
        - 4.06 LSB (positive network 0.36 LSB)
      * - worst charge error (``branch``)
        - ss_cold
        - 73.5 LSB
        - 26.2 LSB (positive network 2.3 LSB)
      * - sign change (``branch``)
        - ss_cold
        - 2.8 LSB
        - 0.0023 LSB
      * - gain difference between signs (``branch_sign``)
        - tt
        - 6.21%
        - 1.49%
      * - gain difference between signs (``branch_sign``)
        - ss_cold
        - 10.08%
        - 3.47%
      * - EOC settling (``eoc``)
        - ss_cold
        - 181 ns
        - 51.6 ns
      * - two samplers (``sampling``)
        - ss_cold
        - 27.8%
        - 0.00045%
      * - trim margin (``trim``)
        - ss_cold
        - no figure
        - +1.88%

   Each figure of the third branch comes from one ``signoff sim`` run of a scratch copy of ``elvaquad.toml`` that names the cell. The bit-symmetric S path removed most of the charge that followed the bit. An earlier version with the S switch's original fast drivers read 1.84% at tt and 1.06% at ss_cold, and the negative network's difference at tt still nearly doubled from 0.3 to 0.15 V. The long drivers moved most of the remainder into the positive network (1.36% at 0.3 V and 1.49% at 0.15 V at tt) and raised ss_cold to 3.47%, while drivers of 0.84/0.35 um read 5.97% there. The MIM unit on b1 does not follow the EOC switch's channel charge over the corners. It centres the negative network's fixed charge on the landed branch's -3.5 LSB at tt (-3.6 LSB), but leaves about -25 LSB at ss_cold. Wider PMOS halves on the EOC paths (20 and 24 um) and stronger tie drivers brought ``eoc`` at ss_cold to 44.7 ns, but moved the worst error at tt to 7.1 LSB. At tt the negative network's step from code 127 to 128 is 8.3 LSB. Its gain at vref + 0.3 V also follows the sign of a third branch on the same phase lines, which changes their load. It reads -1.37% beside a positive branch and +0.54% beside a negative one, against +0.12% and +0.19% for the landed branch (scratch decks converting codes 1 and 255 twice, which also showed no change from one pair of frames to the next).

   That cell did not land, and no ``step`` run was made with it, because the branch deck did not reach its bars at tt. Its balance rests on the order in which gates a fraction of a nanosecond apart open the S switch, the series switch and the plate ties, and that order moves with the corner and with every driver's load. The next attempt should take the order from ``phases`` (an explicit plate-release edge ahead of the S and T releases, like the early-EOC phase that the design review asks for under R4) before the plates are balanced.

Release order from the phase generator did not hold the step
   A rebuilt ``phases`` gave every gap an early and a late edge. Its plate-release line ``prel`` was high from the rising clock edge to the seventh tap of a seven-stage delay line, and each signal phase was latched as ``prel`` fell and fell itself at the second tap, so a request could change anywhere in the gap. In the branch only the bottom-plate ties (a2 and b2 to vref) and the EOC switches to the summing node opened on ``prel``. The top-plate ties and the S, T and series switches opened on the late edge, after their capacitor's other plate floated, and the long-channel turn-off drivers became plain 2/4 um gates. At tt the ties led the phases by 1.24 ns and the gap read 2.70 ns (``branch``). A first cut that opened every tie on ``prel`` left +21.8 LSB of fixed charge in the positive network, because in positive EOC the b1 tie opened while b2 was still on the summing node. With the summing-node switch first and the balancing devices set from sensitivity runs at tt (b1's EOC dummy 24.6 um, b2sum 46.53 um, a1 and a2 MOS capacitors 28.5 and 13.2 um), ``branch`` at tt read offsets of +0.90 and -3.65 LSB and gains of +0.01% and -0.07%, and at ss_hot, ff_cold and ff_hot a worst error of 2.2, 9.6 and 11.3 LSB against 5.0, 14.7 and 13.0 LSB. ``eoc`` read 26.8 ns at tt and 42.6 ns at ss_hot, ``dnl`` 0.05 to 0.10 LSB and ``cal`` 0 to 1 code at tt over two seeds. The larger a1 load moved ``trim`` at tt to -1.17%, outside ``ratio_untrimmed``, which C1b's units at 10.94 um brought to -0.07%. The whole circuit at tt, before that last change, read 4.26% on ``step`` with a -1.7 mV offset, and the model characterised from the same branches 4.75%, so the error lies in the branches' charges. ``branch_sign`` at tt read 10.1% for the positive network (-3.4% at +0.15 V against +6.7% at -0.15 V), against 0.69% on the landed branch. After a bit of 0 the a1 tie now opens alone onto a1, whose parasitics then share its channel charge with b1, while after a bit of 1 the S switch's balanced halves do. A dummy on a1 driven by the tie's complement raised the positive offset to +4.9 and +8.7 LSB for 4 and 8 um. The step run also took 2742 CPU seconds against 1474 s, partly because five other simulations shared the machine. That cell (111 transistors against 103, ``phases`` 68 against 42) and its drawing did not land. The next attempt needs a bit of 0 that leaves a1 with the same charge as a bit of 1, for example by sampling vref through the S switch, and a defined power-up state of the phase latches.

Bit of 0 through the S switch did not hold the step
   A second attempt kept the plate-release phases and sampled a bit of 0 through the S switch, from an input select that puts src on vref when the bit is 0, so that both bit values leave a1 through the same switch. At tt ``branch`` read offsets of -8.7 and -3.9 LSB and gains of +4.9% and +1.0%, and ``branch_sign`` 4.62%. The model characterised from the whole circuit's branches read 20.9% on the step with -43 mV of offset (scratch characterisation of the ``step`` netlist), because every positive branch carried -15 fC of fixed charge: the S switch opens onto a1, the plate that then shares with b1, so all of its channel and overlap charge stays in the conversion. A slower S edge, removing the MOS balancing capacitors on a1, a2 and b1, or halving the S switch's NMOS (6.8%) did not bring it back. That cell did not land.

Shared EOC switch did not hold the step at the fast corners
   A third attempt samples the positive network on a2 through its own S switch while a1 is tied to vref, and opens the a1 tie first, on ``prel``, so a1 keeps C1a's charge at a fixed potential whatever the S switch releases later onto a2. In T a2 goes back to vref and a1 shares with b1, so the network accumulates inverted, and both networks deliver through one switch from b1 to the summing node, with C1b's bottom plate on vref. Each switch whose release sets a charge opens on the early edge (the a1 tie in positive S, the T switch in positive T, the series switch in negative S, the a2 tie in negative T, every tie in SOC and the summing-node switch in EOC), and a1 and a2 carry the same switches, so the balancing devices are gone. A b1 dummy of 9.6 um on the EOC gate's complement sets the fixed charge, where the model's step offset at tt crosses zero (scratch characterisations at 8.5 to 12 um read -11.5 to +23.9 mV), and C1b's units are 10.64 um for ``ratio_untrimmed``. The drawing (111 transistors, 26580 um2) is DRC clean and LVS matched. In the clean-clone CI run of that cell (commit f2ef685, which is not in this history) the step read 1.55% at tt, 7.62% at ss_cold, 2.32% at ss_hot, 6.40% at ff_cold and 6.57% at ff_hot (1.83, 78.2, 1.47, 3.05 and 2.03% in the clean-clone CI run of 827b7ad), with offsets of -1.7, -9.0, +5.7, -13.7 and -13.2 mV. Every branch's fixed charge now has one sign, -0.3 to -0.9 fC at tt and -1.3 to -2.5 fC at ff_hot, and the dummy set at tt does not follow it over the corners. A scratch characterisation at ff_hot of that run's netlist reproduced its model (6.41%, -13.5 mV). ``offset_trim_cancel`` read -0.48 LSB at ss_cold, outside 0.35 LSB. The same run met ``calibration_time`` and ``calibration_trim`` at every corner, ss_cold included, read the F2 DNL at 0.0009 to 0.178 LSB over 40 seeds, ``eoc`` 139.9 ns at ss_cold and 36.6 ns at ss_hot, and ``branch_sign`` 1.25 to 6.16%. On the drawn branch ``codes`` read a worst difference of 9.2 to 41.4 LSB from the schematic over the corners, ``eoc`` 27.6 ns at tt and 151.7 ns at ss_cold, and the F2 DNL 0.26 to 0.88 LSB over 40 seeds, where calibration, which reads the ratio from shares of positive branches, lands the negative F2 on trim codes 4 to 8. The step runs took 2540 to 3175 CPU seconds a corner against 1851 to 2258 s in the clean-clone CI run of 827b7ad. That cell did not land. A transmission gate for the summing-node switch (13.7 um PMOS at 0.35 um, driven by an inverter from the NMOS gate), without the dummy, moved the model's offset to -66.7 mV at tt and -78.5 mV at ff_hot (scratch characterisations), so the spread of about -12 mV from tt to ff_hot does not come from that switch alone, and its source is not found.

   With C1b on vref, the ``branch`` and ``branch_sign`` decks, which drop the bit at the start of EOC (the controller never does), read the negative network's code 128 5.6 fC high at a 0.1 ns step and right at 0.05 ns, because the input select kicks vref while b1 is on the summing node; holding the bit from one S slot to the next removed it. With C1b's units at 10.74 um ``trim`` read +1.9% of ratio at code 8, while ``branch`` read the step from code 127 to 128 within 0.21 LSB at both signs, where +1.9% would give about -2.3 LSB; at 10.64 um they read +0.22% and +2.0 LSB. The cause of that difference is not found.

Blanking gap too short
   The phase generator's delay line with 0.8 um devices gave only 1.11 ns at ff_cold. With 1 um devices the gap is 1.53 ns at ff_cold and 3.44 ns at ss_hot (``branch`` bench).

Comparator offset from latch kickback
   When the latch clock rose, the input pair kicked the preamplifier outputs down by about 100 mV into unequal impedances, which gave +1.25 mV of offset at the input. A 50 fF MIM capacitor on each latch input absorbs the kick. The trip point also moved by 1.25 mV with the state of a NAND SR latch that loaded the latch outputs directly, so each output now drives its own inverter ahead of a NOR SR latch (``comparator`` at tt, -0.125 mV).

Comparator offset over mismatch seeds
   Over 20 seeds at tt the comparator's residual offset reached -3.70 mV, because the latch offset was divided only by one preamplifier gain near 10. A second auto-zeroed preamplifier stage with its own output-offset storage brought the worst seed to -0.42 mV. The bench bisects the trip point in fresh 2 us runs to a 0.031 mV bracket, about 8 CPU seconds a seed.

Comparator hold droop
   About 5 pA of junction leakage on the hold node drooped a 1 pF hold capacitor by 0.13 mV over 25 us at ff_hot. The hold capacitor is 2 pF (-0.067 mV).

Comparator bench numerics
   With trapezoidal integration the input node rang at coarse steps and decisions near the trip point came out of order, and with Gear at 5 ns steps the latch stayed balanced through the clock. The bench uses Gear with extra breakpoints on the latch clock during regeneration.

Supply not visible in control blocks
   ``{vdd}`` is not expanded inside ``.control``, so a threshold written with it made the gap ``meas`` fail. Decks read ``v(vdd)`` with ``meas`` and pass half of it as a vector.

Controller and compiler
-----------------------

Reserved port name
   A port named ``bit`` is a SystemVerilog keyword, which Icarus and slang reject. The serial bits are ``bits[6:0]``.

Variable index in Icarus
   Icarus failed on a variable index into a packed two-dimensional array inside a loop, and on unpacked array task ports. The RTL uses generate-block assigns, and the testbench uses packed arrays with part-selects.

Bus order in d_cosim
   The Icarus shim maps a Verilog bus onto XSPICE nodes from its top bit. Each bus in ``controller_cosim.spice`` is listed from its top bit, and the order was checked in the waveforms.

Model parameters written to vref
   The first calibration runs on the model ended on code 7 for every branch, with ``vout`` held at the bottom of its range. Icarus 13 takes the first item of a ``case`` on a string argument of a task whatever the string is, so every call of the model's ``set_param`` wrote ``vref`` and the last one set it to 0 V. The logic bench now writes the model's parameter variables directly. The model's ``set_param`` picks the name with an ``if`` chain, which Icarus 13 evaluates correctly, so ``+model_params`` files (the ``cal`` and ``dnl`` benches) load as written.

Missing controller image
   When the ``.vvp`` image is missing, ngspice only warns and runs with every controller output low. The step bench measures the first SOC edge, so such a run fails.

Target with a direct term
   A bilinear-transform target has a direct term (b0 near 0.03 at Fs/16), but the loop delays vin by one frame, so that target is missed by about 3% of full step. The compiler targets the step-invariant transform of the analog prototype, whose numerator has exactly the realisable form.

Set flops too slow for the blanking gap
   The first routed controller missed the blanking gap at ss_cold by up to 0.27 ns (``flow``, setup slack with the 5% derate against a 3.216 ns gap) on exactly the ten lines that idle high: bit 3 of every trim, ``rst1``, ``rst2`` and ``hold_i``. The kit's set flop (``dfstp``) takes about 1.4 ns from clock to output at ss_n40C_1v60, against 0.8 ns for the reset flop (``dfrtp``) that drives every other line, and both sit behind about 1.6 ns of clock tree. Banning ``dfstp_1`` only moved those lines to ``dfstp_2``, which is as slow. The ten lines are now held inverted in reset flops and leave through an inverter.

I capacitor, sampling and trim
------------------------------

I capacitor switches
   The I capacitor's regular-threshold 2/4 um switches measured about 1.1 MOhm at ss_cold. The ``icap`` cell has lvt transmission gates of at most 1.26 kOhm there. Its transfer into integrator 2 is within 0.34% at tt, and at ss_hot and ff_hot its error (0.54% and 0.50%) follows the OTA's finite gain, not the switches.

Two samplers at ss_cold
   With F2 and C sampling vout in one S window, the residual is under 0.1% at every corner but ss_cold, where C1a's a1 plate drops 98 mV as S is released and the bench reads 29.1%. It follows the lone NMOS a1 tie and is left for the branch's transmission gates.

Trim units diluted by their switches
   The trim step is 0.24 to 0.28% of C1b against the plan's 0.30%, and the four units weigh about 1 : 2.17 : 4.5 : 9.2 at tt. Each 1 um trim switch leaves about 0.5 fF of junction in series with its unit when off, which removes about 15% of the 3 fF unit. The switches are to scale with their units. At ss_cold the lone NMOS a1 tie leaves 74 mV on C1a after a bit-0 sample, so the ``trim`` bench rejects its shares there.

Trim ratio read from the sampled voltage
   The ratio taken as the sampled over the shared voltage read +9% at tt, because the switch charge on a1 acts as a gain error. The ``trim`` bench fits three successive shares to a retention factor and an offset, and takes the ratio from the retention. At the default tolerance a 1 ns step limit moved single codes by up to 0.7%, so the bench runs at ``reltol`` 1e-4 with a 3 ns limit, within 0.04% of a 0.1 ns reference.

Offset trim
-----------

Tie charge on the switched plate
   In the first offset trim one slowly released gate tied both the array's floating plate and the plate switched onto the summing node (p) to vref until the last S slot ended. The ties' channel charge left p 7.7 mV below vref at EOC, about 0.46 fC, which reached the summing node with every code but zero, so codes +1 and -1 summed to 0.67 LSB instead of zero and the worst sum of opposite codes was 0.79 LSB against a 0.70 LSB step (``offset_trim`` at tt, with the first array). The slow release did not return the charge to vref. The array's plate is now released 50 ns before p, while p is still held, so its tie charge never reaches p. p stays tied through the T slots and opens at the gap before EOC, with a dummy of half its tie on p that the tie's own gate turns on once the tie is off. The worst sum is now 0.04 LSB at tt and at most 0.23 LSB over the corners.

Binary plates sized for the wrong edge
   The first array sized each bit's plate for 2 fF/um2 of area and 0.19 fF/um of edge, the kit's own ngspice library. The models that sign-off loads widen every plate by a fixed edge instead (0.15 um at nominal and 0.055 um at low capacitance) with no edge term, so bit 5 outweighed bits 0 to 4 and one unit together. The step from code 31 to 32 read 1.29 steps at tt and 2.25 steps at ff_hot, a gap of more than a step (a scratch copy of the ``offset_trim`` deck with codes 31 and 32). Each bit is now a row of 1 um units, and that step reads 0.42 to 1.0 steps at tt, ff_cold, ff_hot and ss_cold.

Step limit of the trim bench
   With a 0.1 ns step limit the ``offset_trim`` deck took 72 s at tt for nine frames. At 0.5 ns it takes about 29 s, and the step and range moved by under 0.5% and the sums of opposite codes by 0.04 LSB. At 1 ns the C1a replica read 2.4% high, so the bench stays at 0.5 ns and ramps the replica over 20 ns.

Offset trims in the step bench
   The two offset trims hold 136 MOSFETs of the circuit's roughly 1200. On a 2.5 us window of the step bench at tt (reset, programme and the first active frame, plain ngspice on a copy of the ``signoff sim`` deck, two runs side by side) the window took 230.4 CPU seconds with them and 187.5 s with both instances commented out, with 11782 and 11746 time points, so they cost about 19% of the step bench per time point and add almost no time points. The held vout moved by 0.015 mV. They stay in the bench, because the whole circuit is judged with every block. Three solver variants of the same window saved nothing: a looser truncation tolerance (``trtol`` 12, 260.3 s with four runs side by side), Gear integration (330.2 s, 4622 rejected time points against 3119) and 1 ns edges on the controller's output bridges (239.8 s, and the held outputs moved by up to 8.8 mV).

Layout
------

Dummies kept by LVS
   The first OTA layout tied the dummy gates to a supply while both diffusion ends sat on a signal net, so LVS counted them as devices (16 PMOS against 8). Sign-off drops a dummy only when its gate, source and drain share one net. Each dummy's gate is now on the net of its diffusion, which adds a small gate capacitance to ``folda``, ``foldb``, ``mirror``, ``out`` and ``tail``.

Routing length cost phase margin
   The first OTA layout placed all 56 folding-source fingers in one 70 um row, and every row's metal 2 ran across to metal 3 columns beside it. That gave 637 fF of wiring, 89 fF on each folding node and 67.2 degrees at tt. Two rows of folding sources turned about their centre, with each track starting at its first contact, brought it to 448 fF, 70 fF on each folding node, 68.4 degrees and 3056 um2 (from 4195 um2).

Extracted two-stage OTA below 60 degrees
   The first drawn two-stage OTA (Rz of about 460 Ohm at l = 0.8 um, Cc of 25 x 25 um) read 52.7 degrees at ff_cold and 54.0 degrees at ff_hot on ``signoff run signoff/ota.toml``, worst in integrator 2 at reset, against 64.3 degrees on the schematic. The heavier load of integrator 2 lowers the output pole, and the wiring on ``first`` and the folding nodes adds phase near the 250 to 360 MHz crossover. Scratch runs of the extracted ``pm`` deck at ff_cold, with the resistor and capacitor edited in the extracted netlist (``ngspice -b run.sp`` in a copy of ``build/signoff/ota.sim.pm/spec/pm/ff_cold``), gave these worst figures at reset, where the worst case of every full run lay:

   ========  ========  ==============  ==============
   Rz l      Cc        integrator 1    integrator 2
   ========  ========  ==============  ==============
   0.8 um    25 um     58.7 degrees    52.7 degrees
   1.6 um    25 um     58.1 degrees    60.6 degrees
   2.4 um    25 um     38.5 degrees    64.0 degrees
   1.2 um    26 um     63.7 degrees    60.1 degrees
   1.6 um    27 um     64.4 degrees    66.3 degrees
   1.6 um    26 um     61.5 degrees    63.5 degrees
   ========  ========  ==============  ==============

   A larger Rz pulls the left half-plane zero down onto the output pole, which helps integrator 2, but it also pushes the crossover of the lighter integrator 1 up into the folding poles, so Cc must grow with it. Cc of 27 x 27 um made the EOC transfer settle in 46.6 ns at ss_hot (``signoff sim signoff/elvaquad.toml eoc --corner ss_hot --samples 0``), over the 45 ns limit. The OTA carries Rz at l = 1.6 um (about 640 Ohm) and Cc of 26 x 26 um (about 1.4 pF), which settles in 43.9 ns at ss_hot.

Off-grid capacitor units
   Centring an 11.005 um MIM unit on the 5 nm grid put its edges 2.5 nm off the grid, so via2 and via4 snapped to illegal sizes, and a 5 nm gap between the lower row's top plates and their metal 4 stubs left ``a1`` open in LVS. Every unit is now placed by its lower-left corner on the grid, and every via centre is snapped.

Via enclosure and wide metal 4
   The metal 4 lines from the plate columns ended at the via centre, so half of each via3 stuck out of metal 4. They now run past the via by the enclosure. The 3.31 um top plate of the largest trim unit counts as wide metal 4, which needs 0.4 um of spacing, so the bottom-plate via3 landing was moved out by 0.1 um.

MIM edge capacitance of the units
   Magic extracts about 10.8 fF between the plates of a lone 11 um unit on top of the model's own perimeter term, so the four units of C1a and of C1b each gain about 43 fF (about 4%), twice what one large plate gets. The C1b/C1a ratio moves by about 0.05%, but the branch's absolute gain and the smallest trim unit (about 1 fF on 3 fF) move with it. The term comes from the kit's Magic technology, which orders the MIM plane after the metals, so it counts the metal 4 over each unit as metal 4 over metal 3 (84 aF/um2, 10.2 fF on 121 um2, plus an edge term), although capm lies between them across the plate. On the drawing of the shared-EOC branch (above) the a1 to a2 and b1 to vref couplings read 55 and 54 fF, and ``codes`` at tt read a worst difference of 18.4 LSB from the schematic (scratch run with 10.74 um C1b units). The same run with those two couplings taken out of the reduced netlist read 5.7 LSB, which is what that drawing's own wiring costs, chiefly 17 fF from a1 to b1 and 7.4 fF from a2 to b1. Moving the vref column between the a2 and b1 columns, ordering the switch rows' tracks so that b1 lies beside vref alone, and widening the gap between the a1 and b1 buses from 1.6 to 3.6 um brought them to 12.1 and 3.5 fF in scratch extractions.

Drawn branch too slow to open its T switch
   With the extracted branch in the whole circuit, the step error at tt read 53.9% with a 76 mV output offset (``step`` at tt, KLU, 18.3 us bench), and the ``branch`` deck read -120.7 LSB at code 127 and +30.4 LSB at code 128 against 0.25 and 0.06 LSB on the schematic. The T switch's NMOS half is turned off by a 0.42/1 um driver, long on purpose so that it opens after the b2 tie. The drawn ``tpos`` and ``tpos_n`` carry 40 and 60 fF of wiring, which the schematic lacks, so the T switch was still closed when the next S pulse began and C1b followed a1 by 45 mV. With that driver, its PMOS partner and the negative network's two series-switch drivers three times as wide (a scratch copy of schematic and extraction), the drawn branch read +4.8% and +4.5% of gain and 18 LSB at worst at tt, most of it the units' edge capacitance. Those drivers must be sized with their drawn wiring, and the units for their edge capacitance, before the drawn branch enters the whole circuit. Until then only the drawn OTA is simulated extracted there.

Drawn branch taken back out of the whole circuit
   A later drawing sized the T switch's and series switch's turn-off drivers, and the ``ps`` and ``pt`` inverters that release the b2 tie, for 45 to 65 fF of drawn wiring, so that at tt the b2 tie opened 0.46 ns after ``pt`` fell and both switches opened inside the 2.33 ns gap. Its capacitor units were drawn small enough to absorb Magic's edge capacitance, so its schematic, kept equal for LVS, read about 5% low on its own. The drawn branch then entered ``signoff/elvaquad.toml``, reduced with every coupling of a1, a2, b1, b2 and vsum kept. In the clean-clone CI run of that commit the step error read 2.90% at tt, 36.2% at ss_cold, 1.77% at ss_hot, 9.03% at ff_cold and 7.47% at ff_hot, with output offsets of +1.1, +57.0, +1.3, -10.8 and -3.1 mV, and ``ota_phase_margin`` fell to 59.94 degrees at ff_cold under the extracted branch loads. Its step runs took 2410 to 3124 CPU seconds a corner and the whole run 310 CPU minutes, while other simulations shared the machine for part of it, which is more than a machine of two cores can finish in the 120 minutes of CI. A copy that set the drawn gains with its plate sizes and a 35 fF MIM load on b1 read -0.03% and +0.10% on the ``branch`` deck at tt but still 2.83% on ``step`` at tt, because the gains move with the input level. That drawing and its configuration were therefore taken back out, and the whole circuit again simulates the schematic branch with the drawn OTA. The branch must be balanced over the input levels that the biquad sees, and its step bench brought back near 1200 CPU seconds a corner, before the drawn branch returns.

Drawn branch loses its lower bits
   The ``codes`` bench of ``signoff/branch.toml`` converts codes 0, 1, 127, 128 and 255 on the drawn and the schematic branch side by side, with the phase lines from ``phases`` and every request launched by a kit flop. On the landed drawing at tt the positive network reads -120.4 LSB at code 127 and +30.3 LSB at code 128, against +0.10 and -2.03 LSB on the schematic, and the negative network -76.9 LSB at code 255 against -3.3 LSB. The T switch is still closed when the next S begins, so a bit of 0 ties b1 to vref through a1 and the conversion keeps only the bits after the last 0. The ``dnl`` bench on the drawn branch gives no figure at 39 of 40 seeds at tt, because the F2 deck's shares decay with a retention of about 0.389, and 46.8 LSB at the last (clean-clone CI of ad5b85c). A redrawing of the rebuilt branch above, DRC clean and LVS matched at 26129 um2, kept its lower bits (+11.2 and +12.6 LSB at codes 127 and 128) and read 0.071 to 0.547 LSB on ``dnl`` over 40 seeds at tt, but its conversions grew by about 7.5% against its schematic, because Magic extracts 56 fF between a1 and a2 and 53 fF between b1 and b2 that the schematic lacks (``codes`` at tt, 19.6 LSB at worst).

Calibration and DNL benches
---------------------------

Seven branches past the CPU budget
   The first ``cal`` characterisation ran the trim bench's sequence on all seven branches at once (the phase generator, the clock, seven slots a code at every code) and took about 60 CPU seconds for five codes at tt. Each run has 30 s. The deck now drives the phase lines from kit buffers without the clock, because the share sets only b1's retention, and loosens ``trtol`` to 20, which moved no ratio by more than 0.02%. It measures codes 0, 1, 2, 4 and 8 and builds the others from them, since on the trim bench at tt every code agreed with the sum of its units within 0.014%. The first code takes three shares, which give the fixed step of a share, and the others take two. A ``reltol`` of 1e-3 was tried and moved ratios by up to 0.24% (almost a trim step), and a 25 ns slot moved them by 0.16%, so neither was kept. The deck then took 21 to 31 CPU seconds, depending on the load of the machine, and the whole bench 33 to 41 s at tt. With the level generator the whole bench read up to 31.5 CPU seconds at tt and 30.1 s at ff_hot, so ``trtol`` went to 40, which takes a fifth fewer time points (2085 against 2678 at ff_hot) and moved no ratio by more than 0.02% at tt or ff_hot in scratch copies of the deck.

Ratio moves with the share's level
   Without an SOC between codes each code's first share started from the last share of the code before, 0.06 V higher, and the retention moved by about 0.3%, a whole trim step. Every code keeps its SOC. The same nonlinearity (the MOS capacitors on the plates, design review R3) puts the untrimmed ratio at the rail level of ``vcal`` at -0.95% at tt, against +0.09% on the trim bench at 0.3 V.

Calibration at the rail level of vcal
   The top cell drove ``vcal`` from vdd to vss with an inverter, so calibration trimmed each branch at about 0.9 V from vref, where the MOS capacitance on the plates gives another ratio than at the signal's levels (design review R3). The ``cal`` bench read the ratio at code 8 at -0.97% to -0.99% at tt and -4.6% to -10.8% at ff_hot, outside the trim range, against +0.09% on the trim bench at 0.3 V. Scratch copies of the ratio deck with an ideal ``vcal`` read F2 at code 8 at +0.16%, +0.07%, -0.01% and -0.04% at tt for levels of 0.24, 0.27, 0.30 and 0.36 V, and +0.51% at -0.3 V.

   The cell ``vcal`` now makes the levels with two strings of three equal 1.65 kOhm poly units, one from vdd to vref with its tap a third of the way down and one from vref to vss with its tap a third of the way up. A PMOS and an NMOS switch on ``cal_pol`` pick the tap, and series switches on ``cmp_en`` cut both strings off outside calibration. Both strings stay on through a decision, so vref carries the same current in both halves. The low level is two thirds of vref, whereas the high level follows vdd, because no passive network makes a level above vref that is independent of vdd. With all corners, the high level ranges from +0.23 V at 1.62 V to +0.35 V at 1.98 V, which a scratch deck at ss_cold read at +0.223 V. A buffered generator with its high level set from vref is not built.

   A triple reads 128, minus 127, minus 1 conversions, and a sample that keeps a fraction e of its step at the end of S leaves about 120 e LSB in it, because code 128 samples one full step with a weight of 128 and codes 127 and 1 sample eight steps of weight 1. A quarter of a trim step is 0.065% of the ratio, or 0.08 LSB, so e must stay under 7e-4. The generator has no decoupling capacitor, since one would slow the recovery and make the droop follow the number of samples. With 3.2 kOhm units (2.1 kOhm at each tap) the level sagged 0.10 to 0.19 mV at the end of S (e of 3e-4 to 6e-4, ratio deck at tt with ``reltol`` 1e-6). The 1.65 kOhm units with wider switches leave under 1 uV at tt and ff_hot in the same scratch deck, and draw 168 uA at tt while on (0.29 nA off, 0.44 uA of leakage at ff_hot).

   The ``cal`` bench at tt over 4 seeds (``signoff sim``) now reads the ratio at code 8 at +0.04% to +0.07% (worst branch), ``vcal`` at +0.293 to +0.300 V and -0.289 to -0.300 V, 1 code of trim error and 1470 samples, in 24.7 to 33.2 CPU seconds. At ff_hot it reads -0.14% to +0.08%, +0.352 to +0.360 V and -0.289 to -0.299 V, 1 code and 1470 samples, in 28.8 to 44.5 CPU seconds. The ratio deck of that corner took 8445 Newton iterations in a scratch copy, as many as with the 3.2 kOhm units, and 19 to 23 CPU seconds there, so the spread is the load of the machine, but the bench does not hold 30 s at ff_hot. The ``dnl`` bench at tt over 4 seeds reads 0.030 to 0.209 LSB, trim codes 4 and 5, F2's negative ratio at code 8 at +0.85% to +1.02%, and ``vcal`` at +0.287 to +0.303 V and -0.288 to -0.298 V, in 14.7 to 17.6 CPU seconds. The search still ends one code below the code of least DNL (Search rounds down). The ratio at the low level is not read, although it is about 0.5% higher at tt.

Seven branches on one generator
   The ratio deck first put all seven branches on one generator, and the level read at the end of S sagged to +0.217 and -0.205 V at tt, because seven C1a of 1 pF were sampled at once where calibration samples one. Branch A alone now loads the generator, and the other six sample an ideal copy of its output.

One share a code
   Taking each later code's retention from its first share alone, with the first code's fixed step, moved the step between codes 0 and 1 from 0.20% to 0.83% at tt, so the later codes keep two shares.

Test decision read before it was taken
   The first run of the test deck (case C at code 0) printed ``controller_decision = 0`` at 0.35 us, ten frames before the decision. The host moved ``reg_addr`` from ``CONTROL`` to ``STATUS`` and waited on bit 2 of ``reg_rdata`` in the same time step, before the read logic had settled, so it saw ``CAL_TEST`` in place of ``TEST_DONE``. The run was stopped after about 3 CPU minutes. The host now waits a clock after moving the address, and a scratch Icarus run of it printed the decision at the comparator clock of each branch.

Comparator latched as auto-zero ended
   In the test decisions of ``make cal-check`` at tt (commit 96e7d8d), ``cmp_out`` read 0 in all four cases, with ``vout`` 2.40 to 12.69 mV above the held first half, where the comparator's trip of -0.25 mV (the ``cal`` bench's staircase at tt) gives 1. The controller drops ``az`` and raises ``cmp_clk`` on the same clock edge (slot 18 to slot 19 of the deciding frame), while the ``comparator`` bench leaves 25 ns between them and the staircase 60 ns. A scratch copy of the staircase through ``signoff sim`` at tt, with a 50 ns auto-zero before each decision, confirmed it. With ``az`` ending on the latch clock the decisions read 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0 from -3 to +3 mV and did not follow the input, while with 25 ns between them they read a clean trip at -0.75 mV. Ending ``az`` a slot earlier (slot 17, with no branch enabled in the deciding frame) would give the preamplifier 50 ns. That changes the calibration lines of every decision and needs its own run of the test decisions, so it was made in a separate commit (17c22c7). With it, and with the level generator on ``vcal``, the comparator decided 1 in all four test decisions, where ``vout`` stood 1.1 to 4.5 mV above the held half (Halves of a decision did not cancel on transistors).

Halves of a decision did not cancel on transistors
   In the same run the difference of the halves read +2.46 and +12.67 mV on branch C at codes 0 and 15, and +2.40 and +12.69 mV on F2, against -8.73, +2.08, -8.85 and +2.11 mV on the model. The change over the 15 codes is close to the model's (0.68 against 0.72 mV a code), but the transistors carry +10.6 to +11.2 mV more, which does not reverse with ``vcal``. The conversions therefore dump a charge that depends on the rail that ``vcal`` sits at, which the model lacks, in line with the level dependence of design review R3 and the open item of ``vcal`` levels. With it the difference does not cross zero within the trim range, so even a settled comparator would find C1b too large at every code and the search would end at code 0.

   The four cases were run again at 17c22c7, with the level generator (``vcal`` at about vref +- 0.3 V) and the auto-zero in slot 17, each in its own copy of the tree (``python3 -m elvaquad.cal_check --cases``, tt). The difference of the halves read +1.12 and +4.48 mV on C at codes 0 and 15 and +1.14 and +4.51 mV on F2, against -2.00, +1.60, -2.01 and +1.60 mV on the model. The slope is close (0.224 against 0.240 mV a code) and the excess fell from about 11 mV to 2.9 to 3.1 mV, so most of it followed the level of ``vcal``. The cases at code 0 disagree. At one triple a half the excess is worth about 13 codes, so the crossing on transistors lies below code 0. The cases took 1156, 1104, 946 and 927 CPU seconds, four at a time. The remaining charge has not been traced. Two suspects are the difference between the two levels (+0.30 and -0.29 V at tt), which leaves a level-dependent charge that does not cancel, and the ratio at the low level, about 0.5% above that at the high level, which the model does not carry.

Test decision cost about 95 CPU seconds a microsecond
   The first case was estimated at 70 CPU seconds a simulated microsecond from the step bench, 853 s for branch C. The four cases took 1209, 1114, 1052 and 1047 CPU seconds for 12.18 and 10.18 us (91 to 99 s/us), on a machine shared with other runs, and the first frames, with the bias starting and every branch idle, ran at about 120 s/us. The start-up wait is already the one frame that a register write allows after reset, and the decision's own frames are those of calibration, so nothing shorter was tried.

Vout level before the comparator clock included the auto-zero kick
   The post script reads the second half's level over the 40 ns before ``cmp_clk`` rises, which is slot 18, where ``az`` connects the preamplifier's input to ``vout``. That kicks ``vout`` by about +0.5 mV, decaying within the slot, and the level read -4.53 mV on branch C at code 0 against -4.69 mV at the latch. The recorded figures keep the run's reading. The error is a sixth of the 1 mV band.

Real-number model
-----------------

Phase requests one buffer early moved every fixed charge
   The first characterisation timed its phase requests from the clock source and passed them through one kit buffer, while the clock passed the bench's buffer and the core's. The requests therefore reached ``phases`` about one buffer delay earlier against its blanking window than the controller's bridges deliver them. The fixed charges at tt read -10.8 fC (A), +4.5 fC (C), +1.8 fC (F2), -8.8 fC (G) and -5.0 fC (H), the model's output offset -13.4 mV against +0.75 mV on transistors, and the agreement 8.68% of full step. With each request and bit line through one buffer more, the same charges read -3.1, +4.6, +2.3, -2.0 and -0.76 fC and the agreement 0.559%. About 0.1 ns of request timing thus moves a branch's fixed charge by up to 7.7 fC at tt, which is the race between the requests and the blanking window inside ``phases``. The registered ``phases`` of the plan removes it. Until then, a bench that drives ``phases`` must time its requests as the controller does.

Integrator reset on the EOC release
   The characterisation reset both integrators in slot 18, and the reset switch closed while the EOC switches were still opening, so the branch ammeters read the kick of the summing node. A's fixed charge read -15.1 fC. The reset now comes in slot 19, and the ammeters are read from 1 ns before EOC to 5 ns into slot 18.

OTA followers tripled the characterisation
   v1 and vout were first driven by OTAs in unity feedback, which made a 0.4 us window take 57 CPU seconds against 15.7 s with resistive sources. An OTA held by a 1 pF array with 10 kOhm paths for its level cost 18.8 s, and the whole characterisation at tt 146 CPU seconds. The fixed charges in the first frame with 300 Ohm sources were within 0.1 fC of those with the OTAs in hold, while 1.7 kOhm moved A's by 0.8 fC. The characterisation uses 300 Ohm and takes 91.7 CPU seconds at tt, and the agreement at tt reads 0.770% of full step against 0.559% with the OTAs in hold. Idle branches and the offset trims at code zero are likewise represented by their measured port capacitances (an idle branch loads ``ps`` with 8.4 fF and its summing node with 31 fF at tt), which cut the conversion deck by a third.

No header for a deck's post script
   The first whole ``step`` run with the model at tt (``signoff sim``, 1475 CPU seconds for the transistors) lost every figure, because the post script's characterisation could not include ``$SIGNOFF_HEADER``. signoff sets that variable for a deck's post script but writes no such file there, unlike for a command bench. The characterisation now takes the header from the deck's own ``run.sp`` (the lines ahead of its netlist's include) when the named file is missing, and on a copy of that run's folder the post script printed every figure, with ``model_error_pct`` at 0.770%.

Model at ss_cold
   At ss_cold the characterised model reads a step error of 21.8% and an output offset of +30.7 mV, against 21.5% and +34.9 mV on transistors (the ``characterise`` bench at ss_cold, and the ``step`` run at ss_cold in the results table of the README). It shows the same miss for the same reason, the branches' fixed charges, but the offsets differ by 4.2 mV, so its worst frame is at least 1.4% of full step from the transistors'. The lone NMOS ties do not reset the plates within a slot there, and each branch remembers its earlier samples. Within one conversion the gain fitted at the branch's own code absorbs this memory, which is why H reads gains of 2.61 and 1.75 at code 17. What the gains cannot hold is the charge that C1b carries from one frame into the next, which depends on the previous frame's input. The characterisation's frames follow levels of 0, +0.15 and -0.15 V, while the step's inputs move slowly. To follow it, the model needs ``tie_keep`` from the characterisation, the share of a plate's voltage that survives a tie phase, measured from the decay of each plate at the corner. Because a tie's resistance depends on the plate's voltage, one value for both plates and every phase is itself an approximation, so a keep for each plate and tie phase would be the next parameter.

Conversions deck at the default transient tolerance
   ngspice lowers ``trtol`` from 7 to 1 in any deck that holds XSPICE devices, so the whole circuit, with its controller in ``d_cosim``, runs at 1 while the conversions deck ran at 7. A deck of the ``phases`` cell with the bench's and the core's buffers showed the difference at tt: at 7 the phase lines rose 125 ps later after the blanking gap than with the controller in ``d_cosim``, and at 1 within 5 ps. The fixed charges at ff_hot moved by up to 4 fC a branch with the tolerance (conversions deck rerun, OTA and capacitance figures from the CI run's step folder), and the agreement followed them.

   .. list-table::
      :header-rows: 1

      * - ``trtol``
        - A
        - C
        - F2
        - G
        - H
        - Agreement
      * - 7
        - +1.97 fC
        - +1.64 fC
        - -1.69 fC
        - +3.73 fC
        - +0.79 fC
        - 3.39%
      * - 4
        - -0.20 fC
        - +2.64 fC
        - -1.16 fC
        - +1.34 fC
        - -1.09 fC
        - 1.74%
      * - 2
        - -1.30 fC
        - +1.47 fC
        - -1.95 fC
        - +0.10 fC
        - -2.14 fC
        - 2.43%
      * - 1
        - -0.52 fC
        - +2.75 fC
        - -0.92 fC
        - +0.84 fC
        - -1.36 fC
        - 0.85%

   The deck now sets ``trtol`` to 1. A ``reltol`` of 2e-3 on top moved C by 0.5 fC and gave 1.63%, so the default ``reltol`` stays. The conversions deck at ff_hot takes 187 CPU seconds instead of 61.

Charge through the EOC switches before EOC
   The ammeters were read from 1 ns before EOC to 5 ns into slot 18 only, so the charge that the plates couple into the summing node through the EOC switches while they are off, during S and T, was lost. Read over the whole frame, A, G and H moved by +0.48, +0.44 and +0.49 fC at ff_hot, and the agreement there went from 0.85% to 0.82%.

Suspects that did not hold
   The following were checked and left out of the characterisation.

   .. list-table::
      :header-rows: 1

      * - Suspect
        - Evidence
      * - Request timing of the conversions deck
        - With the controller in ``d_cosim`` the request lines reach the core 0.634 or 0.751 ns after the clock source's edge, depending on the time step, against 0.588 ns in the deck. At ``trtol`` 1, requests 0.05 ns later moved no charge by more than 0.03 fC at ff_hot, and 0.16 ns later moved A, G and H by about +0.5 fC and gave 1.50%, so the deck keeps its timing.
      * - Offset trims at code zero
        - The ``offset_trim`` bench of the CI run reads under 0.007 LSB at code zero at every corner.
      * - Leakage of the rest of each summing node
        - The integrators' drift in the frame at vref, less their branches' charges, is 0.08 fC a frame on integrator 1 and 0.045 fC on integrator 2 at ff_hot.
      * - OTA offset
        - 2 to 21 uV at every corner (OTA deck).
      * - Order and timing of the input levels
        - With the levels in the order 0, -0.15 and +0.15 V, so that +0.15 V follows -0.15 V as in the step, and vin moved 10 ns into slot 0 as in the step bench, the agreement at ss_hot stayed at 2.22%.

Agreement after both changes
   The step post script was rerun at each corner on a copy of the CI run's step folder (transistor waveforms of that run, characterisation rerun). Such a rerun needs the start-up file that signoff writes for ngspice (``ngbehavior=hsa``). Without it the same copy at tt read 1.85% instead of 0.772%.

   ========  ===========  ==========  ====================  ==========================
   Corner    Before       After       Offset, model         Characterisation CPU
   ========  ===========  ==========  ====================  ==========================
   tt        0.772%       0.381%      +1.25 mV (+0.75)      126 s (113 s before)
   ss_cold   3.32%        2.43%       +32.6 mV (+34.9)      159 s (95 s)
   ss_hot    2.99%        2.22%       -4.99 mV (-1.34)      132 s (80 s)
   ff_cold   3.07%        1.14%       +4.52 mV (+6.00)      157 s (129 s)
   ff_hot    3.39%        0.819%      +2.75 mV (+4.62)      165 s (70 s)
   ========  ===========  ==========  ====================  ==========================

   The transistors' offset is given in parentheses. The model's vout less the transistors' in the frame before the step and in the first two frames after it reads as follows (same runs).

   ========  ================  ===========  ===========
   Corner    Before the step   Frame 1      Frame 2
   ========  ================  ===========  ===========
   tt        +1.46 mV          +0.24 mV     -0.27 mV
   ss_cold   -1.90 mV          -2.40 mV     -2.47 mV
   ss_hot    -0.65 mV          -3.87 mV     -5.88 mV
   ff_cold   -0.95 mV          -2.99 mV     -3.42 mV
   ff_hot    +3.06 mV          +0.36 mV     -1.01 mV
   ========  ================  ===========  ===========

   At every corner the model drops 0.5 to 3.2 mV against the transistors in the first frame at +0.15 V and then follows the step response of a charge per frame on integrator 2. H is the only branch whose input changes in that frame, which suggests that its charge at +0.15 V in the whole circuit is about 1 to 3 fC higher than in the conversions deck, whose H gain rests on a held voltage of only 10 mV (code 17). The cause is not found. At ss_cold the plates' memory from frame to frame (``tie_keep``) is still not characterised.

Positive networks carry about 1.9 fC more at EOC in the whole circuit
   A whole ``step`` run at ss_hot (``signoff sim``, 1787 CPU seconds) was made from a scratch configuration whose top cell has a zero-volt ammeter between every branch and its summing node. Its transistor figures equal the CI run's (``error_pct`` 1.5346% against 1.5347%, ``model_error_pct`` 2.2246%). Each branch's current was integrated over whole frames, as in the conversions deck, and compared with the charge that the characterisation gives at the transistors' own input level of that frame.

   ========  ========  ===============================================
   Branch    Network   Circuit less characterisation, 17 frames
   ========  ========  ===============================================
   A         positive  +1.84 fC (+1.75 to +1.92)
   C         negative  +0.07 fC (-0.19 to +0.26)
   F2        negative  +0.12 fC (-0.05 to +0.22)
   G         positive  +1.96 fC (+1.87 to +2.11)
   H         positive  +1.81 fC (+1.75 to +1.97)
   F1, J     idle      +0.03 fC
   ========  ========  ===============================================

   The difference is the same at -0.15 V and +0.15 V, so it is a fixed charge of every positive network, not a gain of H. Split into slots against the conversions deck's currents at the same corner, it lies entirely in slot 17, the EOC slot. In the conversions deck ``vref`` rises by 26 mV 5 ns into slot 17 of every frame, at every input level, and then stays about 2 mV low for some 10 ns, while in the whole circuit it moves by less than 2 mV. A positive network ties b1 to ``vref`` during EOC and a negative one does not, which fits the difference being in the positive networks alone. Integrator 2 therefore receives about 3.7 fC a frame more from A and H than the model assumes, and integrator 1 about 2 fC more from G.

   With the idle branches and the offset trims as real cells in the conversions deck instead of their port capacitances, no charge moved by more than 0.17 fC (254 CPU seconds), so those loads do not cause the ``vref`` kick. The cause of the kick in the deck is not found, and the characterisation and the model are unchanged. Note also that the release of the integrator resets moves ``vout`` by -3.86 mV and ``v1`` by -1.35 mV on transistors at ss_hot, which the model does not hold.

Search rounds down
   The successive-approximation search keeps a trial bit when the comparator finds C1b not too large, so it ends on the highest code at which C1b is at most C1a. The code of least DNL is the nearer of that code and the next, and at tt, ss_hot and ff_cold (``cal`` over 2 seeds) it was the next on every branch: 0.36 LSB of DNL at the code found against 0.06 LSB one code up at tt. The row ``calibration_trim`` allows one code, so it holds with no margin. A search that alternates the trim code between the trial code and the code below over the triples of a half would decide on the ratio half a code lower and round to the nearer code. It is built: in each half the odd triples run one code below the trial code, and the test decision keeps its held code. The logic bench then found the nearest code on every branch of its four runs (worst distance 0, against 1 before), and the ``cal`` bench at tt over 4 seeds read 0 codes on every branch, with DNL at the code found of -0.08 to +0.06 LSB on seed 1 (``signoff sim``, tt).

