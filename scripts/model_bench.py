#!/usr/bin/env python3
"""Model bench: block simulations at one corner and band, the channel model fed by them, and
the model's figures against the transistors'."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import iq_phase
from iq_phase import WaveError

ROOT = Path.cwd()
MODEL_SOURCES = ("model/phase_rotator_pkg.sv", "model/channel_model.sv", "model/channel_report.sv",
                 "rtl/phase_update.sv")
AXIS_COLUMNS = ("time", "lo", "out", "gate_i", "gate_q", "mid", "gain")
ORDERS = (1, 3, 5)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# decks through the sign-off header and netlist

def compose(bench, name, header, netlist, frequency_ghz, directory):
    """The bench deck with the corner's header and cells, and the top level without its includes."""
    lines = Path(bench).read_text().splitlines()
    top = [line for line in (ROOT / "spice/phase_rotator.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    body = []
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".param f_lo_ghz"):
            line = f".param f_lo_ghz = {frequency_ghz}"
        elif lowered.startswith(".include spice/phase_rotator.spice"):
            line = "\n".join(top)
        elif lowered.startswith(".include "):
            line = f".include {ROOT / line.split(maxsplit=1)[1].strip()}"
        body.append(line)
    deck = [f"* model bench: {name}", f".include {header}", f".include {netlist}", *body]
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    return folder


def simulate(runs):
    """Runs each (folder, name) deck in its own ngspice at once, and gives back their logs.

    The three decks share nothing, and running them side by side keeps a
    model run as short as its sweep, which matters when a planted fault
    reruns it alone."""
    started = []
    for folder, name in runs:
        log = folder / f"{name}.log"
        with open(log, "w") as output:
            started.append((log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                                   stderr=subprocess.STDOUT)))
    texts = []
    try:
        for log, process in started:
            code = process.wait()
            text = log.read_text(errors="replace")
            if code != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
                raise WaveError(f"{log}: ngspice failed")
            texts.append(text)
    finally:
        for _, process in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    return texts


def printed(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*([^\s,]+)", text, re.MULTILINE)
    if not match:
        raise WaveError(f"input chain printed no {name}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise WaveError(f"input chain printed {name} = {value}")
    return value


# phasors of the axis runs, each against the LO

def axis_phasors(path, frequency, settled=True):
    wave = iq_phase.read_wave(path, AXIS_COLUMNS)
    time = wave["time"]
    start, stop = iq_phase.last_periods(path, time, frequency)
    if settled:
        iq_phase.check_settled(path, time, wave["lo"], wave["out"], frequency, start, stop)
    lo = iq_phase.phasor(time, wave["lo"], frequency, start, stop)
    turn = lo / abs(lo)

    def against_lo(name, order=1):
        return iq_phase.phasor(time, wave[name], order * frequency, start, stop) / turn ** order

    return {
        "gate_i": against_lo("gate_i"),
        "gate_q": against_lo("gate_q"),
        "mid": [against_lo("mid", order) for order in ORDERS],
        "gain": against_lo("gain"),
        "out": abs(against_lo("out")),
    }


def chain_gates(text):
    """I and Q gate drives of the input-chain bench against the LO at the source."""
    gates = []
    for axis in ("i", "q"):
        cosine, sine = printed(text, f"g{axis}c"), printed(text, f"g{axis}s")
        gates.append(1j * complex(cosine, -sine))
    if not all(abs(gate) > 0 for gate in gates):
        raise WaveError("input chain gives no gate drive")
    return gates


def turned(gate, order):
    """A gate drive turned to the harmonic: the frame an axis's weight is measured in."""
    return abs(gate) * (gate / abs(gate)) ** order


def axis_parameters(folder, frequency, gates):
    """Each axis's weight is what it adds to the zero run, over its gate drive from the input chain.

    The weights keep the axis's own pull on its gate, which moves with the tail
    current, and the model puts the input chain's I/Q imbalance back."""
    # With every group dumped the output carries almost no fundamental (tens
    # of microvolts), so its phase has nothing to settle to; the runs with a
    # weight are checked.
    zero = axis_phasors(folder / "axis_0_0_00.txt", frequency, settled=False)
    zero_k = [zero["mid"][index] / turned(gates[0], order) for index, order in enumerate(ORDERS)]
    weights, poles, fit = [], [], []
    for axis in (0, 1):
        for sign in (0, 1):
            # a dumped axis adds nothing to what the zero run gives
            weights += [(axis, sign, 0, index, 0j) for index in range(len(ORDERS))]
            for level in iq_phase.AXIS_LEVELS:
                run = axis_phasors(folder / f"axis_{axis}_{sign}_{level:02d}.txt", frequency)
                for index, order in enumerate(ORDERS):
                    added = run["mid"][index] - zero["mid"][index]
                    weights.append((axis, sign, level, index, added / turned(gates[axis], order)))
                if level == iq_phase.AXIS_LEVELS[-1]:
                    poles.append(run["gain"] / run["mid"][0])
                if axis == 0 and sign == 0:
                    fit.append((abs(run["mid"][0]) / abs(gates[0]), run["out"]))
    return zero_k, weights, poles, fit


def pole_ghz(poles, frequency):
    """Pole that gives the mean phase the gain stage adds at f; none if it adds no lag."""
    lag = -float(np.angle(np.mean([pole / abs(pole) for pole in poles])))
    return frequency / 1e9 / math.tan(lag) if 0.0 < lag < math.pi / 2 else 0.0


def limiter_fit(points, pole, frequency):
    """a tanh(z / knee) whose fundamental fits the swing, z the interpolator output through the pole."""
    through_pole = 1.0 / math.hypot(1.0, frequency / 1e9 / pole) if pole > 0.0 else 1.0
    level = np.array([point[0] for point in points]) * through_pole
    swing = np.array([point[1] for point in points])
    cosine = np.cos(np.linspace(0.0, 2.0 * np.pi, 256, endpoint=False))
    best = None
    for knee in np.geomspace(level.min() / 20.0, level.max() * 20.0, 2000):
        shape = 2.0 * np.mean(np.tanh(np.outer(level / knee, cosine)) * cosine, axis=1)
        amplitude = float(shape @ swing / (shape @ shape))
        error = float(np.sum((amplitude * shape - swing) ** 2))
        if best is None or error < best[0]:
            best = (error, amplitude, float(knee))
    return best[1], best[2]


def write_parameters(path, frequency, chain, zero_k, weights, pole, limit):
    lines = [f"f_lo_ghz {frequency / 1e9:.6f}",
             f"iq_ratio_db {chain[0]:.6f}",
             f"iq_error_deg {chain[1]:.6f}",
             f"pole_ghz {pole:.6f}",
             f"limit_amplitude {limit[0]:.6e}",
             f"knee {limit[1]:.6e}"]
    lines += [f"zero {index} {value.real:.6e} {value.imag:.6e}" for index, value in enumerate(zero_k)]
    lines += [f"weight {axis} {sign} {level} {index} {value.real:.6e} {value.imag:.6e}"
              for axis, sign, level, index, value in weights]
    path.write_text("\n".join(lines) + "\n")


# the model itself

def run_model(directory, parameters):
    build = directory / "model"
    build.mkdir(exist_ok=True)
    compiled = build / "channel_report.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *[str(ROOT / source) for source in MODEL_SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise WaveError(f"model does not compile: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(compiled), f"+params={parameters}", f"+out={build}"],
                            capture_output=True, text=True)
    (build / "channel_report.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise WaveError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("phase_rms_deg", "switch_phase_rms_deg", "amplitude_rms_db", "peak_to_null_db"):
        if name not in figures or not math.isfinite(figures[name]):
            raise WaveError(f"model printed no {name}")
    table = np.genfromtxt(build / "model_table.csv", delimiter=",", names=True)
    if len(table) != iq_phase.STATES:
        raise WaveError("model table does not hold 32 states")
    return figures, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_bench.py")
    parser.add_argument("--f-ghz", dest="frequency", type=iq_phase.frequency_hz, required=True)
    try:
        arguments = parser.parse_args(argv)
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    frequency = arguments.frequency
    frequency_ghz = f"{frequency / 1e9:g}"

    try:
        chain_folder = compose(ROOT / "benches/input_chain.sp", "input_chain", header, netlist, frequency_ghz,
                               directory)
        axis_folder = compose(ROOT / "benches/axis.sp", "axis", header, netlist, frequency_ghz, directory)
        sweep_folder = compose(ROOT / "benches/sweep.sp", "sweep", header, netlist, frequency_ghz, directory)
        text, _, _ = simulate([(chain_folder, "input_chain"), (axis_folder, "axis"), (sweep_folder, "sweep")])

        # input chain: the I/Q imbalance at the interpolator gates
        gates = chain_gates(text)
        ratio = gates[1] / gates[0]
        chain = (20.0 * math.log10(abs(ratio)), math.degrees(np.angle(ratio)) - 90.0)

        # axis weights at f, 3f and 5f, the driver's pole and limiter
        zero_k, weights, poles, fit = axis_parameters(axis_folder, frequency, gates)
        parameters = directory / "model_params.txt"
        pole = pole_ghz(poles, frequency)
        write_parameters(parameters, frequency, chain, zero_k, weights, pole, limiter_fit(fit, pole, frequency))

        # transistors: the whole-channel sweep
        states = [iq_phase.measure_state(sweep_folder / f"state_{code:02d}.txt", frequency)
                  for code in range(iq_phase.STATES)]
        transistors, residual, switch_residual = iq_phase.sweep_figures(states)

        model, table = run_model(directory, parameters)
    except (WaveError, OSError) as error:
        print(f"model_bench: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    state_diff = np.abs(iq_phase.wrap(table["error_deg"] - residual))
    switch_diff = np.abs(iq_phase.wrap(table["switch_error_deg"] - switch_residual))
    figures = {
        "phase_rms_deg": model["phase_rms_deg"],
        "switch_phase_rms_deg": model["switch_phase_rms_deg"],
        "amplitude_rms_db": model["amplitude_rms_db"],
        "peak_to_null_db": model["peak_to_null_db"],
        "agreement_deg": abs(model["phase_rms_deg"] - transistors["phase_rms_deg"]),
        "switch_agreement_deg": abs(model["switch_phase_rms_deg"] - transistors["switch_phase_rms_deg"]),
        "state_diff_deg": float(state_diff.max()),
        "switch_state_diff_deg": float(switch_diff.max()),
        "transistor_phase_rms_deg": transistors["phase_rms_deg"],
        "transistor_switch_phase_rms_deg": transistors["switch_phase_rms_deg"],
    }
    rows = ["code,model_error_deg,transistor_error_deg,model_switch_error_deg,transistor_switch_error_deg"]
    rows += [f"{code},{table['error_deg'][code]:.4f},{residual[code]:.4f},{table['switch_error_deg'][code]:.4f},"
             f"{switch_residual[code]:.4f}" for code in range(iq_phase.STATES)]
    (directory / "agreement.csv").write_text("\n".join(rows) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
