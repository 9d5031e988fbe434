import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from groundclock import measure
from groundclock.measure import MeasureError, NotSettled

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


def settled_frequency(time, value, start=0.0):
    _, frequencies, _ = measure.settled_window(time, value, VDD / 2, start)
    return float(np.mean(frequencies))


def approach(final, offset, ratio, pairs):
    """Periods of a first-order approach: each pair's frequency is final * (1 + offset * ratio**k)."""
    periods = []
    for k in range(pairs):
        f = final * (1 + offset * ratio ** k)
        periods += [1 / f, 1 / f]
    return periods


# FREQUENCY AND DUTY

@pytest.mark.parametrize("edge", [2e-9, 100e-9])
def test_one_megahertz_at_thirty_percent(edge):
    time, value = clock_wave([1e-6] * 24, duty_pct=30.0, edge=edge)
    assert settled_frequency(time, value) == pytest.approx(1e6, rel=1e-9)
    assert measure.duty(time, value, VDD / 2, 0.0) == pytest.approx(30.0, abs=1e-6)


def test_two_megahertz_is_not_read_as_one():
    time, value = clock_wave([0.5e-6] * 24, duty_pct=60.0)
    assert settled_frequency(time, value) == pytest.approx(2e6, rel=1e-9)
    assert measure.duty(time, value, VDD / 2, 0.0) == pytest.approx(60.0, abs=1e-6)


def test_start_selects_the_later_frequency():
    time, value = clock_wave([0.5e-6] * 10 + [1e-6] * 24)
    assert settled_frequency(time, value, start=5.3e-6) == pytest.approx(1e6, rel=1e-9)


def test_alternating_periods_average_to_one_megahertz():
    time, value = clock_wave([0.98e-6, 1.02e-6] * 12)
    _, frequencies, _ = measure.settled_window(time, value, VDD / 2, 0.0)
    assert np.mean(frequencies) == pytest.approx(1e6, rel=1e-9)
    assert measure.spread_pct(frequencies) < 1e-6


def test_spread_of_unequal_pairs():
    # pairs of 2.00 us and 2.02 us: spread 0.01 MHz about 0.995 MHz
    frequencies = [2 / 2.00e-6, 2 / 2.02e-6, 2 / 2.00e-6]
    expected = (2 / 2.00e-6 - 2 / 2.02e-6) / np.mean(frequencies) * 100
    assert measure.spread_pct(frequencies) == pytest.approx(expected, rel=1e-9)
    assert measure.spread_pct(frequencies[::-1]) == pytest.approx(expected, rel=1e-9)


def test_too_few_pairs_fail():
    time, value = clock_wave([1e-6] * 19)
    with pytest.raises(MeasureError):
        measure.settled_window(time, value, VDD / 2, 0.0)


# SETTLING CHECK

def test_tail_bound_of_a_geometric_decay():
    # block means 1.04, 1.02, 1.01 about 1.00: ratio 1/2, remaining tail 0.01
    assert measure.tail_bound(1.04, 1.02, 1.01) == pytest.approx(0.01)
    assert measure.tail_bound(0.96, 0.98, 0.99) == pytest.approx(0.01)


def test_tail_bound_of_ripple_and_of_drift():
    assert measure.tail_bound(1.0, 1.003, 1.001) == pytest.approx(0.003)
    assert measure.tail_bound(1.0, 0.999, 1.002) == pytest.approx(0.003)
    assert measure.tail_bound(1.0, 1.01, 1.02) == np.inf
    assert measure.tail_bound(1.0, 0.99, 0.97) == np.inf


def test_tail_bound_of_rounding_is_not_a_drift():
    assert measure.tail_bound(1.0, 1.0 + 1e-12, 1.0 + 3e-12) == pytest.approx(2e-12)
    assert measure.tail_bound(1.0, 1.0 + 1e-8, 1.0 + 3e-8) == np.inf


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_window_opens_once_the_tail_is_bounded(offset):
    # Pairs at 1 MHz * (1 + offset * 0.7**k). Before pair m the last block (pairs m - 2 and m - 1)
    # sits 0.02 * 0.85 * 0.7**(m - 2) from the end: 2.35e-4 at m = 14, 1.65e-4 at m = 15.
    # The check passes first at m = 15 and is confirmed at m = 16, where the window opens.
    time, value = clock_wave(approach(1e6, offset, 0.7, 40))
    rises, frequencies, bound = measure.settled_window(time, value, VDD / 2, 0.0)
    assert bound == pytest.approx(0.02 * 0.85 * 0.7 ** 13, rel=0.01)
    assert frequencies[0] == pytest.approx(1e6 * (1 + offset * 0.7 ** 16), rel=1e-9)
    assert np.mean(frequencies) == pytest.approx(1e6, rel=2e-4)
    assert np.mean(frequencies) != pytest.approx(1e6, rel=1e-6)


def test_turning_point_of_an_underdamped_approach_gives_no_window():
    # Pair frequencies (MHz) of a recovery that overshoots and turns back. At the trough the
    # three block means shrink geometrically (bound 0.013%), but one pair later they turn.
    pairs = [0.97710, 0.97177, 0.96818, 0.96629, 0.96590, 0.96681,
             0.96885, 0.97189, 0.97588, 0.98055, 0.98578, 0.99141]
    periods = [1e-6 / f for f in pairs for _ in range(2)]
    time, value = clock_wave(periods)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_window(time, value, VDD / 2, 0.0)


def test_slow_approach_gives_no_window():
    time, value = clock_wave(approach(1e6, 0.02, 0.97, 20))
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_window(time, value, VDD / 2, 0.0)


# WAKE

@pytest.mark.parametrize("before, after", [(0.8e6, 1.0e6), (1.25e6, 1.0e6)])
def test_settle_time_after_a_step(before, after):
    # the settling check starts after the step, as the benches start it once chopping runs
    steps_before = 20
    time, value = clock_wave([1 / before] * steps_before + [1 / after] * 40)
    expected = 0.25e-6 + steps_before / before
    settle = measure.settle_time(time, value, VDD / 2, release=0.0, start=expected)
    assert settle == pytest.approx(expected, abs=1e-12)


def test_two_bands_from_one_window():
    # 2% high for 10 pairs, then 0.5% high for 10, then on frequency: the 1% band ends
    # after the first stretch and the 0.1% band after the second
    pairs = [1.02e6] * 10 + [1.005e6] * 10 + [1.0e6] * 30
    periods = [1 / f for f in pairs for _ in range(2)]
    time, value = clock_wave(periods)
    first = 0.25e-6 + sum(periods[:20])
    second = 0.25e-6 + sum(periods[:40])
    wide, narrow = measure.settle_times(time, value, VDD / 2, release=0.0, start=second, tolerances=(0.01, 0.001))
    assert wide == pytest.approx(first, abs=1e-12)
    assert narrow == pytest.approx(second, abs=1e-12)
    swapped = measure.settle_times(time, value, VDD / 2, release=0.0, start=second, tolerances=(0.001, 0.01))
    assert swapped == [narrow, wide]


def test_settle_time_zero_when_steady():
    time, value = clock_wave([1e-6] * 40)
    assert measure.settle_time(time, value, VDD / 2, release=0.0) == 0.0


def test_settle_time_short_record_fails():
    time, value = clock_wave([1e-6] * 15)
    with pytest.raises(NotSettled, match="record ends 7 pairs"):
        measure.settle_time(time, value, VDD / 2, release=0.0)


def test_record_without_pairs_after_start_is_an_error():
    time, value = clock_wave([1e-6] * 15)
    with pytest.raises(MeasureError) as error:
        measure.settled_window(time, value, VDD / 2, 20e-6)
    assert not isinstance(error.value, NotSettled)


def test_settle_time_unsettled_record_fails():
    time, value = clock_wave([1 / 0.8e6] * 30 + [1e-6] * 8)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value, VDD / 2, release=0.0)


def test_settle_time_leaving_the_band_fails():
    time, value = clock_wave([1e-6] * 30 + [1 / 1.05e6] * 4 + [1e-6] * 6)
    with pytest.raises(MeasureError, match="after the settled window"):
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
    wave = write_wave(tmp_path / "clk.txt", *clock_wave([1e-6] * 24, duty_pct=45.0))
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
    result = run_cli("wake", "--wave", str(wave), "--vdd", "1.8", "--release", "0", "--start", "25.25e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(25.25, abs=1e-3)
    assert figures(result.stdout)["settle_tenth_us"] == pytest.approx(25.25, abs=1e-3)


def test_cli_wake_tenth_band_is_later_than_one_percent(tmp_path):
    # 0.5% above final for 10 pairs after a 20% step: inside 1% at 25.25 us, inside 0.1% at 45.15 us
    periods = [1 / 0.8e6] * 20 + [1 / 1.005e6] * 20 + [1e-6] * 40
    wave = write_wave(tmp_path / "wake.txt", *clock_wave(periods))
    result = run_cli("wake", "--wave", str(wave), "--vdd", "1.8", "--release", "0", "--start", "45.2e-6")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx(25.25, abs=1e-3)
    assert values["settle_tenth_us"] == pytest.approx(25.25 + 20 / 1.005, abs=1e-3)

    fast = write_wave(tmp_path / "fast.txt", *clock_wave([1 / 1.01e6] * 24))
    slow = write_wave(tmp_path / "slow.txt", *clock_wave([1e-6] * 24))
    result = run_cli("pvt", "--wave", str(fast), "--ref-wave", str(slow), "--vdd", "1.8", "--ref-vdd", "1.8",
                     "--start", "0")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["dev_pct"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("arguments", [
    ["clock", "--wave", str(CASES / "no_such_wave.txt"), "--vdd", "1.8", "--start", "0"],
    ["clock", "--wave", str(CASES / "wave_garbled.txt"), "--vdd", "1.8", "--start", "0"],
    ["clock", "--wave", "WAVE", "--vdd", "1.8", "--start", "0", "--values", str(CASES / "values_missing.txt")],
    ["clock", "--wave", "WAVE", "--vdd", "1.8", "--start", "0", "--r1", "1e6"],
    ["wake", "--wave", "WAVE", "--vdd", "1.8", "--release", "0", "--start", "20e-6"],
    ["pvt", "--wave", "WAVE", "--ref-wave", "WAVE", "--vdd", "1.8", "--ref-vdd", "1.8", "--start", "20e-6"],
])
def test_cli_failures(tmp_path, arguments):
    wave = write_wave(tmp_path / "clk.txt", *clock_wave([1e-6] * 12))
    result = run_cli(*[str(wave) if item == "WAVE" else item for item in arguments])
    assert result.returncode != 0
    assert "error" in result.stderr


@pytest.mark.parametrize("command", [
    ["wake", "--wave", "WAVE", "--vdd", "1.8", "--release", "0"],
    ["pvt", "--wave", "WAVE", "--ref-wave", "WAVE", "--vdd", "1.8", "--ref-vdd", "1.8", "--start", "0"],
    ["clock", "--wave", "WAVE", "--vdd", "1.8", "--start", "0"],
])
def test_cli_short_record_gives_no_figure(tmp_path, command):
    # six pairs of a clean clock: too few for the settling check, so no figure and no failure
    wave = write_wave(tmp_path / "clk.txt", *clock_wave([1e-6] * 12))
    result = run_cli(*[str(wave) if item == "WAVE" else item for item in command])
    assert result.returncode == 0, result.stderr
    assert "no figure: not settled" in result.stdout + result.stderr
    assert "=" not in result.stdout


def test_cli_pvt_named_figure_and_reference_start(tmp_path):
    # the reference record runs at 0.9 MHz until 10.25 us, so its check must start after that
    row = write_wave(tmp_path / "row.txt", *clock_wave([1 / 0.99e6] * 24))
    reference = write_wave(tmp_path / "ref.txt", *clock_wave([1 / 0.9e6] * 9 + [1e-6] * 24))
    result = run_cli("pvt", "--figure", "mm_pos_dev_pct", "--wave", str(row), "--ref-wave", str(reference),
                     "--vdd", "1.8", "--ref-vdd", "1.8", "--start", "0", "--ref-start", "10.25e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["mm_pos_dev_pct"] == pytest.approx(-1.0, abs=1e-4)


@pytest.mark.parametrize("command", ["clock", "wake", "pvt"])
def test_cli_unsettled_run_gives_no_figure(tmp_path, command):
    # a slow approach: enough pairs for the check, but it never passes
    wave = write_wave(tmp_path / "clk.txt", *clock_wave(approach(1e6, 0.02, 0.97, 20)))
    arguments = {"clock": ["--start", "0"], "wake": ["--release", "0"],
                 "pvt": ["--ref-wave", str(wave), "--ref-vdd", "1.8", "--start", "0"]}[command]
    result = run_cli(command, "--wave", str(wave), "--vdd", "1.8", *arguments)
    assert result.returncode == 0, result.stderr
    assert "no figure: not settled" in result.stdout
    assert "=" not in result.stdout
