from conftest import assert_fails, run_tool
from tools import yield_record


def write_sample(folder, corner, number, on, off):
    sample = folder / f"{corner}_sample_{number}"
    sample.mkdir(parents=True)
    lines = ["    279.4096 us  ON   pixel 0     6.313 %"]
    if on is not None:
        lines.append(f"on_pct = {on}")
    if off is not None:
        lines.append(f"off_pct = {off}")
    (sample / "post.log").write_text("\n".join(lines) + "\n")


def table_rows(result):
    rows = {}
    for line in result.out.splitlines()[1:]:
        fields = line.split()
        if fields and fields[0] in ("slow", "fast"):
            rows[fields[0]] = fields[1:]
    return rows


def test_extremes_and_count_outside(tmp_path):
    for number, (on, off) in enumerate([(5.1, 5.0), (7.9, 8.2), (2.9, 4.0)], start=1):
        write_sample(tmp_path, "slow", number, on, off)
    for number, (on, off) in enumerate([(4.0, 4.5), (4.2, 4.4), (4.1, 4.3)], start=1):
        write_sample(tmp_path, "fast", number, on, off)
    result = run_tool(yield_record, [tmp_path, "--corners", "slow,fast", "--samples", 3])
    assert result.code == 0
    rows = table_rows(result)
    assert rows["slow"] == ["3", "2.90", "7.90", "4.00", "8.20", "2"]
    assert rows["fast"] == ["3", "4.00", "4.20", "4.30", "4.50", "0"]


def test_missing_sample_fails(tmp_path):
    write_sample(tmp_path, "slow", 1, 5.0, 5.0)
    write_sample(tmp_path, "slow", 3, 5.0, 5.0)
    result = run_tool(yield_record, [tmp_path, "--corners", "slow", "--samples", 3])
    assert_fails(result, "slow_sample_2")


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, "slow", 1, 5.0, None)
    result = run_tool(yield_record, [tmp_path, "--corners", "slow", "--samples", 1])
    assert_fails(result, "off_pct")


def test_extra_sample_fails(tmp_path):
    for number in (1, 2):
        write_sample(tmp_path, "fast", number, 5.0, 5.0)
    result = run_tool(yield_record, [tmp_path, "--corners", "fast", "--samples", 1])
    assert_fails(result, "more samples")
