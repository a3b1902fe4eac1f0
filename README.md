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

Figures on the schematic come from `signoff sim signoff/elvaquad.toml BENCH --corner CORNER`, with junction areas and estimated wire loads. In `signoff/elvaquad.toml` the OTA is simulated extracted (capacitance only, from the reduced netlist of `make extracted`) and the other blocks on the schematic. The whole circuit runs with its controller in `d_cosim`, trims held at code 8 and offset trims at code 0. Figures on the drawn cells alone come from `signoff run signoff/ota.toml`, which simulates Magic's full extraction of the OTA, and `signoff run signoff/branch.toml`, which simulates the reduced extractions of the branch and the OTA, with the other blocks on the schematic. Rows that name "CI b0d36a8" come from a clean-clone run of `.ci/run` on commit b0d36a8 (empty HOME, the shared folder beside it), which ended SIGNOFF OPEN for every configuration and exit 0.

| Block | Figure | Value | Limit | Run |
|---|---|---|---|---|
| whole circuit | step error, lowpass Fs/16, Q = 1, 16 samples, for `vin` stepping from vref - 0.15 V to vref + 0.15 V one frame after the integrators are released | tt 1.83%, ss_cold 78.2%, ss_hot 1.47%, ff_cold 3.05%, ff_hot 2.03% of full step (CI b0d36a8 read 0.934%, 21.5%, 1.53%, 2.55% and 2.26% for the same files, and the cause of the change is not found) | 2% | `step` at each corner, extracted OTA, CI 827b7ad |
| whole circuit | output offset in the same runs | tt +2.63, ss_cold +99.0, ss_hot -0.44, ff_cold +7.50, ff_hot +3.98 mV | | same runs |
| whole circuit | supply power at tt | 4.21 mW | 5.5 mW | `step` at tt, CI 827b7ad |
| whole circuit | CPU of the step run (`cpu_s`), then of the characterisation and model (`model_cpu_s`) | tt 2686 + 255, ss_cold 2785 + 259, ss_hot 2413 + 234, ff_cold 3006 + 308, ff_hot 2795 + 256 s (CI 827b7ad: tt 2064 + 173, ss_cold 2106 + 183, ss_hot 1851 + 165, ff_cold 2258 + 174, ff_hot 2131 + 198 s) | aim 1200 s | `step` at each corner, CI 8f80efe, one core each, 8 runs at a time; alone at tt the same deck took 1968 s at 827b7ad |
| branch, ota, intcap | EOC settling of the complete transfer, worst of both directions | ss_hot 43.2, ff_cold 20.0 ns (extracted OTA); tt 27.0, ff_hot 20.8 ns (schematic OTA); ss_cold 180.4 ns (schematic OTA with the first Miller network) | 45 ns | `eoc` at each corner |
| ota, intcap | phase margin with real branch and comparator loads, worst case | tt 72.0, ss_cold 82.0, ss_hot 79.5, ff_cold 61.4, ff_hot 62.9 deg | 60 deg | `pm` in `ota.toml`, extracted OTA |
| ota | open-loop gain over 0.55 to 1.25 V | tt 89.6, ss_cold 87.4, ss_hot 70.9, ff_cold 91.5, ff_hot 87.6 dB | 66 dB | `ota` at each corner, extracted OTA |
| ota | first-stage transconductance | tt 2.44, ss_cold 2.06, ss_hot 2.15, ff_cold 2.80, ff_hot 2.85 mS | 2.0 mS | `ota` at each corner, extracted OTA |
| ota | input offset over 20 seeds at tt | sigma 2.06 mV, -3.05 to +4.17 mV | | `ota --samples 20`, schematic OTA with the first Miller network |
| comparator | residual offset over 20 seeds at tt | worst -0.42 mV | 1 mV | `comparator --samples 20` |
| comparator | track time at ss_cold | 401 ns | 500 ns | `comparator` |
| icap | highpass transfer error | ss_hot 0.057%, ff_hot 0.065% (extracted OTA); tt 0.009%, ss_cold 0.014%, ff_cold 0.008% (schematic OTA with the first Miller network) | 0.5% | `highpass` at each corner |
| branch | two samplers on vout, residual | under 0.1% at every corner but ss_cold (29.1%) | 0.1% | `sampling` |
| branch | gain difference between input signs, worst network at 0.15 and 0.3 V from vref | tt 6.21%, ss_cold 10.1% | 0.25% | `branch_sign` at tt and ss_cold |
| branch | untrimmed C1b/C1a ratio error, 20 seeds at tt | -0.54 to -0.44% | 1% | `trim --samples 20` |
| branch | trim step and range at tt | 0.26% a code, -2.65 to +1.28% | covers every seed | `trim` |
| offset_trim | step of one code, in LSB of a branch | tt 0.771, ss_cold 0.826, ss_hot 0.826, ff_cold 0.718, ff_hot 0.715 LSB | | `offset_trim` at each corner |
| offset_trim | range, the weaker sign at code 63 | tt 48.5, ss_cold 52.0, ss_hot 52.0, ff_cold 45.1, ff_hot 45.0 LSB | 40 LSB | same runs |
| offset_trim | charge at code zero, worst frame | tt -0.003, ss_cold +0.001, ss_hot +0.0003, ff_cold -0.007, ff_hot +0.006 LSB | 0.05 LSB | same runs |
| offset_trim | sum of codes +k and -k, worst of 1, 32 and 63 | tt 0.04, ss_cold 0.15, ss_hot 0.19, ff_cold 0.20, ff_hot 0.23 LSB | 0.35 LSB | same runs |
| calibration | samples from reset to `cal_done` | 1470 at tt, ss_hot, ff_cold and ff_hot; no figure at ss_cold | 1536 | `cal` at each corner, 4 seeds, model, CI b0d36a8 |
| calibration | trim code against the code of least DNL, worst branch | 0 at tt and ff_hot, 1 at ss_hot and ff_cold; no figure at ss_cold | 1 code | same runs |
| branch | C1b/C1a ratio error at trim code 8, sampled at the high level of `vcal`, worst branch | tt +0.04 to +0.07%, ss_hot -0.39 to +0.26%, ff_cold +0.16 to +0.33%, ff_hot -0.14 to +0.08% | | same runs |
| vcal | levels from vref while a branch samples them | tt +0.293 to +0.300 V and -0.289 to -0.300 V, ss_hot +0.234 to +0.240 V and -0.288 to -0.298 V, ff_cold +0.352 to +0.361 V and -0.291 to -0.301 V, ff_hot +0.352 to +0.360 V and -0.289 to -0.299 V | | same runs |
| F2 branch | DNL after calibration, 40 seeds at tt, schematic branch | 0.0007 to 0.253 LSB, trim codes 5 to 7; the drawn branch gives no figure (below) and fails the row | 0.75 LSB | `dnl`, 40 seeds, model, CI b0d36a8 |
| F2 branch | untrimmed DNL and INL at trim code 8, same seeds, schematic branch | DNL 0.70 to 1.35 LSB, INL 0.38 to 0.71 LSB | | same run |
| model | step response against the transistors, same programme | tt 0.470%, ss_cold 36.3%, ss_hot 2.71%, ff_cold 1.09%, ff_hot 1.98% of full step | 1% | `step` at each corner, CI 827b7ad (Real-number model below) |
| model | THD, 0.6 Vpp at Fs/64, lowpass at Fs/8, Q = 1 (stretch) | tt -59.0, ss_cold -29.0, ss_hot -64.9, ff_cold -62.5, ff_hot -51.4 dBc | -55 dBc | `thd` at each corner, model characterised at its corner, CI b0d36a8 |
| model | bandpass f0 at Q = 10, target Fs/16 (stretch) | tt 1.59%, ss_cold 6.97%, ss_hot 2.76%, ff_cold 1.45%, ff_hot 0.98% | 3% | `bp` at each corner, model characterised at its corner, CI b0d36a8 |

The drawn cells, side by side with the schematic at every corner:

| Figure | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|---|---|
| Step error (% of full step), `vin` stepping from vref - 0.15 V to vref + 0.15 V | extracted two-stage OTA, reduced | 0.953 | 21.5 | 1.54 | 2.54 | 2.29 | 2 | `step` in `elvaquad.toml`, 18.3 us bench |
| | schematic, folded-cascode OTA | 0.577 | | | | | 2 | `step`, same bench, scratch configuration |
| | extracted folded-cascode OTA | 0.571 | 20.3 | 1.81 | 2.27 | 1.77 | 2 | clean-clone CI run of 2e45622 |
| | extracted folded-cascode OTA and branch | 53.9 | | | | | 2 | `step`, scratch configuration |
| | extracted two-stage OTA and a later drawn branch, reduced | 2.90 | 36.2 | 1.77 | 9.03 | 7.47 | 2 | clean-clone CI run of 7dfd266, taken back out (design notes) |
| OTA phase margin, worst configuration (deg) | schematic, folded-cascode OTA | 74.6 | 78.1 | 76.6 | 75.4 | 75.8 | 60 | `pm`, last CI run |
| | extracted two-stage OTA | 72.0 | 82.0 | 79.5 | 61.4 | 62.9 | 60 | `signoff run signoff/ota.toml` |
| EOC settling, complete transfer (ns) | schematic | 28.3 | 181.2 | 43.2 | 22.0 | 25.4 | 45 | `eoc`, last CI run |
| | extracted branch, reduced | 29.3 | 184.8 | 49.4 | 22.2 | 24.8 | 45 | `eoc` in `branch.toml`, clean-clone CI of ad5b85c |
| Conversions, worst difference from the schematic (LSB) | extracted branch, reduced | 120.5 | 40.4 | 22.7 | 134.7 | 175.2 | 1 | `codes` in `branch.toml`, clean-clone CI of ad5b85c |
| F2 DNL after calibration (LSB) | extracted branch, reduced | no figure at 39 of 40 seeds, 46.8 at one | | | | | 0.75 | `dnl` in `branch.toml`, 40 seeds, clean-clone CI of ad5b85c |

| Drawn cell | Area | Wiring capacitance | DRC, LVS |
|---|---|---|---|
| `ota` | 11297 um2 (96.3 x 117.4 um) | 1048 fF | clean, matched |
| `branch` | 22690 um2 (171.0 x 132.7 um) | 1494 fF | clean, matched |

Both cells are drawn by `layout/draw_core.py` (`make layout`), and `doc/ota_layout.png` and `doc/branch_layout.png` show them. The whole circuit simulates the drawn OTA and the schematic branch. `make extracted` extracts the OTA with `signoff extract` and reduces the netlist with `layout/reduce_extracted.py`, which merges the fingers of each device and takes couplings under 0.2 fF to ground at both ends, so that the whole circuit costs about as much as on the schematic (design notes). The drawn branch is not used there yet, because with its drawn wiring its T switch opens too late and the step error at tt reads 53.9%.

`signoff/branch.toml` judges the drawn branch from its reduced extraction, which keeps every coupling of a1, a2, b1, b2 and vsum. The `codes` bench converts codes 0, 1, 127, 128 and 255 on a positive and a negative copy of the drawn branch and of the schematic branch in one deck, into summing nodes held at vref, with a 0.3 V input, trim code 8, the phase lines from `phases` and every request launched by a kit flop on the buffered 20 MHz clock. It prints each conversion's error against code x LSB and the worst difference between drawn and schematic (row `drawn_conversions`). At tt the drawn positive network reads -120.4 LSB at code 127 against +0.10 LSB on the schematic, because its T switch is still closed when the next S begins and a bit of 0 then ties b1 to vref. The same configuration runs `dnl` on the drawn branch, where the F2 deck's shares decay with a retention of about 0.389 at 39 of 40 seeds and the bench gives no figure, and the one seed whose shares pass reads 46.8 LSB. Because `phases`, `bias`, `intcap`, `icap` and `vcal` are not drawn, sign-off judges each row of this configuration on its item `ROW/schematic`. The run took 423 CPU seconds on the reduced netlist and 699 s on Magic's full one, which read within 1.6 LSB of it.

The OTA's mismatch offset moves the output. Each active branch dumps 1 pF times the offset of its integrator's OTA at every EOC, and in the Fs/16 lowpass the offset of integrator 1 reaches vout scaled by about 3.6, so a 2 mV sigma gives about 7 mV, or 2.4% of full step, which only an offset trim per integrator can take out.

Each integrator has such a trim (`offset_trim`), which draws a programmed charge from its summing node in every EOC and adds none at code zero. Its 63 steps of 0.72 to 0.83 LSB of either sign cover the worst fixed charge of two branches outside ss_cold (14.7 LSB at ff_cold) plus 3 sigma of OTA offset on two branches. It does not cover the 73.5 LSB of ss_cold, which the branch's ties must mend. Calibration, which must find the codes, is not built, so both codes stay at zero.

With both codes at zero the step bench at tt reads 0.935% and +0.75 mV (1672 CPU seconds, with as many time points as the 1166 s of an earlier run), against 0.953% and +0.78 mV before the trims were added (`step` at tt). With `OFFSET1` at -1, written by a copy of the step host in a scratch configuration, the same run reads 0.808% and -0.78 mV (1516 CPU seconds). The shift of -1.53 mV follows the predicted course frame by frame, and is 3.5% larger than the -1.48 mV predicted from the -0.91 fC that code -1 draws on the `offset_trim` bench at tt. Codes chosen by hand from the offsets above, in the same kind of scratch run with the first array of the trim (design notes), whose step at these corners was 4% smaller, bring the failing fast corners inside the limit. `OFFSET1` at -4 gives 0.603% and +0.70 mV at ff_cold (1478 CPU seconds), and at -3 gives 0.929% and +1.00 mV at ff_hot (1373 CPU seconds), against 2.54% and 2.29% at code zero. The code-zero figures of those two corners come from the circuit before the trims were added.

### Calibration and DNL on the model

The `cal` bench characterises, at its corner and seed, the seven branches and the comparator, and then runs the controller with the real-number model from reset to `cal_done`. One transient reads each branch's C1b/C1a ratio on the positive network from b1's retention over successive shares of C1a, at trim codes 0, 1, 2, 4 and 8, with C1a sampling `vcal` from the level generator (cell `vcal`). Branch A alone loads the generator, as one branch does in calibration, and the other six sample an ideal copy of its output. The other codes are built from these, because the trim units add as capacitors. The deck reads both levels at the end of an S slot in which branch A samples them, the high one during the shares and the low one after them, and the model takes both. The negative network takes the same ratio in the model, and the ratio is read at the high level only. A second transient reads the comparator's trip point against its held value after one auto-zero, from a staircase of decisions in 0.5 mV steps. The model then calibrates, and a sweep of the model converts code 0 and each bit alone at every trim code on both networks. The bench prints the frames to `cal_done` (`samples`), each branch's distance from the trim code with the least DNL, the worse of its two networks (`trim_error_codes`, the worst branch), the worst untrimmed ratio error, the trip point, both `vcal` levels and its own CPU time.

The odd triples of each half run one code below the trial code, so a decision weighs the ratio half a code below it and the search ends on the nearer code. Before that change the search landed one code below the code of least DNL on every branch at tt, ss_hot and ff_cold (0.36 LSB of DNL at tt against 0.06 LSB one code up). With it the bench at tt over 4 seeds reads 0 codes of trim error on every branch (`signoff sim`, tt, 21.3 to 28.8 CPU seconds a run). With `vcal` at the rails the ratio at ff_hot read 4 to 11% low, outside the trim range, because the MOS capacitors that balance the plates change with the level (design review R3). With the level generator it reads -0.14 to +0.08% there, and before the rounding change the search landed one code low as at tt. At ss_cold the lone NMOS tie of a1 does not reset C1a (design review R1), the shares do not decay as a share should, and the bench fails. In CI b0d36a8 the bench took 19.7 to 33.0 CPU seconds a run over the four corners that give a figure, against 30 s, with two runs of ff_cold over 30 s (30.6 and 33.0 s) while eight runs shared the machine.

The `dnl` bench characterises F2 on its negative network beside branch C, both sampling `vout` of the second OTA in hold with B at 1 pF. Its ratios are read fed from the level generator's high level, which is what calibration sees, and the residue of the OTA feed is read from the difference between all-ones shares fed from the OTA and from `vcal` at the same 0.3 V level. The model's parameter `follow` carries that residue. Calibration on the model sets F2's code from the `vcal` ratios, with every other branch ideal and no comparator offset. The model then converts every code fed from the OTA at the code found and at code 8. The bench prints `dnl_lsb` (the worst of the 255 steps), `dnl_untrimmed_lsb` and `inl_untrimmed_lsb` at code 8, the code found, the residue and both `vcal` levels. It simulates the branch as `signoff/elvaquad.toml` gives it, on the schematic with the extracted OTA, because that configuration has no extracted branch. Each seed took 12 to 17 CPU seconds.

The planted fault `tests/faults/trim_bits_swapped.patch` exchanges the trim bits of the smallest and largest trim units. On a patched copy, `cal` at tt over 2 seeds read 9 codes of trim error, against 1 on the clean cell. The same patch is planted a second time against `dnl_trimmed`, because `calibration_trim` has no figure at ss_cold and so cannot count a fault as caught. On a patched copy with the level generator and the search that rounds to the nearest code, `dnl` at tt read 1.07 to 1.41 LSB over 40 seeds, every seed over the 0.75 LSB limit, with the search at code 1 or 2 (`signoff sim`, tt, 40 samples).

### Calibration on transistors

A whole calibration on transistors would cost about 1470 frames, so the check on transistors runs single decisions. The controller's test decision (`CAL_TEST`, Controller registers, section Test decision) runs one decision of the calibration sequence on a chosen branch at a held trim code with one triple a half, after a start-up wait of one frame, and then stops with the decision in `STATUS`. `make cal-check` runs it at tt for branch C, an integrator-1 branch whose halves reach `vout` through branch A and whose idle input switch sits on `vout`, the node that the comparator reads, and for branch F2 on integrator 2, each at trim codes 0 and 15. The whole circuit runs with the controller in `d_cosim` (`benches/cal_test.sp`, through `signoff sim` with the scratch configuration `benches/cal_check.toml`, which CI never runs), one case at a time, for 12.18 us (C) or 10.18 us (F2). Its post script prints `cmp_out` 40 ns after the comparator clock, checked against the decision that the controller latched, and the levels of `vout` from vref at the end of the hold and before the comparator clock. The model runs the same four decisions with the ratios and the comparator trip that the `cal` bench's characterisation reads at tt. A case agrees when both decisions match, and a case whose `vout` difference is within 1 mV, the comparator's allowed residual offset, is reported as within the offset.

The run recorded here is the four cases of `make cal-check` at commit 17c22c7, with the level generator on `vcal` and the auto-zero ended a slot before the latch, each case run by `python3 -m elvaquad.cal_check --cases` in its own copy of the tree, four at a time on a machine shared with other runs. The model read a trip of -0.25 mV at tt (23 to 33 CPU seconds a copy).

| Case | Transistors, cmp_out | Transistors, vout halves and difference | Model, decision and difference | Verdict | CPU s |
|---|---|---|---|---|---|
| C, code 0 | 1 | -6.94 and -5.82 mV, +1.12 mV | 0, -2.00 mV | disagree | 1156 |
| C, code 15 | 1 | -8.44 and -3.96 mV, +4.48 mV | 1, +1.60 mV | agree | 1104 |
| F2, code 0 | 1 | -0.26 and +0.88 mV, +1.14 mV | 0, -2.01 mV | disagree | 946 |
| F2, code 15 | 1 | -1.77 and +2.74 mV, +4.51 mV | 1, +1.60 mV | agree | 927 |

The comparator now follows `vout`: it decides 1 wherever the difference is above its trip. Over the 15 codes the difference moves as on the model (0.224 against 0.240 mV a code), but the transistors carry 2.9 to 3.1 mV more on both branches, so the two disagree at code 0. With one triple a half that offset is worth about 13 codes, and a whole calibration on transistors would end every search at code 0. The offset was +10.6 to +11.2 mV with `vcal` at the rails (commit 96e7d8d, where the comparator also latched as its auto-zero ended and read 0 in every case), so most of it followed the level of `vcal`. What is left is not in the model (design notes). No whole calibration has been run on transistors.

The crossings of the ranges are in `doc/crossings.rst`.

### Real-number model

The real-number model (`model/elvaquad_model.sv`) runs under the unchanged controller RTL in Icarus (`build/model_run.vvp`, `make model`). Its defaults give the ideal biquad. The step bench characterises the blocks at its own corner and seed, runs the model on the same programme and input, and compares the two. The characterisation (`python/elvaquad/characterise.py`) simulates three decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so it uses the bench's own netlist (extracted OTA included), and writes no cache.

| Deck | What it simulates | Model parameters |
|---|---|---|
| `model_ota` | integrator 2's OTA as the `ota` bench loads it: offset in unity feedback, open-loop gain at outputs of vref and vref ± 0.15 V, gain at 5 MHz, first-stage gm, output range | `ota_offset`, `ota_gain` (the lowest of the three), `ota_gm`, `ota_cc` (gm over the 5 MHz gain-bandwidth), `out_high`, `out_low` |
| `model_capacitances` | ac at 1 MHz: replicas of C1a, C1b and the trim units, each array at codes 0, 1, 2 and 4, the port loads of an idle branch, an offset trim at code zero, the I capacitor and the OTA's input | `ca`, `cbt`, `array_unit`, `sum_cap` (everything on a summing node but its array and the C1b that dump into it), `ci` |
| `model_conversions` | three frames of every active branch at its programmed code and sign, trims at code 8, with the circuit's `phases`, kit buffers, bias and both integrators (reset in slot 19), and the input at vref, vref + 0.15 and vref - 0.15 V | `gain_pos` or `gain_neg` at each input sign, and `charge_pos` or `charge_neg` |

Each branch's charge is read by an ammeter between the branch and its summing node. The part that C1b takes from the summing node's own voltage is removed, and what is left is compared with the model's own capacitor equations (C1a, C1b at code 8, LSB-first division), so that the ratio of C1a to C1b is not counted twice. The frame at vref gives the fixed charge, and the other two give the gain at each sign. The plate parasitics (`pa1`, `pa2`, `pb1`) and `tie_keep` stay at zero, because the gains at the programmed codes hold their effect. Idle branches and the offset trims at code zero are represented by their measured port capacitances on the phase lines and summing nodes, and v1 and vout are driven through 300 Ohm, which keeps the characterisation under about 90 CPU seconds a corner (design notes).

The step bench prints these figures of the model next to the transistors' own. Every name that begins with `model_` is the model's.

| Figure | Meaning |
|---|---|
| `model_error_pct` | worst difference between the model's and the transistors' vout over the same 16 frames as `error_pct`, in % of full step (row `model_agreement`) |
| `model_step_error_pct` | the model's own worst deviation from the ideal step response, as `error_pct` is for the transistors |
| `model_offset_mv` | the model's mean deviation from the ideal over the same frames, as `offset_mv` |
| `model_cpu_s` | CPU seconds of the characterisation and the model run |

The model's frames are written to `model_frames.txt` beside `step_frames.txt`, with the transistors' vout in the last column.

| Corner | Transistors: step error, offset | Model: step error, offset | Model against transistors | Characterisation CPU |
|---|---|---|---|---|
| tt | 0.935%, +0.75 mV | 0.944%, +1.25 mV | 0.381% | 126 s |
| ss_cold | 21.5%, +34.9 mV | 22.3%, +32.6 mV | 2.43% | 159 s |
| ss_hot | 1.53%, -1.34 mV | 2.88%, -4.99 mV | 2.22% | 132 s |
| ff_cold | 2.55%, +6.00 mV | 2.07%, +4.52 mV | 1.14% | 157 s |
| ff_hot | 2.25%, +4.62 mV | 1.50%, +2.75 mV | 0.819% | 165 s |

Every figure comes from the step post script run by hand, with the bench's environment and signoff's ngspice start-up file, on a copy of the corner's `step` folder from the last CI run, so the transistors' waveforms are that run's and the characterisation and the model were rerun. The characterisation's conversions deck runs at `trtol` 1, as the whole circuit does, and reads each branch's charge over the whole frame. That brought the agreement under 1% at tt and ff_hot but raised the characterisation from 70 to 129 CPU seconds a corner to 126 to 165 s. At ss_hot, ss_cold and ff_cold the model still drops 1 to 3 mV behind the transistors in the first frame after the step. The design notes give the evidence for each change and for the suspects that did not hold. To characterise alone at one corner (about three CPU minutes):

    signoff sim benches/characterise.toml characterise --corner tt

### Controller

The controller is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow scripts (`make flow`, which runs `flow/run.sh` with `flow/config.mk` and `flow/constraint.sdc`), and `doc/controller_layout.png` shows it. The flow repairs setup at ss_n40C_1v60 and hold at ff_n40C_1v95. The script then times the routed design, with the parasitics that the flow extracts, at the kit's library nearest each corner of the specification, with every delay derated by 5%, and counts the router's remaining DRC violations, the antenna violations and the unrouted nets. The `flow` bench of `signoff/elvaquad.toml` runs it and holds the worst setup slack, the worst hold slack and the violations to rows `flow_setup`, `flow_hold` and `flow_violations`.

Every line to the analog blocks (phase requests, bits, signs, trims, arrays, resets and comparator control) must change within the blanking gap after each rising clock edge, because `phases` raises no phase inside the gap and the branches read their bits while a phase is high. The clock that starts the gap reaches `phases` through a buffer of the same kind as each request, so the budget from the controller's clock pin is the gap, less 0.25 ns of clock uncertainty. The gaps are the `branch` bench's `gap_ns` (`signoff sim` at each corner, commit 7911610). The host interface and `cmp_out` get 20% of the 50 ns period.

| Corner | Library | Blanking gap | Setup slack | Hold slack |
|---|---|---|---|---|
| ss_cold | ss_n40C_1v60 | 3.216 ns | 0.092 ns | 0.744 ns |
| ss_hot | ss_100C_1v60 | 3.446 ns | 0.615 ns | 0.766 ns |
| ff_cold | ff_n40C_1v95 | 1.534 ns | 0.350 ns | 0.061 ns |
| ff_hot | ff_100C_1v95 | 1.958 ns | 0.761 ns | 0.084 ns |

The routed design has no DRC or antenna violation and no unrouted net. Synthesis gives 1696 cells (17500 um2), and the die is 59409 um2 at 30% core utilisation, with 22463 um2 of cells after placement, buffering and the clock tree. The slowest paths at ss_cold are the lines to the analog blocks, from the clock pin to the output. The kit's slow libraries are at 1.60 V, below the 1.62 V of the specification, and its fast ones at 1.95 V, below 1.98 V. The figures come from `signoff sim signoff/elvaquad.toml flow` on the sources that added the flow, which took about 10 minutes on 2 cores and 17 CPU minutes, and a second run of the same sources gave the same figures.

### Open items

Everything not met or not built is listed in `signoff/pending`, which CI prints. The main ones:

- The branch's ties are lone lvt NMOS devices, which fail at ss_cold.
- The fixed charge of each conversion sets an output offset that varies over the corners. The offset trims that can take it out are registers for the host, and every row runs with them at zero, because calibration does not search them.
- The drawn branch settles in 185.6 ns at ss_cold and 50.5 ns at ss_hot, and the whole circuit does not yet simulate it.
- Calibration on the model has no figure at ss_cold. The high level of `vcal` follows vdd (about +0.23 V at 1.62 V and +0.35 V at 1.98 V), and the ratio is read at the high level only.
- On transistors at tt the halves of a test decision carry about 3 mV that the model lacks, about 13 codes at one triple a half, so a calibration on transistors would end at code 0 (Calibration on transistors).

## Using it

You need the `signoff` command, which is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. You also need ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout, Python 3.11 with NumPy, pytest, gdstk and Matplotlib, and the SKY130 PDK under `$PDK_ROOT`.

To run the default programme (lowpass at Fs/16, Q = 1) through the compiler and the real-number model:

    make run

It takes a few seconds. It prints the register words, the realised f0 and Q, the f0 and Q that the model's own step response gives, and the model's step error against the realised H(z), and it writes `build/main/step.png` and `build/main/frequency.png`. The model runs with its nominal parameters here, because no corner's characterisation is at hand outside a signoff run. Another target takes the same arguments as the compiler, for example `PYTHONPATH=python python3 -m elvaquad.main bandpass --f0 50000 --q 10`.

To run the same programme on the whole circuit, transistors and controller together at tt, with the characterised model beside it:

    make step

It takes about 25 CPU minutes (about 1300 s of transient and 90 s of characterisation), and its figures and frame-by-frame records (`step_frames.txt`, `model_frames.txt`) land under `build/signoff/elvaquad.sim.step/`.

To run every test, as continuous integration does:

    make test

`make test` builds the controller image and the step programme from source, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.

To run the test decisions of calibration on transistors and on the model at tt, one case at a time (about 75 CPU minutes, outside CI):

    make cal-check

It prints agree, disagree or within offset for each case with both decisions and the `vout` difference, and exits non-zero unless every case agrees. Each case's run folder is under `build/cal_check/`.

To run calibration or the DNL bench on the model at one corner over two seeds, one simulation at a time:

    make model
    signoff sim -j 1 signoff/elvaquad.toml cal --corner tt --samples 2
    signoff sim -j 1 signoff/elvaquad.toml dnl --corner tt --samples 2

Each run prints its figures and the calibrated trim code of every branch in `command.log` under its folder in `build/signoff/elvaquad.sim.cal/` (or `.dnl/`).

To compile another programme:

    PYTHONPATH=python python3 -m elvaquad.compiler bandpass --f0 50000 --q 5 --gain 1 --json programme.json

The compiler prints the register words, the realised H(z), f0 and Q. The register map is in `doc/registers.rst`.

## CPU time

The step bench simulates 18.3 us: a start-up wait of one frame, written through the `WAIT` register, one active frame before the input step and 16 after it, with a 10 ns maximum time step. Every configuration runs ngspice with the KLU solver. At tt the step bench took 1200 CPU seconds with the extracted two-stage OTA (`signoff sim`, one core, with other runs on the machine). A clean-clone CI run of commit 889ab9e, the circuit described here, took 27.1 minutes on 8 cores and 166 CPU minutes in all (user and system time of every process it started), and its step bench took 972 to 1188 CPU seconds a corner. An earlier clean-clone run of this round (2e45622, with the folded-cascode OTA extracted) took about 42 minutes on a machine oversubscribed by other runs. In the clean-clone CI run of the previous round, with the Sparse solver and a 19.3 us bench, the step bench took 1872 to 2224 s a corner and the whole CI 258 CPU minutes. The step bench's post script then characterises the model and runs it, which adds about 70 to 90 CPU seconds a corner (`model_cpu_s`, 72.2 and 91.7 s in two runs at tt, 88.9 s at ss_cold) and is not in `cpu_s`. The aim is at most 20 CPU minutes a corner for the step bench and 200 CPU minutes for the whole CI.

The clean-clone CI run of commit 8f80efe, with the `flow` bench, ended SIGNOFF OPEN for `branch.toml` and `elvaquad.toml`, SIGNOFF PASS for `ota.toml` and exit 0. With nothing else running on the 8-core machine, it took 84.3 minutes and 592 CPU minutes (user 587.8, system 4.0). Its step runs took 2413 to 3006 CPU seconds a corner and their characterisation 234 to 308 s, against 1851 to 2258 s and 165 to 198 s in CI 827b7ad, with the same step figures and offsets. An earlier run of the same step files (9296ab2) took 2549 to 3303 s a corner and 647 CPU minutes in all. The flow itself took 16.5 CPU minutes in a run outside CI. On a 2-core machine such a run would take about 5 hours, against the 120 minutes that CI allows.

The clean-clone CI run of commit 827b7ad, with nothing else running on the 8-core machine, took 59.6 minutes and 405 CPU minutes (user 401.0, system 4.0), of which the `codes` bench of `signoff/branch.toml` took 298 to 396 CPU seconds a corner and the step bench 1851 to 2258 s a corner plus 165 to 198 s of characterisation. The same deck took 1968 s at tt alone, against 1474 s in CI b0d36a8, with no change to its files. The clean-clone CI run of commit b0d36a8, with nothing else running on the 8-core machine, took 47.0 minutes and 314 CPU minutes (user 311.1, system 3.1). It misses the aim by 114 CPU minutes, and on a 2-core machine it would take about 160 minutes, past the 120 minutes that CI allows. The step bench took 1334 to 1635 CPU seconds a corner and its characterisation 103 to 155 s, 137 CPU minutes in all. The other benches, timed from the first to the last file written in each run folder while eight runs shared the machine, took about 21 minutes for `pm` in `signoff/ota.toml` (full extraction of the OTA), 20 for `trim` (25 runs), 20 for `branch_sign`, 17 for `eoc` in `signoff/branch.toml`, 11 each for `thd` and `branch`, 10 each for `bp` and `dnl` (40 seeds), 8 each for `cal` and `pm` and 7 for `eoc`, and the planted faults about 6 minutes. In the previous clean-clone run (a5cec9b, 332 CPU minutes) the step bench took 1988 to 2414 s a corner for the same deck that took 1304 s alone, so the machine was then shared with other work. Two settings that would cut the step bench's time, device bypass and a coarser time step in the branch benches, moved the figures (design notes). Most of the step bench's time goes into the branches' local drivers (about 70 of the 103 transistors of each of the seven branches), which the rebuilt branch with its order taken from the phase generator removes. The design notes give what each change saved on a fixed 2.5 us window:

| Change | 2.5 us window at tt |
|---|---|
| Sparse solver, schematic | 241 s |
| KLU solver, schematic | 160 s |
| KLU, Magic's extraction of OTA and branch | 482 s |
| KLU, fingers merged | 316 s |
| KLU, fingers merged, couplings under 0.2 fF to ground | 216 s |

## Documents

- `doc/registers.rst`: the controller's registers, start-up, calibration and test decision.
- `doc/design_review.rst`: the cases found by the design review and what covers each.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the shortest bench of each block at the crossings of the ranges.
