import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from groundclock import measure
from groundclock.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8


def clock_wave(periods, duty_pct=50.0, edge=2e-9, start=0.25e-6, end_padding=0.3e-6):
    """Piecewise-linear clock: each period rises at its start, mid-edge crossings at exact times."""
    times = [0.0]
    values = [0.0]
    rise = start
    for period in periods:
        fall = rise + period * duty_pct / 100.0
        for corner, value in ((rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                              (fall - edge / 2, VDD), (fall + edge / 2, 0.0)):
            times.append(corner)
            values.append(value)
        rise += period
    times.append(rise + end_padding)
    values.append(0.0)
    return np.array(times), np.array(values)


def write_wave(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return path


# EDGES

def test_rising_and_falling_edges_are_not_mixed_up():
    time, value = clock_wave([1e-6] * 4, duty_pct=30.0, edge=100e-9)
    rises = measure.edges(time, value, VDD / 2, rising=True)
    falls = measure.edges(time, value, VDD / 2, rising=False)
    assert rises == pytest.approx(0.25e-6 + 1e-6 * np.arange(4), abs=1e-15)
    assert falls == pytest.approx(0.55e-6 + 1e-6 * np.arange(4), abs=1e-15)


def test_pair_frequencies_use_non_overlapping_pairs():
    rises = np.array([0.0, 0.98e-6, 2.0e-6, 2.98e-6, 4.0e-6, 4.5e-6])
    assert measure.pair_frequencies(rises) == pytest.approx([1e6, 1e6])


# FREQUENCY AND DUTY

@pytest.mark.parametrize("edge", [2e-9, 100e-9])
def test_one_megahertz_at_thirty_percent(edge):
    time, value = clock_wave([1e-6] * 12, duty_pct=30.0, edge=edge)
    assert measure.frequency(time, value, VDD / 2, 0.0) == pytest.approx(1e6, rel=1e-9)
    assert measure.duty(time, value, VDD / 2, 0.0) == pytest.approx(30.0, abs=1e-6)


def test_two_megahertz_is_not_read_as_one():
    time, value = clock_wave([0.5e-6] * 12, duty_pct=60.0)
    assert measure.frequency(time, value, VDD / 2, 0.0) == pytest.approx(2e6, rel=1e-9)
    assert measure.duty(time, value, VDD / 2, 0.0) == pytest.approx(60.0, abs=1e-6)


def test_window_selects_the_later_frequency():
    time, value = clock_wave([0.5e-6] * 10 + [1e-6] * 10)
    assert measure.frequency(time, value, VDD / 2, 5.3e-6) == pytest.approx(1e6, rel=1e-9)
    assert measure.frequency(time, value, VDD / 2, 0.0, 4.8e-6) == pytest.approx(2e6, rel=1e-9)


def test_alternating_periods_average_to_one_megahertz():
    time, value = clock_wave([0.98e-6, 1.02e-6] * 10)
    assert measure.frequency(time, value, VDD / 2, 0.0) == pytest.approx(1e6, rel=1e-9)
    assert measure.ripple_pct(time, value, VDD / 2, 0.0) < 1e-6


def test_ripple_of_unequal_pairs():
    # pairs of 2.00 us and 2.02 us: spread 0.01 MHz about 0.995 MHz
    time, value = clock_wave([1.0e-6, 1.0e-6, 1.01e-6, 1.01e-6] * 5 + [1.0e-6])
    expected = (1 / 2.00e-6 * 2 - 1 / 2.02e-6 * 2) / np.mean([2 / 2.00e-6, 2 / 2.02e-6]) * 100
    assert measure.ripple_pct(time, value, VDD / 2, 0.0) == pytest.approx(expected, rel=1e-6)


def test_too_few_pairs_fail():
    time, value = clock_wave([1e-6] * 3)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, VDD / 2, 0.0)


# SETTLING

@pytest.mark.parametrize("before, after", [(0.8e6, 1.0e6), (1.25e6, 1.0e6)])
def test_settle_time_after_a_step(before, after):
    steps_before = 20
    time, value = clock_wave([1 / before] * steps_before + [1 / after] * 40)
    expected = 0.25e-6 + steps_before / before
    settle = measure.settle_time(time, value, VDD / 2, release=0.0)
    assert settle == pytest.approx(expected, abs=1e-12)


def test_settle_time_zero_when_steady():
    time, value = clock_wave([1e-6] * 40)
    assert measure.settle_time(time, value, VDD / 2, release=0.0) == 0.0


def test_settle_time_short_record_fails():
    time, value = clock_wave([1e-6] * 15)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, VDD / 2, release=0.0)


def test_settle_time_unsettled_record_fails():
    time, value = clock_wave([1 / 0.8e6] * 30 + [1e-6] * 8)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, VDD / 2, release=0.0)


# SMALL FORMULAS

def test_deviation_and_rc_error_signs():
    assert measure.deviation_pct(1.01e6, 1.0e6) == pytest.approx(1.0)
    assert measure.deviation_pct(0.99e6, 1.0e6) == pytest.approx(-1.0)
    assert measure.rc_error_pct(1.0e6, 1.0e6, 0.5e6, 2.1e-12) == pytest.approx(5.0)
    assert measure.rc_error_pct(1.0e6, 1.0e6, 0.5e6, 1.9e-12) == pytest.approx(-5.0)


# READING

def test_read_wave_second_vector(tmp_path):
    path = tmp_path / "two.txt"
    np.savetxt(path, np.array([[0.0, 1.0, 0.0, 5.0], [1e-9, 2.0, 1e-9, 6.0]]))
    time, value = measure.read_wave(path, column=1)
    assert list(value) == [5.0, 6.0]


@pytest.mark.parametrize("name", ["no_such_wave.txt", "wave_empty.txt", "wave_garbled.txt",
                                  "wave_short_line.txt", "wave_backwards.txt", "wave_nan.txt"])
def test_bad_wave_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wave(CASES / name)


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "groundclock.measure", *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def test_cli_clock(tmp_path):
    wave = write_wave(tmp_path / "clk.txt", *clock_wave([1e-6] * 12, duty_pct=45.0))
    result = run_cli("clock", "--wave", str(wave), "--vdd", "1.8", "--start", "0",
                     "--values", str(CASES / "values_rc.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["freq_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert values["duty_pct"] == pytest.approx(45.0, abs=1e-3)
    assert values["lock_ripple_pct"] == pytest.approx(0.0, abs=1e-3)
    assert values["rc_error_pct"] == pytest.approx(5.0, abs=1e-3)


def test_cli_wake_and_pvt(tmp_path):
    wave = write_wave(tmp_path / "wake.txt", *clock_wave([1 / 0.8e6] * 20 + [1e-6] * 40))
    result = run_cli("wake", "--wave", str(wave), "--vdd", "1.8", "--release", "0")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(25.25, abs=1e-3)

    fast = write_wave(tmp_path / "fast.txt", *clock_wave([1 / 1.01e6] * 20))
    slow = write_wave(tmp_path / "slow.txt", *clock_wave([1e-6] * 20))
    result = run_cli("pvt", "--wave", str(fast), "--ref-wave", str(slow), "--vdd", "1.8", "--ref-vdd", "1.8",
                     "--start", "0")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["dev_pct"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("arguments", [
    ["clock", "--wave", str(CASES / "no_such_wave.txt"), "--vdd", "1.8", "--start", "0"],
    ["clock", "--wave", str(CASES / "wave_garbled.txt"), "--vdd", "1.8", "--start", "0"],
    ["clock", "--wave", "WAVE", "--vdd", "1.8", "--start", "0", "--values", str(CASES / "values_missing.txt")],
    ["clock", "--wave", "WAVE", "--vdd", "1.8", "--start", "0", "--r1", "1e6"],
    ["wake", "--wave", "WAVE", "--vdd", "1.8", "--release", "0"],
])
def test_cli_failures(tmp_path, arguments):
    wave = write_wave(tmp_path / "clk.txt", *clock_wave([1e-6] * 12))
    result = run_cli(*[str(wave) if item == "WAVE" else item for item in arguments])
    assert result.returncode != 0
    assert "error" in result.stderr
