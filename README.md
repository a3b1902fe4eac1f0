# Elvaquad

Elvaquad is a programmable switched-capacitor biquad for the analog front end of a mixed-signal microcontroller on SKY130. It samples at 1 MS/s from a 20 MHz clock and realises lowpass, bandpass and highpass responses from 8-bit coefficient words. Every programmable branch is a quasi-passive algorithmic DAC: two equal 1 pF MIM capacitors, C1a and C1b, divide the sampled charge LSB first over eight S/T pulse pairs framed by SOC and EOC, within the 20 clocks of a sample. A negative branch uses the series network of the reference paper (N. Paulino, J. E. Franca, F. P. Martins, *Programmable CMOS Switched-Capacitor Biquad Using Quasi-Passive Algorithmic DAC's*, IEEE, 1995, Section II). The IP runs from 1.62 to 1.98 V over -40 to 105 C with a 0.9 V reference (`vref`).

```
                        +------------------- C (neg) <-------------------+
                        |                                                |
  vin --+-- G ---> [sum1]--OTA1--+-- v1 ---- A ---> [sum2]--OTA2--+-- vout --> comparator
        |           D array      |                   B array      |             (calibration)
        |             ^          |                     ^   ^      |
        |             +-- F1 <---+                     |   +- F2 <+
        +-- H, J (opposite signs) ---------------------+
        +-- I (1 pF, tied to vref unless highpass) ----+

  controller (SystemVerilog): registers, frame sequencer, serialiser, trims
      --> soc s t eoc --> phases --> ps pt psoc peoc --> seven branches
```

With a = A/B, c = C/D, f1 = F1/D and f2 = F2/B, where a branch's capacitance is 1 pF times code/256, one frame updates the held outputs as

    v1[k+1]   = (1 - f1) v1[k] + sC c vout[k] + sG g vin[k]
    vout[k+1] = (1 - f2) vout[k] + sA a v1[k] + (h - j) vin[k] - i (vin[k+1] - vin[k])

F1 and F2 are programmed negative so that they damp, A and C have opposite signs, and I is connected only in highpass programmes. The input is taken as held for the frame, so an input that moves within a frame is averaged over the S pulses.

## Results

Figures at tt from the first cut, on the schematic with junction areas and estimated wire loads. The whole circuit runs with its controller in `d_cosim`, trims held at code 8. Each figure names the run that made it.

| Block | Figure | Value | Limit | Run |
|---|---|---|---|---|
| whole circuit | step error, lowpass Fs/16, Q = 1, 16 samples | 1.94% of full step | 2% | `signoff sim signoff/elvaquad.toml step --corner tt` |
| whole circuit | supply power at 1 MS/s | 2.34 mW | 5.5 mW | same run |
| whole circuit | output range after release | 0.779 to 1.088 V | 0.55 to 1.25 V | same run, read again by the current `benches/step_measure.py` |
| branch, ota, intcap | EOC settling to 0.1%, 0.4 V step | 27.5 ns | 45 ns | `signoff sim signoff/elvaquad.toml eoc --corner tt` |
| ota, intcap | phase margin, worst of 16 loops | 70.3 deg | 60 deg | `signoff sim signoff/elvaquad.toml pm --corner tt` |
| bias, ota | start-up, slowest of three cases | 0.088 us | 15 us | `signoff sim signoff/elvaquad.toml startup --corner tt` |
| branch | charge error, worst of eight conversions | 2.12 LSB | goal 1 LSB | `signoff run signoff/elvaquad.toml`, branch bench at tt |
| branch | sign change between frames | 0.011 LSB | 0.5 LSB | same run |
| phases | blanking gap | 2.32 ns | 1.0 to 4.0 ns | same run |
| comparator | residual offset | -0.125 mV | 1 mV | `signoff sim signoff/elvaquad.toml comparator --corner tt` |
| comparator | hold droop over 25 us | -0.0024 mV | 0.1 mV | same run |
| controller | bench failures | 0 | 0 | `make -s logic-bench` |
| controller | unknown outputs after reset | 0 | 0 | `make -s reset-test` |

The step error is mostly a fixed offset of about -5 mV at the output, which comes from the fixed charge that each conversion leaves on the summing nodes. An LSB of the branch bench is 1 pF times 0.3 V over 256 (1.17 fC).

Block figures at the other corners, from one `signoff run signoff/elvaquad.toml` on a clean clone:

| Figure | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| step error (% of full step, limit 2) | 19.9 | 2.99 | 2.17 | 3.43 |
| supply power (mW) | 1.46 | 2.22 | 2.47 | 3.82 |
| EOC settling (ns) | 46.4 | 39.9 | 21.9 | 22.9 |
| phase margin (deg) | 74.3 | 74.1 | 68.1 | 70.0 |
| start-up (us) | 0.092 | 0.131 | 0.082 | 0.100 |
| comparator offset (mV) | -0.125 | 0.125 | -0.125 | 0.125 |
| comparator droop (mV) | -0.006 | -0.061 | 0.003 | -0.067 |
| branch charge error (LSB) | 73.0 | 4.76 | 12.4 | 10.5 |
| branch sign change (LSB) | 2.80 | 0.003 | 0.017 | 0.009 |

### Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. The main ones:

- The branch ties to vref and to the summing node are lone lvt NMOS devices. At ss_cold and 1.62 V their threshold, raised by the body effect, leaves almost no drive, so the branch fails there and EOC settling takes 46.4 ns. They need transmission gates.
- The branch offsets and gains were tuned at tt alone, so the step rows at the other corners are not met yet.
- The OTA's DC gain is about 56 dB at tt against the 66 dB of its budget. This figure comes from an operating-point run outside the project's benches.
- The real-number model, calibration, the DNL bench, the layout of the F2 branch and its OTA, and the controller's place-and-route flow are not built yet.

## Using it

You need the `signoff` command, which is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. You also need ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, Python 3.11 with NumPy and pytest, and the SKY130 PDK under `$PDK_ROOT`.

To run the default programme (the compiler, then the whole circuit with its controller at tt):

    make step

It takes about 75 CPU minutes, and its figures and frame-by-frame record (`step_frames.txt`) land under `build/signoff/elvaquad.sim.step/`.

To run every test, as continuous integration does:

    make test

`make test` builds the controller image and the step programme from source, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.

To compile another programme:

    PYTHONPATH=python python3 -m elvaquad.compiler bandpass --f0 50000 --q 5 --gain 1 --json programme.json

The compiler prints the register words, the realised H(z), f0 and Q. The register map is in `doc/registers.rst`.

## CPU time

The whole circuit is simulated frame by frame, so the step bench dominates. Times are wall seconds of each ngspice run during one `signoff run` on 8 cores shared by every bench and corner, which is close to CPU time because no run was starved for a core, except the step runs, which shared the machine with a tenth simulation.

| Bench | tt | ss_hot | Slowest corner |
|---|---|---|---|
| step (34 frames, whole circuit) | 4667 s | 3694 s | 4667 s (tt) |
| branch | 185 s | 177 s | 185 s |
| eoc | 121 s | 127 s | 147 s |
| comparator | 16 s | 16 s | 16 s |
| pm | 14 s | 12 s | 18 s |
| startup | 6 s | 6 s | 8 s |
| logic, reset | under 1 s | | |

The step times are the analysis times that ngspice reported (4175 s at ss_cold, 4600 s at ff_cold, 4295 s at ff_hot). The run that made the step error above took 4488 s at tt. The whole-circuit transient costs about 85 s of CPU a simulated microsecond, far over the 10 CPU minutes a corner that the plan allowed. The seven branches take most of it, in proportion to their MOSFET count.

## Documents

- `doc/registers.rst`: the controller's registers and start-up.
- `doc/design_review.rst`: the cases found by the design review and what covers each.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
