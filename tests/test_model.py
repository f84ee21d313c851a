import math
import shutil

import pytest

from conftest import BREAKAGES, CASES
from model import bench, curves, extract
from tools import trace as tracefile
from tools.trace import ExtractError

US = 1e-6
VDD = 1.8


# STEP RUN

@pytest.fixture(scope="module")
def steps():
    return extract.load_steps(CASES / "model_steps.dat", 600 * US, VDD)


def test_step_level(steps):
    found = extract.step_level(steps)
    assert found["level"] == pytest.approx(1e-9 + 1e-14)
    assert found["dark"] == pytest.approx(1e-14)
    assert found["gain"] == pytest.approx(0.090, rel=1e-3)  # 80 up, 100 down
    assert found["tau_pr"] == pytest.approx(4.5 * US, rel=0.02)  # 4 up, 5 down
    assert found["offset"] == pytest.approx(1.7e-3, abs=0.02e-3)
    assert found["drift"] == pytest.approx(2.0, rel=0.01)


def test_stages(steps):
    found = extract.stages(steps)
    assert found["tau_stack"] == pytest.approx(3.25 * US, rel=0.03)
    assert found["tau_diff"] == pytest.approx(2.25 * US, rel=0.03)
    assert found["diff_gain"] == pytest.approx(9.5, rel=2e-3)  # 10 up, 9 down
    assert found["leak"] == pytest.approx(5.0, rel=0.01)


def test_unsettled_step(steps):
    # the photoreceptor's 4 us has not settled 4 us after the step
    with pytest.raises(ExtractError, match="not settled"):
        extract.step_response(*extract.window(steps.time, extract.differential(steps, "vph", 0),
                                              0.0, 34 * US), extract.STEP_AT)


def test_comparator_firing_in_a_step_run(tmp_path):
    lines = (CASES / "model_steps.dat").read_text().splitlines()
    names = lines[0].split()
    column = names.index("off1")
    changed = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if float(fields[0]) >= 300 * US:
            fields[column] = "1.8"
        changed.append("  ".join(fields))
    path = tmp_path / "fired.dat"
    path.write_text("\n".join(changed) + "\n")
    with pytest.raises(ExtractError, match="off1 fired"):
        extract.load_steps(path, 600 * US, VDD)


@pytest.mark.parametrize("breakage", ["truncated", "garbled", "short row", "missing file"])
def test_broken_step_run(tmp_path, breakage):
    make, words = BREAKAGES[breakage]
    with pytest.raises(ExtractError, match=words):
        extract.load_steps(make(CASES / "model_steps.dat", tmp_path), 600 * US, VDD)


# ADAPTATION

def test_adaptation():
    assert extract.adaptation(CASES / "model_adapt.dat", 2e-3) == pytest.approx(190 * US, rel=0.01)


def test_no_exponential():
    with pytest.raises(ExtractError, match="exponential"):
        extract.adaptation(CASES / "model_adapt_linear.dat", 2e-3)


# PROBE

def test_comparators():
    found = extract.comparators(CASES, 24e3, VDD, prefix="model_probe_")
    assert found["trip_on"] == pytest.approx(0.0485, rel=1e-4)
    assert found["trip_off"] == pytest.approx(0.052, rel=1e-4)
    assert found["delay_on"] == pytest.approx(0.6 * US, rel=1e-3)
    assert found["delay_off"] == pytest.approx(1.4 * US, rel=1e-3)


def test_comparator_bounce():
    with pytest.raises(ExtractError, match="2 times"):
        extract.comparators(CASES, 24e3, VDD, prefix="model_probe_bounce_")


def test_comparators_missing(tmp_path):
    for path in CASES.glob("model_probe_*.dat"):
        if "bounce" not in path.name and "delay_off" not in path.name:
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises(ExtractError, match="cannot read"):
        extract.comparators(tmp_path, 24e3, VDD, prefix="model_probe_")


# TRANSISTOR RAMP

def ramp(name):
    return tracefile.load(CASES / name, 560 * US)


def test_ramp_thresholds():
    found = extract.ramp_thresholds(ramp("model_ramp.dat"), VDD, bench.RAMP_SIGNS)
    assert found == pytest.approx({0: 6.0, 1: 5.3, 2: 6.2, 3: 5.1}, rel=1e-6)


@pytest.mark.parametrize("name, words", [("model_ramp_no_off.dat", "pixel 3 gives no OFF"),
                                         ("model_ramp_wrong_sign.dat", "pixel 1 gives ON")])
def test_ramp_without_its_event(name, words):
    with pytest.raises(ExtractError, match=words):
        extract.ramp_thresholds(ramp(name), VDD, bench.RAMP_SIGNS)


# FIGURES

def test_least_margin_both_orders():
    assert extract.least_margin([5.0, 7.6, 3.5], 3, 8) == 7.6
    assert extract.least_margin([5.0, 7.5, 3.4], 3, 8) == 3.4
    assert extract.least_margin([9.0, 2.5], 3, 8) == 9.0
    assert extract.least_margin([2.0, 8.5], 3, 8) == 2.0


def test_error_both_orders():
    transistors = {0: 6.0, 1: 5.0}
    assert extract.error_pct({0: 6.6, 1: 5.2}, transistors) == pytest.approx(10.0)
    assert extract.error_pct({0: 5.7, 1: 5.6}, transistors) == pytest.approx(12.0)
    assert extract.error_pct({0: 3.0, 1: 5.0}, transistors) == pytest.approx(50.0)
    with pytest.raises(ExtractError):
        extract.error_pct({0: 6.0}, transistors)


def test_contrast_signs():
    assert extract.contrast_pct("ON", 1e-9, 1.05e-9) == pytest.approx(5.0)
    assert extract.contrast_pct("OFF", 1e-9, 0.95e-9) == pytest.approx(5.0)


# DECKS

def test_deck_drops_the_cells_that_the_netlist_has(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pixel pd on off rst vg vga vbpr vbsf vbdiff vbon vboff avg vdd vss\n"
                       ".ends\n.subckt biascell a\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    text = bench.assemble("benches/model_steps.sp", header, netlist, {"level": 0.01})
    assert ".subckt photodiode" in text and ".subckt rest_pixel" in text
    assert ".subckt pixel " not in text and ".subckt photoreceptor" not in text
    assert ".param level=0.01 " in text
    with pytest.raises(bench.BenchError, match="levels"):
        bench.assemble("benches/model_steps.sp", header, netlist, {"levels": 1})


# MODEL

def compiled(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "pixel_parameters.svh")
    bench.compile_model(tmp_path)
    return tmp_path


# The differencing stage starts from rest at the release, so it lags the ramp by
# its 1 us time constant there: 4e-4 in ln I at 400 per s.
LAG = bench.RATE * 1e-6


def test_model_flat_gain(tmp_path):
    found = bench.model_ramp(compiled(tmp_path, "model_flat.svh"), 1e-9, 0.0)
    on = 100 * (math.exp(0.045 / 0.9 + LAG) - 1)
    off = 100 * (1 - math.exp(-0.05 / 0.9 - LAG))
    assert found == pytest.approx({0: on, 1: off, 2: on, 3: off}, abs=0.01)


def test_model_reset_offset(tmp_path):
    # vdiff starts 5 mV above the reset level: ON needs 50 mV and OFF 45 mV
    found = bench.model_ramp(compiled(tmp_path, "model_offset.svh"), 1e-9, 0.0)
    assert found[0] == pytest.approx(100 * (math.exp(0.05 / 0.9 + LAG) - 1), abs=0.01)
    assert found[1] == pytest.approx(100 * (1 - math.exp(-0.045 / 0.9 - LAG)), abs=0.01)


def test_model_gain_follows_light(tmp_path):
    # half the gain from 10 nA up: twice the contrast in ln I at 20 nA. The pair's mean
    # rises as cosh on the way, and the bias cell follows some of it: ON a little more, OFF less.
    found = bench.model_ramp(compiled(tmp_path, "model_bright.svh"), 2e-8, 0.0)
    assert found[0] == pytest.approx(100 * (math.exp(0.045 / 0.45 + LAG) - 1) + 0.015, abs=0.02)
    assert found[1] == pytest.approx(100 * (1 - math.exp(-0.05 / 0.45 - LAG)) - 0.015, abs=0.02)


def test_model_latency(tmp_path):
    # one 10 us lag: the 20 % steps reach the trips after tau ln(1 / (1 - trip / step))
    found = bench.model_latency(compiled(tmp_path, "model_step.svh"), 1e-9, 0.0)
    on = 10 * US * -math.log(1 - 0.045 / (0.9 * math.log(1.2)))
    off = 10 * US * -math.log(1 - 0.05 / (0.9 * -math.log(0.8)))
    # the model steps every 50 ns and the readout adds two to three 20 ns cycles
    assert on < found["ON"] < on + 0.15 * US
    assert off < found["OFF"] < off + 0.15 * US


def test_model_missing_parameter(tmp_path):
    with pytest.raises(bench.BenchError, match="trips must be positive"):
        bench.model_ramp(compiled(tmp_path, "model_missing.svh"), 1e-9, 0.0)


# GLOBAL CHANGE

def events_by_pixel(events, start, end):
    found = {pixel: [] for pixel in range(4)}
    for when, pixel, sign in events:
        if start < when <= end:
            found[pixel].append(sign)
    return found


def test_global_step_up_and_back(tmp_path):
    # 20 % on every pixel through one 10 us lag: ON after 3.2 us, then the bias cell's 190 us
    # adaptation takes ln 1.2 back off, which is 3.3 OFF trips less what passes in reset
    steps, events = curves.global_events(compiled(tmp_path, "model_step.svh"), 0.0, 0.2)
    assert steps == pytest.approx([0.0, curves.WINDOW])
    first = 10 * US * -math.log(1 - 0.045 / (0.9 * math.log(1.2)))
    for signs in events_by_pixel(events, 0.0, curves.WINDOW).values():
        assert signs[0] == "ON" and 2 <= signs[1:].count("OFF") == len(signs) - 1 <= 3
    for signs in events_by_pixel(events, curves.WINDOW, 2 * curves.WINDOW).values():
        assert signs[0] == "OFF" and 2 <= signs[1:].count("ON") == len(signs) - 1 <= 3
    assert min(when for when, _, _ in events) == pytest.approx(first, abs=0.15 * US)


def test_global_counts():
    events = [(3e-6, 0, "ON"), (0.2e-3, 0, "OFF"), (0.7e-3, 1, "OFF"), (1.1e-3, 1, "ON")]
    table = curves.counts(events, 0.0, 1e-3)
    assert table[0, "ON"] == 1 and table[0, "OFF"] == 1 and table[1, "OFF"] == 1
    assert table[1, "ON"] == 0 and sum(table.values()) == 3


def test_global_hold_past_the_run(tmp_path):
    with pytest.raises(bench.BenchError, match="hold"):
        bench.run_model(compiled(tmp_path, "model_step.svh"),
                        {"mode": "global", "level": 1e-9, "dark": 0.0, "change": 0.2,
                         "hold": 1e-3, "after": 1e-3})


def test_curve_parameters(tmp_path):
    values = curves.parameters(CASES / "model_step.svh")
    assert values["TAU_ADAPT"] == pytest.approx(190e-6) and values["LEVEL_1N"] == 1e-9
    assert curves.dark_current(values) == 0.0
    text = (CASES / "model_step.svh").read_text().replace("  .TAU_ADAPT(0.00019)", "")
    (tmp_path / "cut.svh").write_text(text.rstrip().rstrip("\\").rstrip(", ") + "\n")
    with pytest.raises(curves.CurveError, match="no TAU_ADAPT"):
        curves.parameters(tmp_path / "cut.svh")


@pytest.mark.parametrize("rate", [0.01, 0.1])
def test_ramp_rate_flat_gain(tmp_path, rate):
    # only the differencing stage's 1 us lag depends on the rate
    found = curves.ramp_thresholds(compiled(tmp_path, "model_flat.svh"), 0.0, rate)
    lag = rate * 1e4 * 1e-6
    assert found["ON"] == pytest.approx(100 * (math.exp(0.045 / 0.9 + lag) - 1), abs=0.01)
    assert found["OFF"] == pytest.approx(100 * (1 - math.exp(-0.05 / 0.9 - lag)), abs=0.01)
