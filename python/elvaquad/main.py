"""Compile a programme and run it on the real-number model."""

import argparse
import os
import sys

import numpy as np

from elvaquad import compiler, model, response

STEP_FRAMES = 64
RESPONSE_FRAMES = 1024
STEP_NS = 2160.0
FRAME_NS = 1000.0


def model_step(programme, folder, frames, params=None):
    """Model frames for a step from vref - 0.15 V to vref + 0.15 V."""
    rows = model.run(folder, programme, params=params, step_ns=STEP_NS,
                     low=compiler.STEP_LOW, high=compiler.STEP_HIGH,
                     run_ns=STEP_NS + (frames + 1) * FRAME_NS)
    start = response.step_rise(rows[:, 1])
    return rows, start


def ideal_step(programme, inputs):
    """Frame-equation response of the realised H(z) to the recorded inputs.

    Row m holds vout after frame m, which H(z) calls vout[m + 1].
    """
    inputs = np.append(inputs, inputs[-1])
    num = np.array(programme["realised"]["num"])
    den = np.array(programme["realised"]["den"])
    output = np.zeros(len(inputs))
    for k in range(len(inputs)):
        acc = sum(b * inputs[k - n] for n, b in enumerate(num) if k - n >= 0)
        acc -= sum(a * output[k - n] for n, a in enumerate(den[1:], start=1) if k - n >= 0)
        output[k] = acc / den[0]
    return output[1:]


def plot(rows, start, ideal, frequencies, spectrum, programme, folder):
    """Write the step and frequency response plots."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    title = (f"{programme['response']}, f0 = {programme['target']['f0_hz'] / 1e3:g} kHz, "
             f"Q = {programme['target']['q']:g}")
    frames = np.arange(len(rows)) - start
    window = slice(max(start - 2, 0), min(start + STEP_FRAMES, len(rows)))

    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.step(frames[window], ideal[window] * 1e3, where="post", label="ideal H(z)", color="0.6")
    axis.plot(frames[window], rows[window, 3] * 1e3, "o", markersize=3, label="model")
    axis.set_xlabel("frame after the input step")
    axis.set_ylabel("vout - vref (mV)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    step_path = os.path.join(folder, "step.png")
    figure.savefig(step_path, dpi=100)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.6))
    magnitude = 20 * np.log10(np.maximum(np.abs(spectrum), 1e-12))
    axis.semilogx(frequencies[1:] / 1e3, magnitude[1:])
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("|H| (dB)")
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    frequency_path = os.path.join(folder, "frequency.png")
    figure.savefig(frequency_path, dpi=100)
    plt.close(figure)
    return step_path, frequency_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elvaquad.main",
                                     description="Compile a target and run it on the model.")
    parser.add_argument("response", nargs="?", default="lowpass")
    parser.add_argument("--f0", type=float, default=62500.0)
    parser.add_argument("--q", type=float, default=1.0)
    parser.add_argument("--gain", type=float, default=1.0)
    parser.add_argument("--out", default=os.path.join("build", "main"))
    args = parser.parse_args(argv)

    print(f"main: compiling {args.response} f0 = {args.f0:g} Hz, Q = {args.q:g}")
    try:
        programme = compiler.compile_target(args.response, args.f0, args.q, args.gain)
    except compiler.TargetError as error:
        print(f"main: {error}", file=sys.stderr)
        return 2
    print(compiler.report(programme))

    print(f"main: running {RESPONSE_FRAMES} frames on the model (nominal parameters)")
    try:
        rows, start = model_step(programme, args.out, RESPONSE_FRAMES)
        impulse = response.impulse_from_step(rows[:, 3], start,
                                             compiler.STEP_HIGH - compiler.STEP_LOW)
        f0, q = response.natural_frequency(impulse, programme["target"]["fs_hz"])
    except (model.ModelError, response.ResponseError) as error:
        print(f"main: {error}", file=sys.stderr)
        return 1
    ideal = ideal_step(programme, rows[:, 1])
    gain = programme["realised"]["dc_gain"] or 1.0
    full_step = abs(gain) * (compiler.STEP_HIGH - compiler.STEP_LOW)
    window = slice(start, start + 16)
    error = np.max(np.abs(rows[window, 3] - ideal[window])) / full_step * 100
    frequencies, spectrum = response.frequency_response(impulse, programme["target"]["fs_hz"])

    print(f"model f0 = {f0:.1f} Hz, Q = {q:.4f} (realised {programme['realised']['f0_hz']:.1f} Hz, "
          f"{programme['realised']['q']:.4f})")
    print(f"model step error against the realised H(z) = {error:.4f}% of full step over 16 frames")
    for path in plot(rows, start, ideal, frequencies, spectrum, programme, args.out):
        print(f"main: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
