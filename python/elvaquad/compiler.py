"""Elvaquad coefficient compiler.

The target H(z) is the step-invariant (zero-order hold) transform of the
analog prototype, with poles matched by z = exp(sT).  Its step response equals
the prototype's at every sampling instant, and its numerator has exactly the
form that the frame equations realise: no direct term for a lowpass or a
bandpass (the loop delays vin by one frame) and a direct term of -I/B for a
highpass.  Prototypes, with w0 = 2 pi f0:

    lowpass    gain w0^2 / (s^2 + (w0/Q) s + w0^2)
    bandpass   gain (w0/Q) s / (s^2 + (w0/Q) s + w0^2)
    highpass  -gain s^2 / (s^2 + (w0/Q) s + w0^2)

The highpass is inverting because the I capacitor's charge enters integrator 2
with a negative sign, and its passband gain I/B can only be 1, 1/3, ... 1/15.
"""

import argparse
import json
import sys

import numpy as np

from elvaquad import frame

RESPONSES = ("lowpass", "bandpass", "highpass")
STEP_SAMPLES = 64
STEP_LIMIT_PCT = 0.5
REFUSE_LIMIT_PCT = 2.0
SWING_LIMIT = 0.35
STEP_LOW = -0.15
STEP_HIGH = 0.15
CODE_MAX = 255

ADDRESS = {"A": 0x0, "C": 0x1, "F1": 0x2, "F2": 0x3, "G": 0x4, "H": 0x5, "J": 0x6}
ADDR_SIGN = 0x7
ADDR_ARRAY = 0x8
ADDR_MODE = 0x9
ADDR_CONTROL = 0xA

# Branch order of the code matrix, and the signs that never change
ORDER = frame.BRANCHES
FIXED_NEGATIVE = {"A": False, "C": True, "F1": True, "F2": True, "H": False, "J": True}


class TargetError(ValueError):
    """A target that the biquad cannot realise."""


def analog_step(response, f0, q, gain, times):
    """Step response of the analog prototype at the given times."""
    w0 = 2 * np.pi * f0
    root = np.sqrt(complex((w0 / q) ** 2 - 4 * w0 ** 2))
    poles = np.array([(-w0 / q + root) / 2, (-w0 / q - root) / 2])
    if response == "lowpass":
        numerator = lambda s: gain * w0 ** 2
    elif response == "bandpass":
        numerator = lambda s: gain * (w0 / q) * s
    else:
        numerator = lambda s: -gain * s ** 2
    dc = numerator(0.0) / w0 ** 2
    y = np.full(len(times), complex(dc))
    for index, pole in enumerate(poles):
        other = poles[1 - index]
        residue = numerator(pole) / (pole * (pole - other))
        y += residue * np.exp(pole * times)
    return y.real, poles


def target(response, f0, q, gain, fs, samples=STEP_SAMPLES):
    """Target numerator, denominator (z^-1) and step response."""
    # Move off the double pole at Q = 0.5, where the residues are singular
    if abs(q - 0.5) < 1e-6:
        q = 0.5 + 1e-6
    times = np.arange(samples) / fs
    step, poles = analog_step(response, f0, q, gain, times)
    z = np.exp(poles / fs)
    den = np.array([1.0, -(z[0] + z[1]).real, (z[0] * z[1]).real])
    impulse = np.diff(np.concatenate([[0.0], step]))
    num = np.convolve(den, impulse)[:3]
    return num, den, step


def simulate(k, samples=STEP_SAMPLES, low=0.0, high=1.0):
    """Run the frame equations for arrays of coefficients and an input step.

    The input is low before frame 0 and high from frame 0, and both integrators
    start from their steady state at the low input.  Returns v1 and vout with
    one row a programme and one column a sample.
    """
    a, c, f1, f2, g, hj, i = (np.atleast_1d(k[name]).astype(float)
                              for name in ("a", "c", "f1", "f2", "g", "hj", "i"))
    v1, vout = dc_levels(k)
    v1 = np.atleast_1d(v1) * low
    vout = np.atleast_1d(vout) * low
    v1_out = np.empty((len(a), samples))
    vout_out = np.empty((len(a), samples))
    previous = low
    for index in range(samples):
        v1, vout = ((1 - f1) * v1 + c * vout + g * previous,
                    (1 - f2) * vout + a * v1 + hj * previous - i * (high - previous))
        previous = high
        v1_out[:, index] = v1
        vout_out[:, index] = vout
    return v1_out, vout_out


def dc_levels(k):
    """Steady v1 and vout for a unit input."""
    a, c, f1, f2, g, hj = (np.atleast_1d(k[name]).astype(float)
                           for name in ("a", "c", "f1", "f2", "g", "hj"))
    det = f1 * f2 - a * c
    with np.errstate(divide="ignore", invalid="ignore"):
        v1 = (g * f2 + c * hj) / det
        vout = (f1 * hj + a * g) / det
    return v1, vout


def coefficient_arrays(codes, kd, kb, g_negative, hold_i):
    """Signed coefficients for a matrix of codes (one row a programme)."""
    d_pf = frame.array_pf(kd)
    b_pf = frame.array_pf(kb)
    column = {name: codes[:, index] / frame.CODE_FULL_SCALE for index, name in enumerate(ORDER)}
    g_sign = np.where(g_negative, -1.0, 1.0)
    return {
        "a": column["A"] / b_pf,
        "c": -column["C"] / d_pf,
        "f1": column["F1"] / d_pf,
        "f2": column["F2"] / b_pf,
        "g": g_sign * column["G"] / d_pf,
        "hj": (column["H"] - column["J"]) / b_pf,
        "i": np.zeros_like(b_pf) if hold_i else frame.I_PF / b_pf,
    }


def score(codes, kd, kb, g_negative, hold_i, reference, full_step):
    """Step error in % of full step, and the worst swing of v1 and vout in volts."""
    k = coefficient_arrays(codes, kd, kb, g_negative, hold_i)
    _, vout = simulate(k)
    error = np.max(np.abs(vout - reference), axis=1) / full_step * 100
    v1_swing, vout_swing = simulate(k, low=STEP_LOW, high=STEP_HIGH)
    swing = np.maximum(np.max(np.abs(v1_swing), axis=1), np.max(np.abs(vout_swing), axis=1))
    v1_dc, vout_dc = dc_levels(k)
    swing = np.maximum(swing, np.maximum(np.abs(v1_dc), np.abs(vout_dc)) * STEP_HIGH)
    error = np.where(np.isfinite(error), error, np.inf)
    swing = np.where(np.isfinite(swing), swing, np.inf)
    return error, swing


def cost(error, swing):
    # Keep the swing inside the output range where any programme can
    return error + np.where(swing > SWING_LIMIT, 1000.0, 0.0)


def starting_points(response, num, den, gain, hold_i):
    """Rounded codes for every array pair and every A code, with F1 idle."""
    d1, d2 = den[1], den[2]
    b1, b2 = num[1], num[2]
    if response == "highpass":
        b_pf = 1.0 / gain
        kb_choices = [int(round((b_pf - 1) / 2))]
    else:
        kb_choices = list(range(8))
    kb, kd, a_code = np.meshgrid(np.array(kb_choices), np.arange(8), np.arange(1, CODE_MAX + 1),
                                 indexing="ij")
    kb, kd, a_code = kb.ravel(), kd.ravel(), a_code.ravel()
    b_pf = frame.array_pf(kb)
    d_pf = frame.array_pf(kd)
    i = np.zeros_like(b_pf) if hold_i else frame.I_PF / b_pf
    scale = frame.CODE_FULL_SCALE

    f2 = 2.0 + d1
    loop = 1.0 + d1 + d2
    a = a_code / scale / b_pf
    c = loop / a
    hj = b1 - i * 2.0
    g = (b2 + hj + i) / a

    codes = np.zeros((len(kb), len(ORDER)))
    codes[:, ORDER.index("A")] = a_code
    codes[:, ORDER.index("C")] = np.round(c * scale * d_pf)
    codes[:, ORDER.index("F2")] = np.round(f2 * scale * b_pf)
    codes[:, ORDER.index("G")] = np.round(np.abs(g) * scale * d_pf)
    codes[:, ORDER.index("H")] = np.round(np.maximum(hj, 0) * scale * b_pf)
    codes[:, ORDER.index("J")] = np.round(np.maximum(-hj, 0) * scale * b_pf)
    keep = np.all(codes <= CODE_MAX, axis=1) & (codes[:, ORDER.index("C")] >= 1) \
        & (codes[:, ORDER.index("F2")] >= 1)
    return codes[keep].astype(int), kd[keep], kb[keep], (g < 0)[keep]


def refine(codes, kd, kb, g_negative, hold_i, reference, full_step, rounds=40):
    """Greedy search of single-code moves from one starting programme."""
    moves = [(index, delta) for index in range(len(ORDER)) for delta in (-3, -2, -1, 1, 2, 3)]
    best = codes.copy()
    error, swing = score(best[None, :], np.array([kd]), np.array([kb]), np.array([g_negative]),
                         hold_i, reference, full_step)
    best_cost = cost(error, swing)[0]
    for _ in range(rounds):
        trial = np.repeat(best[None, :], len(moves), axis=0)
        for row, (index, delta) in enumerate(moves):
            trial[row, index] += delta
        valid = np.all((trial >= 0) & (trial <= CODE_MAX), axis=1)
        trial = trial[valid]
        count = len(trial)
        error, swing = score(trial, np.full(count, kd), np.full(count, kb),
                             np.full(count, g_negative), hold_i, reference, full_step)
        trial_cost = cost(error, swing)
        pick = int(np.argmin(trial_cost))
        if trial_cost[pick] >= best_cost:
            break
        best, best_cost = trial[pick], trial_cost[pick]
    return best, best_cost


def check_target(response, f0, q, gain, fs):
    if response not in RESPONSES:
        raise TargetError(f"unknown response type '{response}', expected one of {', '.join(RESPONSES)}")
    for name, value in (("f0", f0), ("Q", q), ("gain", gain), ("fs", fs)):
        if not np.isfinite(value) or value <= 0:
            raise TargetError(f"{name} must be a positive number, got {value}")
    if not fs / 200 <= f0 <= fs / 4:
        raise TargetError(f"f0 = {f0:g} Hz is outside Fs/200 to Fs/4 ({fs / 200:g} to {fs / 4:g} Hz)")
    if q > 20:
        raise TargetError(f"Q = {q:g} is above 20, which the 8-bit damping codes can't hold")
    if response == "highpass":
        b_pf = 1.0 / gain
        if abs(b_pf - round(b_pf)) > 1e-6 or round(b_pf) not in [frame.array_pf(k) for k in range(8)]:
            raise TargetError(f"highpass gain {gain:g} is not I/B for an array code; "
                              "use 1, 1/3, 1/5, 1/7, 1/9, 1/11, 1/13 or 1/15")


def compile_target(response, f0, q, gain=1.0, fs=1e6):
    """Branch codes, signs, arrays and the realised transfer for a target."""
    check_target(response, f0, q, gain, fs)
    hold_i = response != "highpass"
    num_t, den_t, reference = target(response, f0, q, gain, fs)
    full_step = abs(gain)

    codes, kd, kb, g_negative = starting_points(response, num_t, den_t, gain, hold_i)
    if len(codes) == 0:
        raise TargetError("no programme fits 8-bit codes for this target")
    error, swing = score(codes, kd, kb, g_negative, hold_i, reference, full_step)
    order = np.argsort(cost(error, swing))[:24]

    best = None
    for index in order:
        refined, refined_cost = refine(codes[index], kd[index], kb[index], g_negative[index],
                                       hold_i, reference, full_step)
        if best is None or refined_cost < best[0]:
            best = (refined_cost, refined, int(kd[index]), int(kb[index]), bool(g_negative[index]))
    _, best_codes, best_kd, best_kb, best_g_negative = best

    programme = {
        "codes": {name: int(best_codes[index]) for index, name in enumerate(ORDER)},
        "signs": {name: (best_g_negative if name == "G" else FIXED_NEGATIVE[name]) for name in ORDER},
        "kd": best_kd,
        "kb": best_kb,
        "hold_i": hold_i,
    }
    return realise(programme, response, f0, q, gain, fs, num_t, den_t, reference)


def realise(programme, response, f0, q, gain, fs, num_t, den_t, reference):
    """Add the realised transfer, its figures and the register words to a programme."""
    k = frame.coefficients(programme["codes"], programme["signs"], programme["kd"],
                           programme["kb"], programme["hold_i"])
    num, den = frame.transfer(k)
    f0_real, q_real = frame.poles_to_f0_q(den, fs)
    arrays = {name: np.array([value]) for name, value in k.items()}
    _, vout = simulate(arrays)
    error = float(np.max(np.abs(vout[0] - reference)) / abs(gain) * 100)
    v1_swing, vout_swing = simulate(arrays, low=STEP_LOW, high=STEP_HIGH)
    if error > REFUSE_LIMIT_PCT:
        raise TargetError(f"the best programme misses the target step by {error:.2f}% of full step")
    result = dict(programme)
    result.update({
        "response": response,
        "target": {"f0_hz": f0, "q": q, "gain": gain, "fs_hz": fs,
                   "num": num_t.tolist(), "den": den_t.tolist()},
        "realised": {"num": num.tolist(), "den": den.tolist(), "f0_hz": float(f0_real),
                     "q": float(q_real), "dc_gain": float(num.sum() / den.sum()),
                     "pole_radius": float(np.max(np.abs(np.roots(den))))},
        "step_error_pct": error,
        "step_samples": STEP_SAMPLES,
        "peak_v1": float(np.max(np.abs(v1_swing))),
        "peak_vout": float(np.max(np.abs(vout_swing))),
        "registers": register_words(programme),
    })
    return result


def register_words(programme):
    """Programme register words as (address, value), in write order."""
    words = [(ADDRESS[name], programme["codes"][name]) for name in ORDER]
    signs = sum(1 << ADDRESS[name] for name in ORDER if programme["signs"][name])
    words.append((ADDR_SIGN, signs))
    words.append((ADDR_ARRAY, (programme["kb"] << 4) | programme["kd"]))
    words.append((ADDR_MODE, int(programme["hold_i"])))
    return [{"address": address, "value": value} for address, value in words]


def host_include(result):
    """Register writes for the step bench host, one task call a word."""
    lines = [f"    // {result['response']}, f0 = {result['target']['f0_hz']:g} Hz, "
             f"Q = {result['target']['q']:g}, gain = {result['target']['gain']:g}"]
    for word in result["registers"]:
        lines.append(f"    write_register(4'h{word['address']:X}, 8'h{word['value']:02X});")
    return "\n".join(lines) + "\n"


def polynomial(coefficients):
    terms = []
    for power, value in enumerate(coefficients):
        terms.append(f"{value + 0.0:+.6f}" + (f" z^-{power}" if power else ""))
    return " ".join(terms)


def report(result):
    realised = result["realised"]
    lines = [f"{result['response']} f0 = {result['target']['f0_hz']:g} Hz, Q = {result['target']['q']:g}, "
             f"gain = {result['target']['gain']:g}, Fs = {result['target']['fs_hz']:g} Hz"]
    lines.append("branch  code  sign")
    for name in ORDER:
        sign = "-" if result["signs"][name] else "+"
        lines.append(f"{name:<6}  {result['codes'][name]:>4}  {sign}")
    lines.append(f"kd = {result['kd']} ({frame.array_pf(result['kd']):g} pF), "
                 f"kb = {result['kb']} ({frame.array_pf(result['kb']):g} pF), hold_i = {int(result['hold_i'])}")
    lines.append("registers: " + " ".join(f"{w['address']:X}:{w['value']:02X}" for w in result["registers"]))
    lines.append(f"target   num {polynomial(result['target']['num'])}")
    lines.append(f"target   den {polynomial(result['target']['den'])}")
    lines.append(f"realised num {polynomial(realised['num'])}")
    lines.append(f"realised den {polynomial(realised['den'])}")
    lines.append(f"realised f0 = {realised['f0_hz']:.1f} Hz, Q = {realised['q']:.4f}, "
                 f"DC gain = {realised['dc_gain']:.5f}")
    lines.append(f"step error = {result['step_error_pct']:.3f}% of full step over {result['step_samples']} samples")
    lines.append(f"peak v1 = {result['peak_v1']:.3f} V, peak vout = {result['peak_vout']:.3f} V "
                 f"from vref for a {STEP_LOW:+.2f} V to {STEP_HIGH:+.2f} V step")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elvaquad.compiler",
                                     description="Compile an Elvaquad biquad target to register words.")
    parser.add_argument("response", help="lowpass, bandpass or highpass")
    parser.add_argument("--f0", type=float, required=True, help="natural frequency in Hz")
    parser.add_argument("--q", type=float, required=True, help="quality factor")
    parser.add_argument("--gain", type=float, default=1.0, help="passband gain (default 1)")
    parser.add_argument("--fs", type=float, default=1e6, help="sample rate in Hz (default 1e6)")
    parser.add_argument("--json", help="write the full result to this file")
    parser.add_argument("--svh", help="write register writes for the step bench host to this file")
    args = parser.parse_args(argv)

    try:
        result = compile_target(args.response, args.f0, args.q, args.gain, args.fs)
    except TargetError as error:
        print(f"elvaquad.compiler: {error}", file=sys.stderr)
        return 2

    print(report(result))
    if result["step_error_pct"] > STEP_LIMIT_PCT:
        print(f"warning: step error above {STEP_LIMIT_PCT}% of full step", file=sys.stderr)
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(result, handle, indent=2)
            handle.write("\n")
    if args.svh:
        with open(args.svh, "w") as handle:
            handle.write(host_include(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
