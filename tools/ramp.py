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


# MEASUREMENT

def rate_thresholds(path, tstop, vdd, pixels):
    """First ON and OFF threshold of every pixel in one trace, keyed by (pixel, sign)."""
    trace = tracefile.load(path, tstop, threshold.needed_columns("comparators", pixels))
    events = eventlist.from_comparators(trace, vdd, pixels)
    results = threshold.measure(trace, events, pixels, vdd)
    try:
        threshold.check_complete(results, pixels)
    except ExtractError as error:
        raise ExtractError(f"{path}: {error}") from None

    values = {}
    for pixel in pixels:
        for sign, result in threshold.first_thresholds(results, pixel).items():
            # A first event against the light's direction is a pixel that drifted, not a threshold.
            if result.contrast <= 0:
                raise ExtractError(
                    f"{path}: pixel {pixel} fired {sign} at {result.event.time * 1e6:.4f} us "
                    f"against the light ({result.contrast:.3f} %)")
            values[pixel, sign] = result.contrast
    return values


def spread_pct(values):
    """Largest threshold over the smallest, less one, in percent."""
    return 100 * (max(values) / min(values) - 1)


def worst_spread(table, rates, pixels, sign):
    return max(spread_pct([table[rate][pixel, sign] for rate in rates]) for pixel in pixels)


def ordered_runs(runs):
    """Runs sorted from the fastest ramp down, each as (rate, tstop, path)."""
    parsed = []
    for rate, tstop, path in runs:
        try:
            rate_value, tstop_value = float(rate), float(tstop)
        except ValueError:
            raise ExtractError(f"--run {rate} {tstop}: rate and tstop must be numbers") from None
        if rate_value <= 0 or tstop_value <= 0:
            raise ExtractError(f"--run {rate} {tstop}: rate and tstop must be positive")
        parsed.append((rate_value, tstop_value, path))
    rates = [rate for rate, _, _ in parsed]
    if len(set(rates)) != len(rates):
        raise ExtractError("a ramp rate is given more than one trace")
    if len(parsed) < 2:
        raise ExtractError("fewer than two ramp rates")
    return sorted(parsed, reverse=True)


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(
        prog="ramp.py",
        description="Threshold change over ramp rate. Every --run is a threshold run at "
                    "the comparator outputs (onN, offN, rstN, lightN) at one rate of log "
                    "intensity. For each rate and pixel the first ON and OFF threshold "
                    "after a reset release is taken; on_dev_pct and off_dev_pct are the "
                    "largest 100*(max/min - 1) of one pixel's threshold over the rates, "
                    "over the --pixels. The command fails, printing no figure, on a broken "
                    "or truncated trace, fewer than two rates, a rate given twice, a pixel "
                    "without an ON or OFF threshold at any rate, or a first event against "
                    "the light's direction.")
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in volts; digital columns are high above vdd/2")
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("RATE", "TSTOP", "FILE"),
                        help="ramp rate in %% of log intensity per us, transient stop time "
                             "in seconds and wrdata file of one run")
    parser.add_argument("--pixels", type=tracefile.pixel_list, default=eventlist.ALL_PIXELS,
                        help="pixels measured; default 0,1,2,3")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    pixels = arguments.pixels
    try:
        runs = ordered_runs(arguments.run)
        table = {rate: rate_thresholds(path, tstop, arguments.vdd, pixels)
                 for rate, tstop, path in runs}
    except ExtractError as error:
        return tracefile.fail("ramp.py", error)

    rates = [rate for rate, _, _ in runs]
    print(f"{'rate %/us':<11}{'pixel':>6}{'ON %':>10}{'OFF %':>10}")
    for rate in rates:
        for pixel in pixels:
            values = table[rate]
            print(f"{rate:<11g}{pixel:>6}{values[pixel, 'ON']:>10.3f}{values[pixel, 'OFF']:>10.3f}")

    tracefile.print_figure("on_dev_pct", worst_spread(table, rates, pixels, "ON"))
    tracefile.print_figure("off_dev_pct", worst_spread(table, rates, pixels, "OFF"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
