#!/usr/bin/env python3

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from tools import events as eventlist
from tools import threshold
from tools import trace as tracefile
from tools.trace import ExtractError

CORNERS = ["tt", "slow", "slow_hot", "fast"]
COLOURS = {"tt": "black", "slow": "tab:blue", "slow_hot": "tab:orange", "fast": "tab:red"}
LEVELS = {"10p": 1e-11, "100p": 1e-10, "1n": 1e-9, "10n": 1e-8}   # A
MEAN_COLOURS = {"100p": "tab:purple", "1n": "tab:green", "10n": "tab:brown"}
PLOTS = ["threshold_light", "latency_light", "threshold_ramp_rate", "scene_range",
         "settle_light", "global_step"]

# rows of the whole run's values.csv: step.latency_us at 1 nA and step10n.latency_us at 10 nA
LATENCY_ROWS = {"latency": 1e-9, "latency_stretch": 1e-8}

# The fast-ramp record's first ramp turns at 162 us and its reversal starts at 172 us
# (benches/threshold_fast.sp), both linear in current at 0.1 % per us of the starting light.
FAST_TURN = 162e-6
FAST_REVERSAL = 172e-6
FAST_RATE = 0.1

SCENE_PIXELS = {"dim": 0, "bright": 1}
SCENE_DEFAULTS = {0: 0.1, 1: 3.0}     # ratios of pixels 0 and 1 in benches/scene.sp
SCENE_LIMIT = 30.0                    # %, rows scene_threshold and light
WINDOW = (3.0, 8.0)                   # %, threshold rows

SIZE = (6.0, 4.0)                     # inches at 100 dots per inch
DPI = 100


class InputError(Exception):
    """An input of a plot that is missing or cannot be read."""


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None


def unparsed(path, number, line):
    return InputError(f"{path}: line {number} is not understood: {line.strip()!r}")


def post_log(path, row_pattern, header=None):
    """Table rows (as matches) and (name, value) figures of an extractor's post.log, in order.

    Blank lines and a header line that begins with the words of header are skipped; any other
    line that is neither a row nor a figure stops the plot."""
    rows, figures = [], []
    for number, line in enumerate(read_lines(path), start=1):
        text = line.strip()
        if not text or (header and text.split()[:len(header)] == header):
            continue
        row, figure = row_pattern.match(text), FIGURE.match(text)
        if row:
            rows.append(row)
        elif figure:
            figures.append((figure.group(1), float(figure.group(2))))
        else:
            raise unparsed(path, number, line)
    return rows, figures


# RUN FOLDERS

RUN_HEADER = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?\d+) C")


def supply(folder):
    """The supply of one bench run, from the first line of its deck."""
    lines = read_lines(Path(folder) / "run.sp")
    match = RUN_HEADER.match(lines[0]) if lines else None
    if not match:
        raise InputError(f"{Path(folder) / 'run.sp'}: no '* run at' line first")
    return float(match.group(2))


def netlist_kind(folder):
    """extracted when the run simulated the project's extraction of the pixel, else schematic."""
    lines = read_lines(Path(folder) / "cells.spice")
    return "extracted" if "* pixel, extracted by the project" in lines[:10] else "schematic"


def kinds(folders):
    found = sorted({netlist_kind(folder) for folder in folders})
    return " and ".join(found) + " pixel"


def corner_folders(bench_folder):
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")
    found = sorted(path for path in folder.iterdir() if path.is_dir())
    if not found:
        raise InputError(f"{folder}: no run folders")
    return found


# LIGHT BENCH

LIGHT_ROW = re.compile(r"^(\w+)\s+(\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)"
                       r"\s+(ref|\d+\.\d+)\s+(ref|\d+\.\d+)$")
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+)$")


def light_thresholds(path):
    """ON and OFF of every pixel at every level of a light bench's post.log, by (level, pixel)."""
    rows, figures = post_log(path, LIGHT_ROW, ["level", "pixel"])
    values = {(row.group(1), int(row.group(2))): (float(row.group(3)), float(row.group(4)))
              for row in rows}
    if "dev_pct" not in dict(figures):
        raise InputError(f"{path}: no dev_pct, the extractor did not finish")
    missing = [level for level in LEVELS if not any(key[0] == level for key in values)]
    if missing:
        raise InputError(f"{path}: no threshold at {', '.join(missing)}")
    return values


# MODEL SWEEP AND CURVES

SWEEP_ROW = re.compile(r"^(\d+) pA\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([\d.]+)\s+([\d.]+)$")


def model_sweep(path):
    """Rows of (light in A, ON %, OFF %, ON latency us, OFF latency us) of a model sweep."""
    lines = read_lines(path)
    if not lines or not lines[0].startswith("model sweep at "):
        raise InputError(f"{path}: not a model sweep")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        match = SWEEP_ROW.match(line.strip())
        if not match:
            raise unparsed(path, number, line)
        fields = [float(field) for field in match.groups()]
        rows.append(tuple([fields[0] * 1e-12] + fields[1:]))
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two light levels")
    return rows


def model_ramp_rate(path):
    """The model's ON and OFF by corner and rate, None where no event came."""
    lines = read_lines(path)
    if not lines or not lines[0].startswith("model thresholds at 1 nA against ramp rate"):
        raise InputError(f"{path}: not the model's ramp-rate curve")
    curves = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        try:
            corner, rate = fields[0], float(fields[1])
            on, off = (None if field == "none" else float(field) for field in fields[2:])
        except (ValueError, IndexError):
            raise unparsed(path, number, line) from None
        curves.setdefault(corner, {})[rate] = (on, off)
    if not curves:
        raise InputError(f"{path}: no rows")
    return curves


GLOBAL_STEP = re.compile(r"^step (\w+) ([+-]\d+) (-?[\d.]+) ([\d.]+)$")
GLOBAL_EVENT = re.compile(r"^event (\w+) ([+-]\d+) ([\d.]+) (\d) (ON|OFF)$")


def model_global(path):
    """Steps and events of the model's global runs, by (corner, change in %)."""
    lines = read_lines(path)
    if not lines or not lines[0].startswith("model events through the readout after global"):
        raise InputError(f"{path}: not the model's global-step events")
    runs = {}
    for number, line in enumerate(lines[1:], start=2):
        step, event = GLOBAL_STEP.match(line), GLOBAL_EVENT.match(line)
        if step:
            run = runs.setdefault((step.group(1), int(step.group(2))),
                                  {"steps": [], "events": []})
            run["steps"].append((float(step.group(3)), float(step.group(4))))
        elif event:
            run = runs.setdefault((event.group(1), int(event.group(2))),
                                  {"steps": [], "events": []})
            run["events"].append((float(event.group(3)), int(event.group(4)), event.group(5)))
        else:
            raise unparsed(path, number, line)
    for key, run in runs.items():
        if len(run["steps"]) != 2:
            raise InputError(f"{path}: {key[0]} {key[1]:+d} %: {len(run['steps'])} steps, "
                             "2 expected")
    if not runs:
        raise InputError(f"{path}: no runs")
    return runs


# VALUES OF A WHOLE RUN

def run_value(path, row, corner):
    """The one value of a row at a corner in a run's values.csv."""
    try:
        with open(path, newline="") as file:
            table = list(csv.DictReader(file))
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise InputError(f"{path}: no row, where and value columns")
    found = [entry["value"] for entry in table if entry["row"] == row and entry["where"] == corner]
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} values of {row} at {corner}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise InputError(f"{path}: {row} at {corner} is {found[0]!r}") from None


# THRESHOLD EVENT LISTS

EVENT_ROW = re.compile(r"^([\d.]+) us\s+(ON|OFF)\s+pixel (\d+)\s+(?:(-?[\d.]+) %|not counted, .+)$")


def event_list(path):
    """Events of a threshold post.log as (time s, pixel, sign, contrast % or None)."""
    rows, figures = post_log(path, EVENT_ROW)
    events = []
    for row in rows:
        contrast = float(row.group(4)) if row.group(4) is not None else None
        events.append((float(row.group(1)) * 1e-6, int(row.group(3)), row.group(2), contrast))
    if not {"on_pct", "off_pct"} <= set(dict(figures)):
        raise InputError(f"{path}: no on_pct and off_pct, the extractor did not finish")
    return events


def fast_points(events):
    """First counted event of each pixel on the first, monotonic ramp and after the reversal."""
    points = {"monotonic": {}, "reversal": {}}
    for when, pixel, sign, contrast in events:
        if contrast is None:
            continue
        part = "monotonic" if when < FAST_TURN else "reversal" if when > FAST_REVERSAL else None
        if part and pixel not in points[part]:
            points[part][pixel] = (sign, contrast)
    if not points["monotonic"]:
        raise InputError("no counted event on the first ramp")
    return points


# RAMP RECORD

RAMP_RUN = re.compile(r"--run (\S+) (\S+) \$SIGNOFF_DIR/(\S+)")


def ramp_runs(config=ROOT / "signoff/ramp/ramp.toml"):
    """(rate, tstop, file) of each run of the ramp bench, from its post line."""
    try:
        benches = tomllib.loads(Path(config).read_text())["bench"]
        post = next(bench["post"] for bench in benches if bench["name"] == "ramp")
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{config}: no post line of the ramp bench ({error})") from None
    runs = [(float(rate), float(tstop), name) for rate, tstop, name in RAMP_RUN.findall(post)]
    if not runs:
        raise InputError(f"{config}: no --run in the ramp bench's post line")
    return runs


def ramp_record(folder, runs):
    """First ON and OFF of every pixel by rate, None where none came, from one corner's traces."""
    vdd = supply(folder)
    pixels = eventlist.ALL_PIXELS
    table = {}
    for rate, tstop, name in runs:
        try:
            trace = tracefile.load(Path(folder) / name, tstop,
                                   threshold.needed_columns("comparators", pixels))
            events = eventlist.from_comparators(trace, vdd, pixels)
            results = threshold.measure(trace, events, pixels, vdd)
        except ExtractError as error:
            raise InputError(str(error)) from None
        values = {(pixel, sign): None for pixel in pixels for sign in threshold.SIGNS}
        for result in results:
            key = (result.event.pixel, result.event.sign)
            if result.counted and values[key] is None:
                if result.contrast <= 0:
                    raise InputError(f"{Path(folder) / name}: pixel {key[0]} fired {key[1]} at "
                                     f"{result.event.time * 1e6:.4f} us against the light")
                values[key] = result.contrast
        table[rate] = values
    return table


# SCENE BENCH

SCENE_ROW = re.compile(r"^(\w+)\s+(\d+)\s+(ON|OFF)\s+(missed|-?\d+\.\d+)(?:\s+(ref|\d+\.\d+))?$")


def scene_thresholds(path):
    """Thresholds of a scene post.log by (mean, pixel, sign), None where missed."""
    rows, figures = post_log(path, SCENE_ROW, ["mean", "pixel"])
    values = {(row.group(1), int(row.group(2)), row.group(3)):
              None if row.group(4) == "missed" else float(row.group(4)) for row in rows}
    if not {"missed", "dev_pct"} <= set(dict(figures)):
        raise InputError(f"{path}: no missed and dev_pct, the extractor did not finish")
    return values


def scene_points(values, pixel, ratio, reference=2):
    """(mean, ratio, sign, deviation % or None if missed) of one pixel against the reference."""
    points = []
    for (mean, number, sign), value in values.items():
        if number != pixel:
            continue
        base = values.get((mean, reference, sign))
        if value is None or base is None:
            points.append((mean, ratio, sign, None))
        else:
            points.append((mean, ratio, sign, 100 * (value / base - 1)))
    return points


def swept_ratio(folder, name):
    """The ratio of a scene-range run, from its folder name (tt_dim_0.05)."""
    match = re.match(rf"^(\w+?)_{name}_([\d.]+)$", Path(folder).name)
    if not match:
        raise InputError(f"{folder}: not a {name} run folder")
    return match.group(1), float(match.group(2))


# SETTLE BENCH

SETTLE_ROW = re.compile(r"^(\S+)\s+([\d.]+) ms to ([\d.]+) ms\s+final (-?[\d.]+) V\s+settled in "
                        r"([\d.]+) ms\s+ringing (\d+)$")


def settle_segments(path, trace_name):
    """(start s, end s, final V, settling s) of each segment of one trace in a settle post.log."""
    rows, figures = post_log(path, SETTLE_ROW)
    segments = [(float(row.group(2)) * 1e-3, float(row.group(3)) * 1e-3, float(row.group(4)),
                 float(row.group(5)) * 1e-3)
                for row in rows if Path(row.group(1)).name == trace_name]
    if not segments:
        raise InputError(f"{path}: no segment of {trace_name}")
    if [name for name, _ in figures].count("ms") < 2:
        raise InputError(f"{path}: fewer than two ms figures, an extractor did not finish")
    return segments


# DRAWING

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 6.5,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def figure(plt, title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title)
    return fig, axes


def save(plt, fig, path, note, caption):
    lines = textwrap.wrap(note + ", tools/plots.py", 150)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.005 + 0.02 * len(lines), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None, "Description": caption})
    plt.close(fig)
    print(f"{path}: {caption}")


def legend_entries(entries, axes, location):
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], **style) for _, style in entries]
    axes.legend(handles, [label for label, _ in entries], loc=location, ncol=2)


def plain_ticks(axis, values):
    from matplotlib.ticker import NullLocator
    axis.set_ticks(values, [f"{value:g}" for value in values])
    axis.set_minor_locator(NullLocator())


def corner_entries(corners):
    return [(corner, {"color": COLOURS[corner], "marker": "s", "linestyle": "none"})
            for corner in corners]


def threshold_light(plt, arguments, out):
    run = arguments.run / "spec" / "light"
    points = {corner: light_thresholds(run / corner / "post.log") for corner in arguments.corners}
    kind = kinds(run / corner for corner in arguments.corners)
    sweeps = {corner: model_sweep(arguments.model / "spec" / "model" / corner / "sweep.txt")
              for corner in arguments.model_corners}

    fig, axes = figure(plt, f"Threshold against light, {kind} (points) and model (lines)")
    for corner, values in points.items():
        for (level, _), (on, off) in values.items():
            axes.plot(LEVELS[level] * 1.06, on, "^", color=COLOURS[corner], markersize=4)
            axes.plot(LEVELS[level] / 1.06, off, "v", color=COLOURS[corner], markersize=4,
                      markerfacecolor="none")
    for corner, rows in sweeps.items():
        light = [row[0] for row in rows]
        axes.plot(light, [row[1] for row in rows], "-", color=COLOURS[corner], linewidth=1)
        axes.plot(light, [row[2] for row in rows], "--", color=COLOURS[corner], linewidth=1)
    axes.set_xscale("log")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("contrast threshold (%)")
    shown = [value for values in points.values() for pair in values.values() for value in pair]
    shown += [value for rows in sweeps.values() for row in rows for value in row[1:3]]
    axes.set_ylim(min(WINDOW[0], min(shown) - 0.3), max(WINDOW[1], max(shown) + 0.3))
    legend_entries(corner_entries(dict.fromkeys(list(points) + list(sweeps))) + [
        ("ON, extracted", {"color": "0.3", "marker": "^", "linestyle": "none"}),
        ("OFF, extracted", {"color": "0.3", "marker": "v", "linestyle": "none",
                            "markerfacecolor": "none"}),
        ("ON, model", {"color": "0.3", "linestyle": "-"}),
        ("OFF, model", {"color": "0.3", "linestyle": "--"})], axes, "upper right")
    note = (f"{kind}: light bench, every pixel, {arguments.run}; "
            f"model: sweep.txt of {arguments.model}")
    save(plt, fig, out / "threshold_light.png", arguments.note + note,
         f"threshold against light at {', '.join(points)}; {note}")


def latency_light(plt, arguments, out):
    values = arguments.run / "spec" / "values.csv"
    points = {corner: {light: run_value(values, row, corner) for row, light in LATENCY_ROWS.items()}
              for corner in arguments.corners}
    kind = kinds(arguments.run / "spec" / bench / corner for bench in ("step", "step10n")
                 for corner in arguments.corners)
    sweeps = {corner: model_sweep(arguments.model / "spec" / "model" / corner / "sweep.txt")
              for corner in arguments.model_corners}

    fig, axes = figure(plt, f"Latency through the readout, {kind} (points) and model (lines)")
    for corner, rows in sweeps.items():
        light = [row[0] for row in rows]
        axes.plot(light, [row[3] for row in rows], "-", color=COLOURS[corner], linewidth=1)
        axes.plot(light, [row[4] for row in rows], "--", color=COLOURS[corner], linewidth=1)
    for corner, by_light in points.items():
        for light, latency in by_light.items():
            axes.plot(light, latency, "o", color=COLOURS[corner], markersize=5)
    axes.set_xscale("log")
    axes.set_yscale("log")
    plain_ticks(axes.yaxis, [3, 5, 10, 20, 50])
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("latency of a 20 % step (us)")
    legend_entries(corner_entries(dict.fromkeys(list(points) + list(sweeps))) + [
        ("worst of ON and OFF, extracted", {"color": "0.3", "marker": "o", "linestyle": "none"}),
        ("ON, model", {"color": "0.3", "linestyle": "-"}),
        ("OFF, model", {"color": "0.3", "linestyle": "--"})], axes, "upper right")
    note = (f"{kind}: step.latency_us and step10n.latency_us of {values}; "
            f"model: sweep.txt of {arguments.model}")
    save(plt, fig, out / "latency_light.png", arguments.note + note,
         f"latency against light; {note}")


def threshold_ramp_rate(plt, arguments, out):
    curves = model_ramp_rate(arguments.curves / "ramp_rate.txt")
    fast_run = arguments.fast / "spec" / "threshold_fast"
    fast = {}
    fast_folders = [folder for folder in corner_folders(fast_run)
                    if arguments.fast_corners is None or folder.name in arguments.fast_corners]
    missing = [corner for corner in arguments.fast_corners or []
               if corner not in [folder.name for folder in fast_folders]]
    if missing:
        raise InputError(f"{fast_run}: no run at {', '.join(missing)}")
    for folder in fast_folders:
        events = event_list(folder / "post.log")
        try:
            fast[folder.name] = fast_points(events)
        except InputError as error:
            raise InputError(f"{folder / 'post.log'}: {error}") from None
    ramp_run = arguments.ramp / "spec" / "ramp"
    ramp = {}
    if arguments.ramp.is_dir():
        runs = ramp_runs()
        ramp = {folder.name: ramp_record(folder, runs) for folder in corner_folders(ramp_run)}
    kind = kinds(fast_folders + (list(corner_folders(ramp_run)) if ramp else []))

    fig, axes = figure(plt, f"Threshold at 1 nA against ramp rate, model (lines) and {kind} "
                            "(points)")
    shown = [value for table in curves.values() for pair in table.values() for value in pair
             if value is not None]
    shown += [contrast for points in fast.values() for part in points.values()
              for _, contrast in part.values()]
    shown += [value for table in ramp.values() for values in table.values()
              for value in values.values() if value is not None]
    top = max(13.0, max(shown) + 1.0)
    missing = []
    for corner, table in curves.items():
        rates = sorted(table)
        for index, style in ((0, "-"), (1, "--")):
            drawn = [(rate, table[rate][index]) for rate in rates if table[rate][index] is not None]
            axes.plot([rate for rate, _ in drawn], [value for _, value in drawn], style,
                      color=COLOURS[corner], linewidth=1)
            for rate in rates:
                if table[rate][index] is None:
                    missing.append(f"{corner} {threshold.SIGNS[index]} at {rate:g} (model)")
                    axes.plot(rate * (1.04 if index == 0 else 0.96), top, "x",
                              color=COLOURS[corner], markersize=6)
    for corner, points in fast.items():
        for part, face in (("monotonic", None), ("reversal", "none")):
            for sign, contrast in points[part].values():
                axes.plot(FAST_RATE * (1.04 if sign == "ON" else 0.96), contrast,
                          "^" if sign == "ON" else "v", color=COLOURS[corner], markersize=4,
                          markerfacecolor=face)
    for corner, table in ramp.items():
        for rate, values in table.items():
            for (pixel, sign), contrast in values.items():
                if contrast is None:
                    missing.append(f"{corner} pixel {pixel} {sign} at {rate:g} (extracted)")
                    axes.plot(rate * (1.04 if sign == "ON" else 0.96), top - 0.4, "X",
                              color=COLOURS[corner], markersize=5)
                else:
                    axes.plot(rate * (1.04 if sign == "ON" else 0.96), contrast,
                              "^" if sign == "ON" else "v", color=COLOURS[corner], markersize=4)
    axes.set_xscale("log")
    plain_ticks(axes.xaxis, [0.002, 0.005, 0.01, 0.02, 0.05, 0.1])
    axes.set_xlabel("ramp rate of log intensity (% per us)")
    axes.set_ylabel("first threshold after a release (%)")
    axes.set_ylim(min(3.0, min(shown) - 0.3), top + 0.5)
    entries = corner_entries(dict.fromkeys(list(curves) + list(fast) + list(ramp))) + [
        ("ON, model", {"color": "0.3", "linestyle": "-"}),
        ("OFF, model", {"color": "0.3", "linestyle": "--"}),
        ("ON / OFF, extracted", {"color": "0.3", "marker": "^", "linestyle": "none"}),
        ("after a reversal, extracted", {"color": "0.3", "marker": "^", "linestyle": "none",
                                         "markerfacecolor": "none"})]
    if missing:
        entries.append(("no event (drawn at the top)", {"color": "0.3", "marker": "x",
                                                        "linestyle": "none"}))
    legend_entries(entries, axes, "upper center")
    note = (f"model: {arguments.curves / 'ramp_rate.txt'}; {kind}: threshold_fast post.log of "
            f"{arguments.fast} at {', '.join(fast)}, {FAST_RATE:g} % per us linear in current"
            + (f", ramp traces of {arguments.ramp}" if ramp else ", no ramp record"))
    save(plt, fig, out / "threshold_ramp_rate.png", arguments.note + note,
         f"threshold against ramp rate; {note}; no event: {', '.join(missing) or 'none missing'}")


def scene_range(plt, arguments, out):
    points, folders = [], []
    for corner in [] if arguments.scene_range_only else arguments.corners:
        folder = arguments.run / "spec" / "scene" / corner
        values = scene_thresholds(folder / "post.log")
        folders.append(folder)
        for pixel, ratio in SCENE_DEFAULTS.items():
            points += [(corner,) + point for point in scene_points(values, pixel, ratio)]
    for name, run in (("dim", arguments.scene_dim), ("bright", arguments.scene_bright)):
        for folder in corner_folders(run / "spec" / "scene"):
            corner, ratio = swept_ratio(folder, name)
            values = scene_thresholds(folder / "post.log")
            points += [(corner,) + point
                       for point in scene_points(values, SCENE_PIXELS[name], ratio)]
            folders.append(folder)
    kind = kinds(folders)

    # Deviations past twice the limit are drawn on the axis edge and listed in the caption.
    fig, axes = figure(plt, f"Threshold of a pixel away from the array mean, {kind}")
    edge = 2 * SCENE_LIMIT
    missed, beyond = [], []
    for corner, mean, ratio, sign, deviation in points:
        shift = 1.03 if sign == "ON" else 1 / 1.03
        colour = MEAN_COLOURS[mean]
        if deviation is None:
            missed.append(f"{corner} {mean} {ratio:g} {sign}")
            axes.plot(ratio * shift, edge + 6, "x", color=colour, markersize=6)
        elif abs(deviation) > edge:
            beyond.append(f"{corner} {mean} {ratio:g} {sign} {deviation:+.0f} %")
            axes.plot(ratio * shift, math.copysign(edge, deviation), "D", color=colour,
                      markersize=4, markerfacecolor="none")
        else:
            axes.plot(ratio * shift, deviation, "^" if sign == "ON" else "v", color=colour,
                      markersize=4, markerfacecolor=None if sign == "ON" else "none")
    for limit in (-SCENE_LIMIT, SCENE_LIMIT):
        axes.axhline(limit, color="0.5", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    plain_ticks(axes.xaxis, [0.02, 0.05, 0.1, 0.3, 1, 3, 6])
    axes.set_xlabel("pixel light / array mean")
    axes.set_ylabel("threshold against a pixel at the mean (%)")
    axes.set_ylim(-edge - 3, edge + 9)
    entries = [(f"mean {label}A", {"color": colour, "marker": "s", "linestyle": "none"})
               for label, colour in MEAN_COLOURS.items()] + [
        ("ON", {"color": "0.3", "marker": "^", "linestyle": "none"}),
        ("OFF", {"color": "0.3", "marker": "v", "linestyle": "none", "markerfacecolor": "none"}),
        (f"limit +-{SCENE_LIMIT:g} %", {"color": "0.5", "linestyle": ":"})]
    if beyond:
        entries.append((f"beyond +-{edge:g} % (on the edge)",
                        {"color": "0.3", "marker": "D", "linestyle": "none",
                         "markerfacecolor": "none"}))
    if missed:
        entries.append(("missed (at the top)", {"color": "0.3", "marker": "x",
                                                "linestyle": "none"}))
    legend_entries(entries, axes, "lower left")
    whole = ("not the whole run's" if arguments.scene_range_only
             else f"{', '.join(arguments.corners)} of {arguments.run}")
    note = (f"{kind}: scene bench, every corner of {arguments.scene_dim} and "
            f"{arguments.scene_bright}, {whole}")
    save(plt, fig, out / "scene_range.png", arguments.note + note,
         f"intra-scene range; {note}; beyond the axis: {', '.join(beyond) or 'none'}; "
         f"missed: {', '.join(missed) or 'none'}")


def settle_light(plt, arguments, out):
    folder = arguments.run / "spec" / "settle" / "tt"
    segments = settle_segments(folder / "post.log", "settle_light.dat")
    try:
        trace = tracefile.load(folder / "settle_light.dat", segments[-1][1], ["vga"])
    except ExtractError as error:
        raise InputError(str(error)) from None
    kind = kinds([folder])

    fig, axes = figure(plt, f"Bias cell after light steps of the whole array, tt, {kind}")
    axes.plot([when * 1e3 for when in trace.time], list(trace.column("vga")), color="black",
              linewidth=1)
    for start, end, final, settling in segments:
        axes.axvline(start * 1e3, color="0.5", linewidth=0.8)
        axes.axvline((start + settling) * 1e3, color="tab:blue", linestyle=":", linewidth=1)
        axes.hlines(final, start * 1e3, end * 1e3, color="tab:blue", linewidth=0.6)
    low, high = axes.get_ylim()
    for start, end, final, settling in segments:
        axes.annotate(f"settled in {settling * 1e3:.2f} ms", ((start + settling) * 1e3, final),
                      xytext=(4, 6 if final < (low + high) / 2 else -12),
                      textcoords="offset points", fontsize=7, color="tab:blue")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("vga (V)")
    note = (f"{kind}: settle bench, settle_light.dat and post.log of {folder}; every pixel from "
            "1 nA to 100 pA at the first grey line and back at the second, settled within 1 mV")
    save(plt, fig, out / "settle_light.png", arguments.note + note,
         f"bias settling after light steps; {note}")


def global_step(plt, arguments, out):
    runs = model_global(arguments.curves / "global.txt")
    changes = sorted({change for _, change in runs}, reverse=True)
    corners = list(dict.fromkeys(corner for corner, _ in runs))

    fig, panels = plt.subplots(1, len(changes), figsize=SIZE, dpi=DPI, sharey=True, squeeze=False)
    fig.suptitle("Events after a step of light on the whole 64-pixel array at 1 nA, model",
                 fontsize=9, x=0.02, ha="left")
    labels = []
    for panel, change in zip(panels[0], changes):
        for row, corner in enumerate(corners):
            run = runs.get((corner, change))
            if run is None:
                raise InputError(f"{arguments.curves / 'global.txt'}: no {change:+d} % run "
                                 f"at {corner}")
            for pixel in range(4):
                level = row * 5 + pixel
                for when, number, sign in run["events"]:
                    if number == pixel:
                        panel.plot(when, level, "^" if sign == "ON" else "v",
                                   color="tab:blue" if sign == "ON" else "tab:red", markersize=4)
            for when, _ in run["steps"]:
                panel.axvline(when, color="0.5", linewidth=0.8)
        panel.set_xlim(-0.05 * run["steps"][1][0], 2 * run["steps"][1][0])
        back = 100 * (1 / (1 + change / 100) - 1)
        panel.set_title(f"{change:+d} % at 0, {back:+.0f} % back", fontsize=8)
        panel.set_xlabel("time from the step (us)")
    for row, corner in enumerate(corners):
        labels += [(row * 5 + pixel, f"{corner} {pixel}") for pixel in range(4)]
    panels[0][0].set_yticks([level for level, _ in labels], [text for _, text in labels],
                            fontsize=6)
    panels[0][0].set_ylabel("corner and pixel")
    panels[0][0].invert_yaxis()
    from matplotlib.lines import Line2D
    fig.legend([Line2D([], [], color="tab:blue", marker="^", linestyle="none"),
                Line2D([], [], color="tab:red", marker="v", linestyle="none")], ["ON", "OFF"],
               loc="upper right", ncol=2, fontsize=6.5)
    counts = []
    for (corner, change), run in runs.items():
        for (start, _), end in zip(run["steps"], [run["steps"][1][0], math.inf]):
            signs = [sign for when, pixel, sign in run["events"]
                     if start < when <= end and pixel == 0]
            counts.append(f"{corner} {change:+d} % step at {start:g} us: pixel 0 "
                          f"{signs.count('ON')} ON {signs.count('OFF')} OFF")
    note = f"model: {arguments.curves / 'global.txt'}, parameters of {arguments.model}"
    save(plt, fig, out / "global_step.png", arguments.note + note,
         f"events after global steps; {note}; " + "; ".join(counts))


DRAW = {"threshold_light": threshold_light, "latency_light": latency_light,
        "threshold_ramp_rate": threshold_ramp_rate, "scene_range": scene_range,
        "settle_light": settle_light, "global_step": global_step}


# COMMAND LINE

def name_list(text, known, what):
    names = [name for name in text.split(",") if name]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"unknown {what} {', '.join(unknown)}")
    return names


def parser():
    parser = argparse.ArgumentParser(
        prog="plots.py",
        description="The datasheet's plots from the runs' values. Every plot asked for needs all "
                    "of its inputs, and the command stops at the first that is missing or cannot "
                    "be read. Each PNG carries the runs it comes from in a note, which is also "
                    "printed with the plot's file name.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/shrelo"),
                        help="a whole sign-off run (light, step, step10n, scene, settle)")
    parser.add_argument("--model", type=Path, default=Path("build/signoff/model-curves"),
                        help="the model bench run of make model-curves")
    parser.add_argument("--curves", type=Path, default=Path("build/model-curves"),
                        help="the model curves of make model-curves")
    parser.add_argument("--fast", type=Path, default=Path("build/signoff/threshold-fast"),
                        help="the fast-ramp record of make threshold-fast")
    parser.add_argument("--fast-corners", type=lambda text: name_list(text, CORNERS, "corner"),
                        help="corners of the fast-ramp record; default every one in its folder")
    parser.add_argument("--ramp", type=Path, default=Path("build/signoff/ramp"),
                        help="the ramp record of make ramp, left out when the folder is absent")
    parser.add_argument("--scene-dim", type=Path, default=Path("build/signoff/scene-dim"))
    parser.add_argument("--scene-bright", type=Path, default=Path("build/signoff/scene-bright"))
    parser.add_argument("--scene-range-only", action="store_true",
                        help="draw the intra-scene range from the scene-range runs alone, whose "
                             "0.1 and 3 runs repeat the whole run's scene bench")
    parser.add_argument("--corners", type=lambda text: name_list(text, CORNERS, "corner"),
                        default=CORNERS, help="corners of the whole run; default every corner")
    parser.add_argument("--model-corners", type=lambda text: name_list(text, CORNERS, "corner"),
                        default=["tt", "fast", "slow_hot"],
                        help="corners of the model bench run; default tt,fast,slow_hot")
    parser.add_argument("--only", type=lambda text: name_list(text, PLOTS, "plot"), default=PLOTS,
                        help=f"plots made; default every one ({','.join(PLOTS)})")
    parser.add_argument("--note", default="",
                        help="text put before each plot's note, such as the design's commit")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"), help="folder of the PNGs")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.note:
        arguments.note = arguments.note.rstrip() + "; "
    plt = pyplot()
    try:
        for name in arguments.only:
            DRAW[name](plt, arguments, arguments.out)
    except InputError as error:
        print(f"plots.py: error: {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
