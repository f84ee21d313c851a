import importlib.util

from conftest import CASES


def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)

    made = sorted(path.name for pattern in ("*.dat", "*.svh") for path in tmp_path.glob(pattern))
    assert made == sorted(path.name for pattern in ("*.dat", "*.svh") for path in CASES.glob(pattern))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
