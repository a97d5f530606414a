#!/usr/bin/env python3
"""Phase, amplitude and settling figures from the channel's ngspice waveforms."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

STATES = 32
STEP_DEG = 11.25
HALF_STEP_DEG = STEP_DEG / 2
START_UP_S = 1.5e-9
GRID_PER_PERIOD = 512
TRACK_PER_PERIOD = 16
MIN_SAMPLES_PER_PERIOD = 8
SETTLE_BAND_DEG = 2.0
HOLD_PERIODS = 3

# Settling of a sweep state. A residual that decays as exp(-t/tau), with tau up to
# 2 ns (the generator DC block, the slowest pole of the LO path), falls by
# r = exp(-T/tau) from one LO period to the next.
# - If the two measured periods' phases differ by delta, their average sits
#   delta*(1 + r)/(2*(1 - r)) off the steady state, so a state whose phase moves by
#   more than SETTLED_ERROR_DEG*2*(1 - r)/(1 + r) is refused: 0.019 deg at 2.6 GHz,
#   0.038 deg at 1.3 GHz.
# - A steady offset of out moves neither phase, but a decaying one leaks into the
#   fundamental. If the mean moves by dm from one period to the next, the leak over
#   both periods is dm*(1 + r)*x/(2*pi*(1 - r)) of the amplitude, with x = T/tau, so
#   dm is held to radians(SETTLED_ERROR_DEG)*2*pi*(1 - r)/((1 + r)*x) of the
#   amplitude: about 0.0055 in every band.
SETTLED_ERROR_DEG = 0.1
SLOWEST_TAU_S = 2e-9

SWEEP_COLUMNS = ("time", "lo", "out", "gate_i", "gate_q", "cm", "idd")
SETTLE_COLUMNS = ("time", "lo", "out", "clk", "strobe")


class WaveError(Exception):
    pass


class State(NamedTuple):
    phase_deg: float
    switch_deg: float
    harmonic: float
    amplitude: float
    swing: float
    idd: float
    gate: float
    cm: float


class Update(NamedTuple):
    time: float
    code: int
    final_deg: float
    settle: float
    glitch_deg: float | None
    off_target: bool
    held: bool


def wrap(degrees):
    return degrees - 360.0 * np.ceil((degrees - 180.0) / 360.0)


def circular_mean(degrees):
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(degrees))))))


# wrdata reader

def read_wave(path, columns):
    path = Path(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file")
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror or 'cannot be read'}")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")
    names = lines[0][1].split()
    if names[0] != "time":
        raise WaveError(f"{path}: header does not start with time")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: missing column {', '.join(missing)}")
    repeated = [name for name in columns if names.count(name) > 1]
    if repeated:
        raise WaveError(f"{path}: column {', '.join(repeated)} appears twice")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}: line {number} has {len(fields)} values for {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = lines[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise WaveError(f"{path}: time does not increase at line {number}")
    return {name: data[:, names.index(name)] for name in columns}


# window measurements

def window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((edges[:1], values[inside], edges[1:])))


def time_mean(time, values, start, stop):
    span, samples = window(time, values, start, stop)
    return float(np.trapezoid(samples, span) / (stop - start))


def phasor(time, values, frequency, start, stop):
    count = max(int(round((stop - start) * frequency * GRID_PER_PERIOD)), 2)
    grid = np.linspace(start, stop, count + 1)
    samples = np.interp(grid, time, values) * np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.trapezoid(samples, grid) / (stop - start)


def zero_crossings(time, values):
    positive = values > 0
    index = np.nonzero(positive[1:] != positive[:-1])[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), bool(positive[0])


def switch_phasor(path, time, values, frequency, start, stop):
    """Fundamental of sign(values), from the zero crossings interpolated between samples."""
    span, samples = window(time, values, start, stop)
    crossings, positive = zero_crossings(span, samples)
    periods = int(round((stop - start) * frequency))
    # A window of whole periods holds two crossings a period, give or take one at its ends
    if abs(len(crossings) - 2 * periods) > 1:
        raise WaveError(f"{path}: {len(crossings)} zero crossings of out in {periods} periods")

    # sign(values) is piecewise constant, so its Fourier integral is a sum over segments
    omega = 2.0 * np.pi * frequency
    bounds = np.concatenate(([start], crossings, [stop]))
    signs = np.where(np.arange(len(bounds) - 1) % 2 == 0, 1.0, -1.0) * (1.0 if positive else -1.0)
    segments = (np.exp(-1j * omega * bounds[:-1]) - np.exp(-1j * omega * bounds[1:])) / (1j * omega)
    return 2.0 * np.sum(signs * segments) / (stop - start)


def check_density(path, time, start, stop, periods):
    count = int(np.count_nonzero((time >= start) & (time <= stop)))
    if count < MIN_SAMPLES_PER_PERIOD * periods:
        raise WaveError(f"{path}: only {count} samples in the last {periods} periods")


def last_periods(path, time, frequency):
    """The last two whole periods of a state's transient, after start-up."""
    stop = float(time[-1])
    start = stop - 2.0 / frequency
    if start < START_UP_S:
        raise WaveError(f"{path}: ends at {stop * 1e9:.3f} ns, too short for two periods after start-up")
    check_density(path, time, start, stop, 2)
    return start, stop


def settled_bound_deg(frequency):
    ratio = math.exp(-1.0 / (frequency * SLOWEST_TAU_S))
    return SETTLED_ERROR_DEG * 2.0 * (1.0 - ratio) / (1.0 + ratio)


def settled_mean_bound(frequency):
    """Largest move of out's mean from one period to the next, over its amplitude."""
    periods = 1.0 / (frequency * SLOWEST_TAU_S)
    ratio = math.exp(-periods)
    return math.radians(SETTLED_ERROR_DEG) * 2.0 * math.pi * (1.0 - ratio) / ((1.0 + ratio) * periods)


def period_drift(time, lo, out, frequency, start, stop):
    """Change of out's phase (deg) and mean (over its amplitude) from the first period to the second."""
    middle = 0.5 * (start + stop)
    halves = ((start, middle), (middle, stop))
    phases = [np.angle(phasor(time, out, frequency, *half)) - np.angle(phasor(time, lo, frequency, *half))
              for half in halves]
    means = [time_mean(time, out, *half) for half in halves]
    amplitude = abs(phasor(time, out, frequency, start, stop))
    return float(wrap(np.degrees(phases[1] - phases[0]))), (means[1] - means[0]) / amplitude


def check_settled(path, time, lo, out, frequency, start, stop):
    bound = settled_bound_deg(frequency)
    phase, mean = period_drift(time, lo, out, frequency, start, stop)
    if abs(phase) > bound:
        raise WaveError(f"{path}: not settled, the phase of out moves {phase:+.4f} deg from one period "
                        f"to the next, above {bound:.4f} deg")
    if abs(mean) > settled_mean_bound(frequency):
        raise WaveError(f"{path}: not settled, the mean of out moves {mean:+.2e} of its amplitude from one "
                        f"period to the next, above {settled_mean_bound(frequency):.2e}")


def measure_state(path, frequency):
    wave = read_wave(path, SWEEP_COLUMNS)
    time = wave["time"]
    start, stop = last_periods(path, time, frequency)

    lo = phasor(time, wave["lo"], frequency, start, stop)
    out = phasor(time, wave["out"], frequency, start, stop)
    if abs(lo) == 0 or abs(out) == 0:
        raise WaveError(f"{path}: no signal at the LO frequency")
    check_settled(path, time, wave["lo"], wave["out"], frequency, start, stop)
    phase = float(wrap(np.degrees(np.angle(out) - np.angle(lo))))
    switch = switch_phasor(path, time, wave["out"], frequency, start, stop)
    harmonics = [abs(phasor(time, wave["out"], order * frequency, start, stop)) for order in (3, 5)]

    gate = min(np.max(np.abs(window(time, wave[name], start, stop)[1])) for name in ("gate_i", "gate_q"))
    return State(phase_deg=phase,
                 switch_deg=float(wrap(np.degrees(np.angle(switch) - np.angle(lo)))),
                 harmonic=float(np.hypot(*harmonics) / abs(out)),
                 amplitude=float(abs(out)),
                 swing=float(np.ptp(window(time, wave["out"], start, stop)[1])),
                 idd=time_mean(time, wave["idd"], start, stop),
                 gate=float(gate),
                 cm=time_mean(time, wave["cm"], start, stop))


def write_report(path, rows, table):
    """CSV rows to a file next to the waves, and a readable table to stderr."""
    try:
        path.write_text("\n".join(rows) + "\n")
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror or 'cannot be written'}")
    print("\n".join(table), file=sys.stderr)


# sweep over the 32 codes

def residuals(phase):
    error = wrap(phase - STEP_DEG * np.arange(len(phase)))
    return wrap(error - circular_mean(error))


def sweep_figures(states):
    phase = np.array([state.phase_deg for state in states])
    residual = residuals(phase)
    switch_residual = residuals(np.array([state.switch_deg for state in states]))
    level_db = 20.0 * np.log10([state.amplitude for state in states])
    steps = wrap(np.roll(phase, -1) - phase)
    means_cm = [state.cm for state in states]

    figures = {
        "states_on_target": int(np.count_nonzero(np.abs(residual) <= HALF_STEP_DEG)),
        "phase_rms_deg": float(np.sqrt(np.mean(residual ** 2))),
        "switch_phase_rms_deg": float(np.sqrt(np.mean(switch_residual ** 2))),
        "harmonic_pct": 100.0 * max(state.harmonic for state in states),
        "amplitude_rms_db": float(np.sqrt(np.mean((level_db - level_db.mean()) ** 2))),
        "step_dev_deg": float(np.max(np.abs(steps - STEP_DEG))),
        "swing_mvpp": 1e3 * min(state.swing for state in states),
        "idd_ma": 1e3 * max(abs(state.idd) for state in states),
        "gate_swing_mv": 1e3 * min(state.gate for state in states),
        "cm_spread_mv": 1e3 * (max(means_cm) - min(means_cm)),
    }
    return figures, residual, switch_residual


def run_sweep(directory, frequency):
    directory = Path(directory)
    states = [measure_state(directory / f"state_{code:02d}.txt", frequency) for code in range(STATES)]
    figures, residual, switch_residual = sweep_figures(states)

    rows = ["code,target_deg,phase_deg,error_deg,amplitude_mv,switch_error_deg,harmonic_pct"]
    table = [f"{'code':>4} {'target':>8} {'phase':>9} {'error':>8} {'amp mV':>8} {'swing mV':>9} "
             f"{'switch':>8} {'h35 %':>6}"]
    for code, (state, error, switch) in enumerate(zip(states, residual, switch_residual)):
        target = STEP_DEG * code
        rows.append(f"{code},{target:.2f},{state.phase_deg:.4f},{error:.4f},{1e3 * state.amplitude:.3f},"
                    f"{switch:.4f},{100 * state.harmonic:.3f}")
        table.append(f"{code:>4} {target:>8.2f} {state.phase_deg:>9.3f} {error:>8.3f} "
                     f"{1e3 * state.amplitude:>8.2f} {1e3 * state.swing:>9.2f} {switch:>8.3f} "
                     f"{100 * state.harmonic:>6.2f}")
    write_report(directory / "phase_table.csv", rows, table)
    return figures


# one axis at a time

# magnitudes that a code uses
AXIS_LEVELS = (3, 6, 8, 11, 12, 14, 15)
AXIS_NAMES = ("i", "q")


def run_axis(directory, frequency):
    """Phase and gain of every magnitude and sign against the same sign's full scale."""
    directory = Path(directory)
    figures = {}
    rows = ["axis,sign,magnitude,phase_deg,amplitude_mv,phase_vs_full_deg,gain_error_pct"]
    table = [f"{'axis':>4} {'sign':>4} {'mag':>3} {'phase':>9} {'vs full':>8} {'gain %':>7}"]
    for axis, name in enumerate(AXIS_NAMES):
        spread = gain_error = 0.0
        full_scale = []
        for sign in (0, 1):
            states = {level: measure_state(directory / f"axis_{axis}_{sign}_{level:02d}.txt", frequency)
                      for level in AXIS_LEVELS}
            top = states[AXIS_LEVELS[-1]]
            full_scale.append(top.phase_deg)
            for level, state in states.items():
                offset = float(wrap(state.phase_deg - top.phase_deg))
                gain = 100.0 * (state.amplitude / top.amplitude * AXIS_LEVELS[-1] / level - 1.0)
                spread = max(spread, abs(offset))
                gain_error = max(gain_error, abs(gain))
                polarity = "+-"[sign]
                rows.append(f"{name},{polarity},{level},{state.phase_deg:.4f},{1e3 * state.amplitude:.3f},"
                            f"{offset:.4f},{gain:.3f}")
                table.append(f"{name:>4} {polarity:>4} {level:>3} {state.phase_deg:>9.3f} {offset:>8.3f} {gain:>7.2f}")
        figures[f"axis_{name}_spread_deg"] = spread
        figures[f"axis_{name}_gain_error_pct"] = gain_error
        figures[f"axis_{name}_sign_error_deg"] = abs(float(wrap(full_scale[1] - full_scale[0] - 180.0)))
    write_report(directory / "axis_weights.csv", rows, table)
    return figures


# settling after code updates

def rising_edges(path, name, time, values):
    threshold = 0.5 * float(np.max(values))
    if threshold <= 0:
        raise WaveError(f"{path}: {name} never goes high")
    high = values >= threshold
    index = np.nonzero(~high[:-1] & high[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def update_times(path, wave):
    time = wave["time"]
    edges = rising_edges(path, "clk", time, wave["clk"])
    threshold = 0.5 * float(np.max(wave["strobe"]))
    if threshold <= 0:
        raise WaveError(f"{path}: strobe never goes high")
    high = np.interp(edges, time, wave["strobe"]) >= threshold
    return edges[1:][high[1:] & ~high[:-1]]


def phase_track(path, time, lo, out, frequency):
    """Phase of out against lo, each correlated over the period that ends at the sample."""
    step = 1.0 / (frequency * GRID_PER_PERIOD)
    count = int(np.floor((time[-1] - START_UP_S) / step * (1 + 1e-12))) + 1
    grid = START_UP_S + step * np.arange(count)
    kernel = np.exp(-2j * np.pi * frequency * grid)

    def running_integral(values):
        samples = np.interp(grid, time, values) * kernel
        return np.concatenate(([0], np.cumsum(0.5 * step * (samples[1:] + samples[:-1]))))

    ends = np.arange(GRID_PER_PERIOD, count, GRID_PER_PERIOD // TRACK_PER_PERIOD)
    lo_sum, out_sum = running_integral(lo), running_integral(out)
    lo_phasor = lo_sum[ends] - lo_sum[ends - GRID_PER_PERIOD]
    out_phasor = out_sum[ends] - out_sum[ends - GRID_PER_PERIOD]
    if np.any(np.abs(lo_phasor) == 0) or np.any(np.abs(out_phasor) == 0):
        raise WaveError(f"{path}: no signal at the LO frequency in part of the file")
    return grid[ends], wrap(np.degrees(np.angle(out_phasor) - np.angle(lo_phasor)))


def distance_outside(phase, start_deg, end_deg):
    offset = wrap(phase - start_deg)
    arc = float(wrap(end_deg - start_deg))
    inside = (offset >= min(0.0, arc)) & (offset <= max(0.0, arc))
    distance = np.minimum(np.abs(offset), np.abs(wrap(offset - arc)))
    return float(np.max(np.where(inside, 0.0, distance), initial=0.0))


def run_settle(path, frequency, codes):
    wave = read_wave(path, SETTLE_COLUMNS)
    period = 1.0 / frequency
    updates = update_times(path, wave)
    if len(updates) != len(codes) - 1:
        raise WaveError(f"{path}: found {len(updates)} strobed updates for {len(codes) - 1} codes")
    if wave["time"][-1] < START_UP_S + 2 * period:
        raise WaveError(f"{path}: too short to track phase after start-up")
    check_density(path, wave["time"], START_UP_S, wave["time"][-1],
                  int((wave["time"][-1] - START_UP_S) * frequency))
    times, phase = phase_track(path, wave["time"], wave["lo"], wave["out"], frequency)

    def final_before(stop):
        last = (times >= stop - period) & (times <= stop)
        if times[0] > stop - period or not np.any(last):
            raise WaveError(f"{path}: no whole period of phase before {stop * 1e9:.3f} ns")
        return circular_mean(phase[last])

    # The correlation trails each sample by one period, so a settle time carries up
    # to one period of measurement lag on top of the channel's own.
    start_deg = final_before(updates[0])
    previous_deg = start_deg
    results = []
    for index, (moment, code) in enumerate(zip(updates, codes[1:])):
        stop = updates[index + 1] if index + 1 < len(updates) else float(wave["time"][-1])
        final_deg = final_before(stop)
        span = (times >= moment) & (times < stop)

        outside = span & (np.abs(wrap(phase - final_deg)) > SETTLE_BAND_DEG)
        settle = float(times[outside].max() - moment) if np.any(outside) else 0.0

        # An update that has not held within the band for a few periods before
        # the next one has no final phase to measure against. It is given the
        # whole interval as its settling time, which is a lower bound, and
        # counts as off target.
        held = stop - (moment + settle) >= HOLD_PERIODS * period
        if not held:
            settle = stop - moment

        # A half-turn has no unique arc, so it gets no glitch figure
        glitch = None
        if (code - codes[index]) % STATES != STATES // 2:
            glitch = distance_outside(phase[span], previous_deg, final_deg)

        miss = wrap(wrap(final_deg - start_deg) - STEP_DEG * (code - codes[0]))
        results.append(Update(moment, code, final_deg, settle, glitch,
                              bool(abs(miss) > HALF_STEP_DEG) or not held, held))
        previous_deg = final_deg

    glitches = [update.glitch_deg for update in results if update.glitch_deg is not None]
    if not glitches:
        raise WaveError(f"{path}: every update is a half-turn, so no glitch can be measured")

    table = [f"start code {codes[0]}, phase {start_deg:.3f} deg",
             f"{'time ns':>9} {'code':>4} {'final':>9} {'moved':>9} {'settle ns':>9} {'glitch':>7} {'target':>6}"]
    for update in results:
        glitch = "-" if update.glitch_deg is None else f"{update.glitch_deg:.3f}"
        table.append(f"{update.time * 1e9:>9.3f} {update.code:>4} {update.final_deg:>9.3f} "
                     f"{float(wrap(update.final_deg - start_deg)):>9.3f} {update.settle * 1e9:>9.3f} "
                     f"{glitch:>7} {'miss' if update.off_target else 'ok':>6}"
                     f"{'' if update.held else '  not settled'}")
    print("\n".join(table), file=sys.stderr)

    return {
        "settle_ns": 1e9 * max(update.settle for update in results),
        "glitch_deg": max(glitches),
        "updates_off_target": sum(update.off_target for update in results),
        "updates_unsettled": sum(not update.held for update in results),
    }


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise WaveError(message)


def frequency_hz(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a frequency: {text}")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a frequency: {text}")
    return value * 1e9


def code_list(text):
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a code list: {text}")
    if len(codes) < 2 or any(code < 0 or code >= STATES for code in codes):
        raise argparse.ArgumentTypeError(f"need a start code and at least one update, each 0 to {STATES - 1}")
    return codes


def main(argv=None):
    parser = Parser(prog="iq_phase.py")
    modes = parser.add_subparsers(dest="mode", required=True)
    sweep = modes.add_parser("sweep")
    sweep.add_argument("directory")
    sweep.add_argument("--f-ghz", dest="frequency", type=frequency_hz, required=True)
    axis = modes.add_parser("axis")
    axis.add_argument("directory")
    axis.add_argument("--f-ghz", dest="frequency", type=frequency_hz, required=True)
    settle = modes.add_parser("settle")
    settle.add_argument("file")
    settle.add_argument("--f-ghz", dest="frequency", type=frequency_hz, required=True)
    settle.add_argument("--codes", type=code_list, required=True)

    try:
        arguments = parser.parse_args(argv)
        if arguments.mode == "sweep":
            figures = run_sweep(arguments.directory, arguments.frequency)
        elif arguments.mode == "axis":
            figures = run_axis(arguments.directory, arguments.frequency)
        else:
            figures = run_settle(arguments.file, arguments.frequency, arguments.codes)
    except WaveError as error:
        print(f"iq_phase: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
