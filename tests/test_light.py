import pytest

from conftest import CASES, assert_fails, run_tool
from tools import light

OPTIONS = ["--vdd", 1.8, "--tstop", 120e-6, "--reference", "1n"]
LEVELS = ["10p", "100p", "1n", "10n"]


def traces(*levels):
    return [f"{level}={CASES / f'light_{level}.dat'}" for level in levels]


def test_largest_deviation_is_an_off_drop():
    result = run_tool(light, OPTIONS + ["--levels", ",".join(LEVELS)] + traces(*LEVELS))
    assert result.code == 0, result.err
    assert result.figures == {"dev_pct": pytest.approx(25.0, rel=1e-3),
                              "window_pct": pytest.approx(3.0, rel=1e-3)}


def test_largest_deviation_is_an_on_rise():
    result = run_tool(light, OPTIONS + ["--pixels", "0,1"] + traces(*LEVELS))
    assert result.code == 0, result.err
    assert result.figures == {"dev_pct": pytest.approx(18.0, rel=1e-3),
                              "window_pct": pytest.approx(3.6, rel=1e-3)}


def test_trace_order_does_not_matter():
    result = run_tool(light, OPTIONS + traces("10n", "1n", "100p", "10p"))
    assert result.figures == {"dev_pct": pytest.approx(25.0, rel=1e-3),
                              "window_pct": pytest.approx(3.0, rel=1e-3)}


def test_table():
    result = run_tool(light, OPTIONS + ["--levels", ",".join(LEVELS)] + traces(*LEVELS))
    rows = [line.split() for line in result.out.splitlines()[1:-2]]
    assert [row[:2] for row in rows] == [[level, str(pixel)] for level in LEVELS
                                         for pixel in range(4)]
    assert rows[6] == ["100p", "2", "4.800", "3.000", "0.00", "25.00"]
    assert rows[8][4:] == ["ref", "ref"]


def test_missing_level_fails():
    result = run_tool(light, OPTIONS + ["--levels", ",".join(LEVELS)]
                      + traces("10p", "100p", "1n"))
    assert_fails(result, "no trace for light level 10n")


def test_missing_reference_fails():
    result = run_tool(light, OPTIONS + traces("10p", "100p", "10n"))
    assert_fails(result, "no trace for the reference level 1n")


def test_reference_alone_fails():
    assert_fails(run_tool(light, OPTIONS + traces("1n")), "no light level besides")


def test_level_not_listed_fails():
    result = run_tool(light, OPTIONS + ["--levels", "1n,10n"] + traces("1n", "10n", "10p"))
    assert_fails(result, "10p is not in --levels")


def test_missing_threshold_fails():
    result = run_tool(light, OPTIONS + traces("1n") + [f"10n={CASES / 'light_10n_no_off.dat'}"])
    assert_fails(result, "light_10n_no_off.dat: no counted event for pixel 3 OFF")


def test_malformed_label_is_a_usage_error():
    assert run_tool(light, OPTIONS + [str(CASES / "light_1n.dat")]).code == 2


# THRESHOLD WINDOW

@pytest.mark.parametrize("case, window", [
    ("high", 7.7),  # near the upper limit, at the level after the reference
    ("above", 8.6),  # beyond the upper limit, with 2.9 less far beyond the lower one
    ("below", 2.4),  # beyond the lower limit, with 8.2 less far beyond the upper one
])
def test_window(case, window):
    result = run_tool(light, OPTIONS + traces("1n") + [f"10n={CASES / f'light_10n_{case}.dat'}"])
    assert result.code == 0, result.err
    assert result.figures["window_pct"] == pytest.approx(window, rel=1e-3)


def test_window_near_the_lower_limit_at_an_earlier_level():
    result = run_tool(light, OPTIONS + traces("100p", "1n"))
    assert result.figures["window_pct"] == pytest.approx(3.0, rel=1e-3)
    result = run_tool(light, OPTIONS + traces("1n") + [f"10n={CASES / 'light_10n_high.dat'}"]
                      + traces("100p"))
    assert result.figures["window_pct"] == pytest.approx(3.0, rel=1e-3)


def test_window_option():
    result = run_tool(light, OPTIONS + ["--window", 4, 10] + traces("1n")
                      + [f"10n={CASES / 'light_10n_high.dat'}"])
    assert result.figures["window_pct"] == pytest.approx(3.9, rel=1e-3)
    assert run_tool(light, OPTIONS + ["--window", 8, 3] + traces("1n", "10n")).code == 2
