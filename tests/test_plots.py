import shutil

import pytest

from conftest import CASES, run_tool
from model import curves
from tools import light, plots, scene, settle, threshold


def post_log(tmp_path, *results):
    for result in results:
        assert result.code == 0, result.err
    path = tmp_path / "post.log"
    path.write_text("".join(result.out for result in results))
    return path


# LIGHT BENCH

def light_log(tmp_path):
    return post_log(tmp_path, run_tool(light, [
        "--vdd", 1.8, "--tstop", 120e-6, "--reference", "1n", "--levels", "10p,100p,1n,10n"]
        + [f"{level}={CASES / f'light_{level}.dat'}" for level in ("10p", "100p", "1n", "10n")]))


def test_light_thresholds(tmp_path):
    values = plots.light_thresholds(light_log(tmp_path))
    assert len(values) == 16
    assert {level for level, _ in values} == set(plots.LEVELS)
    table = [line.split() for line in (tmp_path / "post.log").read_text().splitlines()[1:17]]
    assert values["10n", 3] == (float(table[15][2]), float(table[15][3]))


def test_light_without_figures(tmp_path):
    path = light_log(tmp_path)
    path.write_text(path.read_text().replace("dev_pct =", "dev_pct:"))
    with pytest.raises(plots.InputError, match="line 18 is not understood"):
        plots.light_thresholds(path)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:17]))
    with pytest.raises(plots.InputError, match="no dev_pct"):
        plots.light_thresholds(path)


def test_missing_post_log(tmp_path):
    with pytest.raises(plots.InputError, match="post.log: cannot read"):
        plots.light_thresholds(tmp_path / "post.log")


# THRESHOLD EVENT LISTS

def test_event_list(tmp_path):
    path = post_log(tmp_path, run_tool(threshold, ["--vdd", 1.8, "--tstop", 60e-6,
                                                   CASES / "threshold_a.dat"]))
    events = plots.event_list(path)
    counted = [event for event in events if event[3] is not None]
    assert len(events) > len(counted) >= 8
    assert all(sign in ("ON", "OFF") and 0 <= pixel < 4 for _, pixel, sign, _ in events)


def test_event_list_of_a_failed_extraction(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("    12.0000 us  ON   pixel 0     5.100 %\n")
    with pytest.raises(plots.InputError, match="no on_pct"):
        plots.event_list(path)
    path.write_text("threshold.py: error: no counted event for pixel 3 OFF\n")
    with pytest.raises(plots.InputError, match="line 1"):
        plots.event_list(path)


def test_fast_points():
    events = [(50e-6, 0, "ON", None), (70e-6, 0, "ON", 6.0), (71e-6, 1, "OFF", 5.9),
              (140e-6, 0, "ON", 6.1), (166e-6, 1, "ON", 2.0), (245e-6, 1, "ON", 7.4),
              (244e-6, 0, "OFF", 6.5), (300e-6, 0, "OFF", 6.1)]
    points = plots.fast_points(events)
    assert points["monotonic"] == {0: ("ON", 6.0), 1: ("OFF", 5.9)}
    assert points["reversal"] == {1: ("ON", 7.4), 0: ("OFF", 6.5)}
    with pytest.raises(plots.InputError, match="first ramp"):
        plots.fast_points([(200e-6, 0, "OFF", 6.0)])


# RAMP RECORD

def ramp_folder(tmp_path, names):
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    for name in names:
        shutil.copy(CASES / f"{name}.dat", tmp_path / name.replace("_no_on", ""))
    return tmp_path


def test_ramp_runs_of_the_record():
    assert [rate for rate, _, _ in plots.ramp_runs()] == [0.05, 0.01, 0.002]
    assert all(name == f"ramp_{rate:g}" for rate, _, name in plots.ramp_runs())


def test_ramp_record(tmp_path):
    folder = ramp_folder(tmp_path, ["ramp_0.05", "ramp_0.002_no_on"])
    table = plots.ramp_record(folder, [(0.05, 120e-6, "ramp_0.05"), (0.002, 120e-6, "ramp_0.002")])
    assert all(value is not None for value in table[0.05].values())
    assert table[0.002][2, "ON"] is None and table[0.002][2, "OFF"] is not None


def test_ramp_record_without_its_deck(tmp_path):
    shutil.copy(CASES / "ramp_0.05.dat", tmp_path / "ramp_0.05")
    with pytest.raises(plots.InputError, match="run.sp"):
        plots.ramp_record(tmp_path, [(0.05, 120e-6, "ramp_0.05")])


# SCENE BENCH

def test_scene_points(tmp_path):
    path = post_log(tmp_path, run_tool(scene, ["--vdd", 1.8, "--tstop", 120e-6,
                                               f"10n={CASES / 'scene_10n_missed.dat'}",
                                               f"1n={CASES / 'scene_1n.dat'}"]))
    values = plots.scene_thresholds(path)
    points = plots.scene_points(values, 0, 0.1) + plots.scene_points(values, 1, 3.0)
    assert len(points) == 8
    assert any(deviation is None for mean, _, _, deviation in points if mean == "10n")
    assert all(deviation is not None for mean, _, _, deviation in points if mean == "1n")
    on = values["1n", 0, "ON"] / values["1n", 2, "ON"] - 1
    assert (("1n", 0.1, "ON", pytest.approx(100 * on)) in points)


def test_scene_folder_names(tmp_path):
    assert plots.swept_ratio(tmp_path / "slow_hot_dim_0.033", "dim") == ("slow_hot", 0.033)
    assert plots.swept_ratio(tmp_path / "tt_bright_3.0", "bright") == ("tt", 3.0)
    with pytest.raises(plots.InputError, match="not a dim run"):
        plots.swept_ratio(tmp_path / "tt", "dim")


# SETTLE BENCH

def test_settle_segments(tmp_path):
    shutil.copy(CASES / "settle_segments.dat", tmp_path / "settle_light.dat")
    path = post_log(tmp_path, run_tool(settle, ["--vdd", 1.8, "--tstop", 2e-3,
                                                CASES / "settle_exponential.dat"]),
                    run_tool(settle, ["--vdd", 1.8, "--tstop", 6e-3, "--segments", "0,2e-3,4e-3",
                                      tmp_path / "settle_light.dat"]))
    segments = plots.settle_segments(path, "settle_light.dat")
    assert [start for start, _, _, _ in segments] == pytest.approx([0, 2e-3, 4e-3])
    assert all(0 < settling < end - start for start, end, _, settling in segments)
    with pytest.raises(plots.InputError, match="no segment of settle_top.dat"):
        plots.settle_segments(path, "settle_top.dat")


# MODEL

def test_model_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("model sweep at tt, parameters from the block runs\n"
                    "     light     ON %    OFF %   ON latency us  OFF latency us\n"
                    "      10 pA    5.667    6.429           48.71           58.75\n"
                    "   10000 pA    4.869    5.190            3.98            4.78\n")
    assert plots.model_sweep(path) == [(1e-11, 5.667, 6.429, 48.71, 58.75),
                                       (1e-8, 4.869, 5.19, 3.98, 4.78)]
    path.write_text(path.read_text() + "   20000 pA    4.869    none\n")
    with pytest.raises(plots.InputError, match="line 5"):
        plots.model_sweep(path)


def test_model_curves_read_back(tmp_path):
    sources = {"tt": tmp_path / "tt.svh", "fast": tmp_path / "fast.svh"}
    table = {corner: {rate: {"ON": 5.0 + rate, "OFF": None if corner == "fast" else 6.0}
                      for rate in curves.RATES} for corner in sources}
    curves.write_ramps(tmp_path / "ramp_rate.txt", sources, table)
    found = plots.model_ramp_rate(tmp_path / "ramp_rate.txt")
    assert found["tt"][0.1] == pytest.approx((5.1, 6.0))
    assert found["fast"][0.002] == (pytest.approx(5.002), None)

    steps = {"tt": {0.2: ([0.0, 1e-3], [(3.3e-6, 0, "ON"), (0.2e-3, 0, "OFF"), (1.2e-3, 2, "ON")])}}
    curves.write_events(tmp_path / "global.txt", sources, steps)
    runs = plots.model_global(tmp_path / "global.txt")
    assert runs["tt", 20]["steps"] == [(0.0, 1.2), (1000.0, 1.0)]
    assert runs["tt", 20]["events"] == [(3.3, 0, "ON"), (200.0, 0, "OFF"), (1200.0, 2, "ON")]


# VALUES OF A WHOLE RUN

def test_run_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlatency,tt,6.22,us,schematic\n"
                    "latency,slow,6.12,us,schematic\nsettle,tt,1.16,ms,schematic\n"
                    "settle,tt,0.68,ms,schematic\n")
    assert plots.run_value(path, "latency", "slow") == 6.12
    with pytest.raises(plots.InputError, match="0 values of latency_stretch at tt"):
        plots.run_value(path, "latency_stretch", "tt")
    with pytest.raises(plots.InputError, match="2 values of settle"):
        plots.run_value(path, "settle", "tt")


def test_ramp_record_against_the_light(tmp_path):
    folder = ramp_folder(tmp_path, ["ramp_0.002_wrong_sign"])
    (folder / "ramp_0.002_wrong_sign").rename(folder / "ramp_0.002")
    with pytest.raises(plots.InputError, match="pixel 1 fired ON .* against the light"):
        plots.ramp_record(folder, [(0.002, 120e-6, "ramp_0.002")])
