Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges with ``make crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner CORNER`` for the benches ``startup``, ``ota``, ``pm``, ``branch``, ``comparator`` and ``highpass``. The figures below are schematic, from that run on this session's circuit with the original folded-cascode OTA and the lone NMOS branch ties. The pm figure comes from the earlier pm deck with stand-in switch loads.

=========================  ==========  ==========  ==========  ==========
Figure                     ss, -40 C,  ff, 105 C,  tt, passives  tt, passives
                           1.62 V,     1.62 V      high        low
                           passives
                           low
=========================  ==========  ==========  ==========  ==========
startup (us)               0.094       0.110       0.096       0.080
pm, worst (deg)            73.7        71.2        71.1        69.6
ota gain, worst (dB)       36.8        29.8        54.4        45.5
branch sign change (LSB)   2.87        0.004       0.012       0.015
branch worst error (LSB)   76.5        8.4         2.2         2.8
comparator offset (mV)     -0.203      -0.016      -0.141      -0.172
comparator, 20 seeds (mV)  -0.52       0.30        -0.39       -0.42
comparator track (ns)      317         88          77          45
highpass transfer (%)      0.43        0.91        0.30        0.39
I switch (kOhm)            1.21        0.42        0.40        0.41
=========================  ==========  ==========  ==========  ==========

The ``ota`` bench exited non-zero at every crossing only because its ``ota_gain`` row misses there, and ``highpass`` at ff, 105 C, 1.62 V because its transfer error (0.91%) misses 0.5%, which follows the OTA's gain. The ``branch`` bench misses at ss, -40 C with passives low exactly as at ss_cold, from the lone NMOS ties. At that run these cases were the rows ``ota_gain``, ``highpass_transfer``, ``branch_sign_change`` and ``branch_charge`` of ``signoff/pending``. No case new to the crossings was found, so no row was added for them.

The OTA was then made two-stage, and its ``ota``, ``pm`` and ``highpass`` benches were run again at the same crossings with the extracted OTA (``signoff sim benches/crossings.toml BENCH --corner CORNER``):

=========================  ==========  ==========  ==========  ==========
Figure                     ss, -40 C,  ff, 105 C,  tt, passives  tt, passives
                           1.62 V,     1.62 V      high        low
                           passives
                           low
=========================  ==========  ==========  ==========  ==========
ota gain, worst (dB)       86.2        65.4        90.0        88.7
pm, worst (deg)            71.4        71.2        74.6        69.4
highpass transfer (%)      0.014       0.068       0.008       0.011
I switch (kOhm)            1.21        0.42        0.40        0.41
=========================  ==========  ==========  ==========  ==========

The two-stage OTA misses its 66 dB gain at ff, 105 C and 1.62 V by 0.6 dB, a case that none of the five corners holds. It is listed in ``signoff/pending`` as ``ota_gain_ff_low_supply``.
