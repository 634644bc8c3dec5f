"""Tests of the checks in the VREF over temperature bench"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vref_bench", ROOT / "benches" / "vref.py")
vref = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vref)

VDD = 1.8


@pytest.fixture
def bench(signoff_environment):
    return signoff_environment


def calibration_log(levels=None, vref_end=1.2300, xy_after=0.2e-3):
    levels = levels or {line: 0.0 for line in vref.LINES}
    lines = [f"level_{line} = {level}" for line, level in levels.items()]
    return "\n".join(lines + [f"vref_end = {vref_end}", f"xy_after = {xy_after}"]) + "\n"


def bow(temps):
    """Return a bandgap-like curve, 5 mV of bow over the range."""
    return 1.23 - 5e-3 * ((temps - 42.5) / 82.5) ** 2


def write_sweep(folder, supply_ok=VDD, core_ok=VDD, levels=None, temps=None, vref_values=None, settle=0.0):
    temps = np.arange(-40, 126, 15.0) if temps is None else temps
    levels = levels or {}
    columns = {"temp-sweep": temps, "vref": bow(temps) if vref_values is None else vref_values,
               "xy": np.zeros(temps.size),
               "supply_ok": np.broadcast_to(supply_ok, temps.shape),
               "core_ok": np.broadcast_to(core_ok, temps.shape),
               "settle": np.broadcast_to(settle, temps.shape)}
    for line in vref.LINES:
        columns[f"{line}_level"] = np.broadcast_to(levels.get(line, 0.0), temps.shape)
    names = list(columns)
    np.savetxt(folder / "vref.data", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


def exits(function, *args):
    with pytest.raises(SystemExit) as caught:
        function(*args)
    return caught.value.code


# Read the calibration

def test_calibration_levels_to_rails(bench, monkeypatch):
    levels = {line: 0.01 for line in vref.LINES}
    levels.update(trim0=1.79, trim5=1.78, hold=0.02)
    monkeypatch.setattr(vref, "simulate", lambda folder, name, deck: calibration_log(levels))
    _, rails = vref.calibrate(bench)
    assert rails["trim0"] == VDD and rails["trim5"] == VDD
    assert rails["trim1"] == 0.0 and rails["hold"] == 0.0


@pytest.mark.parametrize("level", [0.9, 0.6, 1.2])
def test_calibration_line_between_rails_fails(bench, monkeypatch, capsys, level):
    levels = {line: 0.0 for line in vref.LINES}
    levels["trim3"] = level
    monkeypatch.setattr(vref, "simulate", lambda folder, name, deck: calibration_log(levels))
    assert exits(vref.calibrate, bench) == 1
    assert "trim3 is at" in capsys.readouterr().err


def test_calibration_deck_edits_and_threads(bench, monkeypatch):
    decks = {}
    monkeypatch.setattr(vref, "simulate",
                        lambda folder, name, deck: decks.setdefault(name, deck) and calibration_log())
    vref.calibrate(bench)
    deck = decks["calibration.sp"]
    assert deck.count("set num_threads=1") == 1
    assert ".temp 27" in deck and "$ROOT/cells" not in deck


def test_calibration_edit_not_found_fails(bench, monkeypatch, capsys):
    edits = vref.CALIBRATION_EDITS + [(".include $ROOT/cells/nocell.spice\n", "")]
    monkeypatch.setattr(vref, "CALIBRATION_EDITS", edits)
    monkeypatch.setattr(vref, "simulate", lambda folder, name, deck: calibration_log())
    assert exits(vref.calibrate, bench) == 1
    assert "0 times, expected once" in capsys.readouterr().err


def test_missing_figure_fails(capsys):
    assert exits(vref.value, "vref_end = 1.2\n", "xy_after") == 1
    assert "printed no xy_after" in capsys.readouterr().err


def test_last_figure_is_taken():
    assert vref.value("vref_end = 1.1\nvref_end = 1.2\n", "vref_end") == 1.2


def test_sweep_deck_has_one_thread(bench, monkeypatch):
    decks = {}
    monkeypatch.setattr(vref, "simulate", lambda folder, name, deck: decks.setdefault(name, deck))
    monkeypatch.setattr(vref, "write_points", lambda folder, path: None)
    vref.sweep(bench, {line: 0.0 for line in vref.LINES})
    assert "set num_threads=1" in decks["sweep.sp"]
    assert "dc temp" not in decks["sweep.sp"]
    assert decks["sweep.sp"].count("option temp=$temperature") == 1


# Take the end of each point's transient

def write_point(folder, temp, vref_of_time, length=20e-6):
    time = np.linspace(0, length, 41)
    columns = {"time": time, "vref": vref_of_time(time), "xy": np.full(time.size, 1e-4),
               "supply_ok": np.full(time.size, VDD), "core_ok": np.full(time.size, VDD)}
    for line in vref.LINES:
        columns[f"{line}_level"] = np.zeros(time.size)
    names = list(columns)
    np.savetxt(folder / f"point_{temp:g}", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


def test_points_take_the_last_sample_and_the_settling(bench):
    for temp in vref.TEMPERATURES:
        write_point(bench, temp, lambda time, temp=temp: 1.2 + temp * 1e-5 + 1e-3 * time / 20e-6)
    vref.write_points(bench, bench / "vref.data")
    table = np.loadtxt(bench / "vref.data", skiprows=1)
    assert table[:, 0] == pytest.approx(vref.TEMPERATURES)
    assert table[:, 1] == pytest.approx(1.201 + np.array(vref.TEMPERATURES) * 1e-5, abs=1e-9)
    assert table[:, 5] == pytest.approx(0.5e-3, abs=1e-9)


def test_long_point_settles_over_its_own_second_half(bench):
    for temp in vref.TEMPERATURES:
        write_point(bench, temp, lambda time: 1.2 + 1e-3 * time / 60e-6, length=60e-6)
    vref.write_points(bench, bench / "vref.data")
    table = np.loadtxt(bench / "vref.data", skiprows=1)
    assert table[:, 1] == pytest.approx(1.201, abs=1e-9)
    assert table[:, 5] == pytest.approx(0.5e-3, abs=1e-9)


def test_points_missing_temperature_fails(bench):
    for temp in vref.TEMPERATURES[:-1]:
        write_point(bench, temp, lambda time: np.full(time.size, 1.2))
    from measure.waveform import MeasureError

    with pytest.raises(MeasureError, match="no such file"):
        vref.write_points(bench, bench / "vref.data")


def test_points_short_transient_fails(bench, capsys):
    for temp in vref.TEMPERATURES:
        write_point(bench, temp, lambda time: np.full(time.size, 1.2), length=5e-6)
    assert exits(vref.write_points, bench, bench / "vref.data") == 1
    assert "not 0 to" in capsys.readouterr().err


# Check the sweep

def test_sweep_that_holds_passes(bench, capsys):
    write_sweep(bench)
    vref.check_sweep(bench, calibration_log(vref_end=1.2300), "vref_held = 1.2305\nxy_held = 0.0002\n")
    assert "1.230000 V after calibration, 1.230500 V held" in capsys.readouterr().out


@pytest.mark.parametrize("settle", [25e-6, -25e-6])
def test_point_still_moving_fails(bench, capsys, settle):
    write_sweep(bench, settle=np.r_[np.zeros(4), settle, np.zeros(7)])
    assert exits(vref.check_sweep, bench, calibration_log(), "vref_held = 1.23\nxy_held = 0\n") == 1
    assert "still moves at 20 C" in capsys.readouterr().err


def test_point_settled_within_tolerance_passes(bench):
    write_sweep(bench, settle=15e-6)
    vref.check_sweep(bench, calibration_log(vref_end=1.2300), "vref_held = 1.2300\nxy_held = 0\n")


@pytest.mark.parametrize("step", [0.5e-3, -0.5e-3])
def test_point_off_the_curve_fails(bench, capsys, step):
    temps = np.arange(-40, 126, 15.0)
    values = bow(temps)
    values[6] += step
    write_sweep(bench, vref_values=values)
    assert exits(vref.check_sweep, bench, calibration_log(), "vref_held = 1.23\nxy_held = 0\n") == 1
    assert "off a smooth curve" in capsys.readouterr().err


def test_alternating_points_fail(bench, capsys):
    temps = np.arange(-40, 126, 15.0)
    write_sweep(bench, vref_values=bow(temps) + 2e-3 * (np.arange(12) % 2))
    assert exits(vref.check_sweep, bench, calibration_log(), "vref_held = 1.23\nxy_held = 0\n") == 1
    assert "off a smooth curve" in capsys.readouterr().err


def test_leakage_bend_passes(bench):
    # a fast_hot seed whose VREF turns up above 95 C, read on transistors
    temps = np.arange(-40, 126, 15.0)
    values = np.array([1.228615, 1.230582, 1.232272, 1.233708, 1.234907, 1.235892, 1.236687,
                       1.237331, 1.237880, 1.238437, 1.239221, 1.240758])
    write_sweep(bench, vref_values=values)
    vref.check_sweep(bench, calibration_log(vref_end=1.2349), "vref_held = 1.2349\nxy_held = 0\n")


def test_small_wobble_passes(bench):
    temps = np.arange(-40, 126, 15.0)
    write_sweep(bench, vref_values=bow(temps) + 0.05e-3 * (np.arange(12) % 2))
    vref.check_sweep(bench, calibration_log(vref_end=1.2300), "vref_held = 1.2300\nxy_held = 0\n")


@pytest.mark.parametrize("held", [1.2312, 1.2288])
def test_held_point_away_from_calibration_fails(bench, capsys, held):
    write_sweep(bench)
    assert exits(vref.check_sweep, bench, calibration_log(vref_end=1.2300),
                 f"vref_held = {held}\nxy_held = 0\n") == 1
    assert "not the calibrated" in capsys.readouterr().err


@pytest.mark.parametrize("signal", ["supply_ok", "core_ok"])
def test_low_flag_in_sweep_fails(bench, capsys, signal):
    flag = np.full(12, VDD)
    flag[9] = 0.0
    write_sweep(bench, **{signal: flag})
    assert exits(vref.check_sweep, bench, calibration_log(), "vref_held = 1.23\nxy_held = 0\n") == 1
    assert f"{signal} is low at 95 C" in capsys.readouterr().err


@pytest.mark.parametrize("levels", [np.r_[np.zeros(6), np.full(6, VDD)], np.full(12, 0.9)])
def test_line_that_moves_in_sweep_fails(bench, capsys, levels):
    write_sweep(bench, levels={"trim2": levels})
    assert exits(vref.check_sweep, bench, calibration_log(), "vref_held = 1.23\nxy_held = 0\n") == 1
    assert "trim2 did not keep one logic level" in capsys.readouterr().err


def test_missing_sweep_data_fails(bench):
    from measure.waveform import MeasureError

    with pytest.raises(MeasureError, match="no such file"):
        vref.check_sweep(bench, calibration_log(), "vref_held = 1.23\nxy_held = 0\n")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector vref'\nexit 0", "no such vector"),
    ("echo 'done'\nexit 3", "exited with code 3"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, capsys, script, message):
    ngspice = tmp_path / "ngspice"
    ngspice.write_text(f"#!/bin/sh\n{script}\n")
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    assert exits(vref.simulate, tmp_path, "deck.sp", "title\n.end\n") == 1
    assert message in capsys.readouterr().err
