"""Tests of the datasheet plots"""

import shutil
import subprocess
import sys

import pytest

from conftest import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "tools"))

import plot_datasheet  # noqa: E402

CASE = REPOSITORY / "tests" / "cases" / "plot_datasheet"
PLOTS = ["vref_temperature.png", "model_vref.png", "offset_histogram.png", "psrr.png", "loop.png", "powerup.png"]


def plot(spec, output, *extra):
    return subprocess.run(
        [sys.executable, str(REPOSITORY / "tools" / "plot_datasheet.py"), "--spec", str(spec),
         "--config", str(CASE / "config.toml"), "--output", str(output), *extra],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=120,
    )


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASE / "spec", folder)
    return folder


# Write the six plots

def test_writes_six_small_plots(spec, tmp_path):
    print("plotting the case spec folder")
    result = plot(spec, tmp_path / "doc", "--revision", "abc1234")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(PLOTS)
    for line, name in zip(lines, PLOTS):
        path = tmp_path / "doc" / name
        assert line.startswith(f"plot_datasheet: wrote {path}, ")
        assert png_size(path) == (600, 400)
        assert 5_000 < path.stat().st_size < 100_000, f"{name} is {path.stat().st_size} bytes"
    assert "3 corners and 1 mismatch sample," in lines[0]
    assert "6 samples before and 6 after calibration" in lines[2]


def test_footnotes_name_revision_and_netlist(spec, tmp_path, monkeypatch):
    print("reading the footnotes of every plot")
    sources = {}
    finish = plot_datasheet.finish

    def record(pyplot, figure, source, path):
        sources[path.name] = source
        finish(pyplot, figure, source, path)

    monkeypatch.setattr(plot_datasheet, "finish", record)
    plot_datasheet.main(["--spec", str(spec), "--config", str(CASE / "config.toml"),
                         "--revision", "abc1234", "--output", str(tmp_path)])
    assert sorted(sources) == sorted(PLOTS)
    for name, source in sources.items():
        assert source.startswith("revision abc1234, extracted core, other blocks schematic"), name
    assert "Verilog-A model" in sources["model_vref.png"]


def test_sample_lines_of_two_rows_count_once(spec):
    values = plot_datasheet.read_offsets(spec, CASE / "config.toml")
    assert values["before"] == {"tt": [-2.50103, -2.2185], "slow_cold": [-2.55385, -2.28023],
                                "fast_hot": [-2.70708, -2.42347]}


def test_default_configuration_names_offset_rows():
    rows = plot_datasheet.read_config(REPOSITORY / "signoff" / "junctionref.toml")
    for figure in plot_datasheet.OFFSET_FIGURES.values():
        assert any(row.get("figure") == figure and row.get("samples") for row in rows), figure


# Refuse bad inputs

def remove(path):
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_lines(path, word):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if word not in line))


FAILURES = {
    "missing data file": (
        lambda spec: remove(spec / "psrr" / "fast_hot" / "psrr.data"),
        "psrr/fast_hot/psrr.data: no such file"),
    "missing log": (
        lambda spec: remove(spec / "powerup" / "tt" / "post.log"),
        "powerup/tt/post.log: no such file"),
    "missing values file": (
        lambda spec: remove(spec / "values.csv"),
        "values.csv: no such file"),
    "missing column": (
        lambda spec: replace(spec / "model" / "slow_cold" / "model.data", "vref_model", "vref_other"),
        "no vector 'vref_model' in the header"),
    "missing csv column": (
        lambda spec: replace(spec / "values.csv", "row,where,value,unit,netlist", "row,where,value,netlist"),
        "values.csv: no column 'unit'"),
    "missing vref corner": (
        lambda spec: remove(spec / "vref" / "slow_cold"),
        "no vref run at slow_cold"),
    "missing loop corner": (
        lambda spec: remove(spec / "loop" / "fast_hot_cload_10p"),
        "no loop run at fast_hot"),
    "missing offset corner": (
        lambda spec: drop_lines(spec / "values.csv", "offset_residual,fast_hot"),
        "no sample of offset.residual_mv (rows offset_residual) at fast_hot"),
    "NaN value": (
        lambda spec: replace(spec / "values.csv", "0.4377", "nan"),
        "values.csv: line 5 holds nan"),
    "NaN in data": (
        lambda spec: replace(spec / "vref" / "tt_sample_1" / "vref.data", "1.226380e+00", "nan"),
        "holds NaN or infinity"),
    "empty data": (
        lambda spec: (spec / "model" / "tt" / "vref.data").write_text(""),
        "model/tt/vref.data: empty file"),
    "short sweep": (
        lambda spec: drop_lines(spec / "vref" / "tt" / "vref.data", "1.250000e+02"),
        "does not reach -40 to 125 C"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_fails_with_clear_message(spec, tmp_path, case):
    print(f"plotting with a {case}")
    damage, message = FAILURES[case]
    damage(spec)
    result = plot(spec, tmp_path / "doc", "--revision", "abc1234")
    assert result.returncode == 1
    assert result.stderr.startswith("plot_datasheet: error: ")
    assert message in result.stderr
    assert not (tmp_path / "doc").exists()


def test_needs_revision(spec, tmp_path):
    result = plot(spec, tmp_path / "doc")
    assert result.returncode == 2
    assert "--revision" in result.stderr
