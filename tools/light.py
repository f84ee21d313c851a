#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import events as eventlist
from tools import threshold
from tools import trace as tracefile
from tools.trace import ExtractError


def labelled_trace(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"expected LABEL=FILE, got {text}")
    return label, path


def level_list(text):
    return [label for label in text.split(",") if label]


# MEASUREMENT

def level_thresholds(path, arguments):
    """First ON and OFF result of every pixel in one trace, keyed by (pixel, sign)."""
    pixels = arguments.pixels
    trace = tracefile.load(path, arguments.tstop, threshold.needed_columns("comparators", pixels))
    events = eventlist.from_comparators(trace, arguments.vdd, pixels)
    results = threshold.measure(trace, events, pixels, arguments.vdd)
    try:
        threshold.check_complete(results, pixels)
    except ExtractError as error:
        raise ExtractError(f"{path}: {error}") from None

    values = {}
    for pixel in pixels:
        for sign, result in threshold.first_thresholds(results, pixel).items():
            values[pixel, sign] = result
    return values


def deviation_pct(value, reference):
    return 100 * abs(value / reference - 1)


def ordered_levels(arguments):
    traces = dict(arguments.traces)
    if len(traces) != len(arguments.traces):
        raise ExtractError("a light level is given more than one trace")
    levels = arguments.levels if arguments.levels is not None else list(traces)
    missing = [level for level in levels if level not in traces]
    if missing:
        raise ExtractError(f"no trace for light level {', '.join(missing)}")
    extra = [label for label in traces if label not in levels]
    if extra:
        raise ExtractError(f"trace for light level {', '.join(extra)} is not in --levels")
    if arguments.reference not in traces:
        raise ExtractError(f"no trace for the reference level {arguments.reference}")
    if len(levels) < 2:
        raise ExtractError("no light level besides the reference")
    return levels, traces


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(
        prog="light.py",
        description="Threshold change over light level. Every LABEL=FILE trace is a "
                    "threshold run at the comparator outputs (onN, offN, rstN, "
                    "lightN). For each level and pixel the first ON and OFF "
                    "threshold after a reset release is taken, and dev_pct is the "
                    "largest 100*|theta/theta_reference - 1| over the other levels, "
                    "both signs and the --pixels. window_pct is the threshold, of either "
                    "sign at any level, with the least margin to the --window limits "
                    "(negative margin outside). The command fails, printing no "
                    "figure, on a broken or truncated trace, a level of --levels "
                    "without a trace, or a pixel without an ON or OFF threshold at "
                    "any level.")
    tracefile.add_common_arguments(parser)
    parser.add_argument("--reference", required=True,
                        help="label of the reference level (1n)")
    parser.add_argument("--levels", type=level_list,
                        help="comma-separated labels, the reference among them, that "
                             "must all have a trace and no others; default the labels given")
    parser.add_argument("--pixels", type=tracefile.pixel_list, default=eventlist.ALL_PIXELS,
                        help="pixels measured; default 0,1,2,3")
    parser.add_argument("--window", type=float, nargs=2, default=[3.0, 8.0],
                        metavar=("LOW", "HIGH"),
                        help="limits in percent for window_pct; default 3 8")
    parser.add_argument("traces", nargs="+", type=labelled_trace, metavar="LABEL=FILE",
                        help="one wrdata file per light level")
    return parser


def main(argv=None):
    command = parser()
    arguments = command.parse_args(argv)
    low, high = arguments.window
    if not low < high:
        command.error("--window needs LOW below HIGH")
    try:
        levels, traces = ordered_levels(arguments)
        results = {level: level_thresholds(traces[level], arguments) for level in levels}
        values = {level: {key: result.contrast for key, result in results[level].items()}
                  for level in levels}
        reference = values[arguments.reference]
        zero = [f"pixel {pixel} {sign}" for (pixel, sign), value in reference.items()
                if value == 0]
        if zero:
            raise ExtractError(f"zero reference threshold for {', '.join(zero)}")
    except ExtractError as error:
        return tracefile.fail("light.py", error)

    print(f"{'level':<8}{'pixel':>6}{'ON %':>10}{'OFF %':>10}{'ON dev %':>10}{'OFF dev %':>11}")
    worst = 0.0
    for level in levels:
        for pixel in arguments.pixels:
            on, off = values[level][pixel, "ON"], values[level][pixel, "OFF"]
            line = f"{level:<8}{pixel:>6}{on:>10.3f}{off:>10.3f}"
            if level == arguments.reference:
                print(f"{line}{'ref':>10}{'ref':>11}")
                continue
            on_dev = deviation_pct(on, reference[pixel, "ON"])
            off_dev = deviation_pct(off, reference[pixel, "OFF"])
            worst = max(worst, on_dev, off_dev)
            print(f"{line}{on_dev:>10.2f}{off_dev:>11.2f}")

    every = [result for level in levels for result in results[level].values()]
    window = threshold.least_margin(every, None, low, high)

    tracefile.print_figure("dev_pct", worst)
    tracefile.print_figure("window_pct", window.contrast)
    return 0


if __name__ == "__main__":
    sys.exit(main())
