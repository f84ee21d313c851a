import pytest

from conftest import BREAKAGES, CASES, assert_fails, run_tool, without_column
from tools import ramp

TSTOP = 120e-6
RATES = ["0.05", "0.01", "0.002"]


def runs(*rates, trace=None):
    argv = []
    for rate in rates:
        path = trace if trace is not None and rate == rates[-1] else CASES / f"ramp_{rate}.dat"
        argv += ["--run", rate, TSTOP, path]
    return argv


def test_largest_changes():
    result = run_tool(ramp, ["--vdd", 1.8] + runs(*RATES))
    assert result.code == 0, result.err
    assert result.figures == {"on_dev_pct": pytest.approx(8.0, rel=1e-4),
                              "off_dev_pct": pytest.approx(12.0, rel=1e-4)}


def test_change_below_the_fastest_rate():
    # pixel 1's ON falls at 0.01 and pixel 2's OFF too, so the worst is a drop, not a rise
    result = run_tool(ramp, ["--vdd", 1.8, "--pixels", "0,1,3"] + runs("0.05", "0.01"))
    assert result.code == 0, result.err
    assert result.figures == {"on_dev_pct": pytest.approx(100 / 0.97 - 100, rel=1e-4),
                              "off_dev_pct": pytest.approx(0.0, abs=1e-4)}
    result = run_tool(ramp, ["--vdd", 1.8, "--pixels", "2,3"] + runs("0.05", "0.01"))
    assert result.figures["off_dev_pct"] == pytest.approx(100 / 0.95 - 100, rel=1e-4)


def test_run_order_does_not_matter():
    result = run_tool(ramp, ["--vdd", 1.8] + runs("0.002", "0.05", "0.01"))
    assert result.figures == {"on_dev_pct": pytest.approx(8.0, rel=1e-4),
                              "off_dev_pct": pytest.approx(12.0, rel=1e-4)}


def test_table():
    result = run_tool(ramp, ["--vdd", 1.8] + runs("0.002", "0.05", "0.01"))
    rows = [line.split() for line in result.out.splitlines()[1:-2]]
    assert [row[:2] for row in rows] == [[rate, str(pixel)] for rate in RATES
                                         for pixel in range(4)]
    assert rows[9] == ["0.002", "1", "5.200", "4.704"]
    assert rows[10] == ["0.002", "2", "5.184", "4.000"]


def test_one_rate_fails():
    assert_fails(run_tool(ramp, ["--vdd", 1.8] + runs("0.05")), "fewer than two ramp rates")


def test_rate_given_twice_fails():
    argv = ["--vdd", 1.8] + runs("0.05", "0.01") + ["--run", "0.05", TSTOP,
                                                     CASES / "ramp_0.002.dat"]
    assert_fails(run_tool(ramp, argv), "more than one trace")


def test_missing_threshold_fails():
    result = run_tool(ramp, ["--vdd", 1.8] + runs(*RATES, trace=CASES / "ramp_0.002_no_on.dat"))
    assert_fails(result, "ramp_0.002_no_on.dat: no counted event for pixel 2 ON")


def test_event_against_the_light_fails():
    result = run_tool(ramp, ["--vdd", 1.8]
                      + runs(*RATES, trace=CASES / "ramp_0.002_wrong_sign.dat"))
    assert_fails(result, "pixel 1 fired ON", "against the light")


def test_rate_not_a_number_fails():
    argv = ["--vdd", 1.8, "--run", "fast", TSTOP, CASES / "ramp_0.05.dat"] + runs("0.01")
    assert_fails(run_tool(ramp, argv), "must be numbers")


def test_tstop_beyond_the_trace_fails():
    argv = ["--vdd", 1.8] + runs("0.05") + ["--run", "0.01", 2 * TSTOP, CASES / "ramp_0.01.dat"]
    assert_fails(run_tool(ramp, argv), "truncated")


@pytest.mark.parametrize("kind", sorted(BREAKAGES))
def test_broken_trace_fails(kind, tmp_path):
    make, words = BREAKAGES[kind]
    broken = make(CASES / "ramp_0.002.dat", tmp_path)
    assert_fails(run_tool(ramp, ["--vdd", 1.8] + runs(*RATES, trace=broken)), words)


def test_missing_column_fails(tmp_path):
    broken = without_column(CASES / "ramp_0.002.dat", tmp_path, "on3")
    assert_fails(run_tool(ramp, ["--vdd", 1.8] + runs(*RATES, trace=broken)), "missing column on3")
