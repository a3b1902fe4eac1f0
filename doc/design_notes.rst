Design notes
============

Each design failure met while building the first cut is kept here with its cause and the fix that the design carries. Figures name the bench and corner that produced them.

Whole circuit
-------------

Transient too slow for sign-off
   The first whole-circuit run at tt took 365 s of CPU for 3 us of simulated time, which is about 130 minutes for the step bench. Profiling with the branches removed showed that the seven branches took nine tenths of the time, because each had 182 MOSFETs and every SKY130 MOSFET adds about five internal nodes. The branch was rewritten with 103 MOSFETs: every switch whose one side is always near 0.9 V (a vref tie or a summing-node switch) is a lone lvt NMOS, each vref tie is switched by a phase edge so that the blanking gap keeps it apart from the signal switch on the same plate, and the static decode of ``en`` and ``neg`` is shared. Looser tolerances were tried and not kept (``reltol`` of 3e-3 saved 31% of the iterations), and so was a sine clock, which removed breakpoints but added Newton iterations.

Co-simulated controller doubles the time points
   With the controller in ``d_cosim``, a 500 ns window needed 1424 time points against 797 with ideal pulse sources. Delays and bridge edges were varied without effect. The cost is accepted, and the step bench is kept to 34 frames.

Amplifiers and bias
-------------------

Low OTA gain with lvt PMOS
   The first OTA used ``pfet_01v8_lvt`` current sources and cascodes, whose gm/gds of 8 to 25 gave 44 dB. Regular ``pfet_01v8`` (gm/gds of 40 to 100) raised it to about 56 dB at tt. The plan's 66 dB is still not reached (see the open items in the README).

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

Blanking gap too short
   The phase generator's delay line with 0.8 um devices gave only 1.11 ns at ff_cold. With 1 um devices the gap is 1.53 ns at ff_cold and 3.44 ns at ss_hot (``branch`` bench).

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

Missing controller image
   When the ``.vvp`` image is missing, ngspice only warns and runs with every controller output low. The step bench measures the first SOC edge, so such a run fails.

Target with a direct term
   A bilinear-transform target has a direct term (b0 near 0.03 at Fs/16), but the loop delays vin by one frame, so that target is missed by about 3% of full step. The compiler targets the step-invariant transform of the analog prototype, whose numerator has exactly the realisable form.
