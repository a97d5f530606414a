"""Tests of scripts/iq_phase.py on synthetic ngspice wrdata files."""

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "iq_phase.py"
spec = importlib.util.spec_from_file_location("iq_phase", SCRIPT)
iq_phase = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iq_phase)

F_GHZ = 2.6
FREQUENCY = F_GHZ * 1e9
OMEGA = 2 * math.pi * FREQUENCY
PERIOD = 1 / FREQUENCY
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+.0-9]", re.MULTILINE)


# wave file helpers

def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def jittered_time(stop, seed, per_period=100, warp=0.0, frequency=FREQUENCY):
    """Variable-step time axis, denser on one half of each LO period when warp is set."""
    rng = np.random.default_rng(seed)
    period, omega = 1 / frequency, 2 * math.pi * frequency
    count = int(1.5 * stop / period * per_period) + 10
    uniform = np.concatenate(([0.0], np.cumsum(period / per_period * rng.uniform(0.6, 1.4, count))))
    time = uniform + warp / omega * (1 - np.cos(omega * uniform))
    time = time[time < stop]
    return np.append(time, stop)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def run_inline(capsys, *arguments):
    """Same as run, in this process, to keep the slow interpreter start-up off the minor cases."""
    capsys.readouterr()
    code = iq_phase.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return SimpleNamespace(returncode=code, stdout=captured.out, stderr=captured.err)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def assert_fails(result):
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stdout.strip() == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


# sweep states

def write_state(path, phase_deg, amplitude=0.3, lo_phase_deg=0.0, idd=-0.010, cm=1.3,
                gate=(0.6, 0.6), negative_gate=None, seed=0, stop=2.6e-9, columns=None,
                frequency=FREQUENCY, per_period=100, phase_drift=None, offset=None):
    """A sweep state, with out's phase (deg) and offset (V) moved by functions of time when given."""
    time = jittered_time(stop, seed, per_period=per_period, warp=0.5, frequency=frequency)
    omega = 2 * math.pi * frequency
    angle = omega * time + math.radians(lo_phase_deg)
    out_angle = angle + math.radians(phase_deg)
    # Start-up at a wrong phase, well before the window
    out_angle = np.where(time < 1.2e-9, out_angle + math.radians(60), out_angle)
    if phase_drift is not None:
        out_angle = out_angle + np.radians(phase_drift(time))

    gates = {}
    for name, peak in zip(("gate_i", "gate_q"), gate):
        shape = angle + (0 if name == "gate_i" else -math.pi / 2)
        if name == negative_gate:
            gates[name] = -peak * (np.cos(shape) + 0.1 * np.cos(2 * shape)) / 1.1
        else:
            gates[name] = peak * np.cos(shape)

    wave = {
        "time": time,
        "lo": 0.45 * np.cos(angle),
        "out": amplitude * np.cos(out_angle) + (0.0 if offset is None else offset(time)),
        "gate_i": gates["gate_i"],
        "gate_q": gates["gate_q"],
        "cm": cm + 0.02 * np.sin(omega * time),
        "idd": idd + 0.002 * np.sin(omega * time),
    }
    if columns is not None:
        wave = {name: wave[name] for name in columns}
    write_wave(path, wave)


@pytest.mark.parametrize("phase_deg", [37.0, -122.0, 179.0])
def test_state_phase_and_amplitude(tmp_path, phase_deg):
    path = tmp_path / "state.txt"
    write_state(path, phase_deg, amplitude=0.21, lo_phase_deg=-71.0, seed=3)
    state = iq_phase.measure_state(path, FREQUENCY)
    assert abs(iq_phase.wrap(state.phase_deg - phase_deg)) < 0.05
    assert state.amplitude == pytest.approx(0.21, rel=2e-3)
    assert state.swing == pytest.approx(0.42, rel=2e-3)


def test_wrap():
    assert iq_phase.wrap(180.0) == 180.0
    assert iq_phase.wrap(-180.0) == 180.0
    assert iq_phase.wrap(540.0) == 180.0
    assert iq_phase.wrap(181.0) == -179.0
    assert iq_phase.wrap(-190.0) == 170.0


# Residuals after the offset is removed. Every value is paired with its negative,
# so the circular mean is exactly the offset. The worst step is 0 to 1.
RESIDUALS = {0: 6.0, 1: -3.0, 31: 3.0, 16: -6.0, 15: -1.5, 17: -1.5, 8: 1.5, 9: 1.5}
LEVELS_DB = {12: -1.0, 20: 1.0, 7: 2.0}


def sweep_plan(worst):
    """Per-state settings with the worst state first (code 0) or last (code 31)."""
    shift = 0 if worst == 0 else 1
    # Near 180 degrees the errors wrap, which an arithmetic mean gets wrong
    offset = -7.0 if worst == 0 else 177.0
    residual = {(code - shift) % 32: value for code, value in RESIDUALS.items()}
    levels = {**LEVELS_DB, worst: -2.0}
    other = 31 - worst
    states = []
    for code in range(32):
        state = {
            "phase_deg": 11.25 * code + offset + residual.get(code, 0.0),
            "amplitude": 0.3 * 10 ** (levels.get(code, 0.0) / 20),
            "lo_phase_deg": 13.0 * code,
            "idd": -0.0100,
            "cm": 1.300 + 0.002 * math.sin(code),
            "gate": (0.6, 0.6),
            "seed": 100 * worst + code,
        }
        states.append(state)

    states[worst]["idd"] = -0.0110
    states[12]["idd"] = -0.0106
    states[worst]["cm"] = 1.308
    states[other]["cm"] = 1.296
    gate_name = "gate_i" if worst == 0 else "gate_q"
    states[worst]["gate"] = (0.45, 0.6) if worst == 0 else (0.6, 0.45)
    states[worst]["negative_gate"] = gate_name
    states[12]["gate"] = (0.6, 0.5) if worst == 0 else (0.5, 0.6)
    return states


def write_sweep(directory, worst):
    directory.mkdir(parents=True, exist_ok=True)
    for code, state in enumerate(sweep_plan(worst)):
        write_state(directory / f"state_{code:02d}.txt", **state)
    return directory


@pytest.fixture(scope="module")
def good_sweep(tmp_path_factory):
    return write_sweep(tmp_path_factory.mktemp("sweep"), worst=31)


@pytest.mark.parametrize("worst", [0, 31])
def test_sweep_figures(tmp_path, worst):
    directory = write_sweep(tmp_path / "sweep", worst)
    result = run("sweep", directory, "--f-ghz", F_GHZ)
    values = figures(result)

    assert len(result.stdout.strip().splitlines()) == 10
    assert set(values) == {"states_on_target", "phase_rms_deg", "switch_phase_rms_deg", "harmonic_pct",
                           "amplitude_rms_db", "step_dev_deg", "swing_mvpp", "idd_ma", "gate_swing_mv",
                           "cm_spread_mv"}
    assert values["states_on_target"] == 30
    assert values["phase_rms_deg"] == pytest.approx(math.sqrt(99 / 32), abs=0.01)
    # A pure sine crosses zero where its fundamental does
    assert values["switch_phase_rms_deg"] == pytest.approx(math.sqrt(99 / 32), abs=0.01)
    assert values["harmonic_pct"] < 0.1
    assert values["amplitude_rms_db"] == pytest.approx(math.sqrt(10 / 32), abs=0.005)
    assert values["step_dev_deg"] == pytest.approx(9.0, abs=0.02)
    assert values["swing_mvpp"] == pytest.approx(600 * 10 ** (-2 / 20), abs=1.0)
    assert values["idd_ma"] == pytest.approx(11.0, abs=0.01)
    assert values["gate_swing_mv"] == pytest.approx(450, abs=1.0)
    assert values["cm_spread_mv"] == pytest.approx(12.0, abs=0.05)

    rows = (directory / "phase_table.csv").read_text().splitlines()
    assert rows[0] == "code,target_deg,phase_deg,error_deg,amplitude_mv,switch_error_deg,harmonic_pct"
    assert len(rows) == 33
    table = np.array([[float(field) for field in row.split(",")] for row in rows[1:]])
    assert np.allclose(table[:, 1], 11.25 * np.arange(32))
    shift = 0 if worst == 0 else 1
    expected = [RESIDUALS.get((code + shift) % 32, 0.0) for code in range(32)]
    assert np.allclose(table[:, 3], expected, atol=0.05)
    assert np.allclose(table[:, 5], expected, atol=0.05)


# phase of the fundamental of sign(out), which a switching mixer acts on

def write_shaped_state(path, shape, lo_phase_deg=-71.0, seed=5, per_period=100):
    """A state whose out is shape(angle of the LO), with every other column plain."""
    time = jittered_time(2.6e-9, seed, per_period=per_period, warp=0.5)
    angle = OMEGA * time + math.radians(lo_phase_deg)
    write_wave(path, {
        "time": time,
        "lo": 0.45 * np.cos(angle),
        "out": shape(angle),
        "gate_i": 0.6 * np.cos(angle),
        "gate_q": 0.6 * np.sin(angle),
        "cm": np.full(time.shape, 1.3),
        "idd": np.full(time.shape, -0.01),
    })


def square(angle, phase_deg, amplitude):
    # About 15 ps edges, so every crossing falls on a ramp between two samples
    return amplitude * np.clip(8 * np.cos(angle + math.radians(phase_deg)), -1, 1)


@pytest.mark.parametrize("phase_deg", [37.0, -122.0, 179.0])
@pytest.mark.parametrize("amplitude", [0.4, -0.4])
def test_square_wave_switch_phase(tmp_path, phase_deg, amplitude):
    path = tmp_path / "state.txt"
    # The chords across the clipped corners change from period to period with the random
    # steps. At 100 samples a period that moves the phase by up to 6 times the settling
    # bound, so these states are sampled 8 times finer.
    write_shaped_state(path, lambda angle: square(angle, phase_deg, amplitude), per_period=800)
    time = iq_phase.read_wave(path, ("time", "out"))
    crossings, _ = iq_phase.zero_crossings(time["time"], time["out"])
    assert not np.any(np.isin(crossings, time["time"]))

    state = iq_phase.measure_state(path, FREQUENCY)
    expected = phase_deg + (0.0 if amplitude > 0 else 180.0)
    assert abs(iq_phase.wrap(state.switch_deg - expected)) < 0.02
    # The correlation samples the sharp edges, so it is looser here
    assert abs(iq_phase.wrap(state.phase_deg - expected)) < 0.1


def write_harmonic_sweep(directory, third, turning):
    """32 states with a third harmonic that turns against the code, or stays locked to it."""
    directory.mkdir()
    for code in range(32):
        phase = math.radians(11.25 * code + 20.0)
        third_phase = (-phase if turning else 3 * phase) + math.radians(40.0)
        write_shaped_state(directory / f"state_{code:02d}.txt",
                           lambda angle: 0.3 * (np.cos(angle + phase) + third * np.cos(3 * angle + third_phase)),
                           lo_phase_deg=7.0 * code, seed=code)
    return directory


@pytest.mark.parametrize("third", [0.04, 0.08])
def test_turning_third_harmonic(tmp_path, capsys, third):
    values = figures(run_inline(capsys, "sweep", write_harmonic_sweep(tmp_path / "sweep", third, True),
                                "--f-ghz", F_GHZ))
    assert values["switch_phase_rms_deg"] == pytest.approx(math.degrees(third / math.sqrt(2)), rel=0.01)
    assert values["phase_rms_deg"] < 0.02
    assert values["harmonic_pct"] == pytest.approx(100 * third, rel=0.02)
    assert values["states_on_target"] == 32


def test_locked_third_harmonic(tmp_path, capsys):
    values = figures(run_inline(capsys, "sweep", write_harmonic_sweep(tmp_path / "sweep", 0.08, False),
                                "--f-ghz", F_GHZ))
    assert values["switch_phase_rms_deg"] < 0.02
    assert values["harmonic_pct"] == pytest.approx(8.0, rel=0.02)


SWITCH_BREAKAGES = {
    # a DC offset larger than the swing never crosses zero
    "no crossing": lambda angle: 0.3 + 0.2 * np.cos(angle),
    # a ripple at eight times the LO adds crossings around each one
    "extra crossings": lambda angle: 0.05 * np.cos(angle) + 0.2 * np.cos(8 * angle),
}


@pytest.mark.parametrize("breakage", list(SWITCH_BREAKAGES))
def test_switch_phase_rejects_garbled_out(tmp_path, capsys, good_sweep, breakage):
    directory = tmp_path / "sweep"
    shutil.copytree(good_sweep, directory)
    write_shaped_state(directory / "state_05.txt", SWITCH_BREAKAGES[breakage])
    assert_fails(run_inline(capsys, "sweep", directory, "--f-ghz", F_GHZ))


# sweep failures

def corrupt_line(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


def replace_field(path, line, field, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[field] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def swap_times(path):
    lines = path.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")


def repeat_line(path):
    lines = path.read_text().splitlines()
    lines.insert(40, lines[40])
    path.write_text("\n".join(lines) + "\n")


def truncate_time(path):
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 2.0e-9]
    path.write_text("\n".join([lines[0], *kept]) + "\n")


def cut_last_line(path):
    text = path.read_text().rstrip("\n")
    path.write_text(text[:-30] + "\n")


def drop_column(path):
    write_state(path, 0.0, columns=("time", "lo", "out", "gate_i", "gate_q", "idd"))


BREAKAGES = {
    "missing file": lambda path: path.unlink(),
    "missing column": drop_column,
    "too short for the window": truncate_time,
    "cut mid-line": cut_last_line,
    "garbled value": lambda path: replace_field(path, 50, 2, "0.1x3"),
    "garbled line": lambda path: corrupt_line(path, 60, "Error: no convergence"),
    "nan": lambda path: replace_field(path, 70, 3, "nan"),
    "short row": lambda path: corrupt_line(path, 80, " ".join(path.read_text().splitlines()[80].split()[:-1])),
    "time not increasing": swap_times,
    "time repeated": repeat_line,
    "empty": lambda path: path.write_text(""),
    "header only": lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"),
}


CLI_BREAKAGES = ["missing file", "missing column", "too short for the window", "garbled line", "nan"]


def broken_sweep(tmp_path, good_sweep, breakage):
    directory = tmp_path / "sweep"
    shutil.copytree(good_sweep, directory)
    BREAKAGES[breakage](directory / ("state_31.txt" if breakage == "missing file" else "state_00.txt"))
    return directory


@pytest.mark.parametrize("breakage", CLI_BREAKAGES)
def test_cli_rejects_bad_input(tmp_path, good_sweep, breakage):
    assert_fails(run("sweep", broken_sweep(tmp_path, good_sweep, breakage), "--f-ghz", F_GHZ))


@pytest.mark.parametrize("breakage", list(BREAKAGES))
def test_sweep_rejects_bad_input(tmp_path, capsys, good_sweep, breakage):
    assert_fails(run_inline(capsys, "sweep", broken_sweep(tmp_path, good_sweep, breakage), "--f-ghz", F_GHZ))


def test_sweep_rejects_missing_directory(tmp_path, capsys):
    assert_fails(run_inline(capsys, "sweep", tmp_path / "absent", "--f-ghz", F_GHZ))


def test_bad_arguments_fail(capsys, good_sweep):
    assert_fails(run_inline(capsys, "sweep", good_sweep))
    assert_fails(run_inline(capsys, "sweep", good_sweep, "--f-ghz", "-1"))
    assert_fails(run_inline(capsys, "settle", good_sweep / "state_00.txt", "--f-ghz", F_GHZ, "--codes", "0"))
    assert_fails(run_inline(capsys, "settle", good_sweep / "state_00.txt", "--f-ghz", F_GHZ, "--codes", "0,32"))


# states that have not settled

# Largest change from one period to the next: of the phase, 0.1 deg * 2*tanh(T/(2*2 ns)),
# and of the mean over the amplitude, radians(0.1) * 2*pi*tanh(T/(2*2 ns))/(T/2 ns)
BOUND_DEG = {1.3: 0.037994, 2.6: 0.019172}
MEAN_BOUND = {1.3: 5.4165e-3, 2.6: 5.4663e-3}
DC_BLOCK_TAU = 2e-9


def bench_stop(f_ghz):
    """End of a state after 1.6 ns of start-up and two periods, and the period."""
    period = 1 / (f_ghz * 1e9)
    return 1.6e-9 + 2 * period, period


def drift(path, f_ghz):
    wave = iq_phase.read_wave(path, iq_phase.SWEEP_COLUMNS)
    start, stop = iq_phase.last_periods(path, wave["time"], f_ghz * 1e9)
    return iq_phase.period_drift(wave["time"], wave["lo"], wave["out"], f_ghz * 1e9, start, stop)


def decaying(size):
    return lambda time: size * np.exp(-time / DC_BLOCK_TAU)


def ramp(change, period, stop):
    """Moves by change every period and reaches zero at stop."""
    return lambda time: change * (time - stop) / period


@pytest.mark.parametrize("f_ghz", [1.3, 2.6])
def test_settled_state_passes(tmp_path, f_ghz):
    stop, _ = bench_stop(f_ghz)
    path = tmp_path / "state.txt"
    write_state(path, -122.0, amplitude=0.21, lo_phase_deg=-71.0, idd=-0.0105, cm=1.25, gate=(0.55, 0.6),
                seed=3, stop=stop, frequency=f_ghz * 1e9)
    phase, mean = drift(path, f_ghz)
    assert abs(phase) < 0.5 * BOUND_DEG[f_ghz]
    assert abs(mean) < 0.5 * MEAN_BOUND[f_ghz]

    state = iq_phase.measure_state(path, f_ghz * 1e9)
    assert abs(iq_phase.wrap(state.phase_deg + 122.0)) < 0.05
    assert abs(iq_phase.wrap(state.switch_deg + 122.0)) < 0.05
    assert state.amplitude == pytest.approx(0.21, rel=2e-3)
    assert state.swing == pytest.approx(0.42, rel=2e-3)
    assert state.harmonic < 1e-3
    assert state.idd == pytest.approx(-0.0105, abs=2e-5)
    assert state.cm == pytest.approx(1.25, abs=2e-4)
    assert state.gate == pytest.approx(0.55, rel=2e-3)


# A 0.5 V tail moves the mean about 60 mV from one period to the next at 1.3 GHz, as
# the generator DC block did on the sine-start bench. A 50 mV tail still moves the phase
# by about 0.25 deg.
@pytest.mark.parametrize("size", [0.5, -0.5, 0.05, -0.05])
def test_decaying_offset_is_refused(tmp_path, size):
    f_ghz, amplitude = 1.3, 0.47
    stop, period = bench_stop(f_ghz)
    path = tmp_path / "state.txt"
    write_state(path, 37.0, amplitude=amplitude, seed=3, stop=stop, frequency=f_ghz * 1e9, per_period=400,
                offset=decaying(size))

    ratio = math.exp(-period / DC_BLOCK_TAU)
    change = -size * DC_BLOCK_TAU / period * math.exp(-(stop - 2 * period) / DC_BLOCK_TAU) * (1 - ratio) ** 2
    # The tail's own fundamental adds a few percent to the amplitude at 0.5 V
    assert drift(path, f_ghz)[1] == pytest.approx(change / amplitude, rel=0.05)
    with pytest.raises(iq_phase.WaveError, match="state.txt: not settled"):
        iq_phase.measure_state(path, f_ghz * 1e9)


def test_sweep_refuses_unsettled_state(tmp_path, capsys, good_sweep):
    directory = tmp_path / "sweep"
    shutil.copytree(good_sweep, directory)
    write_state(directory / "state_05.txt", 233.0, seed=5, offset=decaying(0.3))
    result = run_inline(capsys, "sweep", directory, "--f-ghz", F_GHZ)
    assert_fails(result)
    assert "state_05.txt: not settled" in result.stderr


UNEQUAL_PERIODS = {
    "phase of period 1 above": ("phase", -1),
    "phase of period 1 below": ("phase", 1),
    "mean of period 1 above": ("mean", -1),
    "mean of period 1 below": ("mean", 1),
}


def write_unequal(path, f_ghz, quantity, change, amplitude=0.21):
    """A state whose phase (deg) or mean (over the amplitude) moves by change every period."""
    stop, period = bench_stop(f_ghz)
    if quantity == "phase":
        moved = {"phase_drift": ramp(change, period, stop)}
    else:
        moved = {"offset": ramp(change * amplitude, period, stop)}
    write_state(path, 37.0, amplitude=amplitude, seed=3, stop=stop, frequency=f_ghz * 1e9, per_period=400,
                **moved)


@pytest.mark.parametrize("case", list(UNEQUAL_PERIODS))
def test_unequal_periods_are_refused(tmp_path, case):
    quantity, sign = UNEQUAL_PERIODS[case]
    bounds = {"phase": BOUND_DEG[F_GHZ], "mean": MEAN_BOUND[F_GHZ]}
    change = 3 * sign * bounds[quantity]
    path = tmp_path / "state.txt"
    write_unequal(path, F_GHZ, quantity, change)

    phase, mean = drift(path, F_GHZ)
    moved, still, still_bound = (phase, mean, "mean") if quantity == "phase" else (mean, phase, "phase")
    assert moved == pytest.approx(change, rel=0.02)
    assert abs(still) < 0.02 * bounds[still_bound]
    with pytest.raises(iq_phase.WaveError, match=f"not settled, the {quantity} of out"):
        iq_phase.measure_state(path, FREQUENCY)


@pytest.mark.parametrize("f_ghz", [1.3, 2.6])
@pytest.mark.parametrize("quantity", ["phase", "mean"])
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_bound(tmp_path, f_ghz, quantity, sign):
    under, over = tmp_path / "under.txt", tmp_path / "over.txt"
    bound = BOUND_DEG[f_ghz] if quantity == "phase" else MEAN_BOUND[f_ghz]
    write_unequal(under, f_ghz, quantity, 0.9 * sign * bound)
    write_unequal(over, f_ghz, quantity, 1.1 * sign * bound)

    state = iq_phase.measure_state(under, f_ghz * 1e9)
    assert abs(iq_phase.wrap(state.phase_deg - 37.0)) < 0.05
    with pytest.raises(iq_phase.WaveError, match=f"not settled, the {quantity} of out"):
        iq_phase.measure_state(over, f_ghz * 1e9)


# settle file

CODES = [0, 16, 9, 7, 31, 9]
CLOCK_PERIOD = 1e-9
EDGE = 50e-12
DELAY = 0.1e-9
HOLD = 0.8e-9
FAST_TAU = 0.3e-9
SLOW_TAU = 0.8e-9
START_DEG = 23.0


def clock(time):
    phase = np.mod(time, CLOCK_PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - CLOCK_PERIOD / 2) / EDGE, 0, 1)
    return 1.8 * (rising - falling)


def strobe(time, edges, double):
    corners, levels = [0.0], [0.0]
    for index, edge in enumerate(edges):
        rise = edge - 0.6 * CLOCK_PERIOD
        fall = edge + (1.4 if index == double else 0.4) * CLOCK_PERIOD
        corners += [rise, rise + EDGE, fall, fall + EDGE]
        levels += [0.0, 1.8, 1.8, 0.0]
    return np.interp(time, corners, levels)


def settle_plan(slow, glitches, misses=None, codes=CODES):
    """Update times, phase trajectory parameters and expected settle times."""
    misses = misses or {}
    edges = [3e-9 + 7e-9 * index + EDGE / 2 for index in range(len(codes) - 1)]
    plan = []
    current = START_DEG + 11.25 * codes[0]
    for index, edge in enumerate(edges):
        target = START_DEG + 11.25 * codes[index + 1] + misses.get(index, 0.0)
        move = float(iq_phase.wrap(target - current))
        glitch = glitches.get(index, 0.0)
        tau = SLOW_TAU if index == slow else FAST_TAU
        hold = HOLD if glitch else 0.0
        remaining = abs(move) + glitch
        # A one-period trailing average of an exponential crosses 2 degrees here
        settle = DELAY + hold + tau * math.log(remaining * tau * (math.exp(PERIOD / tau) - 1) / (2 * PERIOD))
        plan.append({"edge": edge, "from": current, "move": move, "glitch": glitch, "tau": tau,
                     "hold": hold, "settle": settle})
        current = current + move
    return plan


def write_settle(path, plan, double=2):
    stop = plan[-1]["edge"] + 7e-9
    time = jittered_time(stop, seed=7, per_period=64)
    phase = np.full(time.shape, plan[0]["from"])
    for step in plan:
        start = step["edge"] + DELAY
        direction = math.copysign(1.0, step["move"])
        away = step["from"] - direction * step["glitch"]
        target = step["from"] + step["move"]
        held = (time >= start) & (time < start + step["hold"])
        moving = time >= start + step["hold"]
        phase[held] = away
        phase[moving] = target - (target - away) * np.exp(-(time[moving] - start - step["hold"]) / step["tau"])

    angle = OMEGA * time + math.radians(-40.0)
    write_wave(path, {
        "time": time,
        "lo": 0.45 * np.cos(angle),
        "out": 0.3 * np.cos(angle + np.radians(phase)),
        "clk": clock(time),
        "strobe": strobe(time, [step["edge"] for step in plan], double),
    })


def codes_text(codes=CODES):
    return ",".join(map(str, codes))


@pytest.mark.parametrize("worst", ["first", "last"])
def test_settle_figures(tmp_path, worst):
    if worst == "first":
        plan = settle_plan(slow=0, glitches={1: 10.0, 4: 6.0})
    else:
        plan = settle_plan(slow=4, glitches={1: 6.0, 4: 10.0}, misses={2: 8.0})
    expected = [step["settle"] for step in plan]
    assert max(expected) - sorted(expected)[-2] > 0.5e-9

    path = tmp_path / "settle.txt"
    write_settle(path, plan)
    values = figures(run("settle", path, "--f-ghz", F_GHZ, "--codes", codes_text()))
    assert set(values) == {"settle_ns", "glitch_deg", "updates_off_target", "updates_unsettled"}
    assert values["updates_unsettled"] == 0
    # The one-period correlation ripples by about 0.1 degree while the phase moves,
    # which moves the 2 degree crossing by up to 0.05 ns on the slow update.
    assert values["settle_ns"] == pytest.approx(1e9 * max(expected), abs=0.08)
    assert values["glitch_deg"] == pytest.approx(10.0, abs=0.15)
    assert values["updates_off_target"] == (0 if worst == "first" else 1)


@pytest.fixture(scope="module")
def good_settle(tmp_path_factory):
    path = tmp_path_factory.mktemp("settle") / "settle.txt"
    write_settle(path, settle_plan(slow=0, glitches={1: 10.0}))
    return path


@pytest.mark.parametrize("codes", [CODES + [3], CODES[:-1]])
def test_settle_rejects_wrong_update_count(good_settle, codes):
    assert_fails(run("settle", good_settle, "--f-ghz", F_GHZ, "--codes", codes_text(codes)))


def test_settle_rejects_only_half_turns(tmp_path, capsys):
    codes = [0, 16, 0, 16]
    path = tmp_path / "settle.txt"
    write_settle(path, settle_plan(slow=None, glitches={}, codes=codes), double=None)
    assert_fails(run_inline(capsys, "settle", path, "--f-ghz", F_GHZ, "--codes", codes_text(codes)))


@pytest.mark.parametrize("late", [1, 4])
def test_settle_late_update_takes_whole_interval(tmp_path, capsys, late):
    plan = settle_plan(slow=None, glitches={})
    plan[late]["tau"] = 20e-9
    path = tmp_path / "settle.txt"
    write_settle(path, plan)
    values = figures(run_inline(capsys, "settle", path, "--f-ghz", F_GHZ, "--codes", codes_text()))
    stop = plan[late + 1]["edge"] if late + 1 < len(plan) else plan[-1]["edge"] + 7e-9
    # The update's own edge is taken from the clock file, half an edge off the plan's
    assert values["settle_ns"] == pytest.approx(1e9 * (stop - plan[late]["edge"]), abs=0.05)
    assert values["updates_unsettled"] == 1
    assert values["updates_off_target"] >= 1


def test_settle_rejects_missing_column(tmp_path, capsys, good_settle):
    lines = good_settle.read_text().splitlines()
    path = tmp_path / "settle.txt"
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert_fails(run_inline(capsys, "settle", path, "--f-ghz", F_GHZ, "--codes", codes_text()))


# one axis at a time

def write_axis(directory, worst_level, worst_offset=4.0, gain_error=0.02):
    """Every level 1 deg off full scale but one, whose phase and gain are worse."""
    directory.mkdir(exist_ok=True)
    for axis in (0, 1):
        for sign in (0, 1):
            base = 90.0 * axis + 180.0 * sign + (3.0 if axis and sign else 0.0)
            for level in iq_phase.AXIS_LEVELS:
                offset = 0.0 if level == 15 else (worst_offset if level == worst_level else 1.0)
                gain = 1.0 + (gain_error if level == worst_level else 0.0)
                write_state(directory / f"axis_{axis}_{sign}_{level:02d}.txt", base + offset,
                            amplitude=0.02 * level * gain, seed=level)


@pytest.mark.parametrize("worst_level", [3, 14])
def test_axis_figures(tmp_path, capsys, worst_level):
    write_axis(tmp_path / "axis", worst_level)
    result = figures(run_inline(capsys, "axis", tmp_path / "axis", "--f-ghz", F_GHZ))
    assert result["axis_i_spread_deg"] == pytest.approx(4.0, abs=0.05)
    assert result["axis_q_spread_deg"] == pytest.approx(4.0, abs=0.05)
    assert result["axis_i_gain_error_pct"] == pytest.approx(2.0, abs=0.2)
    assert result["axis_i_sign_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["axis_q_sign_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert (tmp_path / "axis" / "axis_weights.csv").read_text().count("\n") == 1 + 4 * len(iq_phase.AXIS_LEVELS)


def test_axis_rejects_missing_state(tmp_path, capsys):
    write_axis(tmp_path / "axis", 5)
    (tmp_path / "axis" / "axis_1_0_08.txt").unlink()
    assert_fails(run_inline(capsys, "axis", tmp_path / "axis", "--f-ghz", F_GHZ))


def test_axis_refuses_unsettled_state(tmp_path, capsys):
    write_axis(tmp_path / "axis", 5)
    write_state(tmp_path / "axis" / "axis_1_0_08.txt", 91.0, amplitude=0.16, seed=8, offset=decaying(0.3))
    result = run_inline(capsys, "axis", tmp_path / "axis", "--f-ghz", F_GHZ)
    assert_fails(result)
    assert "axis_1_0_08.txt: not settled" in result.stderr
