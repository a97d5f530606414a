#!/usr/bin/env python3
"""Whole-band table of the sweep figures, from the run folders of signoff sim."""

import argparse
import re
import sys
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
RUN = re.compile(r"^(?P<corner>[a-z_]+?)_f_lo_ghz_(?P<f>[0-9.]+)(?:_lo_dbm_(?P<dbm>-?[0-9.]+))?"
                 r"(?:_sample_(?P<sample>\d+))?$")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="band_table.py")
    parser.add_argument("runs", help="the sweep bench's folder of runs, one folder a corner, frequency and LO level")
    arguments = parser.parse_args(argv)

    runs = sorted(((RUN.match(path.name), path) for path in Path(arguments.runs).iterdir()
                   if path.is_dir() and RUN.match(path.name)),
                  key=lambda run: (run[0]["corner"], float(run[0]["f"]), float(run[0]["dbm"] or 0),
                                   int(run[0]["sample"] or 0)))
    if not runs:
        print(f"band_table: no runs in {arguments.runs}", file=sys.stderr)
        return 1

    # the LO level gets a column only where a run sets it
    levels = any(match["dbm"] is not None for match, _ in runs)
    header = ["corner", "GHz"] + (["dBm"] if levels else []) + ["sample"] + [label for label, _ in COLUMNS.values()]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    status = 0
    for match, folder in runs:
        frequency = float(match["f"]) * 1e9
        lead = f"| {match['corner']} | {match['f']} | " + (f"{float(match['dbm'] or 0):g} | " if levels else "")
        try:
            states = [iq_phase.measure_state(folder / f"state_{code:02d}.txt", frequency)
                      for code in range(iq_phase.STATES)]
        except iq_phase.WaveError as error:
            print(lead + f"{match['sample'] or '-'} | not measured: {error} |")
            status = 1
            continue
        figures, _, _ = iq_phase.sweep_figures(states)
        cells = [fmt.format(figures[name]) for name, (_, fmt) in COLUMNS.items()]
        print(lead + f"{match['sample'] or '-'} | " + " | ".join(cells) + " |")
    return status


if __name__ == "__main__":
    sys.exit(main())
