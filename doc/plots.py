#!/usr/bin/env python3
"""Datasheet plots from the benches' run folders."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import noise, sparam, steps  # noqa: E402
from measure.spice_data import DataError, read_wrdata  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLORS = {"typical": "k", "slow_cold": "tab:blue", "slow_hot": "tab:red",
          "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
BAND_GHZ = (26, 43)
S21_LIMIT_DB = 10
S11_LIMIT_DB = -7
NOISE_LIMIT_DB = 6.5
STEP_LIMIT_DB = 1
UNIT_STEP_LIMIT_DB = 2
MU_LIMIT = 1
THRESHOLD = 0.25
DPI = 90

# Self-test compare steps: code and the side of the threshold a good array reads
SELFTEST_STEPS = {
    3: ("zero", "below"),
    4: ("-3+2+1", "below"),
    5: ("-6+3+2+1", "below"),
    6: ("+3-2-1", "below"),
    7: ("+6-3-2-1", "below"),
    8: ("+3-2", "above"),
    9: ("1", "above"),
    10: ("2", "above"),
    11: ("3", "above"),
    12: ("6", "above"),
}
SELFTEST_LINE = re.compile(r"^(reading_one_mv|reading_mv_\S*|decision_\S*)\s*=(.*)$")


def corner_folder(runs, bench, corner):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder}: no such run folder")
    return folder


def read_selftest(path):
    """Unit-1 reading in mV and {step: (reading in mV, decision)} from a self-test run.log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = SELFTEST_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {name} is not finite")
        if name != "reading_one_mv":
            suffix = name.rsplit("_", 1)[1]
            if not suffix.isdigit() or int(suffix) not in SELFTEST_STEPS:
                raise DataError(f"{path}:{number}: {name} is not a compare step (3 to 12)")
        if name in values:
            raise DataError(f"{path}:{number}: {name} twice")
        values[name] = value

    # Check every step and the unit-1 reading
    if "reading_one_mv" not in values:
        raise DataError(f"{path}: no reading_one_mv")
    reading_one = values["reading_one_mv"]
    if reading_one <= 0:
        raise DataError(f"{path}: reading_one_mv is {reading_one:g}, the threshold needs a positive reading")
    missing = [name for step in SELFTEST_STEPS for name in (f"reading_mv_{step}", f"decision_{step}")
               if name not in values]
    if missing:
        raise DataError(f"{path}: missing {', '.join(missing)}")
    results = {}
    for step in SELFTEST_STEPS:
        decision = values[f"decision_{step}"]
        if decision not in (0, 1):
            raise DataError(f"{path}: decision_{step} is {decision:g}, not 0 or 1")
        results[step] = (values[f"reading_mv_{step}"], int(decision))
    return reading_one, results


def add_footnote(figure, text):
    figure.text(0.01, 0.012, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, output):
    figure.tight_layout(rect=(0, 0.045, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"plots: {output} ({Path(output).stat().st_size // 1024} kB)")


def band_shade(axis):
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)


def band_limit(axis, value, style):
    axis.hlines(value, *BAND_GHZ, color="k", lw=1, ls=style, zorder=3)


def load_sparam(runs, corners):
    data = {}
    for corner in corners:
        frequency, s = sparam.mixed_mode(sparam.single_ended(corner_folder(runs, "sparam", corner)))
        data[corner] = (frequency / 1e9, s)
        print(f"plots: sparam {corner}, {len(frequency)} points")
    return data


def load_noise(runs, corners):
    data = {}
    for corner in corners:
        folder = corner_folder(runs, "noise", corner)
        frequency, (density,) = read_wrdata(folder / "noise_in.txt", 1, complex_values=False)
        data[corner] = (frequency / 1e9, noise.noise_figure_db(density))
        print(f"plots: noise {corner}, {len(frequency)} points")
    return data


def load_steps(runs, names):
    data = {}
    for name in names:
        data[name] = steps.read_codes(corner_folder(runs, "steps", name) / "steps.txt")
    print(f"plots: steps, {len(names)} runs")
    return data


def load_selftest(runs, corners):
    data = {}
    for corner in corners:
        reading_one, results = read_selftest(corner_folder(runs, "selftest", corner) / "run.log")
        data[corner] = (reading_one, results)
        wrong = [step for step, (_, decision) in results.items()
                 if decision != (SELFTEST_STEPS[step][1] == "above")]
        print(f"plots: selftest {corner}, unit-1 reading {reading_one:g} mV, "
              f"decisions off their side: {wrong or 'none'}")
    return data


def plot_sparam(data, output, footnote):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(6, 3.6), sharex=True)
    for corner, (ghz, s) in data.items():
        gain_axis.plot(ghz, sparam.db(s[:, 1, 0]), color=COLORS[corner], lw=1)
        match_axis.plot(ghz, sparam.db(s[:, 0, 0]), color=COLORS[corner], lw=1, label=corner)
    for axis in (gain_axis, match_axis):
        band_shade(axis)
        axis.set_xlim(1, 100)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(alpha=0.4)
    band_limit(gain_axis, S21_LIMIT_DB, "--")
    band_limit(match_axis, S11_LIMIT_DB, "--")
    gain_axis.set_ylim(-20, 30)
    match_axis.set_ylim(-30, 0)
    gain_axis.set_ylabel("S21, RFIN to OUTP-OUTN (dB)")
    match_axis.set_ylabel("S11 (dB)")
    match_axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("S21 and S11 at w = 12, every corner", fontsize=9)
    add_footnote(figure, footnote)
    save(figure, output)


def plot_stability(data, output, footnote):
    figure, (output_axis, mu_axis) = plt.subplots(1, 2, figsize=(6, 3.6), sharex=True)
    for corner, (ghz, s) in data.items():
        output_axis.plot(ghz, sparam.db(s[:, 1, 1]), color=COLORS[corner], lw=1, label=corner)
        mu_axis.plot(ghz, sparam.mu_factor(s), color=COLORS[corner], lw=1)
    for axis in (output_axis, mu_axis):
        band_shade(axis)
        axis.set_xlim(1, 100)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(alpha=0.4)
    mu_axis.axhline(MU_LIMIT, color="k", lw=1, ls="--")
    output_axis.set_ylabel("S22 differential (dB)")
    mu_axis.set_ylabel("Stability factor mu")
    output_axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("Output match and stability at w = 12, every corner", fontsize=9)
    add_footnote(figure, footnote)
    save(figure, output)


def plot_noise(data, output, footnote):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, (ghz, figure_db) in data.items():
        axis.plot(ghz, figure_db, color=COLORS[corner], lw=1.2, label=corner)
    axis.axhline(NOISE_LIMIT_DB, color="k", lw=1, ls="--")
    axis.set_xlim(*BAND_GHZ)
    axis.set_ylim(0, 8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_title("Noise figure, 290 K source, every corner", fontsize=9)
    axis.grid(alpha=0.4)
    axis.legend(fontsize=7, loc="lower right", ncol=3)
    add_footnote(figure, footnote)
    save(figure, output)


def step_curves(gains):
    """Signed weights, gain error against 20log10(|w|/12) in dB and phase in degrees."""
    weights = [w for w in range(-steps.MAXIMUM, steps.MAXIMUM + 1) if w != 0]
    errors = []
    phases = []
    for w in weights:
        sign = 1 if w > 0 else -1
        relative = abs(gains[w] / gains[sign * steps.MAXIMUM])
        errors.append(20 * math.log10(relative) - 20 * math.log10(abs(w) / steps.MAXIMUM))
        phases.append(math.degrees(np.angle(sign * gains[w] / gains[steps.MAXIMUM])))
    return np.array(weights), np.array(errors), np.array(phases)


def plot_steps(corners, samples, output, footnote):
    figure, (error_axis, phase_axis) = plt.subplots(1, 2, figsize=(6, 3.6), sharex=True)

    # Draw the samples first so that the corners stay on top
    for gains in samples.values():
        weights, errors, phases = step_curves(gains)
        for axis, values in ((error_axis, errors), (phase_axis, phases)):
            for side in (weights < 0, weights > 0):
                axis.plot(weights[side], values[side], color="0.6", lw=0.6, alpha=0.5)
    for corner, gains in corners.items():
        weights, errors, phases = step_curves(gains)
        for axis, values in ((error_axis, errors), (phase_axis, phases)):
            for side, label in ((weights < 0, None), (weights > 0, corner)):
                axis.plot(weights[side], values[side], ".-", color=COLORS[corner], lw=0.9,
                          markersize=4, label=label if axis is error_axis else None)

    # Draw the limits, 2 dB for |w| = 1 and 1 dB above
    for sign in (1, -1):
        for edge in (1, -1):
            error_axis.hlines(edge * STEP_LIMIT_DB, sign * 1.5, sign * 12.5, color="k", lw=1, ls="--")
            error_axis.hlines(edge * UNIT_STEP_LIMIT_DB, sign * 0.6, sign * 1.4, color="k", lw=1, ls="--")
    error_axis.set_ylim(-2.5, 2.5)
    error_axis.set_ylabel("Gain relative to maximum\nless 20log10(|w|/12) (dB)")
    phase_axis.set_ylabel("Phase of sign(w) G(w) / G(12) (deg)")
    for axis in (error_axis, phase_axis):
        axis.set_xlim(-12.8, 12.8)
        axis.set_xticks(range(-12, 13, 4))
        axis.set_xlabel("Weight w")
        axis.grid(alpha=0.4)
    error_axis.legend(fontsize=6.5, loc="lower left", ncol=2)
    figure.suptitle("Gain steps at 35 GHz, every corner", fontsize=9)
    add_footnote(figure, footnote)
    save(figure, output)


def plot_selftest(data, output, footnote):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    positions = list(SELFTEST_STEPS)

    # Shade the side of the threshold that a good array never reads
    top, bottom = 100, -0.1
    for step, (_, side) in SELFTEST_STEPS.items():
        low, high = (THRESHOLD, top) if side == "below" else (bottom, THRESHOLD)
        axis.fill_between([step - 0.5, step + 0.5], low, high, color="mistyrose", lw=0, zorder=0)
    axis.axhline(THRESHOLD, color="k", lw=1, ls="--", zorder=1)

    # Offset the corners sideways, filled where the comparator read above
    offsets = np.linspace(-0.24, 0.24, len(data))
    for offset, (corner, (reading_one, results)) in zip(offsets, data.items()):
        ratios = np.array([results[step][0] / reading_one for step in positions])
        above = np.array([results[step][1] == 1 for step in positions])
        x = np.array(positions) + offset
        axis.scatter(x[above], ratios[above], s=18, color=COLORS[corner], zorder=3,
                     label=f"{corner}, {reading_one:.3g} mV")
        axis.scatter(x[~above], ratios[~above], s=18, facecolors="none", edgecolors=COLORS[corner],
                     linewidths=1, zorder=3)
    axis.set_yscale("symlog", linthresh=0.01, linscale=0.5)
    axis.set_ylim(bottom, top)
    axis.set_xlim(2.5, 12.5)
    axis.set_xticks(positions)
    axis.set_xticklabels([f"{step}\n{SELFTEST_STEPS[step][0]}" for step in positions], fontsize=6.5)
    axis.set_xlabel("Compare step and code", fontsize=8)
    axis.set_ylabel("Reading / unit-1 reading")
    axis.grid(alpha=0.4, axis="y")
    axis.legend(fontsize=6.5, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=len(data),
                handletextpad=0.1, columnspacing=0.8, frameon=False)
    figure.suptitle("Self-test readings against the threshold, a quarter of the unit-1 reading",
                    fontsize=9)
    axis.text(0.01, 0.97, "filled: read above\nshaded: never read by a good array", transform=axis.transAxes,
              fontsize=6.5, ha="left", va="top", color="0.3")
    add_footnote(figure, footnote)
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with one run folder a bench, as signoff leaves it (spec/)")
    parser.add_argument("--run", required=True, help="where the runs come from, for the footnotes")
    parser.add_argument("--label", default="Schematic blocks with the extracted VGA array")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corner folders")
    parser.add_argument("--samples", type=int, default=20, help="typical_sample_N folders of the steps bench")
    parser.add_argument("--output", default="doc/plots")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    corners = [corner for corner in args.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in COLORS]
    if unknown or not corners:
        parser.error(f"corners must be among {', '.join(CORNERS)}")
    output = Path(args.output)

    # Read every run before drawing, so that a bad run leaves no plot behind
    try:
        sparam_data = load_sparam(runs, corners)
        noise_data = load_noise(runs, corners)
        step_data = load_steps(runs, corners)
        sample_data = load_steps(runs, [f"typical_sample_{index}" for index in range(1, args.samples + 1)])
        selftest_data = load_selftest(runs, corners)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # Draw
    output.mkdir(parents=True, exist_ok=True)
    note = f"{args.label}. {args.run}."
    plot_sparam(sparam_data, output / "sparam.png", note)
    plot_stability(sparam_data, output / "stability.png", note)
    plot_noise(noise_data, output / "noise.png", note)
    sample_note = f"grey: {args.samples} mismatch samples at typical. " if args.samples else ""
    plot_steps(step_data, sample_data, output / "steps.png", f"{args.label}, {sample_note}{args.run}.")
    plot_selftest(selftest_data, output / "selftest.png",
                  f"{args.label}, whole element on transistors, 0 dBm tone. {args.run}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
