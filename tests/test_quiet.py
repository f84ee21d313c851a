import pytest

from conftest import BREAKAGES, CASES, assert_fails, run_tool
from tools import quiet

COMMON = ["--vdd", 1.8, "--tstop", 4.8e-3]
STEPPED = COMMON + ["--pixels", "1,2,3", "--stepped", 0,
                    "--windows", "0.5e-3:2.5e-3:up,2.8e-3:4.8e-3:down"]


def test_quiet_pixels_count_nothing():
    result = run_tool(quiet, STEPPED + [CASES / "crosstalk_quiet.dat"])
    assert result.code == 0, result.err
    assert result.figures == {"events": 0}


def test_events_inside_the_windows_count():
    result = run_tool(quiet, STEPPED + [CASES / "crosstalk_false.dat"])
    assert result.code == 0, result.err
    assert result.figures == {"events": 3}
    assert "pixel 2" in result.out and "pixel 3" in result.out


def test_only_the_listed_pixels_count():
    options = COMMON + ["--pixels", "1,2", "--stepped", 0,
                        "--windows", "0.5e-3:2.5e-3:up,2.8e-3:4.8e-3:down"]
    result = run_tool(quiet, options + [CASES / "crosstalk_false.dat"])
    assert result.figures == {"events": 1}


def test_traces_add_up():
    result = run_tool(quiet, STEPPED + [CASES / "crosstalk_false.dat", CASES / "crosstalk_quiet.dat",
                                        CASES / "crosstalk_false.dat"])
    assert result.figures == {"events": 6}


def test_window_without_a_step_counts_every_pixel():
    options = COMMON + ["--pixels", "0,1,2,3", "--windows", "0.95e-3:4.8e-3"]
    result = run_tool(quiet, options + [CASES / "crosstalk_false.dat"])
    assert result.figures == {"events": 5}


def test_stepped_pixel_without_its_event_fails():
    result = run_tool(quiet, STEPPED + [CASES / "crosstalk_no_off.dat"])
    assert_fails(result, "no OFF event")


def test_window_past_the_trace_fails():
    options = COMMON + ["--pixels", "1,2,3", "--windows", "0.5e-3:5.0e-3"]
    result = run_tool(quiet, options + [CASES / "crosstalk_quiet.dat"])
    assert_fails(result, "runs past")


def test_direction_without_a_stepped_pixel_is_refused():
    options = COMMON + ["--pixels", "1,2,3", "--windows", "0.5e-3:2.5e-3:up"]
    result = run_tool(quiet, options + [CASES / "crosstalk_quiet.dat"])
    assert result.code != 0
    assert not result.figures


@pytest.mark.parametrize("breakage", sorted(BREAKAGES))
def test_broken_trace_fails(tmp_path, breakage):
    make, words = BREAKAGES[breakage]
    broken = make(CASES / "crosstalk_quiet.dat", tmp_path)
    result = run_tool(quiet, STEPPED + [CASES / "crosstalk_quiet.dat", broken])
    assert_fails(result, words)


def test_stepped_pixel_counts_outside_its_step():
    options = COMMON + ["--pixels", "1,2,3", "--stepped", 0,
                        "--windows", "0.5e-3:0.95e-3,2.8e-3:4.8e-3:down"]
    result = run_tool(quiet, options + [CASES / "crosstalk_false.dat"])
    assert result.code == 0, result.err
    assert result.figures == {"events": 3}
