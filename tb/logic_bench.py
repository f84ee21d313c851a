#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)

READOUT = ["rtl/readout.sv"]
SCENE = READOUT + ["model/pixel.sv", "tb/readout_scene_tb.sv"]
RESET = READOUT + ["rtl/readout_cosim.v", "tb/readout_reset_tb.sv"]

# name, top, sources, parameters, figures that the run must print
RUNS = [
    ("scene_4", "readout_scene_tb", SCENE,
     {"N": 4, "SEED": 1, "SCENES": 100, "GAP_MIN_US": 5, "GAP_MAX_US": 25, "MIN_EVENTS": 150,
      "RESET_CYCLES": 150},
     ["failures", "checks", "events", "simultaneous", "held_cycles", "global_steps"]),
    ("scene_64", "readout_scene_tb", SCENE,
     {"N": 64, "SEED": 64, "SCENES": 30, "GAP_MIN_US": 5, "GAP_MAX_US": 25, "MIN_EVENTS": 300,
      "RESET_CYCLES": 400},
     ["failures", "checks", "events", "simultaneous", "held_cycles", "global_steps"]),
    ("reset", "readout_reset_tb", RESET, {}, ["failures", "unknowns", "checks"]),
]

COVERAGE = ["events", "simultaneous", "held_cycles", "global_steps"]


def run(name, top, sources, parameters, folder):
    """Compile and run one bench: its exit code, figures and output."""
    binary = folder / f"{name}.vvp"
    compile_line = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(binary)]
    compile_line += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    compile_line += [str(ROOT / source) for source in sources]
    try:
        made = subprocess.run(compile_line, capture_output=True, text=True)
    except OSError as error:
        return 1, {}, f"iverilog: {error}\n"
    if made.returncode != 0:
        return made.returncode, {}, made.stdout + made.stderr
    try:
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        return 1, {}, f"vvp: {error}\n"
    output = ran.stdout + ran.stderr
    figures = {}
    for key, value in FIGURE.findall(ran.stdout):
        figures.setdefault(key, []).append(int(value))
    return ran.returncode, figures, output


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="the readout's scene bench at N = 4 and 64 and its reset test, in Icarus")
    parser.add_argument("--check", action="store_true", help="exit 1 unless failures and unknowns are 0")
    parser.add_argument("--only", help="one run by name (scene_4, scene_64, reset)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    # A run that exits non-zero or lacks one of its figures counts as one failure more.
    failures = unknowns = checks = 0
    coverage = []
    for name, top, sources, parameters, wanted in RUNS:
        if args.only and name != args.only:
            continue
        code, figures, output = run(name, top, sources, parameters, folder)
        (folder / f"{name}.log").write_text(output)
        for line in output.splitlines():
            if not FIGURE.match(line):
                print(f"{name}: {line}")
        missing = [key for key in wanted if len(figures.get(key, [])) != 1]
        if code != 0 or missing:
            print(f"{name}: exit code {code}" + (f", no single figure {', '.join(missing)}" if missing else ""))
            failures += 1
        failures += sum(figures.get("failures", []))
        unknowns += sum(figures.get("unknowns", []))
        checks += sum(figures.get("checks", []))
        coverage += [(f"{key}_{name.split('_')[-1]}", figures[key][0])
                     for key in COVERAGE if len(figures.get(key, [])) == 1]

    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    print(f"checks = {checks}")
    for key, value in coverage:
        print(f"{key} = {value}")
    return 1 if args.check and (failures or unknowns) else 0


if __name__ == "__main__":
    sys.exit(main())
