"""Tests of scripts/band_table.py on synthetic sweep folders."""

import importlib.util
import math
from pathlib import Path

import pytest

import test_iq_phase as waves

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "band_table.py"
spec = importlib.util.spec_from_file_location("band_table", SCRIPT)
band_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band_table)

def write_run(folder, error_deg, amplitude):
    """32 states at F_GHZ with one state off by error_deg."""
    folder.mkdir(parents=True)
    for code in range(32):
        phase = 11.25 * code + (error_deg if code == 5 else 0.0)
        waves.write_state(folder / f"state_{code:02d}.txt", phase, amplitude=amplitude, seed=code)


@pytest.fixture
def runs(tmp_path):
    runs = tmp_path / "sweep"
    write_run(runs / f"tt_f_lo_ghz_{waves.F_GHZ}", 8.0, 0.3)
    write_run(runs / f"ss_hot_f_lo_ghz_{waves.F_GHZ}_sample_2", 0.5, 0.2)
    return runs


def rows(output):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]]
            for line in output.splitlines()[2:]}


def test_table_figures(runs, capsys):
    assert band_table.main([str(runs)]) == 0
    table = rows(capsys.readouterr().out)
    assert set(table) == {"tt", "ss_hot"}
    assert table["tt"][1:3] == [str(waves.F_GHZ), "-"]
    assert table["ss_hot"][2] == "2"
    # one state 8 deg off among 32, less the circular mean it adds
    assert float(table["tt"][4]) == pytest.approx(8.0 * math.sqrt(31 / 32) / math.sqrt(32), abs=0.02)
    assert float(table["ss_hot"][4]) == pytest.approx(0.5 * math.sqrt(31 / 32) / math.sqrt(32), abs=0.02)
    assert float(table["tt"][8]) == pytest.approx(600, abs=1)
    assert float(table["ss_hot"][8]) == pytest.approx(400, abs=1)


def test_unreadable_run_fails(runs, capsys):
    (runs / f"tt_f_lo_ghz_{waves.F_GHZ}" / "state_07.txt").write_text("garbled\n")
    assert band_table.main([str(runs)]) == 1
    assert "not measured" in rows(capsys.readouterr().out)["tt"][3]


def test_empty_folder_fails(tmp_path):
    (tmp_path / "sweep").mkdir()
    assert band_table.main([str(tmp_path / "sweep")]) == 1


def test_levels_get_a_column(tmp_path, capsys):
    runs = tmp_path / "sweep"
    write_run(runs / f"tt_f_lo_ghz_{waves.F_GHZ}_lo_dbm_6.0", 0.5, 0.3)
    write_run(runs / f"tt_f_lo_ghz_{waves.F_GHZ}_lo_dbm_-6.0", 8.0, 0.2)
    assert band_table.main([str(runs)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split("|")[3].strip() == "dBm"
    # the lower level sorts first, and each keeps its own figures
    first, second = ([cell.strip() for cell in line.split("|")[1:-1]] for line in lines[2:4])
    assert (first[2], second[2]) == ("-6", "6")
    assert float(first[5]) == pytest.approx(8.0 * math.sqrt(31 / 32) / math.sqrt(32), abs=0.02)
    assert float(second[5]) == pytest.approx(0.5 * math.sqrt(31 / 32) / math.sqrt(32), abs=0.02)
    assert float(first[9]) == pytest.approx(400, abs=1)
