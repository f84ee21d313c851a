#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import events as eventlist
from tools import threshold
from tools import trace as tracefile
from tools.light import deviation_pct, labelled_trace
from tools.trace import ExtractError


# MEASUREMENT

def first_thresholds(path, arguments, pixels):
    """First ON and OFF threshold of each pixel, keyed by (pixel, sign); a missed one is absent."""
    trace = tracefile.load(path, arguments.tstop, threshold.needed_columns("comparators", pixels))
    events = eventlist.from_comparators(trace, arguments.vdd, pixels)
    values = {}
    for result in threshold.measure(trace, events, pixels, arguments.vdd):
        if result.counted:
            values.setdefault((result.event.pixel, result.event.sign), result.contrast)
    return values


def compare(levels, reference, pixels):
    """Rows of (level, pixel, sign, value, deviation), the missed count and the worst deviation."""
    rows, missed, worst = [], 0, None
    for level, values in levels:
        for sign in threshold.SIGNS:
            base = values.get((reference, sign))
            if base is None:
                missed += 1
            elif base <= 0:
                raise ExtractError(f"{level}: reference pixel {reference} {sign} threshold is not positive")
            rows.append((level, reference, sign, base, None))
            for pixel in pixels:
                value = values.get((pixel, sign))
                if value is None:
                    missed += 1
                    rows.append((level, pixel, sign, None, None))
                    continue
                deviation = deviation_pct(value, base) if base is not None else None
                if deviation is not None:
                    worst = deviation if worst is None else max(worst, deviation)
                rows.append((level, pixel, sign, value, deviation))
    return rows, missed, worst


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(
        prog="scene.py",
        description="Thresholds of pixels far from the array mean against a pixel at the mean. "
                    "Every LABEL=FILE trace is a threshold run at the comparator outputs at one "
                    "mean light. For each trace, pixel and sign the first threshold after a reset "
                    "release is taken. missed counts the thresholds of the --pixels and the "
                    "--reference pixel that never came; dev_pct is the largest "
                    "100*|theta/theta_reference - 1| over the traces, both signs and the --pixels. "
                    "The command fails, printing no figure, on a broken or truncated trace, or "
                    "when no threshold could be compared at all.")
    tracefile.add_common_arguments(parser)
    parser.add_argument("--reference", type=int, default=2,
                        help="the pixel at the mean light; default 2")
    parser.add_argument("--pixels", type=tracefile.pixel_list, default=[0, 1],
                        help="the pixels away from the mean; default 0,1")
    parser.add_argument("traces", nargs="+", type=labelled_trace, metavar="LABEL=FILE",
                        help="one wrdata file per mean light")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.reference in arguments.pixels:
        parser().error("--reference is one of --pixels")
    labels = [label for label, _ in arguments.traces]
    if len(set(labels)) != len(labels):
        parser().error("a mean light is given more than one trace")
    pixels = [arguments.reference] + arguments.pixels
    try:
        levels = [(label, first_thresholds(path, arguments, pixels))
                  for label, path in arguments.traces]
        rows, missed, worst = compare(levels, arguments.reference, arguments.pixels)
        if worst is None:
            raise ExtractError("no threshold could be compared with the reference pixel's")
    except ExtractError as error:
        return tracefile.fail("scene.py", error)

    print(f"{'mean':<8}{'pixel':>6}{'sign':>6}{'theta %':>10}{'dev %':>9}")
    for level, pixel, sign, value, deviation in rows:
        shown = "missed" if value is None else f"{value:.3f}"
        offset = "ref" if pixel == arguments.reference else (
            "" if deviation is None else f"{deviation:.2f}")
        print(f"{level:<8}{pixel:>6}{sign:>6}{shown:>10}{offset:>9}")
    tracefile.print_figure("missed", missed)
    tracefile.print_figure("dev_pct", worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
