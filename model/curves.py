#!/usr/bin/env python3

import argparse
import concurrent.futures
import math
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from model import bench, extract
from tools.trace import ExtractError

LEVEL = 1e-9                          # A

# RAMP RATE
RATES = [0.002, 0.005, 0.01, 0.02, 0.04, 0.1]   # % of log intensity per us
SPAN = 0.25                           # ln I that each ramp covers after its release

# GLOBAL STEPS
CHANGES = [0.2, -0.2]
WINDOW = 1e-3                         # s after each step, and after the step back
LEAST_TAUS = 5                        # adaptation time constants that the window must hold

PARAMETER = re.compile(r"^\s*\.(\w+)\(([^()]+)\)")


class CurveError(Exception):
    """An input that cannot be used."""


# PARAMETERS

def parameters(path):
    """The model's parameters of one bench run, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None
    if "`define PIXEL_PARAMETERS" not in text:
        raise CurveError(f"{path}: no PIXEL_PARAMETERS")
    values = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CurveError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in ("LEVEL_1N", "TAU_ADAPT") if name not in values]
    if missing:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    return values


def prepared(source, folder):
    """Compile the testbench with one run's parameters and return their values."""
    values = parameters(source)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / "pixel_parameters.svh")
    bench.compile_model(folder)
    return values


def dark_current(values):
    # The block runs' 1 nA level holds the extracted dark current on top of the bench's 1 nA.
    dark = values["LEVEL_1N"] - bench.STEP_LEVELS["1n"] * 1e-9
    if dark < 0:
        raise CurveError(f"LEVEL_1N {values['LEVEL_1N']:g} A is below 1 nA")
    return dark


# RAMP RATE

def ramp_thresholds(folder, dark, rate):
    """First ON of pixel 0 and first OFF of pixel 1 at one ramp rate; None where none came."""
    per_second = rate * 1e4
    found = bench.run_model(folder, {
        "mode": "ramp", "level": LEVEL, "dark": dark, "rate": per_second,
        "start": bench.RAMP_START, "release_taus": float(bench.RELEASE_TAUS),
        "release_floor": bench.RELEASE_FLOOR, "after": SPAN / per_second})
    releases = {int(pixel): (float(when), float(light)) for pixel, when, light in found["release"]}
    events = {}
    for pixel, sign, when, light in found["event"]:
        events.setdefault(int(pixel), []).append((float(when), sign, float(light)))
    results = {}
    for pixel, sign in ((0, "ON"), (1, "OFF")):
        if pixel not in releases:
            raise ExtractError(f"model ramp at {rate:g} % per us: pixel {pixel} has no release")
        first = min(events.get(pixel, []), default=None)
        if first is None:
            results[sign] = None
            continue
        if first[1] != sign:
            raise ExtractError(f"model ramp at {rate:g} % per us: pixel {pixel} fired "
                               f"{first[1]} first, at {first[0] * 1e6:.2f} us")
        results[sign] = extract.contrast_pct(sign, releases[pixel][1], first[2])
    return results


# GLOBAL STEPS

def global_events(folder, dark, change):
    """Step times and readout events, in s from the first step, of one run."""
    found = bench.run_model(folder, {
        "mode": "global", "level": LEVEL, "dark": dark, "change": change, "hold": WINDOW,
        "after": 2 * WINDOW, "release_taus": float(bench.RELEASE_TAUS),
        "release_floor": bench.RELEASE_FLOOR})
    steps = [float(when) for (when,) in found["step"]]
    if len(steps) != 2:
        raise ExtractError(f"model global step of {change:+g}: {len(steps)} steps, 2 expected")
    events = [(float(when) - steps[0], int(pixel), sign) for pixel, sign, when in found["readout"]]
    early = [event for event in events if event[0] <= 0]
    if early:
        raise ExtractError(f"model global step of {change:+g}: pixel {early[0][1]} fired "
                           f"{early[0][2]} before the step")
    return [when - steps[0] for when in steps], sorted(events)


def counts(events, start, end):
    """Events of each pixel and sign from start to end."""
    table = {(pixel, sign): 0 for pixel in range(4) for sign in ("ON", "OFF")}
    for when, pixel, sign in events:
        if start < when <= end:
            table[pixel, sign] += 1
    return table


def sweep_threshold(path, sign):
    """The model sweep's threshold at 1 nA."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None
    for line in lines:
        fields = line.split()
        if fields[:2] == ["1000", "pA"] and len(fields) == 6:
            return float(fields[2] if sign == "ON" else fields[3])
    raise CurveError(f"{path}: no row at 1000 pA")


# REPORT

def write_ramps(path, sources, curves):
    lines = [f"model thresholds at 1 nA against ramp rate, first ON of a rising and first OFF "
             f"of a falling ramp, none: no event within {SPAN:g} of ln I; parameters from "
             + ", ".join(str(source) for source in sources.values()),
             f"{'corner':<10}{'rate %/us':>10}{'ON %':>9}{'OFF %':>9}"]
    for corner, table in curves.items():
        for rate in RATES:
            shown = ["none" if table[rate][sign] is None else f"{table[rate][sign]:.3f}"
                     for sign in ("ON", "OFF")]
            lines.append(f"{corner:<10}{rate:>10g}{shown[0]:>9}{shown[1]:>9}")
    path.write_text("\n".join(lines) + "\n")
    return lines


def write_events(path, sources, steps):
    lines = ["model events through the readout after global steps of light at 1 nA, time from "
             "the first step; parameters from "
             + ", ".join(str(source) for source in sources.values())]
    for corner, by_change in steps.items():
        for change, (times, events) in by_change.items():
            scale = 1 + change
            lines.append(f"step {corner} {100 * change:+.0f} {times[0] * 1e6:.3f} {scale:g}")
            lines.append(f"step {corner} {100 * change:+.0f} {times[1] * 1e6:.3f} 1")
            lines += [f"event {corner} {100 * change:+.0f} {when * 1e6:.3f} {pixel} {sign}"
                      for when, pixel, sign in events]
    path.write_text("\n".join(lines) + "\n")


def print_counts(corner, values, theta, by_change):
    # theta in ln I from the sweep's thresholds in percent
    steps = {"ON": math.log(1 + theta["ON"] / 100), "OFF": -math.log(1 - theta["OFF"] / 100)}
    print(f"global steps at {corner}: TAU_ADAPT {values['TAU_ADAPT'] * 1e6:.1f} us, events "
          f"within {WINDOW * 1e6:.0f} us of each step")
    print(f"  {'step':<14}{'pixel':>6}{'ON':>5}{'OFF':>5}   ln(1 + c)/theta of the opposite sign")
    for change, (times, events) in by_change.items():
        for title, ratio, start in ((f"{100 * change:+.0f} %", 1 + change, times[0]),
                                    ("back", 1 / (1 + change), times[1])):
            table = counts(events, start, start + WINDOW)
            opposite = "OFF" if ratio > 1 else "ON"
            estimate = abs(math.log(ratio)) / steps[opposite]
            for pixel in range(4):
                print(f"  {title if pixel == 0 else '':<14}{pixel:>6}{table[pixel, 'ON']:>5}"
                      f"{table[pixel, 'OFF']:>5}" + (f"   {estimate:.2f} {opposite}"
                                                    if pixel == 0 else ""))


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(
        prog="curves.py",
        description="The timed model's curves at 1 nA with the parameters of model bench runs: "
                    "the first ON and OFF threshold against the ramp rate of log intensity, and "
                    "every readout event after the whole array steps by +20 %% and -20 %% and "
                    "back. Writes ramp_rate.txt and global.txt into OUT.")
    parser.add_argument("--corners", required=True,
                        help="comma-separated corners of the model bench run")
    parser.add_argument("run", type=Path,
                        help="folder of the model bench run (signoff sim ... --out RUN)")
    parser.add_argument("out", type=Path, help="folder for the curves")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    sources = {corner: arguments.run / "spec" / "model" / corner / "pixel_parameters.svh"
               for corner in corners}
    pool = concurrent.futures.ThreadPoolExecutor(bench.SIMULATIONS)
    try:
        values, theta = {}, {}
        for corner, source in sources.items():
            values[corner] = prepared(source, arguments.out / corner)
            if values[corner]["TAU_ADAPT"] * LEAST_TAUS > WINDOW:
                raise CurveError(f"{source}: TAU_ADAPT {values[corner]['TAU_ADAPT']:g} s is "
                                 f"more than a {LEAST_TAUS}th of the {WINDOW:g} s window")
            sweep = source.parent / "sweep.txt"
            theta[corner] = {sign: sweep_threshold(sweep, sign) for sign in ("ON", "OFF")}

        ramps = {corner: {rate: pool.submit(ramp_thresholds, arguments.out / corner,
                                            dark_current(values[corner]), rate)
                          for rate in RATES} for corner in corners}
        changes = {corner: {change: pool.submit(global_events, arguments.out / corner,
                                                dark_current(values[corner]), change)
                            for change in CHANGES} for corner in corners}
        curves = {corner: {rate: job.result() for rate, job in jobs.items()}
                  for corner, jobs in ramps.items()}
        steps = {corner: {change: job.result() for change, job in jobs.items()}
                 for corner, jobs in changes.items()}
    except (CurveError, bench.BenchError, ExtractError, OSError) as error:
        pool.shutdown(cancel_futures=True)
        print(f"curves.py: error: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    print("\n".join(write_ramps(arguments.out / "ramp_rate.txt", sources, curves)))
    write_events(arguments.out / "global.txt", sources, steps)
    for corner in corners:
        print_counts(corner, values[corner], theta[corner], steps[corner])
    print(f"written {arguments.out / 'ramp_rate.txt'} and {arguments.out / 'global.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
