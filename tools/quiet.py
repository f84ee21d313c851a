#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import events as eventlist
from tools import trace as tracefile
from tools.trace import ExtractError

SIGNS = {"up": "ON", "down": "OFF"}


def window_list(text):
    """START:END or START:END:DIRECTION items, times in seconds, direction up or down."""
    windows = []
    for item in text.split(","):
        fields = item.split(":")
        if len(fields) not in (2, 3) or (len(fields) == 3 and fields[2] not in SIGNS):
            raise argparse.ArgumentTypeError(
                f"expected START:END, START:END:up or START:END:down, got {item}")
        try:
            start, end = float(fields[0]), float(fields[1])
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a time in {item}") from None
        if not start < end:
            raise argparse.ArgumentTypeError(f"window {item} does not end after its start")
        windows.append((start, end, fields[2] if len(fields) == 3 else None))
    return windows


# MEASUREMENT

def count(trace, vdd, quiet, windows, stepped=None):
    """Events that must not be there, inside the windows.

    In a window with a direction the stepped pixel steps, so only the quiet pixels count, and
    the stepped pixel's own event of that sign must be there: a step that never reached the
    array cannot pass as a quiet run. In a window without one every pixel counts.
    """
    stepped_events = eventlist.from_comparators(trace, vdd, [stepped]) if stepped is not None else []
    quiet_events = eventlist.from_comparators(trace, vdd, quiet)
    found = []
    for start, end, direction in windows:
        if end > trace.end:
            raise ExtractError(f"{trace.path}: window to {end * 1e3:.3f} ms runs past the trace")
        inside = [event for event in quiet_events if start <= event.time <= end]
        stepped_inside = [event for event in stepped_events if start <= event.time <= end]
        if direction is None:
            inside += stepped_inside
        elif not any(event.sign == SIGNS[direction] for event in stepped_inside):
            raise ExtractError(f"{trace.path}: stepped pixel {stepped} gives no "
                               f"{SIGNS[direction]} event between {start * 1e3:.3f} ms and "
                               f"{end * 1e3:.3f} ms")
        found += sorted(inside)
    return found


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(
        prog="quiet.py",
        description="Events of pixels that must stay quiet. Every rising edge of onN or offN of "
                    "the --pixels inside a --windows interval counts, over every trace given, and "
                    "so does one of the --stepped pixel in a window without a direction; events "
                    "prints their number. A window with a direction (up or down) must hold the "
                    "--stepped pixel's own event of that sign (ON or OFF), or the "
                    "command fails, printing no figure, as it does on a broken or truncated trace.")
    tracefile.add_common_arguments(parser)
    parser.add_argument("--pixels", type=tracefile.pixel_list, required=True,
                        help="the pixels that must stay quiet")
    parser.add_argument("--stepped", type=int,
                        help="the pixel stepped in the windows that have a direction")
    parser.add_argument("--windows", type=window_list, required=True,
                        help="START:END[:up|down], comma-separated, in seconds")
    parser.add_argument("traces", nargs="+", help="wrdata files")
    return parser


def main(argv=None):
    command = parser()
    arguments = command.parse_args(argv)
    directed = any(direction for _, _, direction in arguments.windows)
    if directed != (arguments.stepped is not None):
        command.error("--stepped goes with windows that have a direction, and only with them")
    if arguments.stepped in arguments.pixels:
        command.error("the stepped pixel is one of --pixels")
    pixels = arguments.pixels + ([arguments.stepped] if directed else [])

    found = []
    try:
        for path in arguments.traces:
            trace = tracefile.load(path, arguments.tstop, eventlist.comparator_columns(pixels))
            found += [(path, event) for event in count(trace, arguments.vdd, arguments.pixels,
                                                       arguments.windows, arguments.stepped)]
    except ExtractError as error:
        return tracefile.fail("quiet.py", error)

    for path, event in found:
        print(f"{Path(path).name}  {eventlist.describe(event)}")
    tracefile.print_figure("events", len(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
