"""Tests of the power-up plot and the ramp record"""

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "tools"))

import plot_powerup  # noqa: E402
import record_ramp  # noqa: E402

RUN_CASE = REPOSITORY / "tests" / "cases" / "tools" / "powerup_run"


def plot(folder, output, *extra):
    return subprocess.run(
        [sys.executable, str(REPOSITORY / "tools" / "plot_powerup.py"), str(folder),
         "--vdd", "1.8", "--output", str(output), *extra],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=120,
    )


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN_CASE, folder)
    return folder


# Read the trim code from the bits

def test_code_weights_bits_from_trim0():
    vectors = {"time": np.zeros(2)}
    for bit in range(6):
        vectors[f"trim{bit}"] = np.array([0.0, 1.8 if bit in (0, 2, 5) else 0.0])
    assert plot_powerup.trim_code(vectors, 0.9).tolist() == [0, 37]


def test_code_threshold_is_given_level():
    vectors = {"time": np.zeros(2)}
    for bit in range(6):
        vectors[f"trim{bit}"] = np.array([0.8, 1.0])
    assert plot_powerup.trim_code(vectors, 0.9).tolist() == [0, 63]


def test_code_needs_every_bit():
    vectors = {"time": np.zeros(2), "trim0": np.ones(2)}
    assert plot_powerup.trim_code(vectors, 0.9) is None


# Plot a run folder

def test_plot_prints_figures(run_copy, tmp_path):
    print("plotting the case run folder")
    result = plot(run_copy, tmp_path / "powerup.png")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:3] == ["vref_v = 1.2445", "code = 37", "settle_us = 52.5"]
    assert (tmp_path / "powerup.png").stat().st_size > 1000


def test_plot_without_settle_time(run_copy, tmp_path):
    (run_copy / "post.log").write_text(
        "vref_v = 1.3095\nnote: final VREF 1.3095 V lies outside 1.14 to 1.26 V, so no settle_us\n"
    )
    result = plot(run_copy, tmp_path / "powerup.png")
    assert result.returncode == 0, result.stderr
    assert "settle_us = none" in result.stdout
    assert "note: final VREF 1.3095 V" in result.stdout


def test_plot_fails_without_run_log(run_copy, tmp_path):
    (run_copy / "run.log").unlink()
    result = plot(run_copy, tmp_path / "powerup.png")
    assert result.returncode == 1
    assert "run.log: no such file" in result.stderr
    assert not (tmp_path / "powerup.png").exists()


def test_plot_fails_on_two_codes(run_copy, tmp_path):
    with open(run_copy / "run.log", "a") as log:
        log.write("code = 36\n")
    result = plot(run_copy, tmp_path / "powerup.png")
    assert result.returncode == 1
    assert "expected one 'code = ' line, found 2" in result.stderr


def test_plot_fails_when_data_and_log_disagree(run_copy, tmp_path):
    text = (run_copy / "run.log").read_text().replace("code = 37", "code = 41")
    (run_copy / "run.log").write_text(text)
    result = plot(run_copy, tmp_path / "powerup.png")
    assert result.returncode == 1
    assert "code from the data (37) differs from the run log (41)" in result.stderr


def test_plot_fails_on_garbled_data(run_copy, tmp_path):
    (run_copy / "powerup.data").write_text(" time vref done\n 0 1.2\n")
    result = plot(run_copy, tmp_path / "powerup.png")
    assert result.returncode == 1
    assert "line 2 has 2 fields" in result.stderr


# Find the supply where done rose

def test_done_point_on_ramp():
    time = np.linspace(0, 1.2e-3, 1201)
    supply = np.minimum(time / 1e-3, 1.0) * 1.8
    done = np.where(time >= 0.9e-3, supply, 0.0)
    point = record_ramp.done_point(time, done, supply, 1.8)
    assert point["done_us"] == pytest.approx(900, abs=1.5)
    assert point["vdd_at_done_v"] == pytest.approx(1.62, abs=2e-3)


def test_done_point_counts_rises():
    time = np.linspace(0, 1e-4, 11)
    done = np.array([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 0, 1.8, 1.8])
    assert record_ramp.done_point(time, done, None, 1.8)["done_rises"] == 3


def ramp_runs(ramp_figures, short_figures):
    ramp = record_ramp.Run("1 ms", "ramp_1ms", "ramp_1ms.data", pathlib.Path("absent"), "slow_cold")
    short = record_ramp.Run("1 us", "powerup", "powerup.data", pathlib.Path("absent"), "slow_cold")
    ramp.figures.update(ramp_figures)
    short.figures.update(short_figures)
    return ramp, short


def test_ramp_checks_pass():
    ramp, short = ramp_runs({"done_rises": 1, "vdd_at_done_v": 1.52, "vref_v": 1.2301}, {"vref_v": 1.2290})
    assert record_ramp.checks(ramp, short) == []


def test_ramp_checks_fail_on_each_count():
    ramp, short = ramp_runs({"done_rises": 2, "vdd_at_done_v": 1.21, "vref_v": 1.2330}, {"vref_v": 1.2290})
    failed = record_ramp.checks(ramp, short)
    assert failed[0] == "done rose 2 times on the 1 ms ramp, not once"
    assert "done rose at 1.210 V, under the lowest trip of 1.45 V" == failed[1]
    assert "differs from the 1 us one by 4.0 mV" in failed[2]


def test_ramp_checks_vref_both_ways():
    ramp, short = ramp_runs({"vref_v": 1.2290}, {"vref_v": 1.2330})
    assert "by 4.0 mV" in record_ramp.checks(ramp, short)[0]
    ramp, short = ramp_runs({"vref_v": 1.2305}, {"vref_v": 1.2290})
    assert record_ramp.checks(ramp, short) == []


def test_rows_of_other_corners_are_excused(tmp_path):
    job = record_ramp.Job(["signoff", "sim"], tmp_path)
    job.status = 1
    job.output = "row powerup_settle, met on the schematic\nrow bias_typical, missed on the schematic: 3.5 uA"
    job.problems.append("signoff sim exited with 1 (a failed run or an unmet row)")
    record_ramp.excuse_other_corners(job, "signoff/junctionref.toml", "slow_cold")
    assert job.problems == []
    assert "bias_typical" in job.notes[0]


def test_missed_row_of_this_corner_stays_a_failure(tmp_path):
    job = record_ramp.Job(["signoff", "sim"], tmp_path)
    job.status = 1
    job.output = "row powerup_settle, missed on the schematic: 120 us\nrow bias_typical, missed on the schematic"
    job.problems.append("signoff sim exited with 1 (a failed run or an unmet row)")
    record_ramp.excuse_other_corners(job, "signoff/junctionref.toml", "slow_cold")
    assert len(job.problems) == 1
    record_ramp.excuse_other_corners(job, "signoff/junctionref.toml", "tt")
    assert len(job.problems) == 1


def test_done_point_never_rose():
    time = np.linspace(0, 1e-4, 11)
    assert record_ramp.done_point(time, np.full(11, 0.8), None, 1.8) == {}


def test_results_of_missing_run_are_problems(tmp_path):
    run = record_ramp.Run("1 ms", "ramp_1ms", "ramp_1ms.data", tmp_path / "absent")
    record_ramp.read_results(run, 1.8)
    assert run.figures == {}
    assert len(run.problems) == 3
    assert all("no such file" in problem for problem in run.problems)


def test_record_lists_failure(tmp_path, run_copy):
    shutil.copytree(run_copy, tmp_path / "spec" / "ramp_1ms" / "tt")
    job = record_ramp.Job(["signoff", "sim"], tmp_path)
    job.status, job.output = 1, "SIGNOFF ERROR: crashed"
    job.problems.append("signoff sim exited with 1 (a failed run or an unmet row)")
    runs = [record_ramp.Run("1 ms", "ramp_1ms", "powerup.data", tmp_path),
            record_ramp.Run("1 us", "powerup", "powerup.data", tmp_path)]
    for run in runs:
        record_ramp.read_results(run, 1.8)
    record = tmp_path / "ramp_1ms.txt"
    record_ramp.write_record(record, job, runs, "make ramp-1ms", "scratch/case.toml", "abc1234")
    text = record.read_text()
    print(text)
    assert "| 1 ms | 37 | 1.2445 | 52.5 | 50.0 | 1.800 |" in text
    assert "| 1 us | - | - | - | - | - |" in text
    assert "Failed: signoff sim exited with 1" in text
    assert "failed: " in text.split("1 us ramp (powerup):")[1]
    assert "SIGNOFF ERROR: crashed" in text
    assert "from its extracted netlist where the configuration gives" in text


def test_record_compares_codes(tmp_path, run_copy):
    for bench, code in (("ramp_1ms", 41), ("powerup", 37)):
        folder = tmp_path / "spec" / bench / "tt"
        shutil.copytree(run_copy, folder)
        text = (folder / "run.log").read_text().replace("code = 37", f"code = {code}")
        (folder / "run.log").write_text(text)
    job = record_ramp.Job(["signoff", "sim"], tmp_path)
    job.status = 0
    runs = [record_ramp.Run("1 ms", "ramp_1ms", "powerup.data", tmp_path),
            record_ramp.Run("1 us", "powerup", "powerup.data", tmp_path)]
    for run in runs:
        record_ramp.read_results(run, 1.8)
    assert runs[0].problems == ["code from the data (37) differs from the run log (41)"]
    record = tmp_path / "ramp_1ms.txt"
    record_ramp.write_record(record, job, runs, "make ramp-1ms", "scratch/case.toml", "abc1234")
    assert "differs from the 1 us code by +4 steps" in record.read_text()


def test_record_needs_the_same_cells(tmp_path, run_copy):
    runs = []
    for bench, text in (("ramp_1ms", "xamp a b error_amp"), ("powerup", "xamp a c error_amp")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{text}\n")
        runs.append(record_ramp.Run(bench, bench, "powerup.data", tmp_path))
    assert record_ramp.same_cells(runs) == [
        "the two runs simulated different cells, so their codes cannot be compared"
    ]
    (tmp_path / "spec" / "powerup" / "tt" / "cells.spice").write_text("* The cells of bench powerup\nxamp a b error_amp\n")
    assert record_ramp.same_cells(runs) == []
    (tmp_path / "spec" / "powerup" / "tt" / "cells.spice").unlink()
    assert "no such file" in record_ramp.same_cells(runs)[0]


# Make the ramp deck from the power-up deck

import ramp_deck  # noqa: E402


def test_ramp_deck_converts_the_powerup_deck():
    powerup = (REPOSITORY / "benches" / "powerup.sp").read_text()
    ramp = ramp_deck.convert(powerup)
    assert "vsup vdd 0 pwl(0 0 1m {vdd})" in ramp
    assert "tran 100n 1.2m" in ramp
    assert ramp.count("from=1.19m to=1.2m") == 3
    assert "wrdata ramp_1ms.data" in ramp
    assert "1u {vdd}" not in ramp and "150u" not in ramp


def test_ramp_deck_fails_on_a_changed_powerup_deck(tmp_path):
    powerup = (REPOSITORY / "benches" / "powerup.sp").read_text()
    with pytest.raises(ramp_deck.DeckError, match="tran 100n 150u"):
        ramp_deck.convert(powerup.replace("tran 100n 150u", "tran 100n 200u"))
    with pytest.raises(ramp_deck.DeckError, match="occurs 4 times"):
        ramp_deck.convert(powerup + "* from=140u to=150u\n")
    garbled = tmp_path / "garbled.sp"
    garbled.write_bytes(b"\xff\xfe not a deck")
    assert ramp_deck.main([str(garbled), str(tmp_path / "out.sp")]) == 1
    assert ramp_deck.main([str(tmp_path / "missing.sp"), str(tmp_path / "out.sp")]) == 1
    assert not (tmp_path / "out.sp").exists()
