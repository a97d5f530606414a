#!/usr/bin/env python3
"""Datasheet plots from the outputs of a sign-off run and of make bands."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import iq_phase  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
BANDS = ((1.3, "1.3 GHz"), (2.6, "2.6 GHz"))
ALL_BANDS = ((0.65, "0.65 GHz"), *BANDS)
SETTLE_CODES = (0, 16, 9, 7, 31, 9, 2, 3)
RUN_FOLDER = re.compile(r"^(\w+?)_f_lo_ghz_([0-9.]+)$")


def table(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return np.genfromtxt(path, delimiter=",", names=True)


def figure(width=6.4, height=3.6, **options):
    return plt.subplots(figsize=(width, height), dpi=100, constrained_layout=True, **options)


def save(fig, path, run):
    fig.text(0.995, -0.01, run, ha="right", va="top", fontsize=6, color="grey")
    fig.savefig(path, bbox_inches="tight")
    plt.close(fig)
    print(f"wrote {path}")


def states_plot(run_dir, out, run):
    """Phase error and amplitude over the 32 states, every corner, every band."""
    fig, axes = figure(9.6, 4.8, nrows=2, ncols=3, sharex=True)
    for column, (frequency, label) in enumerate(ALL_BANDS):
        for corner in CORNERS:
            data = table(run_dir / "spec/sweep" / f"{corner}_f_lo_ghz_{frequency}" / "phase_table.csv")
            level = 20 * np.log10(data["amplitude_mv"])
            axes[0, column].plot(data["code"], data["error_deg"], marker=".", color=COLOURS[corner], label=corner)
            axes[1, column].plot(data["code"], level - level.mean(), marker=".", color=COLOURS[corner])
        axes[0, column].set_title(label)
        axes[1, column].set_xlabel("code")
    axes[0, 0].set_ylabel("phase error (deg)")
    axes[1, 0].set_ylabel("amplitude (dB from mean)")
    axes[0, 0].legend(fontsize=7, ncol=2)
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    save(fig, out / "states.png", run)


def bands_plot(bands_dir, out, run):
    """RMS phase error and switching phase error across the three bands."""
    points = {}
    for folder in sorted((bands_dir / "spec/sweep").iterdir()):
        match = RUN_FOLDER.match(folder.name)
        if not match or match.group(1) not in CORNERS:
            continue
        data = table(folder / "phase_table.csv")
        points.setdefault(match.group(1), []).append(
            (float(match.group(2)), np.sqrt(np.mean(data["error_deg"] ** 2)),
             np.sqrt(np.mean(data["switch_error_deg"] ** 2))))
    if set(points) != set(CORNERS):
        raise FileNotFoundError(f"{bands_dir}: corners {sorted(set(CORNERS) - set(points))} are missing")

    fig, axes = figure(9.6, 3.2, ncols=3, sharey=True)
    for axis, (low, high) in zip(axes, ((0.5, 0.8), (1.05, 1.55), (2.15, 3.05))):
        for corner in CORNERS:
            rows = sorted(point for point in points[corner] if low <= point[0] <= high)
            frequency = [row[0] for row in rows]
            axis.plot(frequency, [row[1] for row in rows], marker="o", color=COLOURS[corner], label=corner)
            axis.plot(frequency, [row[2] for row in rows], marker="x", linestyle="--", color=COLOURS[corner])
        axis.axhline(3.5, color="grey", linewidth=0.8)
        axis.set_xlabel("LO frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("RMS phase error (deg)")
    axes[0].legend(fontsize=7, title="solid: out, dashed: sign(out)", title_fontsize=7)
    save(fig, out / "bands.png", run)


def settle_plot(run_dir, out, run, corner="tt", frequency=2.6):
    """Output phase through the update sequence, and each update's approach to its final phase."""
    path = run_dir / "spec/settle" / f"{corner}_f_lo_ghz_{frequency}" / "settle.txt"
    wave = iq_phase.read_wave(path, iq_phase.SETTLE_COLUMNS)
    times, phase = iq_phase.phase_track(path, wave["time"], wave["lo"], wave["out"], frequency * 1e9)
    updates = iq_phase.update_times(path, wave)
    start = iq_phase.circular_mean(phase[(times > updates[0] - 1e-9) & (times < updates[0])])
    relative = (iq_phase.wrap(phase - start) + 0.5 * iq_phase.STEP_DEG) % 360.0 - 0.5 * iq_phase.STEP_DEG

    fig, axes = figure(7.2, 3.2, ncols=2)
    axes[0].plot(times * 1e9, relative, ".", markersize=1.5, color="black")
    for moment, code in zip(updates, SETTLE_CODES[1:]):
        axes[0].axvline(moment * 1e9, color="grey", linewidth=0.6, linestyle=":")
        axes[0].annotate(f"{code}", (moment * 1e9, 345), fontsize=7, xytext=(2, 0), textcoords="offset points")
    axes[0].set_xlabel("time (ns)")
    axes[0].set_ylabel("phase from code 0 (deg)")
    axes[0].set_ylim(-10, 360)
    axes[0].set_yticks(range(0, 361, 90))

    ends = list(updates[1:]) + [times[-1]]
    for moment, end, code, previous in zip(updates, ends, SETTLE_CODES[1:], SETTLE_CODES):
        final = iq_phase.circular_mean(phase[(times > end - 1e-9) & (times <= end)])
        span = (times > moment - 1e-9) & (times < moment + 10e-9)
        axes[1].plot((times[span] - moment) * 1e9, iq_phase.wrap(phase[span] - final), linewidth=1,
                     label=f"{previous} to {code}")
    axes[1].axhspan(-2, 2, color="grey", alpha=0.2)
    axes[1].set_xlabel("time from the strobed edge (ns)")
    axes[1].set_ylabel("phase from final (deg)")
    axes[1].set_ylim(-30, 30)
    axes[1].legend(fontsize=6)
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.suptitle(f"code updates, {corner}, {frequency} GHz (phase over the last LO period)", fontsize=9)
    save(fig, out / "settling.png", run)


def array_plot(run_dir, out, run, corner="tt", frequency=2.6, name="array_pattern.png"):
    """Pattern of the four-element array for a few steering angles, and peak to null."""
    folder = run_dir / "spec/model" / f"{corner}_f_lo_ghz_{frequency}" / "model"
    pattern = table(folder / "array_pattern.csv")
    steering = table(folder / "array_steering.csv")

    fig, axes = figure(7.2, 3.2, ncols=2)
    for angle in (0.0, 15.0, 30.0, 45.0, 60.0):
        rows = pattern[np.isclose(pattern["steer_deg"], angle)]
        axes[0].plot(rows["theta_deg"], np.maximum(rows["level_db"], -50), linewidth=1, label=f"{angle:.0f} deg")
    axes[0].set_xlabel("angle (deg)")
    axes[0].set_ylabel("array factor (dB from peak)")
    axes[0].set_ylim(-50, 2)
    axes[0].legend(fontsize=7, title="steered to", title_fontsize=7)
    axes[1].plot(steering["steer_deg"], np.minimum(steering["peak_to_null_db"], 80), color="black", linewidth=1)
    axes[1].set_xlabel("steering angle (deg)")
    axes[1].set_ylabel("peak to deepest null (dB)")
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.suptitle(f"channel model, {corner}, {frequency} GHz", fontsize=9)
    save(fig, out / name, run)


def agreement_plot(run_dir, out, run):
    """Per-state phase error of the model against the transistors at typical."""
    fig, axes = figure(7.2, 3.0, ncols=2, sharey=True)
    for axis, (frequency, label) in zip(axes, BANDS):
        data = table(run_dir / "spec/model" / f"tt_f_lo_ghz_{frequency}" / "agreement.csv")
        axis.plot(data["code"], data["transistor_error_deg"], marker=".", color="black", label="transistors, out")
        axis.plot(data["code"], data["model_error_deg"], marker="x", color="tab:red", label="model, out")
        axis.plot(data["code"], data["transistor_switch_error_deg"], linestyle="--", color="grey",
                  label="transistors, sign(out)")
        axis.plot(data["code"], data["model_switch_error_deg"], linestyle="--", color="tab:orange",
                  label="model, sign(out)")
        axis.set_title(f"tt, {label}", fontsize=9)
        axis.set_xlabel("code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("phase error (deg)")
    axes[0].legend(fontsize=6)
    save(fig, out / "model_agreement.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="sign-off output folder, build/signoff/phase_rotator")
    parser.add_argument("--bands", type=Path, required=True, help="output folder of make bands")
    parser.add_argument("--third-band", type=Path, required=True,
                        help="output folder of the third band's model runs, build/third_band_model")
    parser.add_argument("--label", required=True, help="the runs that made the data, printed on each plot")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    try:
        states_plot(arguments.run, arguments.out, arguments.label)
        bands_plot(arguments.bands, arguments.out, arguments.label)
        settle_plot(arguments.run, arguments.out, arguments.label)
        array_plot(arguments.run, arguments.out, arguments.label)
        array_plot(arguments.third_band, arguments.out, arguments.label, frequency=0.65,
                   name="array_pattern_third_band.png")
        agreement_plot(arguments.run, arguments.out, arguments.label)
    except (OSError, ValueError, iq_phase.WaveError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
