from conftest import run_tool
from tb import logic_bench

SCENE = {"failures": [0], "checks": [100], "events": [20], "simultaneous": [3],
         "held_cycles": [40], "global_steps": [2]}
RESET = {"failures": [0], "unknowns": [0], "checks": [50]}


def fake(results):
    def run(name, top, sources, parameters, folder):
        return results[name]
    return run


def test_figures_add_up(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    results = {"scene_4": (0, dict(SCENE, failures=[2]), "N=4: detail\n"),
               "scene_64": (0, SCENE, ""),
               "reset": (1, dict(RESET, unknowns=[7]), "FATAL: reset test failed\n")}
    monkeypatch.setattr(logic_bench, "run", fake(results))
    result = run_tool(logic_bench, [])
    assert result.code == 0
    assert result.figures["failures"] == 3      # two checks and the reset test's exit code
    assert result.figures["unknowns"] == 7
    assert result.figures["checks"] == 250
    assert result.figures["events_4"] == 20 and result.figures["global_steps_64"] == 2
    assert "scene_4: N=4: detail" in result.out


def test_crashed_runs_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    results = {"scene_4": (0, {}, "no figures\n"),
               "scene_64": (139, {}, ""),
               "reset": (0, dict(RESET, failures=[0, 0]), "")}
    monkeypatch.setattr(logic_bench, "run", fake(results))
    result = run_tool(logic_bench, ["--check"])
    assert result.code == 1
    assert result.figures["failures"] == 3
    assert "events_4" not in result.figures


def test_clean_runs_pass_the_check(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    results = {"scene_4": (0, SCENE, ""), "scene_64": (0, SCENE, ""), "reset": (0, RESET, "")}
    monkeypatch.setattr(logic_bench, "run", fake(results))
    result = run_tool(logic_bench, ["--check"])
    assert result.code == 0
    assert result.figures["failures"] == 0 and result.figures["unknowns"] == 0
