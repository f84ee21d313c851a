import pytest

from conftest import BREAKAGES, CASES, assert_fails, run_tool
from tools import scene

OPTIONS = ["--vdd", 1.8, "--tstop", 120e-6]


def trace(label, name=None):
    return f"{label}={CASES / f'scene_{name or label}.dat'}"


def test_largest_deviation_is_an_off_drop():
    result = run_tool(scene, OPTIONS + [trace("1n"), trace("10n")])
    assert result.code == 0, result.err
    assert result.figures == {"missed": 0, "dev_pct": pytest.approx(25.0, rel=1e-3)}


def test_largest_deviation_is_an_on_rise():
    result = run_tool(scene, OPTIONS + ["--pixels", "0", trace("1n"), trace("10n")])
    assert result.figures == {"missed": 0, "dev_pct": pytest.approx(20.0, rel=1e-3)}


def test_trace_order_does_not_matter():
    result = run_tool(scene, OPTIONS + [trace("10n"), trace("1n")])
    assert result.figures == {"missed": 0, "dev_pct": pytest.approx(25.0, rel=1e-3)}


def test_missed_threshold_counts():
    result = run_tool(scene, OPTIONS + ["--pixels", "0,1", trace("10n", "10n_missed")])
    assert result.code == 0, result.err
    assert result.figures == {"missed": 1, "dev_pct": pytest.approx(10.0, rel=1e-3)}
    assert "missed" in result.out.splitlines()[6]


def test_nothing_to_compare_fails():
    result = run_tool(scene, OPTIONS + ["--pixels", "0,1", trace("1n", "no_reference")])
    assert_fails(result, "no threshold could be compared")


def test_reference_among_pixels_is_refused():
    result = run_tool(scene, OPTIONS + ["--pixels", "1,2", trace("1n")])
    assert result.code != 0
    assert not result.figures


@pytest.mark.parametrize("breakage", sorted(BREAKAGES))
def test_broken_trace_fails(tmp_path, breakage):
    make, words = BREAKAGES[breakage]
    broken = make(CASES / "scene_1n.dat", tmp_path)
    result = run_tool(scene, OPTIONS + [trace("1n"), f"10n={broken}"])
    assert_fails(result, words)
