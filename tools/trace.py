#!/usr/bin/env python3

import argparse
import bisect
import math
import sys
from array import array
from pathlib import Path

END_TOLERANCE = 1e-9  # relative, on the last time against tstop


class ExtractError(Exception):
    """A trace or a measurement that cannot give a figure."""


class Trace:
    def __init__(self, path, names, time, columns):
        self.path = path
        self.names = names
        self.time = time
        self.columns = columns

    @property
    def start(self):
        return self.time[0]

    @property
    def end(self):
        return self.time[-1]

    def column(self, name):
        if name not in self.columns:
            raise ExtractError(f"{self.path}: no column {name}")
        return self.columns[name]

    def value_at(self, name, when):
        return interpolate(self.time, self.column(name), when)

    def is_high(self, name, when, vdd):
        return self.value_at(name, when) > vdd / 2

    def rising_edges(self, name, vdd):
        return crossings(self.time, self.column(name), vdd / 2, rising=True)

    def falling_edges(self, name, vdd):
        return crossings(self.time, self.column(name), vdd / 2, rising=False)


# LOADING

def load(path, tstop, needed=(), ended_by=None, level=None):
    """Read a trace, check it, and return a Trace holding every column.

    A trace that ends before tstop is a truncated run, unless ended_by names a
    column that the deck raised to end the run: it must then be above level at
    the last point.
    """
    path = Path(path)
    if ended_by is not None:
        needed = list(needed) + [ended_by]
    try:
        with path.open() as lines:
            names, columns = _read(path, lines, needed)
    except OSError as error:
        raise ExtractError(f"{path}: cannot read ({error.strerror})") from None

    time = columns["time"]
    if len(time) < 2:
        raise ExtractError(f"{path}: fewer than two time points")
    if time[-1] < tstop * (1 - END_TOLERANCE):
        if ended_by is None:
            raise ExtractError(
                f"{path}: ends at {time[-1]:g} s before tstop {tstop:g} s (truncated run)")
        if not columns[ended_by][-1] > level:
            raise ExtractError(
                f"{path}: ends at {time[-1]:g} s before tstop {tstop:g} s with "
                f"{ended_by} low (truncated run)")
    return Trace(path, names, time, columns)


def _read(path, lines, needed):
    header = next(lines, "")
    while header and not header.strip():
        header = next(lines, "")
    names = header.split()
    if not names:
        raise ExtractError(f"{path}: empty file")
    if names[0] != "time":
        raise ExtractError(f"{path}: header does not start with time")
    if len(set(names)) != len(names):
        raise ExtractError(f"{path}: repeated column name in header")
    missing = [name for name in needed if name not in names]
    if missing:
        raise ExtractError(f"{path}: missing column {', '.join(missing)}")

    # Columns are arrays of doubles because a clocked run holds a million points
    columns = [array("d") for _ in names]
    appends = [column.append for column in columns]
    previous = -math.inf
    blank = None
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            blank = blank or number
            continue
        if blank:
            raise ExtractError(f"{path}: blank line {blank} inside the data")
        if len(fields) != len(names):
            raise ExtractError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ExtractError(f"{path}: line {number} holds a non-number") from None
        if not math.isfinite(sum(row)):
            raise ExtractError(f"{path}: line {number} holds a non-finite value")
        if row[0] <= previous:
            raise ExtractError(f"{path}: time does not increase at line {number}")
        previous = row[0]
        for append, value in zip(appends, row):
            append(value)
    return names, dict(zip(names, columns))


# INTERPOLATION AND EDGES

def interpolate(times, values, when):
    if when <= times[0]:
        return values[0]
    if when >= times[-1]:
        return values[-1]
    index = bisect.bisect_right(times, when)
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def crossings(times, values, level, rising=True):
    """Times where the signal crosses level, linearly interpolated.

    A sample exactly at level counts as low, so a signal that touches the
    level and returns gives no edge.
    """
    found = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1], values[index]
        if rising and v0 <= level < v1 or not rising and v0 > level >= v1:
            t0, t1 = times[index - 1], times[index]
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


# COMMAND LINE HELPERS

def add_common_arguments(parser):
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in volts; digital columns are high above vdd/2")
    parser.add_argument("--tstop", type=float, required=True,
                        help="transient stop time in seconds; a trace ending "
                             "earlier is taken as a truncated run")


def pixel_list(text):
    try:
        pixels = [int(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of pixel numbers: {text}") from None
    if any(pixel < 0 for pixel in pixels) or len(set(pixels)) != len(pixels):
        raise argparse.ArgumentTypeError(f"not a list of distinct pixel numbers: {text}")
    return pixels


def name_list(text):
    return [name for name in text.split(",") if name]


def float_list(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None


def print_figure(name, value, digits=4):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}f}")


def fail(prog, error):
    sys.stdout.flush()
    print(f"{prog}: error: {error}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="trace.py",
        description="Check an ngspice wrdata trace (set wr_singlescale, "
                    "set wr_vecnames) and list the edges of the columns named.")
    add_common_arguments(parser)
    parser.add_argument("--edges", type=name_list, default=[],
                        help="comma-separated digital columns whose edges are listed")
    parser.add_argument("trace", help="wrdata file")
    arguments = parser.parse_args(argv)

    try:
        trace = load(arguments.trace, arguments.tstop, arguments.edges)
    except ExtractError as error:
        return fail(parser.prog, error)

    print(f"{trace.path}: {len(trace.time)} points from {trace.start:g} s "
          f"to {trace.end:g} s, columns {' '.join(trace.names[1:])}")
    edges = []
    for name in arguments.edges:
        edges += [(when, name, "rises") for when in trace.rising_edges(name, arguments.vdd)]
        edges += [(when, name, "falls") for when in trace.falling_edges(name, arguments.vdd)]
    for when, name, direction in sorted(edges):
        print(f"{when * 1e6:12.4f} us  {name} {direction}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
