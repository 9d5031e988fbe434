"""Clock measurements on ngspice wrdata records."""

import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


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


def _window_pairs(time, value, level, start, stop):
    frequencies = pair_frequencies(_window(edges(time, value, level), start, stop))
    if len(frequencies) < 2:
        raise MeasureError(f"only {len(frequencies)} pairs of periods in the window")
    return frequencies


# FIGURES

def frequency(time, value, level, start, stop=None):
    """Mean pair frequency in the window, in Hz."""
    return float(np.mean(_window_pairs(time, value, level, start, stop)))


def ripple_pct(time, value, level, start, stop=None):
    """Spread of the pair frequencies in the window, in percent of their mean."""
    frequencies = _window_pairs(time, value, level, start, stop)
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


def settle_time(time, value, level, release, tolerance=0.01, final_pairs=10):
    """Time from release to the end of the last pair outside final * (1 +- tolerance)."""
    rises = _window(edges(time, value, level), release, None)
    frequencies = pair_frequencies(rises)
    if len(frequencies) < final_pairs + 1:
        raise MeasureError(f"{len(frequencies)} pairs after release, {final_pairs + 1} needed")
    final = np.mean(frequencies[-final_pairs:])
    outside = np.nonzero(np.abs(frequencies / final - 1.0) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(frequencies) - final_pairs:
        raise MeasureError("frequency still outside the tolerance among the final pairs")
    return float(rises[2 * last + 2] - release)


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


def _clock(arguments):
    time, value = read_wave(arguments.wave)
    level = arguments.vdd / 2
    f = frequency(time, value, level, arguments.start, arguments.stop)
    print(f"freq_mhz = {f / 1e6:.6f}")
    print(f"duty_pct = {duty(time, value, level, arguments.start, arguments.stop):.4f}")
    print(f"lock_ripple_pct = {ripple_pct(time, value, level, arguments.start, arguments.stop):.4f}")

    given = [arguments.r1, arguments.r2, arguments.c2]
    if arguments.values:
        given = read_values(arguments.values, ["r1", "r2", "c2"])
    elif any(item is not None for item in given) and None in given:
        raise MeasureError("--r1, --r2 and --c2 go together")
    if None not in given:
        print(f"rc_error_pct = {rc_error_pct(f, *given):.4f}")


def _wake(arguments):
    time, value = read_wave(arguments.wave)
    print(f"settle_us = {settle_time(time, value, arguments.vdd / 2, arguments.release) * 1e6:.4f}")


def _pvt(arguments):
    time, value = read_wave(arguments.wave)
    ref_time, ref_value = read_wave(arguments.ref_wave)
    f = frequency(time, value, arguments.vdd / 2, arguments.start)
    f_ref = frequency(ref_time, ref_value, arguments.ref_vdd / 2, arguments.start)
    print(f"dev_pct = {deviation_pct(f, f_ref):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m groundclock.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    clock = commands.add_parser("clock", help="frequency, duty, ripple and RC error")
    clock.add_argument("--wave", required=True)
    clock.add_argument("--vdd", type=float, required=True)
    clock.add_argument("--start", type=float, required=True)
    clock.add_argument("--stop", type=float)
    clock.add_argument("--r1", type=float)
    clock.add_argument("--r2", type=float)
    clock.add_argument("--c2", type=float)
    clock.add_argument("--values", help="file of 'name = value' lines with r1, r2 and c2")
    clock.set_defaults(run=_clock)

    wake = commands.add_parser("wake", help="settling time after reset release")
    wake.add_argument("--wave", required=True)
    wake.add_argument("--vdd", type=float, required=True)
    wake.add_argument("--release", type=float, required=True)
    wake.set_defaults(run=_wake)

    pvt = commands.add_parser("pvt", help="frequency deviation against a reference run")
    pvt.add_argument("--wave", required=True)
    pvt.add_argument("--ref-wave", required=True)
    pvt.add_argument("--vdd", type=float, required=True)
    pvt.add_argument("--ref-vdd", type=float, required=True)
    pvt.add_argument("--start", type=float, required=True)
    pvt.set_defaults(run=_pvt)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
