#!/usr/bin/env python3
"""Whole-band table of the sweep figures, from the run folders of signoff sim."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import iq_phase  # noqa: E402

COLUMNS = {
    "states_on_target": ("states", "{:.0f}"),
    "phase_rms_deg": ("phase deg", "{:.2f}"),
    "switch_phase_rms_deg": ("switch deg", "{:.2f}"),
    "amplitude_rms_db": ("ampl dB", "{:.2f}"),
    "step_dev_deg": ("step deg", "{:.2f}"),
    "swing_mvpp": ("swing mVpp", "{:.0f}"),
    "idd_ma": ("idd mA", "{:.2f}"),
}
RUN = re.compile(r"^(?P<corner>[a-z_]+?)_f_lo_ghz_(?P<f>[0-9.]+)(?:_sample_(?P<sample>\d+))?$")


def limits(configs):
    """Bars of the sweep rows: figure -> list of (bound, value, corners or None)."""
    bars = {}
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for row in data.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench != "sweep" or row.get("stretch") or row.get("samples"):
                continue
            for bound in ("min", "max"):
                if bound in row:
                    bars.setdefault(figure, []).append((bound, row[bound], row.get("corners")))
    return bars


def misses(figures, corner, bars):
    failed = []
    for figure, rows in bars.items():
        for bound, value, corners in rows:
            if corners is not None and corner not in corners:
                continue
            measured = figures[figure]
            if (bound == "min" and measured < value) or (bound == "max" and measured > value):
                failed.append(figure)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="band_table.py")
    parser.add_argument("runs", help="the sweep bench's folder of runs, one folder a corner and frequency")
    parser.add_argument("--limits", nargs="+", required=True, help="configurations whose sweep rows mark misses")
    arguments = parser.parse_args(argv)

    bars = limits(arguments.limits)
    folders = sorted(path for path in Path(arguments.runs).iterdir() if path.is_dir() and RUN.match(path.name))
    if not folders:
        print(f"band_table: no runs in {arguments.runs}", file=sys.stderr)
        return 1

    header = ["corner", "GHz", "sample"] + [label for label, _ in COLUMNS.values()] + ["misses"]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    status = 0
    for folder in sorted(folders, key=lambda path: (RUN.match(path.name)["corner"],
                                                     float(RUN.match(path.name)["f"]),
                                                     int(RUN.match(path.name)["sample"] or 0))):
        match = RUN.match(folder.name)
        frequency = float(match["f"]) * 1e9
        try:
            states = [iq_phase.measure_state(folder / f"state_{code:02d}.txt", frequency)
                      for code in range(iq_phase.STATES)]
        except iq_phase.WaveError as error:
            print(f"| {match['corner']} | {match['f']} | {match['sample'] or '-'} | not measured: {error} |")
            status = 1
            continue
        figures, _, _ = iq_phase.sweep_figures(states)
        cells = [fmt.format(figures[name]) for name, (_, fmt) in COLUMNS.items()]
        failed = misses(figures, match["corner"], bars)
        print(f"| {match['corner']} | {match['f']} | {match['sample'] or '-'} | " + " | ".join(cells)
              + f" | {', '.join(failed) if failed else '-'} |")
    return status


if __name__ == "__main__":
    sys.exit(main())
