"""Clock measurements on ngspice wrdata records."""

import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    """The record ends before the settling check passes: a design result, not a broken input."""


# READING

def read_wave(path, column=0):
    """Time and value of vector `column` of a wrdata file (time value pairs)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if len(rows[-1]) < 2 * column + 2 or len(rows[-1]) % 2 or len(rows[-1]) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: short or uneven line {line.strip()!r}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: empty record")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    time = data[:, 2 * column]
    value = data[:, 2 * column + 1]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, value


# EDGES AND PAIRS

def edges(time, value, level, rising=True):
    """Linearly interpolated times at which `value` crosses `level`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pair_frequencies(rise_times):
    """Frequency of each pair of periods, 2 / (t[k+2] - t[k]) for k = 0, 2, 4, ..."""
    rise_times = np.asarray(rise_times, dtype=float)
    pairs = (len(rise_times) - 1) // 2
    start = rise_times[0:2 * pairs:2]
    end = rise_times[2:2 * pairs + 1:2]
    return 2.0 / (end - start)


def _window(times, start, stop):
    stop = np.inf if stop is None else stop
    return times[(times >= start) & (times <= stop)]


# SETTLING CHECK

TAIL_LIMIT = 2e-4    # remaining settling tail allowed when a window opens
BLOCK_PAIRS = 2      # pairs averaged into each block of the check
WINDOW_PAIRS = 4     # pairs measured once the check passes
LOOP_TOLERANCE = 1e-3  # band of the loop's own settling figure
ROUNDING = 1e-9      # block differences below this share are rounding, not a trend


def tail_bound(first, second, third):
    """Bound on |third - final| from three successive block means of a settling record.

    A decaying run (differences of one sign, shrinking) is extrapolated as a
    geometric series. Differences of opposite sign are taken as ripple, whose
    size bounds the tail. A run that does not shrink has no bound."""
    early = second - first
    late = third - second
    if max(abs(early), abs(late)) <= ROUNDING * abs(third):
        return max(abs(early), abs(late))
    if early * late > 0:
        if abs(late) >= abs(early):
            return np.inf
        ratio = late / early
        return abs(late) * ratio / (1.0 - ratio)
    return max(abs(early), abs(late))


def settled_window(time, value, level, start, pairs=WINDOW_PAIRS, block=BLOCK_PAIRS, limit=TAIL_LIMIT):
    """First window of `pairs` pair frequencies after `start` whose settling tail is bounded to `limit`.

    Returns (rise times of the window's pairs, their frequencies, the relative tail bound)."""
    rises = _window(edges(time, value, level), start, None)
    frequencies = pair_frequencies(rises)
    needed = 3 * block + 1 + pairs
    if len(frequencies) == 0:
        raise MeasureError(f"no clock pair after {start:.6g} s")
    if len(frequencies) < needed:
        # A clean record that simply ends too soon is a run that has not settled, not a broken input.
        raise NotSettled(f"not settled: the record ends {len(frequencies)} pairs after {start:.6g} s, "
                         f"and the settling check needs {needed}")
    best = np.inf
    previous = np.inf
    for first in range(3 * block, len(frequencies) - pairs + 1):
        means = [np.mean(frequencies[first - (3 - index) * block:first - (2 - index) * block]) for index in range(3)]
        bound = tail_bound(*means) / means[2]
        # An underdamped approach looks geometric at its turning point, so the bound
        # must also hold one pair later.
        confirmed = max(bound, previous)
        previous = bound
        best = min(best, confirmed)
        if confirmed <= limit:
            return rises[2 * first:2 * (first + pairs) + 1], frequencies[first:first + pairs], confirmed
    raise NotSettled(f"not settled: the settling tail is bounded only to {best * 100:.3g}% "
                       f"(limit {limit * 100:.3g}%) by the end of the record")


# FIGURES

def spread_pct(frequencies):
    """Spread of pair frequencies, in percent of their mean."""
    frequencies = np.asarray(frequencies, dtype=float)
    return float((frequencies.max() - frequencies.min()) / frequencies.mean() * 100.0)


def duty(time, value, level, start, stop=None):
    """High time over whole periods in the window, in percent."""
    rises = _window(edges(time, value, level, rising=True), start, stop)
    falls = _window(edges(time, value, level, rising=False), start, stop)
    if len(rises) < 2:
        raise MeasureError("no whole period in the window")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period starting at {first:.9g} s")
        high += inside[0] - first
    return float(high / (rises[-1] - rises[0]) * 100.0)


def settle_time(time, value, level, release, start=None, tolerance=0.01):
    """Time from release to the end of the last pair outside final * (1 +- tolerance).

    The final value is the settled window found after `start` (default: release);
    a pair outside the band after that window means the run has not settled."""
    return settle_times(time, value, level, release, start, (tolerance,))[0]


def settle_times(time, value, level, release, start=None, tolerances=(0.01,)):
    """settle_time for several bands, with the settled window searched once."""
    window_rises, window_frequencies, _ = settled_window(time, value, level, release if start is None else start)
    final = np.mean(window_frequencies)
    rises = _window(edges(time, value, level), release, None)
    frequencies = pair_frequencies(rises)
    times = []
    for tolerance in tolerances:
        outside = np.nonzero(np.abs(frequencies / final - 1.0) > tolerance)[0]
        if len(outside) == 0:
            times.append(0.0)
            continue
        last = outside[-1]
        if rises[2 * last] >= window_rises[0]:
            raise MeasureError("frequency leaves the tolerance band after the settled window")
        times.append(float(rises[2 * last + 2] - release))
    return times


def deviation_pct(f, f_ref):
    return (f / f_ref - 1.0) * 100.0


def rc_error_pct(f, r1, r2, c2):
    return (f * (r1 - r2) * c2 - 1.0) * 100.0


# COMMAND LINE

def read_values(path, keys):
    """Named values from a file of `name = value` lines."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, separator, text = line.partition("=")
        try:
            if not separator:
                raise ValueError
            values[name.strip()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return [values[key] for key in keys]


def _settled(path, vdd, start):
    time, value = read_wave(path)
    level = vdd / 2
    rises, frequencies, bound = settled_window(time, value, level, start)
    return time, value, level, rises, frequencies, bound


def _clock(arguments):
    given = [arguments.r1, arguments.r2, arguments.c2]
    if arguments.values:
        given = read_values(arguments.values, ["r1", "r2", "c2"])
    elif any(item is not None for item in given) and None in given:
        raise MeasureError("--r1, --r2 and --c2 go together")

    time, value, level, rises, frequencies, bound = _settled(arguments.wave, arguments.vdd, arguments.start)
    f = float(np.mean(frequencies))
    print(f"window_start_us = {rises[0] * 1e6:.3f}")
    print(f"tail_bound_pct = {bound * 100:.5f}")
    print(f"freq_mhz = {f / 1e6:.6f}")
    print(f"duty_pct = {duty(time, value, level, rises[0], rises[-1]):.4f}")
    print(f"lock_ripple_pct = {spread_pct(frequencies):.4f}")
    if None not in given:
        print(f"rc_error_pct = {rc_error_pct(f, *given):.4f}")


def _wake(arguments):
    time, value = read_wave(arguments.wave)
    level = arguments.vdd / 2
    settle, loop = settle_times(time, value, level, arguments.release, arguments.start, (0.01, LOOP_TOLERANCE))
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settle_tenth_us = {loop * 1e6:.4f}")


def _pvt(arguments):
    ref_start = arguments.start if arguments.ref_start is None else arguments.ref_start
    row = _settled(arguments.wave, arguments.vdd, arguments.start)
    reference = _settled(arguments.ref_wave, arguments.ref_vdd, ref_start)
    print(f"window_start_us = {row[3][0] * 1e6:.3f}")
    print(f"ref_window_start_us = {reference[3][0] * 1e6:.3f}")
    print(f"{arguments.figure} = {deviation_pct(np.mean(row[4]), np.mean(reference[4])):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m groundclock.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    clock = commands.add_parser("clock", help="frequency, duty, ripple and RC error")
    clock.add_argument("--wave", required=True)
    clock.add_argument("--vdd", type=float, required=True)
    clock.add_argument("--start", type=float, required=True, help="earliest time for the settling check")
    clock.add_argument("--r1", type=float)
    clock.add_argument("--r2", type=float)
    clock.add_argument("--c2", type=float)
    clock.add_argument("--values", help="file of 'name = value' lines with r1, r2 and c2")
    clock.set_defaults(run=_clock)

    wake = commands.add_parser("wake", help="settling time after reset release")
    wake.add_argument("--wave", required=True)
    wake.add_argument("--vdd", type=float, required=True)
    wake.add_argument("--release", type=float, required=True)
    wake.add_argument("--start", type=float, help="earliest time for the settling check (default: release)")
    wake.set_defaults(run=_wake)

    pvt = commands.add_parser("pvt", help="frequency deviation against a reference run")
    pvt.add_argument("--wave", required=True)
    pvt.add_argument("--ref-wave", required=True)
    pvt.add_argument("--vdd", type=float, required=True)
    pvt.add_argument("--ref-vdd", type=float, required=True)
    pvt.add_argument("--start", type=float, required=True, help="earliest time for the settling check")
    pvt.add_argument("--ref-start", type=float, help="the same for the reference record (default: --start)")
    pvt.add_argument("--figure", default="dev_pct", help="name of the printed deviation")
    pvt.set_defaults(run=_pvt)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except NotSettled as error:
        # The run is sound but gives no frequency figure, so its rows read as not measured.
        print(f"measure: no figure: {error}")
        return 0
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
