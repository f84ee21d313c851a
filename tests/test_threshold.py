import pytest

from conftest import CASES, assert_fails, run_tool, truncated
from tools import threshold
from tools.events import Event

READOUT = ["--vdd", 1.8, "--tstop", 60e-6]
COMPARATORS = ["--vdd", 1.8, "--tstop", 150e-6, "--source", "comparators"]
ONE_WAY = ["--vdd", 1.8, "--tstop", 450e-6, "--on", "0,2", "--off", "1,3"]


def figures(result):
    assert result.code == 0, result.err
    return result.figures


# LEAST MARGIN OVER ALL PIXELS

@pytest.mark.parametrize("case, on, off", [
    ("threshold_a.dat", 7.6, 3.3),  # ON worst near the top, OFF near the bottom
    ("threshold_b.dat", 3.2, 7.7),  # the other way round
    ("threshold_outside.dat", 2.0, 9.0),  # values beyond both limits of each sign
])
def test_least_margin(case, on, off):
    result = figures(run_tool(threshold, READOUT + [CASES / case]))
    assert result["on_pct"] == pytest.approx(on, rel=1e-3)
    assert result["off_pct"] == pytest.approx(off, rel=1e-3)


def test_every_counted_event_is_listed():
    result = run_tool(threshold, READOUT + [CASES / "threshold_a.dat"])
    contrasts = {}
    for line in result.out.splitlines():
        fields = line.split()
        if fields[-1] == "%":
            contrasts[fields[2], int(fields[4])] = float(fields[5])
    assert contrasts == {
        ("ON", 0): 5.0, ("OFF", 0): 4.0, ("OFF", 1): 3.3, ("ON", 1): 7.6,
        ("ON", 2): 4.5, ("OFF", 2): 5.0, ("OFF", 3): 6.0, ("ON", 3): 6.5}


def test_event_before_any_release_is_not_counted():
    result = run_tool(threshold, READOUT + [CASES / "threshold_a.dat"])
    assert "2.0000 us  ON   pixel 0  not counted, no reset release before it" in result.out


def test_pixels_option():
    result = figures(run_tool(threshold, READOUT + ["--pixels", "0,2", CASES / "threshold_a.dat"]))
    assert result == {"on_pct": pytest.approx(4.5, rel=1e-3),
                      "off_pct": pytest.approx(4.0, rel=1e-3)}


def test_window_option():
    result = figures(run_tool(threshold, READOUT + ["--window", 5, 10,
                                                    CASES / "threshold_a.dat"]))
    assert result["on_pct"] == pytest.approx(4.5, rel=1e-3)
    assert result["off_pct"] == pytest.approx(3.3, rel=1e-3)


def test_comparator_source_counts_first_edge_after_release():
    result = figures(run_tool(threshold, COMPARATORS + [CASES / "mismatch.dat"]))
    assert result["on_pct"] == pytest.approx(3.6, rel=1e-3)
    assert result["off_pct"] == pytest.approx(3.8, rel=1e-3)


def made(contrast, sign="ON", time=0.0):
    return threshold.Threshold(Event(time, 0, sign), 0.0, contrast, "")


def test_least_margin_tie_keeps_the_first():
    results = [made(5.0, time=1), made(3.5, time=2), made(7.5, time=3), made(3.5, time=4)]
    assert threshold.least_margin(results, "ON", 3.0, 8.0) is results[1]
    results = [made(7.5, time=1), made(3.5, time=2)]
    assert threshold.least_margin(results, "ON", 3.0, 8.0) is results[0]


def test_least_margin_ignores_other_sign():
    results = [made(5.0, "ON"), made(8.5, "OFF"), made(3.6, "ON")]
    assert threshold.least_margin(results, "ON", 3.0, 8.0) is results[2]


# FIRST THRESHOLD OF ONE PIXEL

@pytest.mark.parametrize("pixel, on, off", [
    (0, 4.2, 5.7),  # ON ramp first
    (1, 6.1, 3.8),  # OFF ramp first
    (2, 5.0, 4.4),  # a second ON ramp follows at 7.0
    (3, 3.6, 6.6),
])
def test_first(pixel, on, off):
    result = figures(run_tool(threshold, COMPARATORS + ["--pixel", pixel, "--first",
                                                        CASES / "mismatch.dat"]))
    assert result["on_pct"] == pytest.approx(on, rel=1e-3)
    assert result["off_pct"] == pytest.approx(off, rel=1e-3)


def test_first_lists_only_its_pixel():
    result = run_tool(threshold, COMPARATORS + ["--pixel", 1, "--first", CASES / "mismatch.dat"])
    notes = [line.split(",", 1)[1].strip() for line in result.out.splitlines()
             if "not counted" in line]
    assert notes == ["no reset release before it", "not the first OFF after its release",
                     "pixel in reset", "not the first ON after its release"]
    assert all("pixel 1" in line for line in result.out.splitlines() if " us " in line)


def test_first_needs_pixel():
    assert run_tool(threshold, COMPARATORS + ["--first", CASES / "mismatch.dat"]).code == 2
    assert run_tool(threshold, COMPARATORS + ["--pixel", 1, CASES / "mismatch.dat"]).code == 2


# MISSING EVENTS

def test_missing_off_event_fails():
    result = run_tool(threshold, READOUT + [CASES / "threshold_no_off.dat"])
    assert_fails(result, "no counted event for pixel 3 OFF")


def test_missing_off_event_of_first_pixel_fails():
    result = run_tool(threshold, READOUT + ["--pixel", 3, "--first",
                                            CASES / "threshold_no_off.dat"])
    assert_fails(result, "pixel 3 OFF")
    result = run_tool(threshold, READOUT + ["--pixel", 2, "--first",
                                            CASES / "threshold_no_off.dat"])
    assert result.code == 0


def test_no_release_at_all_fails():
    result = run_tool(threshold, ["--vdd", 4.0, "--tstop", 60e-6, CASES / "threshold_a.dat"])
    assert_fails(result, "pixel 0 ON, pixel 0 OFF")


def test_contrast_formula():
    assert threshold.contrast_pct("ON", 1e-9, 1.05e-9) == pytest.approx(5.0)
    assert threshold.contrast_pct("OFF", 1e-9, 0.95e-9) == pytest.approx(5.0)
    assert threshold.contrast_pct("OFF", 1e-9, 1.05e-9) == pytest.approx(-5.0)


# FIRST EVENT AFTER THE FIRST RELEASE

@pytest.mark.parametrize("case, on, off", [
    ("threshold_slow_a.dat", 7.6, 3.4),  # worst ON near the top and first, OFF near the bottom
    ("threshold_slow_b.dat", 3.3, 7.7),  # worst ON near the bottom and last, OFF near the top
])
def test_one_way_least_margin(case, on, off):
    result = figures(run_tool(threshold, ONE_WAY + [CASES / case]))
    assert result == {"on_pct": pytest.approx(on, rel=1e-3),
                      "off_pct": pytest.approx(off, rel=1e-3)}


def test_one_way_counts_only_the_first_event_from_the_first_release():
    result = run_tool(threshold, ONE_WAY + [CASES / "threshold_slow_a.dat"])
    counted = {}
    notes = []
    for line in result.out.splitlines():
        fields = line.split()
        if fields[-1] == "%":
            counted[int(fields[4])] = (fields[2], float(fields[5]))
        elif "not counted" in line:
            notes.append(line.split(",", 1)[1].strip())
    assert counted == {3: ("OFF", 3.4), 1: ("OFF", 5.0), 2: ("ON", 5.2), 0: ("ON", 7.6)}
    assert notes == ["before its pixel's first release",
                     "not the first event after the first release"]


def test_one_way_missing_event_fails():
    result = run_tool(threshold, ONE_WAY + [CASES / "threshold_slow_no_event.dat"])
    assert_fails(result, "no counted first event after the first release for pixel 3 OFF")


def test_one_way_wrong_sign_fails():
    result = run_tool(threshold, ONE_WAY + [CASES / "threshold_slow_wrong_sign.dat"])
    assert_fails(result, "pixel 1 OFF")
    assert "wrong sign, OFF expected" in result.out


def test_one_way_pixel_out_of_reset_at_start_fails():
    result = run_tool(threshold, ONE_WAY + [CASES / "threshold_slow_free.dat"])
    assert_fails(result, "pixel 2 is not in reset at the start")


def test_one_way_truncated_fails(tmp_path):
    result = run_tool(threshold, ONE_WAY + [truncated(CASES / "threshold_slow_a.dat", tmp_path)])
    assert_fails(result, "truncated")


def ended_early(folder, end_us, done_at_end):
    """threshold_slow_a.dat cut at its last point up to end_us, with a done column that is
    high at that point alone or nowhere."""
    lines = (CASES / "threshold_slow_a.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= end_us * 1e-6]
    rows = [lines[0] + "  done"] + [f"{line}  {0.0:.8e}" for line in kept[:-1]]
    rows.append(f"{kept[-1]}  {1.8 if done_at_end else 0.0:.8e}")
    target = folder / "ended.dat"
    target.write_text("\n".join(rows) + "\n")
    return target


ENDED_BY = ONE_WAY + ["--ended-by", "done"]


def test_run_ended_by_the_deck_after_every_event(tmp_path):
    result = figures(run_tool(threshold, ENDED_BY + [ended_early(tmp_path, 360, True)]))
    assert result == {"on_pct": pytest.approx(7.6, rel=1e-3),
                      "off_pct": pytest.approx(3.4, rel=1e-3)}


def test_early_end_with_done_low_is_truncated(tmp_path):
    result = run_tool(threshold, ENDED_BY + [ended_early(tmp_path, 360, False)])
    assert_fails(result, "done low (truncated run)")


def test_early_end_without_ended_by_is_truncated(tmp_path):
    result = run_tool(threshold, ONE_WAY + [ended_early(tmp_path, 360, True)])
    assert_fails(result, "truncated run")


def test_early_end_before_an_event_fails(tmp_path):
    result = run_tool(threshold, ENDED_BY + [ended_early(tmp_path, 340, True)])
    assert_fails(result, "no counted first event after the first release for pixel 0 ON")


def test_ended_by_column_missing_fails():
    result = run_tool(threshold, ENDED_BY + [CASES / "threshold_slow_a.dat"])
    assert_fails(result, "missing column done")


def test_one_way_swapped_lists_fail():
    swapped = ["--vdd", 1.8, "--tstop", 450e-6, "--on", "1,3", "--off", "0,2"]
    result = run_tool(threshold, swapped + [CASES / "threshold_slow_a.dat"])
    assert_fails(result, "pixel 0 OFF, pixel 1 ON, pixel 2 OFF, pixel 3 ON")


@pytest.mark.parametrize("options", [
    ["--on", "0,2"],
    ["--off", "1,3"],
    ["--on", "0,1", "--off", "1,3"],
    ["--on", "0,2", "--off", "1,3", "--pixels", "0,1"],
    ["--on", "0,2", "--off", "1,3", "--pixel", 0, "--first"],
])
def test_one_way_usage_errors(options):
    argv = ["--vdd", 1.8, "--tstop", 450e-6] + options + [CASES / "threshold_slow_a.dat"]
    assert run_tool(threshold, argv).code == 2


def test_least_margin_over_both_signs():
    results = [made(5.0, "ON"), made(7.4, "OFF"), made(3.4, "ON"), made(6.0, "OFF")]
    assert threshold.least_margin(results, None, 3.0, 8.0) is results[2]
    results = [made(3.8, "ON"), made(7.5, "OFF")]
    assert threshold.least_margin(results, None, 3.0, 8.0) is results[1]
