"""Tests of the amplifier drift measurement and its bench"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.drift import drift
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("drift_bench", ROOT / "benches" / "drift.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
COLUMNS = "temp xy_early xy_late vref_late core_ok_low supply_ok_low"


def read_case(cases):
    return np.loadtxt(cases / "drift_parabola.data", skiprows=1)


def write_table(folder, rows):
    path = folder / "drift.data"
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(COLUMNS + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


# Measure known tables

def test_parabola_from_cases(cli, cases):
    result = cli("drift", cases / "drift_parabola.data", "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert result.figures["drift_mv"] == pytest.approx(0.0162, rel=1e-6)
    assert "highest at 50 C and lowest at -40 C" in result.notes[0]


@pytest.mark.parametrize("slope", [1e-6, -1e-6])
def test_line_in_both_orders(slope):
    temps = np.arange(-40.0, 126.0, 15.0)
    span, highest, lowest = drift(temps, 1e-4 + slope * (temps - 27))
    print(f"highest at {'125' if slope > 0 else '-40'} C")
    assert span == pytest.approx(165e-6, rel=1e-9)
    assert (highest, lowest) == ((125.0, -40.0) if slope > 0 else (-40.0, 125.0))


def test_drift_is_in_millivolts(cli, tmp_path, cases):
    rows = read_case(cases)
    rows[:, 1:3] *= 2
    result = cli("drift", write_table(tmp_path, rows), "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert result.figures["drift_mv"] == pytest.approx(0.0324, rel=1e-6)


def test_settled_window_is_read(cli, tmp_path, cases):
    rows = read_case(cases)
    rows[3, 1] += 1e-6
    result = cli("drift", write_table(tmp_path, rows), "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert result.figures["drift_mv"] == pytest.approx(0.0162, rel=1e-6)


# Refuse points that are not at the operating point

@pytest.mark.parametrize("column, name", [(4, "core_ok"), (5, "supply_ok")])
def test_logic_output_low_fails(cli, tmp_path, cases, column, name):
    rows = read_case(cases)
    rows[7, column] = 0.3
    result = cli("drift", write_table(tmp_path, rows), "--vdd", VDD)
    assert result.returncode == 1
    assert f"{name} falls low at 65 C" in result.stderr


@pytest.mark.parametrize("vref", [0.002, 1.77])
def test_vref_outside_window_fails(cli, tmp_path, cases, vref):
    rows = read_case(cases)
    rows[2, 3] = vref
    result = cli("drift", write_table(tmp_path, rows), "--vdd", VDD)
    assert result.returncode == 1
    assert "at -10 C, outside" in result.stderr


def test_unsettled_point_fails(cli, tmp_path, cases):
    rows = read_case(cases)
    rows[10, 1] = rows[10, 2] + 5e-6
    result = cli("drift", write_table(tmp_path, rows), "--vdd", VDD)
    assert result.returncode == 1
    assert "at 110 C still moves by 5.00 uV" in result.stderr


# Refuse tables that cannot give the drift

def test_too_few_temperatures_fail(cli, tmp_path, cases):
    rows = read_case(cases)[[0, 2, 4, 6, 8, 10, 11]]
    result = cli("drift", write_table(tmp_path, rows), "--vdd", VDD)
    assert result.returncode == 1
    assert "7 temperatures, at least 9" in result.stderr


@pytest.mark.parametrize("keep", [slice(1, None), slice(0, -1)])
def test_short_range_fails(cli, tmp_path, cases, keep):
    rows = read_case(cases)[keep]
    result = cli("drift", write_table(tmp_path, rows), "--vdd", VDD)
    assert result.returncode == 1
    assert "do not reach -40 to 125 C" in result.stderr


def test_missing_column_fails(cli, tmp_path, cases):
    path = tmp_path / "drift.data"
    lines = (cases / "drift_parabola.data").read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:5]) for line in lines) + "\n")
    result = cli("drift", path, "--vdd", VDD)
    assert result.returncode == 1
    assert "no vector 'supply_ok_low'" in result.stderr


def test_garbled_line_fails(cli, tmp_path, cases):
    path = tmp_path / "drift.data"
    lines = (cases / "drift_parabola.data").read_text().splitlines()
    lines[4] = lines[4].replace("e-04", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = cli("drift", path, "--vdd", VDD)
    assert result.returncode == 1
    assert "line 5" in result.stderr


def test_missing_file_fails(cli, tmp_path):
    result = cli("drift", tmp_path / "none.data", "--vdd", VDD)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_missing_supply_fails(cli, cases):
    result = cli("drift", cases / "drift_parabola.data")
    assert result.returncode == 2
    assert "--vdd" in result.stderr


def test_mismatched_vectors_fail():
    with pytest.raises(MeasureError, match="3 temperatures and 2 values"):
        drift([-40.0, 27.0, 125.0], [0.0, 1e-4])


# Bench decks and their printed values

@pytest.fixture
def environment(signoff_environment):
    return signoff_environment


def test_deck_holds_temperature_and_mid_code(environment):
    deck = bench.deck(-25)
    assert ".temp -25\n" in deck
    assert "xdut vdd 0 vref ib1 ib2 lo lo lo lo lo hi lo lo lo " in deck
    assert f"tran 50n {bench.STOP}u" in deck
    assert f'.include "{environment / "netlist.spice"}"' in deck


def test_bench_covers_the_range():
    assert len(bench.TEMPS) >= 9
    assert bench.TEMPS[0] == -40 and bench.TEMPS[-1] == 125
    assert bench.TEMPS == sorted(bench.TEMPS)


def test_values_read_last_print():
    output = "xy_early = 1e-4\nxy_early = -1.5e-4\nxy_late = -1.5e-4\nvref_late = 1.23\n" \
             "core_ok_low = 1.8\nsupply_ok_low = 1.8\n"
    assert bench.values(output, "deck")["xy_early"] == -1.5e-4


def test_values_missing_figure_fails(capsys):
    with pytest.raises(SystemExit) as caught:
        bench.values("xy_early = 1e-4\n", "drift_m40.sp")
    assert caught.value.code == 1
    assert "drift_m40.sp printed no xy_late" in capsys.readouterr().err


def test_values_garbled_figure_fails(capsys):
    output = "xy_early = 1e-4\nxy_late = $&xy_late\nvref_late = 1.23\ncore_ok_low = 1.8\nsupply_ok_low = 1.8\n"
    with pytest.raises(SystemExit) as caught:
        bench.values(output, "drift_5.sp")
    assert caught.value.code == 1
    assert "xy_late = $&xy_late, which is not a number" in capsys.readouterr().err


def test_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as caught:
        bench.main()
    assert caught.value.code == 1
    assert "$SIGNOFF_DIR is not set" in capsys.readouterr().err
