#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.trace import ExtractError

FIGURES = ("on_pct", "off_pct")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def sample_figures(path):
    """The ON and OFF threshold that one mismatch sample's extractor printed."""
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ExtractError(f"{path}: unparsed figure line {line!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ExtractError(f"{path}: no {' or '.join(missing)}")
    return found


def corner_samples(folder, corner, samples):
    """Figures of every sample at one corner, keyed by sample number."""
    results = {}
    for number in range(1, samples + 1):
        results[number] = sample_figures(folder / f"{corner}_sample_{number}" / "post.log")
    extra = [path.name for path in folder.glob(f"{corner}_sample_*")
             if int(path.name.rsplit("_", 1)[1]) > samples]
    if extra:
        raise ExtractError(f"{folder}: more samples than {samples} at {corner}: {', '.join(extra)}")
    return results


def outside(figures, low, high):
    return any(not low <= value <= high for value in figures.values())


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Lowest and highest ON and OFF threshold of a mismatch run at each corner, and "
                    "the number of seeds with a threshold outside the window. Fails, printing no "
                    "table, when a sample's figures are missing.")
    parser.add_argument("folder", type=Path, help="the mismatch bench's folder (OUT/spec/mismatch)")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--window", default="3,8", help="LOW,HIGH in percent")
    arguments = parser.parse_args(argv)

    low, high = (float(value) for value in arguments.window.split(","))
    try:
        table = {corner: corner_samples(arguments.folder, corner, arguments.samples)
                 for corner in arguments.corners.split(",")}
    except ExtractError as error:
        print(f"yield_record: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<10}{'seeds':>6}{'ON min':>9}{'ON max':>9}{'OFF min':>9}{'OFF max':>9}"
          f"{'outside':>9}")
    for corner, samples in table.items():
        on = [figures["on_pct"] for figures in samples.values()]
        off = [figures["off_pct"] for figures in samples.values()]
        missed = sum(outside(figures, low, high) for figures in samples.values())
        print(f"{corner:<10}{len(samples):>6}{min(on):>9.2f}{max(on):>9.2f}{min(off):>9.2f}"
              f"{max(off):>9.2f}{missed:>9}")
    print(f"thresholds in %, first ON and OFF of pixel 0 at each seed; outside: seeds with either "
          f"threshold outside {low:g} to {high:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
