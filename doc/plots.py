"""Datasheet plots from a sign-off run"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import dac  # noqa: E402
import figures  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 3.6)
DPI = 90


def figure_of(log, name):
    """A figure printed by a bench, read from its run log."""
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"plots: {log} prints no {name}")
    return float(found[-1])


def worst_model_run(spec):
    """The ss_cold model sample with the largest calibrated INL."""
    runs = sorted((spec / "model").glob("ss_cold_sample_*"))
    if not runs:
        raise SystemExit(f"plots: no ss_cold model samples under {spec / 'model'}")
    return max(runs, key=lambda run: figure_of(run / "command.log", "inl_cal_lsb"))


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_model(run, out, label):
    """INL before and after, calibrated spectra and convergence of one seed."""
    parameters = dac.Parameters.from_blocks(json.loads((run / "blocks.json").read_text()))
    final = np.array(json.loads((run / "coefficients.json").read_text())["final_lsb"])
    caption = f"Model, {run.name.replace('_', ' ')}, {label}"

    # INL before and after
    codes = np.arange(1024)
    figure, axis = plt.subplots(figsize=SIZE)
    for name, coefficients in (("before calibration", np.zeros(16)), ("after calibration", final)):
        outputs = figures.mean_outputs(parameters, coefficients)
        step = (outputs[-1] - outputs[0]) / 1023
        error = (outputs - outputs[0] - step * codes) / step
        axis.plot(codes, error, linewidth=0.8, label=f"{name}, {np.max(np.abs(error)):.2f} LSB")
    axis.set_xlabel("Code")
    axis.set_ylabel("INL (LSB)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "inl.png", caption)

    # Calibrated spectra
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1]), sharey=True)
    for axis, tone in zip(axes, (17, 57)):
        cycles = tone * figures.RECORD // 128
        record = figures.calibrated_record(parameters, final, spectrum.tone_codes(cycles, figures.RECORD))
        power = np.abs(np.fft.rfft(record))[1:] ** 2
        level = 10 * np.log10(power / power.max())
        frequency = np.arange(1, level.size + 1) / figures.RECORD
        axis.plot(frequency, level, linewidth=0.5)
        axis.set_title(f"{tone}/128 fs, SFDR {spectrum.sfdr_db(record, cycles):.1f} dB", fontsize=9)
        axis.set_xlabel("Frequency (fs)")
        axis.set_ylim(-130, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Power (dBc)")
    save(figure, out / "spectrum.png", caption)

    # Convergence
    history = np.load(run / "coefficient_history.npy") / 512
    step = int(json.loads((run / "coefficients.json").read_text()).get("history_step", 64))
    decisions = np.arange(history.shape[0]) * step
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(decisions, history - final[None, :], linewidth=0.5)
    axis.axhline(0.25, color="k", linewidth=0.6, linestyle="--")
    axis.axhline(-0.25, color="k", linewidth=0.6, linestyle="--")
    axis.axvline(65536, color="0.5", linewidth=0.6)
    axis.set_xlabel("Comparator decisions")
    axis.set_ylabel("h - final (LSB)")
    axis.set_ylim(-3, 3)
    axis.grid(alpha=0.3)
    save(figure, out / "convergence.png", caption)


def plot_transients(spec, out, label):
    """Full-scale step and wake-up at the three corners."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, (clock, output) = measure.read_wrdata(spec / "array_step" / corner / "array_step.txt")
        shown = (time > 20e-9) & (time < 35e-9)
        axis.plot(time[shown] * 1e9, output[shown], linewidth=0.8, label=corner)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("V(OUTP) - V(OUTN) (V)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "step.png", f"array_step bench, extracted core, {label}")

    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, columns = measure.read_wrdata(spec / "wake" / corner / "wake.txt")
        axis.plot(time * 1e9, columns[0] - columns[1], linewidth=0.8, label=corner)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("V(OUTP) - V(OUTN) (V)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "wake.png", f"wake bench, PD falls at 10 ns, {label}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("label", help="the run that made the figures, printed under each plot")
    parser.add_argument("--spec", default="build/signoff/sylca/spec")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    spec = Path(arguments.spec)
    out = Path(arguments.out)
    run = worst_model_run(spec)
    print(f"plots: model plots from {run}")
    plot_model(run, out, arguments.label)
    plot_transients(spec, out, arguments.label)


if __name__ == "__main__":
    main()
