import re

from conftest import ROOT
from tools import rest_pixel


def test_committed_copy_is_current():
    assert rest_pixel.main(["--check"]) == 0


def test_every_device_is_multiplied_once():
    text = rest_pixel.generate()
    devices = [line for line in text.splitlines() if line[:1] in ("x", "c")]
    assert devices
    for line in devices:
        assert len(re.findall(r"\bm=", line)) == 1, line
        assert "count" in line, line
    assert any("w=8 l=1 m={count*4}" in line for line in devices)


def test_device_count_matches_the_blocks():
    cells = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            if line.startswith(".subckt"):
                name = line.split()[1]
                cells[name] = 0
            elif name and line[:1] in ("x", "c") and not line.split()[-1] in cells:
                cells[name] += 1
    blocks = ["photoreceptor", "preamp", "diffamp", "comparators"]
    wires = sum(1 for line in (ROOT / "cells" / "pixel.spice").read_text().splitlines()
                if line.startswith("c"))
    devices = [line for line in rest_pixel.generate().splitlines() if line[:1] in ("x", "c")]
    assert len(devices) == sum(cells[block] for block in blocks) + wires
