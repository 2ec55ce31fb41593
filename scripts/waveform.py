#!/usr/bin/env python3
"""Edge measurements on ngspice wrdata files, for the counting and edges benches."""

import argparse
import os
import sys


class WaveformError(Exception):
    pass


def read_wrdata(path, columns):
    """Return a list of columns (time first) from a wrdata file written with
    wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    header, rows = lines[0], lines[1:]
    if header[0] != "time" or len(header) != columns:
        raise WaveformError(f"{path}: header {' '.join(header)!r} is not time and {columns - 1} vectors")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = [[] for _ in range(columns)]
    for number, row in enumerate(rows, start=2):
        if len(row) != columns:
            raise WaveformError(f"{path}:{number}: {len(row)} fields, expected {columns}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
        if data[0] and values[0] < data[0][-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        for column, value in zip(data, values):
            column.append(value)
    return data


def crossings(time, signal, level, direction):
    """Interpolated times where signal crosses level (a list or a number);
    direction is +1 for rising, -1 for falling and 0 for both."""
    levels = level if isinstance(level, list) else [level] * len(time)
    found = []
    for i in range(1, len(time)):
        before = signal[i - 1] - levels[i - 1]
        after = signal[i] - levels[i]
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            fraction = before / (before - after)
            found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def half_supply(supply):
    return [value / 2 for value in supply]


def narrowest_pulse(time, supply, signal, start):
    """Narrowest high or low pulse after start, in seconds, between
    successive mid-supply crossings."""
    edges = [t for t in crossings(time, signal, half_supply(supply), 0) if t >= start]
    if len(edges) < 3:
        raise WaveformError(f"only {len(edges)} edges after {start:.3e} s")
    return min(later - earlier for earlier, later in zip(edges, edges[1:]))


def window_count_error(data):
    """Counter against the ring: the selected ring's tap edges are counted
    from the enable's rising edge to the sample strobe, and halved for the
    toggle. Columns: time, supply, tap, en, count_valid, count bits 0 to 15.
    Returns the count, the tap edges, the error and the tap frequency."""
    time, supply, tap, enable, valid = data[:5]
    bits = data[5:]
    mid = half_supply(supply)

    enable_rises = crossings(time, enable, mid, +1)
    if not enable_rises:
        raise WaveformError("the enable never rises")
    start = enable_rises[0]
    strobes = [t for t in crossings(time, valid, mid, +1) if t > start]
    if not strobes:
        raise WaveformError("no sample strobe after the enable")
    sample = strobes[0]
    ends = [t for t in crossings(time, valid, mid, -1) if t > sample]
    if not ends:
        raise WaveformError("the sample strobe never ends")

    # The count bits change with the strobe, so they are read halfway through it.
    read = (sample + ends[0]) / 2
    edges = [t for t in crossings(time, tap, mid, +1) if start <= t <= sample]
    at = next(i for i, t in enumerate(time) if t >= read)
    count = sum(1 << k for k, bit in enumerate(bits) if bit[at] > mid[at])
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} tap edges in the window")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return count, len(edges), abs(count - len(edges) / 2), frequency


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    pulses = sub.add_parser("pulses", help="narrowest pulse; columns time, supply, signal")
    pulses.add_argument("files", nargs="+")
    pulses.add_argument("--from-ns", type=float, default=0.0)
    count = sub.add_parser("count", help="count error; columns time, supply, tap, en, count_valid, count[0:15]")
    count.add_argument("files", nargs="+")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    failed = False
    for name in args.files:
        path = os.path.join(folder, name)
        label = os.path.splitext(os.path.basename(name))[0]
        try:
            if args.what == "pulses":
                time, supply, signal = read_wrdata(path, 3)
                width = narrowest_pulse(time, supply, signal, args.from_ns * 1e-9)
                print(f"* {label}")
                print(f"narrowest_pulse_ps = {width * 1e12:.1f}")
            else:
                count, edges, error, frequency = window_count_error(read_wrdata(path, 21))
                print(f"* {label}")
                print(f"count = {count}")
                print(f"tap_mhz = {frequency / 1e6:.3f}")
                print(f"count_error = {error:g}")
        except WaveformError as problem:
            print(f"error: {problem}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
