#!/usr/bin/env python3

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from model import extract
from tools import trace as tracefile
from tools.trace import ExtractError

# BLOCK RUNS
STEP_LEVELS = {"10p": 0.01, "1n": 1.0, "10n": 10.0}   # nA, one a volt on the light nodes
STEP_RUN = {"10p": 1.5e-3, "1n": 0.6e-3, "10n": 0.6e-3}  # s
STEP_MAX = {"10p": 1e-6, "1n": 0.2e-6, "10n": 0.2e-6}   # largest time step (s)
ADAPT_RUN = 2e-3
DELAY_STEP = 1.2                      # the 20 % step whose vdiff slope times the comparators

# RAMPS
RATE = 400.0                          # d ln I / dt (1/s): 0.04 % per us
RAMP_START = 10e-6
RELEASE_TAUS = 5                      # front-end time constants tracked before the release
RELEASE_FLOOR = 50e-6
AFTER = 500e-6                        # ramp after the release: 22 % up, 18 % down
SWEEP = [scale * decade for decade in (1e-11, 1e-10, 1e-9) for scale in (1, 2, 5)] + [1e-8]
WINDOW = (3.0, 8.0)                   # %
RAMP_SIGNS = {0: "ON", 1: "OFF", 2: "ON", 3: "OFF"}

SIMULATIONS = 2                       # at once
TIMEOUT = 1800                        # s, one simulation

running = set()
running_lock = threading.Lock()


class BenchError(Exception):
    """A simulation that failed or a result that cannot be used."""


# DECKS

def subckt_names(text):
    return {match.group(1).lower()
            for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def expanded(lines, provided):
    """Deck lines with includes inlined, leaving out files that define a cell the netlist has."""
    for line in lines:
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if not match:
            yield line
            continue
        path = ROOT / match.group(1)
        text = path.read_text()
        if subckt_names(text) & provided:
            continue
        yield from expanded(text.splitlines(), provided)


def with_parameters(lines, values):
    """Set .param values; every name given must be a parameter of the deck."""
    left = dict(values)
    result = []
    for line in lines:
        if re.match(r"\s*\.param\s", line, re.IGNORECASE):
            def replace(match):
                name = match.group(1)
                if name in left:
                    return f"{name}={left.pop(name):.9g}"
                return match.group(0)
            line = re.sub(r"(\w+)\s*=\s*(\S+)", replace, line)
        result.append(line)
    if left:
        raise BenchError(f"no .param {', '.join(left)} in the deck")
    return result


def assemble(deck, header, netlist, values):
    """The deck as one file: the corner's header and the cells first, then its own lines."""
    lines = (ROOT / deck).read_text().splitlines()
    provided = subckt_names(Path(netlist).read_text())
    body = with_parameters(list(expanded(lines[1:], provided)), values)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


# SIMULATION

ERROR = re.compile(r"error|timestep too small|singular matrix|aborted", re.IGNORECASE)


def simulate(name, deck, values, environment):
    """Run one deck in a folder of its own and return that folder."""
    folder = Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(
        assemble(deck, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], values))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        with running_lock:
            running.add(process)
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise BenchError(f"{name}: ngspice ran past {TIMEOUT} s") from None
        finally:
            with running_lock:
                running.discard(process)
    errors = [line for line in (folder / "run.log").read_text().splitlines() if ERROR.search(line)]
    if code != 0 or errors:
        raise BenchError(f"{name}: ngspice exited {code}" + (f": {errors[0].strip()}" if errors else ""))
    return folder


def stop_all():
    with running_lock:
        for process in running:
            process.kill()


# MODEL

PARAMETER_NAMES = [
    ("LEVEL", "level"), ("GAIN", "gain"), ("TAU_PR", "tau_pr"), ("OFFSET", "offset"),
    ("DRIFT", "drift")]


def model_parameters(levels, shared):
    values = {}
    for prefix, key in PARAMETER_NAMES:
        for label in STEP_LEVELS:
            values[f"{prefix}_{label.upper()}"] = levels[label][key]
    values.update({name.upper(): value for name, value in shared.items()})
    return values


def write_parameters(path, values, corner):
    lines = [f"// Pixel model parameters from the block runs at {corner}, written by model/bench.py.",
             "`define PIXEL_PARAMETERS \\"]
    entries = [f"  .{name}({value:.9g})" for name, value in values.items()]
    lines += [entry + ", \\" for entry in entries[:-1]] + [entries[-1]]
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    sources = ["model/pixel.sv", "model/model_tb.sv", "rtl/readout.sv", "rtl/readout_cosim.v"]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-array",
               "-I", str(folder), "-s", "model_tb", "-o", str(folder / "model.vvp")]
    result = subprocess.run(command + [str(ROOT / source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog: {(result.stderr or result.stdout).strip()}")


LINE = {
    "front_end_tau": re.compile(r"^front_end_tau (\S+)$"),
    "release": re.compile(r"^release (\d) (\S+) (\S+)$"),
    "event": re.compile(r"^event (\d) (ON|OFF) (\S+) (\S+)$"),
    "step": re.compile(r"^step (\S+)$"),
    "readout": re.compile(r"^readout (\d) +(ON|OFF) (\S+)$"),
    "end": re.compile(r"^end (\S+)$"),
}


def run_model(folder, arguments):
    """Run the compiled testbench and return its lines, parsed by kind."""
    command = ["vvp", "-n", str(folder / "model.vvp")] + [
        f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}"
        for name, value in arguments.items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"vvp {' '.join(command[3:])}: exited {result.returncode}: "
                         f"{(result.stderr or result.stdout).strip()[:400]}")
    found = {kind: [] for kind in LINE}
    for line in result.stdout.splitlines():
        for kind, pattern in LINE.items():
            match = pattern.match(line)
            if match:
                found[kind].append(match.groups())
                break
        else:
            raise BenchError(f"vvp {' '.join(command[3:])}: unexpected line {line!r}")
    if len(found["end"]) != 1:
        raise BenchError(f"vvp {' '.join(command[3:])}: the run did not reach its end")
    return found


def model_ramp(folder, level, dark, release=None):
    """Thresholds of the model's four pixels on the ramp, keyed by pixel."""
    arguments = {"mode": "ramp", "level": level, "dark": dark, "rate": RATE, "start": RAMP_START,
                 "release_taus": float(RELEASE_TAUS), "release_floor": RELEASE_FLOOR,
                 "after": AFTER}
    if release is not None:
        arguments["release"] = release
    found = run_model(folder, arguments)
    releases = {int(pixel): float(light) for pixel, _, light in found["release"]}
    events = {(int(pixel), sign): float(light) for pixel, sign, _, light in found["event"]}
    results = {}
    for pixel, sign in RAMP_SIGNS.items():
        if pixel not in releases or (pixel, sign) not in events:
            raise ExtractError(f"model at {level:g} A: pixel {pixel} has no release or no "
                               f"{sign} event after it")
        results[pixel] = extract.contrast_pct(sign, releases[pixel], events[pixel, sign])
    return results


def model_latency(folder, level, dark):
    """Time from the 20 % steps to the readout's events of pixel 0 (ON) and pixel 1 (OFF)."""
    found = run_model(folder, {"mode": "step", "level": level, "dark": dark, "after": 200e-6,
                               "release_taus": float(RELEASE_TAUS),
                               "release_floor": RELEASE_FLOOR})
    if len(found["step"]) != 1:
        raise ExtractError(f"model at {level:g} A: no step")
    step = float(found["step"][0][0])
    latency = {}
    for pixel, sign in ((0, "ON"), (1, "OFF")):
        times = [float(when) for number, event_sign, when in found["readout"]
                 if int(number) == pixel and event_sign == sign and float(when) > step]
        if not times:
            raise ExtractError(f"model at {level:g} A: the readout reports no {sign} "
                               f"of pixel {pixel} after the step")
        latency[sign] = times[0] - step
    return latency


# REPORT

def print_parameters(levels, shared, netlist):
    text = Path(netlist).read_text()
    extracted = dict(re.findall(r"^\* (\w+), (.+)$", text, re.MULTILINE))
    print("cells simulated:")
    for name in sorted(subckt_names(text)):
        print(f"  {name}: {extracted.get(name, 'its SPICE netlist')}")
    print("model parameters from the block runs")
    print(f"  {'':<30}" + "".join(f"{label:>12}" for label in STEP_LEVELS))
    for title, key, scale, unit in [
            ("light level", "level", 1e12, "pA"), ("gain at vbuf", "gain", 1e3, "mV per e-fold"),
            ("photoreceptor tau", "tau_pr", 1e6, "us"), ("reset offset", "offset", 1e3, "mV"),
            ("drift after a release", "drift", 1, "mV per ms")]:
        print(f"  {title:<30}" + "".join(f"{levels[label][key] * scale:12.4g}"
                                           for label in STEP_LEVELS) + f"  {unit}")
    for title, key, scale, unit in [
            ("stack and follower tau", "tau_stack", 1e6, "us (1 nA)"),
            ("differencing tau", "tau_diff", 1e6, "us (1 nA)"),
            ("differencing gain", "diff_gain", 1, "(1 nA)"),
            ("leak across C2", "leak", 1, "per s (1 nA)"),
            ("ON trip below reset", "trip_on", 1e3, "mV"),
            ("OFF trip above reset", "trip_off", 1e3, "mV"),
            ("ON comparator delay", "delay_on", 1e6, "us"),
            ("OFF comparator delay", "delay_off", 1e6, "us"),
            ("adaptation tau", "tau_adapt", 1e6, "us (1 nA)")]:
        print(f"  {title:<30}{shared[key] * scale:12.4g}  {unit}")
    print(f"  trips from ramps of {extract.TRIP_SLOPE * 1e-3:.3g} mV per us at the comparators' input, "
          f"delays from ramps of {shared['slope'] * 1e-3:.3g} mV per us")


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        corner = environment["SIGNOFF_CORNER"]
        vdd = float(environment["SIGNOFF_VDD"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environment[name]).is_file():
                raise BenchError(f"{name} {environment[name]} is not a file")
    except KeyError as error:
        print(f"model: error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (ValueError, BenchError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    # signoff sim ... --at release_us=N releases the transistor ramp, and the model's run at
    # 1 nA, N us after the ramp's start, to check the agreement under another release history
    later = environment.get("SIGNOFF_RELEASE_US")

    pool = concurrent.futures.ThreadPoolExecutor(SIMULATIONS)
    try:
        # BLOCK RUNS
        steps = {label: pool.submit(simulate, f"steps_{label}", "benches/model_steps.sp",
                                    {"level": level, "tstop": STEP_RUN[label],
                                     "tmax": STEP_MAX[label],
                                     "release": extract.STEP_RELEASE,
                                     "stepat": extract.STEP_AT}, environment)
                 for label, level in STEP_LEVELS.items()}
        adapt = pool.submit(simulate, "adapt", "benches/model_adapt.sp",
                            {"tstop": ADAPT_RUN, "stepat": extract.ADAPT_AT}, environment)

        traces = {"1n": extract.load_steps(steps["1n"].result() / "steps.dat", STEP_RUN["1n"],
                                           vdd)}
        levels = {"1n": extract.step_level(traces["1n"])}
        shared = extract.stages(traces["1n"])
        front_end = levels["1n"]["tau_pr"] + shared["tau_stack"] + shared["tau_diff"]
        slope = levels["1n"]["gain"] * shared["diff_gain"] * math.log(DELAY_STEP) / front_end
        probe = pool.submit(simulate, "probe", "benches/model_probe.sp",
                            {"trip_slope": extract.TRIP_SLOPE,
                             "trip_stop": extract.delay_stop(extract.TRIP_SLOPE),
                             "start": extract.PROBE_START, "span": extract.PROBE_SPAN,
                             "delay_slope": slope,
                             "delay_stop": extract.delay_stop(slope)}, environment)

        # TRANSISTOR RAMP
        # whole microseconds, so that the run's stop time is one that ngspice meets exactly
        tracked = float(later) * 1e-6 if later else max(RELEASE_TAUS * front_end, RELEASE_FLOOR)
        tracked = math.ceil(round(tracked / 1e-6, 6)) * 1e-6
        release = RAMP_START + tracked
        ramp_stop = release + AFTER
        ramp = pool.submit(simulate, "ramp", "benches/model_ramp.sp",
                           {"rate": RATE, "start": RAMP_START, "release": release,
                            "tstop": ramp_stop}, environment)

        for label in ("10p", "10n"):
            levels[label] = extract.step_level(extract.load_steps(
                steps[label].result() / "steps.dat", STEP_RUN[label], vdd))
        levels = {label: levels[label] for label in STEP_LEVELS}
        shared.update(extract.comparators(probe.result(), slope, vdd))
        shared["tau_adapt"] = extract.adaptation(adapt.result() / "adapt.dat", ADAPT_RUN)
        shared["slope"] = slope
        print_parameters(levels, shared, environment["SIGNOFF_NETLIST"])

        ramp_trace = tracefile.load(ramp.result() / "ramp.dat", ramp_stop,
                                    [f"{kind}{pixel}" for kind in ("light", "rst", "on", "off")
                                     for pixel in range(4)])
        transistors = extract.ramp_thresholds(ramp_trace, vdd, RAMP_SIGNS)

        # MODEL
        values = model_parameters(levels, {key: shared[key] for key in (
            "tau_stack", "tau_diff", "diff_gain", "leak", "trip_on", "trip_off", "delay_on",
            "delay_off", "tau_adapt")})
        write_parameters(folder / "pixel_parameters.svh", values, corner)
        compile_model(folder)
        dark = levels["1n"]["dark"]
        comparison = pool.submit(model_ramp, folder, 1e-9, dark, release)
        runs = {level: (pool.submit(model_ramp, folder, level, dark),
                        pool.submit(model_latency, folder, level, dark)) for level in SWEEP}
        model = comparison.result()
        sweep = {level: (ramp_run.result(), step_run.result())
                 for level, (ramp_run, step_run) in runs.items()}
    except (BenchError, ExtractError, OSError, subprocess.SubprocessError) as error:
        stop_all()
        pool.shutdown(cancel_futures=True)
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    # FIGURES
    print(f"transistor ramp at 1 nA, release {tracked * 1e6:.1f} us after the ramp's start")
    for pixel, sign in RAMP_SIGNS.items():
        print(f"  pixel {pixel} {sign:<3}  transistors {transistors[pixel]:7.3f} %   "
              f"model {model[pixel]:7.3f} %")
    lines = [f"{'light':>10} {'ON %':>8} {'OFF %':>8} {'ON latency us':>15} {'OFF latency us':>15}"]
    for level, (thresholds, latency) in sweep.items():
        lines.append(f"{level * 1e12:8.0f} pA {thresholds[0]:8.3f} {thresholds[1]:8.3f} "
                     f"{latency['ON'] * 1e6:15.2f} {latency['OFF'] * 1e6:15.2f}")
    (folder / "sweep.txt").write_text(
        f"model sweep at {corner}, parameters from the block runs on the cells listed in "
        "the bench log\n" + "\n".join(lines) + "\n")
    print("model sweep (ON of pixel 0, OFF of pixel 1; latency through the readout)")
    print("\n".join("  " + line for line in lines))

    every = [value for thresholds, _ in sweep.values() for value in thresholds.values()]
    tracefile.print_figure("threshold_pct", extract.least_margin(every, *WINDOW))
    tracefile.print_figure("err_pct", extract.error_pct(model, transistors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
