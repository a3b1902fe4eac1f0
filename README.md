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

Figures at tt from the first cut, schematic level with junction areas and estimated wire loads. The run that made each figure is named beside it.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Step error, lowpass Fs/16, Q = 1, trims at 8 | *pending* | 2% of full step | `signoff sim signoff/elvaquad.toml step --corner tt` |
| Supply power at 1 MS/s | *pending* | 5.5 mW | same run |
| EOC settling to 0.1%, 0.4 V step | 24.8 ns | 45 ns | `signoff sim signoff/elvaquad.toml eoc --corner tt` |
| OTA phase margin, worst loop | 70.3 deg | 60 deg | `signoff sim signoff/elvaquad.toml pm --corner tt` |
| Bias start-up, slowest case | 0.088 us | 15 us | `signoff sim signoff/elvaquad.toml startup --corner tt` |
| Branch charge error, worst case | *pending* | goal 1 LSB | `signoff sim signoff/elvaquad.toml branch --corner tt` |
| Controller bench failures | 0 | 0 | `make -s logic-bench` |
| Unknown outputs after reset | 0 | 0 | `make -s reset-test` |

## Using it

You need the `signoff` command, which is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. You also need ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, Python 3.11 with NumPy and pytest, and the SKY130 PDK under `$PDK_ROOT`.

To run the default programme (the compiler, then the whole circuit with its controller at tt):

    make step

To run every test, as continuous integration does:

    make test

`make test` builds the controller image and the step programme from source, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.

To compile another programme:

    PYTHONPATH=python python3 -m elvaquad.compiler bandpass --f0 50000 --q 5 --gain 1 --json programme.json

The compiler prints the register words, the realised H(z), f0 and Q. The register map is in `doc/registers.rst`.

## CPU time

| Bench | CPU time at tt | Run |
|---|---|---|
| step | *pending* | `signoff sim signoff/elvaquad.toml step --corner tt` |

## Documents

- `doc/registers.rst`: the controller's registers and start-up.
- `doc/design_review.rst`: the cases found by the design review and what covers each.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
