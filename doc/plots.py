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


def worst_sfdr_run(spec):
    """The model_sfdr sample, at any corner, with the lowest calibrated SFDR at 17/128 fs."""
    runs = sorted((spec / "model_sfdr").glob("*_sample_*"))
    if not runs:
        raise SystemExit(f"plots: no model_sfdr samples under {spec / 'model_sfdr'}")
    return min(runs, key=lambda run: figure_of(run / "command.log", "sfdr_cal_17_db"))


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_model(run, out, label):
    """INL before and after, and convergence of one seed."""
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


def plot_spectra(run, out, label):
    """Calibrated spectra of one seed with its lines' switching charges."""
    parameters = dac.Parameters.from_blocks(json.loads((run / "model_parameters.json").read_text()))
    final = np.array(json.loads((run / "coefficients.json").read_text())["final_lsb"])
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1]), sharey=True)
    for axis, tone in zip(axes, figures.SFDR_TONES):
        record, sfdr = figures.calibrated_sfdr(parameters, final, tone)
        static = figure_of(run / "command.log", f"sfdr_static_{tone}_db")
        power = np.abs(np.fft.rfft(record))[1:] ** 2
        level = 10 * np.log10(power / power.max())
        frequency = np.arange(1, level.size + 1) / figures.RECORD
        axis.plot(frequency, level, linewidth=0.5)
        axis.set_title(f"{tone}/128 fs, SFDR {sfdr:.1f} dB ({static:.1f} dB without charges)", fontsize=8)
        axis.set_xlabel("Frequency (fs)")
        axis.set_ylim(-130, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Power (dBc)")
    save(figure, out / "spectrum.png", f"Model with switching charges, {run.name.replace('_', ' ')}, {label}")


def tone_panel(axis, records, title):
    """Spectra of 128-sample tone records, one per corner, with their SFDR in the legend."""
    for corner, (record, sfdr) in records.items():
        power = np.abs(np.fft.rfft(record))[1:] ** 2
        level = 10 * np.log10(power / power.max())
        frequency = np.arange(1, level.size + 1) / record.size
        axis.plot(frequency, level, linewidth=0.7, label=f"{corner}, SFDR {sfdr:.1f} dB")
    axis.set_title(title, fontsize=8)
    axis.set_xlabel("Frequency (fs)")
    axis.set_ylim(-130, 5)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)


def tone_records(spec, bench, samples, log, name):
    """Each corner's period means and SFDR from a tone bench's run folders."""
    records = {}
    for corner in CORNERS:
        run = spec / bench / corner
        records[corner] = (np.loadtxt(run / samples), figure_of(run / log, name))
    return records


def plot_array_tone(spec, out, label, tone_before=None, tone_before_label=None):
    """Uncalibrated 17/128 fs spectra of the array alone and of the whole circuit, at the three corners."""
    panels = [(tone_records(spec, "array_tone", "array_samples.txt", "command.log", "sfdr_array_db"),
               "Array alone (array_tone)")]
    if tone_before:
        panels.append((tone_records(Path(tone_before), "tone", "tone_samples.txt", "post.log", "sfdr_db"),
                       f"Whole circuit, {tone_before_label}"))
    panels.append((tone_records(spec, "tone", "tone_samples.txt", "post.log", "sfdr_db"), "Whole circuit (tone)"))
    figure, axes = plt.subplots(1, len(panels), figsize=(SIZE[0] * len(panels) / 2 + 2, SIZE[1]), sharey=True)
    for axis, (records, title) in zip(axes, panels):
        tone_panel(axis, records, title)
    axes[0].set_ylabel("Power (dBc)")
    save(figure, out / "array_tone.png", f"Extracted core, T and F at the routed delay, nominal devices, {label}")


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


def plot_instants(before, after, out, label, before_label):
    """Each line's switching instants in both directions, before and after the driver redesign."""
    names = [f"T{line}" for line in range(dac.MSB_CELLS)] + [f"F{bit}" for bit in range(dac.FINE_BITS)]
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, path, title in zip(axes, (before, after), (before_label, label)):
        charges = json.loads(Path(path).read_text())
        rise, fall = (np.array(charges[key]) * 1e12 for key in ("rise_instant_s", "fall_instant_s"))
        centre = np.concatenate([rise, fall]).mean()
        axis.plot(rise - centre, "o", markersize=3, label="to OUTN")
        axis.plot(fall - centre, "s", markersize=3, label="to OUTP")
        axis.set_xticks(range(len(names)))
        axis.set_xticklabels(names, rotation=90, fontsize=6)
        axis.set_title(f"{title}, mean {centre:.0f} ps after CLK", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Switching instant less the mean (ps)")
    axes[0].legend(fontsize=7)
    save(figure, out / "instants.png", f"Charge deck, ss_cold seed 1: {before_label} (left), {label} (right)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("label", help="the run that made the figures, printed under each plot")
    parser.add_argument("--spec", default="build/signoff/sylca/spec")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--before", help="charges.json of a charge deck run on the earlier drivers")
    parser.add_argument("--before-label", default="earlier drivers", help="the run that made --before")
    parser.add_argument("--tone-before", help="a spec folder whose tone bench ran on the earlier sample-and-hold")
    parser.add_argument("--tone-before-label", default="earlier sample-and-hold", help="the run that made --tone-before")
    arguments = parser.parse_args()
    spec = Path(arguments.spec)
    out = Path(arguments.out)
    run = worst_model_run(spec)
    print(f"plots: model plots from {run}")
    plot_model(run, out, arguments.label)
    run = worst_sfdr_run(spec)
    print(f"plots: spectra from {run}")
    plot_spectra(run, out, arguments.label)
    plot_transients(spec, out, arguments.label)
    plot_array_tone(spec, out, arguments.label, arguments.tone_before, arguments.tone_before_label)
    if arguments.before:
        after = spec / "model_sfdr" / "ss_cold_sample_1" / "charges.json"
        plot_instants(arguments.before, after, out, arguments.label, arguments.before_label)


if __name__ == "__main__":
    main()
