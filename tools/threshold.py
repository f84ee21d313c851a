#!/usr/bin/env python3

import argparse
import bisect
import sys
from pathlib import Path
from typing import NamedTuple, Optional

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import events as eventlist
from tools import trace as tracefile
from tools.events import Event
from tools.trace import ExtractError

SIGNS = ("ON", "OFF")

# The readout raises pix_rst about 1 ns after the operating point, at its first evaluation, so
# a pixel's hold from the start of the trace is checked from this time on.
HOLD_FROM = 0.1e-6  # s


class Threshold(NamedTuple):
    event: Event
    release: Optional[float]
    contrast: Optional[float]  # percent
    note: str  # why the event is not counted, empty when it is

    @property
    def counted(self):
        return not self.note


def describe(result):
    text = eventlist.describe(result.event)
    if result.counted:
        return f"{text}  {result.contrast:8.3f} %"
    return f"{text}  not counted, {result.note}"


def contrast_pct(sign, at_release, at_event):
    ratio = at_event / at_release
    return 100 * (ratio - 1) if sign == "ON" else 100 * (1 - ratio)


# MEASUREMENT

def needed_columns(source, pixels, address_bits=2):
    columns = [f"{kind}{pixel}" for pixel in pixels for kind in ("light", "rst")]
    return columns + eventlist.needed_columns(source, pixels, address_bits)


def measure(trace, events, pixels, vdd):
    """Contrast of every event of the pixels given, from its last reset release."""
    releases = {pixel: trace.falling_edges(f"rst{pixel}", vdd) for pixel in pixels}
    asserts = {pixel: trace.rising_edges(f"rst{pixel}", vdd) for pixel in pixels}
    seen = set()
    results = []
    for event in events:
        if event.pixel not in pixels:
            continue

        earlier = releases[event.pixel][:bisect.bisect_left(releases[event.pixel], event.time)]
        if not earlier:
            results.append(Threshold(event, None, None, "no reset release before it"))
            continue
        release = earlier[-1]
        if any(release < when <= event.time for when in asserts[event.pixel]):
            results.append(Threshold(event, release, None, "pixel in reset"))
            continue
        key = (event.pixel, release, event.sign)
        if key in seen:
            results.append(Threshold(event, release, None,
                                     f"not the first {event.sign} after its release"))
            continue
        seen.add(key)

        light = f"light{event.pixel}"
        at_release = trace.value_at(light, release)
        if at_release <= 0:
            raise ExtractError(f"{light} is not positive at the release at "
                               f"{release * 1e6:.4f} us")
        contrast = contrast_pct(event.sign, at_release, trace.value_at(light, event.time))
        results.append(Threshold(event, release, contrast, ""))
    return results


def measure_first_release(trace, events, signs, vdd):
    """Contrast of each pixel's first event after its first reset release.

    signs maps each pixel to the sign that its ramp must give. Every other event of
    those pixels is listed as not counted.
    """
    for pixel in signs:
        if not trace.is_high(f"rst{pixel}", trace.start + HOLD_FROM, vdd):
            raise ExtractError(f"pixel {pixel} is not in reset at the start of the trace, "
                               "so its first release is unknown")
    releases = {pixel: [when for when in trace.falling_edges(f"rst{pixel}", vdd)
                        if when > trace.start + HOLD_FROM][:1] for pixel in signs}
    asserts = {pixel: trace.rising_edges(f"rst{pixel}", vdd) for pixel in signs}
    taken = set()
    results = []
    for event in events:
        if event.pixel not in signs:
            continue

        if not releases[event.pixel] or event.time <= releases[event.pixel][0]:
            results.append(Threshold(event, None, None, "before its pixel's first release"))
            continue
        release = releases[event.pixel][0]
        if event.pixel in taken:
            results.append(Threshold(event, release, None,
                                     "not the first event after the first release"))
            continue
        taken.add(event.pixel)
        if any(release < when <= event.time for when in asserts[event.pixel]):
            results.append(Threshold(event, release, None, "pixel reset again before it"))
            continue
        if event.sign != signs[event.pixel]:
            results.append(Threshold(event, release, None,
                                     f"wrong sign, {signs[event.pixel]} expected"))
            continue

        light = f"light{event.pixel}"
        at_release = trace.value_at(light, release)
        if at_release <= 0:
            raise ExtractError(f"{light} is not positive at the release at "
                               f"{release * 1e6:.4f} us")
        contrast = contrast_pct(event.sign, at_release, trace.value_at(light, event.time))
        results.append(Threshold(event, release, contrast, ""))
    return results


def check_first_release(results, signs):
    missing = [f"pixel {pixel} {sign}" for pixel, sign in signs.items()
               if not any(result.counted and result.event.pixel == pixel for result in results)]
    if missing:
        raise ExtractError(f"no counted first event after the first release for "
                           f"{', '.join(missing)}")


def check_complete(results, pixels):
    missing = [f"pixel {pixel} {sign}" for pixel in pixels for sign in SIGNS
               if not any(result.counted and result.event.pixel == pixel
                          and result.event.sign == sign for result in results)]
    if missing:
        raise ExtractError(f"no counted event for {', '.join(missing)}")


def first_thresholds(results, pixel):
    """The first counted ON and OFF result of one pixel, keyed by sign."""
    check_complete(results, [pixel])
    first = {}
    for result in results:
        if result.counted and result.event.pixel == pixel:
            first.setdefault(result.event.sign, result)
    return first


def least_margin(results, sign, low, high):
    """The counted result of a sign (either for None) closest to, or furthest beyond, a limit."""
    worst = None
    worst_margin = None
    for result in results:
        if not result.counted or sign is not None and result.event.sign != sign:
            continue
        margin = min(result.contrast - low, high - result.contrast)
        if worst is None or margin < worst_margin:
            worst, worst_margin = result, margin
    return worst


def load_and_measure(path, arguments, pixels, signs=None):
    columns = needed_columns(arguments.source, pixels, arguments.address_bits)
    trace = tracefile.load(path, arguments.tstop, columns, arguments.ended_by, arguments.vdd / 2)
    events = eventlist.collect(trace, arguments, pixels)
    if signs:
        return measure_first_release(trace, events, signs, arguments.vdd)
    return measure(trace, events, pixels, arguments.vdd)


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(
        prog="threshold.py",
        description="Contrast threshold of each event, in percent, from a reset release "
                    "(falling edge of rstN) to the event, with the light taken from "
                    "lightN: ON 100*(I_event/I_release - 1), OFF 100*(1 - "
                    "I_event/I_release). By default every release counts, the first "
                    "event of each sign after it is counted, and every pixel of --pixels "
                    "needs a counted ON and OFF event. With --on and --off each pixel "
                    "listed gives one threshold instead: its first event after its first "
                    "release, which must have the sign of its list. on_pct and off_pct are "
                    "the counted values of least margin to the --window limits (negative "
                    "margin outside). With --pixel P --first they are the first counted ON "
                    "and OFF values of pixel P. The command fails, printing no figure, on a "
                    "broken or truncated trace or when an expected event is missing.")
    tracefile.add_common_arguments(parser)
    eventlist.add_source_arguments(parser, default="readout")
    parser.add_argument("--pixels", type=tracefile.pixel_list,
                        help="pixels measured, each needing a counted ON and OFF "
                             "event; default 0,1,2,3")
    parser.add_argument("--on", type=tracefile.pixel_list, metavar="PIXELS",
                        help="pixels on rising ramps, one ON threshold each (with --off)")
    parser.add_argument("--off", type=tracefile.pixel_list, metavar="PIXELS",
                        help="pixels on falling ramps, one OFF threshold each (with --on)")
    parser.add_argument("--window", type=float, nargs=2, default=[3.0, 8.0],
                        metavar=("LOW", "HIGH"),
                        help="limits in percent for the least-margin pick; default 3 8")
    parser.add_argument("--pixel", type=int,
                        help="the one pixel measured with --first")
    parser.add_argument("--first", action="store_true",
                        help="print the first counted ON and OFF threshold of --pixel")
    parser.add_argument("--ended-by", metavar="COLUMN",
                        help="digital column that the deck raises to end the run early; a "
                             "trace may then end before --tstop if COLUMN is high at its "
                             "last point")
    parser.add_argument("trace", help="wrdata file")
    return parser


def ramp_signs(command, arguments):
    """Sign expected of each pixel with --on and --off, None without them."""
    if arguments.on is None and arguments.off is None:
        return None
    if arguments.on is None or arguments.off is None:
        command.error("--on and --off go together")
    if arguments.first or arguments.pixels is not None:
        command.error("--on and --off go with neither --first nor --pixels")
    both = set(arguments.on) & set(arguments.off)
    if both:
        command.error(f"pixel {min(both)} is in both --on and --off")
    signs = {pixel: "ON" for pixel in arguments.on}
    signs.update((pixel, "OFF") for pixel in arguments.off)
    return dict(sorted(signs.items()))


def main(argv=None):
    command = parser()
    arguments = command.parse_args(argv)
    if arguments.first != (arguments.pixel is not None):
        command.error("--first and --pixel go together")
    low, high = arguments.window
    if not low < high:
        command.error("--window needs LOW below HIGH")
    signs = ramp_signs(command, arguments)
    if arguments.first:
        pixels = [arguments.pixel]
    elif signs:
        pixels = list(signs)
    else:
        pixels = arguments.pixels or eventlist.ALL_PIXELS

    try:
        results = load_and_measure(arguments.trace, arguments, pixels, signs)
        for result in results:
            print(describe(result))
        if arguments.first:
            chosen = first_thresholds(results, arguments.pixel)
        else:
            if signs:
                check_first_release(results, signs)
            else:
                check_complete(results, pixels)
            chosen = {sign: least_margin(results, sign, low, high) for sign in SIGNS}
    except ExtractError as error:
        return tracefile.fail("threshold.py", error)

    tracefile.print_figure("on_pct", chosen["ON"].contrast)
    tracefile.print_figure("off_pct", chosen["OFF"].contrast)
    return 0


if __name__ == "__main__":
    sys.exit(main())
