import subprocess
import sys

import pytest

from conftest import BREAKAGES, CASES, ROOT, assert_fails, run_tool, without_column
from tools import events, light, settle, step, threshold, trace
from tools.trace import ExtractError

HEADER = " time            light0          ev_valid\n"


def write(folder, text, name="trace.dat"):
    path = folder / name
    path.write_text(text)
    return path


# LOADING

def test_load_reads_columns(tmp_path):
    path = write(tmp_path, HEADER + " 0.0e+00  1.0e-09  0.0\n 1.0e-06  1.1e-09  1.8\n")
    loaded = trace.load(path, 1e-6, ["light0", "ev_valid"])
    assert list(loaded.time) == [0.0, 1e-6]
    assert list(loaded.column("light0")) == [1e-9, 1.1e-9]
    assert loaded.value_at("light0", 0.5e-6) == pytest.approx(1.05e-9, rel=1e-12)


@pytest.mark.parametrize("text, words", [
    (" light0  time\n 0 0\n 1 1\n", "does not start with time"),
    (" time  light0  light0\n 0 0 0\n 1 1 1\n", "repeated column"),
    (HEADER + " 0 1e-9 0\n\n 1e-6 1e-9 0\n", "blank line 3 inside the data"),
    (HEADER + " 0 1e-9 0\n 1e-6 nan 0\n", "non-finite"),
    (HEADER + " 0 1e-9 0\n", "fewer than two"),
    (HEADER + " 0 1e-9 0 5\n 1e-6 1e-9 0\n", "line 2 has 4 fields"),
    (HEADER + " 0 1e-9 0\n 0 1e-9 0\n 1e-6 1e-9 0\n", "does not increase at line 3"),
    ("\n\n", "empty"),
])
def test_load_rejects(tmp_path, text, words):
    with pytest.raises(ExtractError, match=words):
        trace.load(write(tmp_path, text), 1e-6)


def test_load_names_missing_column(tmp_path):
    path = write(tmp_path, HEADER + " 0 1e-9 0\n 1e-6 1e-9 0\n")
    with pytest.raises(ExtractError, match="missing column ev_sign, rst0"):
        trace.load(path, 1e-6, ["light0", "ev_sign", "rst0"])


def test_end_tolerance(tmp_path):
    path = write(tmp_path, HEADER + " 0 1e-9 0\n 0.99999999999e-3 1e-9 0\n")
    trace.load(path, 1e-3)
    with pytest.raises(ExtractError, match="truncated"):
        trace.load(path, 1.00000001e-3)


def test_trailing_blank_lines_are_allowed(tmp_path):
    path = write(tmp_path, HEADER + " 0 1e-9 0\n 1e-6 1e-9 0\n\n\n")
    assert len(trace.load(path, 1e-6).time) == 2


# EDGES

def test_crossings_interpolate():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0.0, 1.8, 1.8, 0.0, 0.0]
    assert trace.crossings(times, values, 0.9, rising=True) == [pytest.approx(0.5e-9)]
    assert trace.crossings(times, values, 0.9, rising=False) == [pytest.approx(2.5e-9)]


def test_crossings_unequal_slopes():
    times = [0.0, 1e-9, 2e-9, 6e-9]
    values = [0.0, 1.2, 1.8, 0.0]
    assert trace.crossings(times, values, 0.9, rising=True) == [pytest.approx(0.75e-9)]
    assert trace.crossings(times, values, 0.9, rising=False) == [pytest.approx(4e-9)]


def test_touching_the_level_is_no_edge():
    times = [0.0, 1e-9, 2e-9]
    values = [0.0, 0.9, 0.0]
    assert trace.crossings(times, values, 0.9, rising=True) == []
    assert trace.crossings(times, values, 0.9, rising=False) == []


def test_trace_command_lists_edges():
    result = run_tool(trace, ["--vdd", 1.8, "--tstop", 60e-6, "--edges", "rst1",
                              CASES / "threshold_a.dat"])
    assert result.code == 0
    lines = result.out.splitlines()
    assert lines[1:] == ["      6.0000 us  rst1 falls", "     22.2000 us  rst1 rises",
                         "     26.0000 us  rst1 falls", "     43.2000 us  rst1 rises"]


# BROKEN INPUT FOR EVERY TOOL

TOOLS = {
    "events": (events, ["--tstop", 60e-6], "threshold_a.dat", "ev_addr1"),
    "threshold": (threshold, ["--tstop", 60e-6], "threshold_a.dat", "rst2"),
    "threshold one way": (threshold, ["--tstop", 450e-6, "--on", "0,2", "--off", "1,3"],
                          "threshold_slow_a.dat", "rst3"),
    "threshold first": (threshold, ["--tstop", 150e-6, "--source", "comparators",
                                    "--pixel", 2, "--first"], "mismatch.dat", "off2"),
    "step": (step, ["--tstop", 80e-6], "step_up_slow.dat", "ev_sign"),
    "light": (light, ["--tstop", 120e-6, "--reference", "1n",
                      f"1n={CASES / 'light_1n.dat'}"], "light_10n.dat", "light3"),
    "settle": (settle, ["--tstop", 2e-3], "settle_exponential.dat", "vga"),
}


def command(tool, path):
    module, options, _, _ = TOOLS[tool]
    argument = f"10n={path}" if tool == "light" else path
    return module, ["--vdd", 1.8] + options + [argument]


@pytest.mark.parametrize("tool", TOOLS)
def test_good_case_gives_figures(tool):
    module, argv = command(tool, CASES / TOOLS[tool][2])
    result = run_tool(module, argv)
    assert result.code == 0, result.err
    assert result.err == ""


@pytest.mark.parametrize("breakage", BREAKAGES)
@pytest.mark.parametrize("tool", TOOLS)
def test_broken_trace_fails(tool, breakage, tmp_path):
    make, words = BREAKAGES[breakage]
    module, argv = command(tool, make(CASES / TOOLS[tool][2], tmp_path))
    assert_fails(run_tool(module, argv), words)


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_column_fails(tool, tmp_path):
    column = TOOLS[tool][3]
    module, argv = command(tool, without_column(CASES / TOOLS[tool][2], tmp_path, column))
    assert_fails(run_tool(module, argv), f"missing column {column}")


# COMMAND LINE

@pytest.mark.parametrize("name", ["trace", "events", "threshold", "step", "light", "settle"])
def test_help_runs_as_a_command(name, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / f"{name}.py"), "--help"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout.startswith(f"usage: {name}.py")


def test_command_prints_figures_and_fails_with_status(tmp_path):
    script = str(ROOT / "tools" / "threshold.py")
    good = subprocess.run([sys.executable, script, "--vdd", "1.8", "--tstop", "60e-6",
                           str(CASES / "threshold_a.dat")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert good.returncode == 0
    assert good.stdout.splitlines()[-2:] == ["on_pct = 7.6000", "off_pct = 3.3000"]

    bad = subprocess.run([sys.executable, script, "--vdd", "1.8", "--tstop", "61e-6",
                          str(CASES / "threshold_a.dat")],
                         cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert bad.returncode == 1
    assert " = " not in bad.stdout
    assert "truncated" in bad.stderr
