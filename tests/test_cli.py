"""Tests of the measurement commands"""

import numpy as np
import pytest

from measure.powerup import powerup_figures

RC_SETTLE_US = 2.0005 + 2 * np.log(1.2 / 2e-3)
RC_ENTRY_US = 2.0005 + 2 * np.log(1.2 / 0.06)
RC_FULL_ENTRY_US = 2.0005 + 2 * np.log(0.4 / 0.06)


def check_failure(result, message):
    assert result.returncode == 1
    assert result.figures == {}
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert message in lines[0]


# Measure the power-up settling

def test_powerup_fixture(cli, cases):
    result = cli("powerup", cases / "powerup_rc.data", "--start", 0, "--band", 2e-3, "--vdd", 1.8)
    assert result.returncode == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(RC_SETTLE_US, rel=1e-3)
    assert result.figures["vref_v"] == pytest.approx(1.2, abs=1e-5)
    assert result.notes == []


def test_powerup_from_later_start(cli, cases):
    result = cli("powerup", cases / "powerup_rc.data", "--start", 1e-6, "--vdd", 1.8)
    assert result.figures["settle_us"] == pytest.approx(RC_SETTLE_US - 1, rel=1e-3)


@pytest.mark.parametrize("done_at, expected", [(5e-6, 12e-6), (20e-6, 20e-6)])
def test_powerup_takes_later_event(done_at, expected):
    time = np.linspace(0, 40e-6, 4001)
    vref = np.where(time < 12e-6, 1.0, 1.2)
    done = np.where(time < done_at, 0.0, 1.8)
    figures, notes = powerup_figures(time, vref, done, 0.0, 2e-3, 1.8)
    assert notes == []
    assert dict(figures)["settle_us"] == pytest.approx(expected * 1e6, abs=0.02)


def test_powerup_after_overshoot():
    time = np.linspace(0, 40e-6, 4001)
    vref = np.interp(time, [0, 5e-6, 8e-6, 40e-6], [0, 1.3, 1.2, 1.2])
    done = np.where(time < 2e-6, 0.0, 1.8)
    figures, notes = powerup_figures(time, vref, done, 0.0, 2e-3, 1.8)
    assert notes == []
    assert dict(figures) == {
        "settle_us": pytest.approx(7.94, rel=1e-6),
        "done_error_mv": pytest.approx(1200 - 1300 * 1.995 / 5, rel=1e-6),
        "vref_v": pytest.approx(1.2, rel=1e-12),
    }


def test_powerup_done_threshold_is_half_vdd():
    time = np.linspace(0, 40e-6, 4001)
    done = np.clip((time - 10e-6) / 10e-6, 0, 1) * 1.8
    figures, notes = powerup_figures(time, np.full(time.size, 1.2), done, 0.0, 2e-3, 1.8)
    assert notes == []
    assert dict(figures)["settle_us"] == pytest.approx(15.0, abs=0.01)


def test_powerup_done_never_rose(cli, cases):
    result = cli("powerup", cases / "powerup_rc.data", "--start", 0, "--vdd", 4.0)
    assert result.returncode == 0
    assert "settle_us" not in result.figures
    assert result.figures["vref_v"] == pytest.approx(1.2, abs=1e-5)
    assert any("done never rose" in note for note in result.notes)


def test_powerup_done_fell_again():
    time = np.linspace(0, 40e-6, 401)
    done = np.where((time > 10e-6) & (time < 30e-6), 1.8, 0.0)
    figures, notes = powerup_figures(time, np.full(time.size, 1.2), done, 0.0, 2e-3, 1.8)
    assert "settle_us" not in dict(figures)
    assert any("fell again" in note for note in notes)


def test_powerup_vref_outside_window(cli, cases):
    result = cli("powerup", cases / "powerup_high_vref.data", "--start", 0, "--vdd", 1.8)
    assert result.returncode == 0
    assert "settle_us" not in result.figures
    assert result.figures["vref_v"] == pytest.approx(1.35)
    assert any("outside 1.14 to 1.26 V" in note for note in result.notes)


def test_powerup_needs_vdd(cli, cases):
    result = cli("powerup", cases / "powerup_rc.data", "--start", 0)
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1


# Time the start-up into the window

def test_startup_from_zero(cli, cases):
    result = cli("startup", cases / "powerup_rc.data", "--start", 0)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"start_us": pytest.approx(RC_ENTRY_US, rel=1e-3)}


def test_startup_from_full(cli, cases):
    result = cli(
        "startup", cases / "powerup_rc.data", "--start", 0, "--vector", "vref_full",
        "--name", "start_full_us",
    )
    assert result.returncode == 0, result.stderr
    assert result.figures == {"start_full_us": pytest.approx(RC_FULL_ENTRY_US, rel=1e-3)}


def test_startup_from_later_start(cli, cases):
    result = cli("startup", cases / "powerup_rc.data", "--start", 2e-6)
    assert result.figures["start_us"] == pytest.approx(RC_ENTRY_US - 2, rel=1e-3)


def test_startup_never_enters(cli, cases):
    # the record ends at 40 us with VREF at 1.35 V
    result = cli("startup", cases / "powerup_high_vref.data", "--start", 0)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"start_us": pytest.approx(40.0, rel=1e-9)}
    assert result.notes == ["note: vref ends at 1.3500 V, outside 1.14 to 1.26 V, so its start-up time is "
                            "taken as the record's end, a lower bound"]


def test_startup_neither_enters(cli, cases):
    result = cli("startup", cases / "powerup_high_vref.data", "--start", 5e-6, "--alone", "vref")
    assert result.returncode == 0, result.stderr
    assert result.figures == {"start_us": pytest.approx(35.0, rel=1e-9), "lead_us": pytest.approx(0.0, abs=1e-9)}
    assert len(result.notes) == 2


def test_startup_lead_over_unaided(cli, cases):
    result = cli("startup", cases / "powerup_rc.data", "--start", 0, "--vector", "vref_full",
                 "--alone", "vref")
    assert result.returncode == 0, result.stderr
    assert result.figures["start_us"] == pytest.approx(RC_FULL_ENTRY_US, rel=1e-3)
    assert result.figures["lead_us"] == pytest.approx(RC_ENTRY_US - RC_FULL_ENTRY_US, rel=1e-3)
    assert result.notes == []


def test_startup_lead_keeps_its_sign(cli, cases):
    result = cli("startup", cases / "powerup_rc.data", "--start", 0, "--alone", "vref_full",
                 "--lead-name", "lead_zero_us")
    assert result.figures["lead_zero_us"] == pytest.approx(RC_FULL_ENTRY_US - RC_ENTRY_US, rel=1e-3)


def test_startup_unaided_never_enters(cli, cases):
    # vref enters 1.14 V at 9.5 us, vref_alone stays near 0 to the end at 40 us
    result = cli("startup", cases / "startup_unaided_stuck.data", "--start", 0, "--alone", "vref_alone")
    assert result.returncode == 0, result.stderr
    assert result.figures["start_us"] == pytest.approx(9.5, rel=1e-3)
    assert result.figures["lead_us"] == pytest.approx(30.5, rel=1e-3)
    assert any("lower bound" in note for note in result.notes)


def test_startup_missing_unaided_vector(cli, cases):
    result = cli("startup", cases / "powerup_rc.data", "--start", 0, "--alone", "vref_alone")
    assert result.returncode == 1
    assert result.figures == {}
    assert "vref_alone" in result.stderr


def test_startup_bad_name(cli, cases):
    result = cli("startup", cases / "powerup_rc.data", "--start", 0, "--name", "start us")
    assert result.returncode == 2
    assert "not a figure name" in result.stderr


def test_startup_start_past_record(cli, cases):
    result = cli("startup", cases / "powerup_rc.data", "--start", 1)
    check_failure(result, "fewer than two samples")


# Measure the temperature sweep

def test_tempco_fixture(cli, cases):
    temps = np.arange(-40.0, 126.0, 5.0)
    offset = temps - 27
    vref = 2.4 / (2 - 1e-4 * offset + 2e-6 * offset**2)
    nominal = np.interp(27.0, temps, vref)
    tempco = (vref.max() - vref.min()) / (nominal * 165) * 1e6

    result = cli("tempco", cases / "tempco_divider.data")
    assert result.returncode == 0, result.stderr
    assert result.figures["vref_v"] == pytest.approx(nominal, rel=1e-7)
    assert result.figures["vref_min_v"] == pytest.approx(vref[0], rel=1e-7)
    assert result.figures["vref_max_v"] == pytest.approx(vref[temps == 50][0], rel=1e-7)
    assert result.figures["tempco_ppm"] == pytest.approx(tempco, rel=1e-5)
    assert result.figures["tempco_ppm"] == pytest.approx(50.906, abs=1e-3)


def test_tempco_maximum_first(cli, cases):
    result = cli("tempco", cases / "tempco_falling.data")
    assert result.returncode == 0, result.stderr
    assert result.figures == {
        "vref_v": pytest.approx(1.2, rel=1e-9),
        "vref_min_v": pytest.approx(1.1902, rel=1e-9),
        "vref_max_v": pytest.approx(1.2067, rel=1e-9),
        "tempco_ppm": pytest.approx(83.3333, rel=1e-5),
    }


def test_tempco_short_sweep(cli, cases):
    check_failure(cli("tempco", cases / "tempco_short_sweep.data"), "does not reach -40 to 125 C")


def test_tempco_needs_temperature_scale(cli, cases):
    check_failure(cli("tempco", cases / "powerup_rc.data"), "no vector 'temp-sweep'")


# Measure the loop gain

def test_loop_fixture(cli, cases):
    result = cli("loop", cases / "loop_two_pole.data")
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_deg"] == pytest.approx(51.900, abs=0.05)
    assert result.figures["ugf_hz"] == pytest.approx(786150.9, rel=2e-3)
    assert result.figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_loop_reversed_voltage_probe(cli, cases, tmp_path):
    lines = (cases / "loop_two_pole.data").read_text().splitlines()
    header = lines[0].split()
    header = ["vr" if name == "vf" else "vf" if name == "vr" else name for name in header]
    swapped = tmp_path / "swapped.data"
    swapped.write_text("\n".join([" ".join(header)] + lines[1:]) + "\n")
    check_failure(cli("loop", swapped), "starts below 1")


def test_loop_missing_vector(cli, cases):
    check_failure(cli("loop", cases / "loop_missing_ir.data"), "no vector 'ir'")


# Feed broken inputs to every command

COMMANDS = {
    "powerup": ["--start", 0, "--vdd", 1.8],
    "startup": ["--start", 0],
    "tempco": [],
    "loop": [],
}
BROKEN = [
    ("absent.data", "no such file"),
    ("empty.data", "empty file"),
    ("short_row.data", "has 2 fields"),
    ("not_a_number.data", "not a number"),
    ("nan_value.data", "NaN"),
]


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("name, message", BROKEN)
def test_broken_input(cli, cases, command, name, message):
    check_failure(cli(command, cases / name, *COMMANDS[command]), message)


@pytest.mark.parametrize("command", ["powerup", "startup"])
def test_missing_vref(cli, cases, command):
    check_failure(cli(command, cases / "missing_column.data", *COMMANDS[command]), "no vector 'vref'")


# Run each command in its own interpreter

SHELL_RUNS = [
    ("powerup", ["powerup_rc.data", "--start", 0, "--vdd", 1.8], "settle_us"),
    ("startup", ["powerup_rc.data", "--start", 0], "start_us"),
    ("tempco", ["tempco_divider.data"], "tempco_ppm"),
    ("loop", ["loop_two_pole.data"], "pm_deg"),
]


@pytest.mark.parametrize("command, args, name", SHELL_RUNS)
def test_shell_run(shell, cases, command, args, name):
    result = shell(command, cases / args[0], *args[1:])
    assert result.returncode == 0, result.stderr
    assert name in result.figures
    assert result.stderr == ""


@pytest.mark.parametrize("command", COMMANDS)
def test_shell_failure(shell, cases, command):
    result = shell(command, cases / "short_row.data", *COMMANDS[command])
    check_failure(result, f"{command}: error: ")
    assert "has 2 fields" in result.stderr


def test_shell_usage_error(shell, cases):
    result = shell("powerup", cases / "powerup_rc.data", "--start", 0)
    assert result.returncode == 2
    assert result.stderr.splitlines() == ["powerup: error: the following arguments are required: --vdd"]
