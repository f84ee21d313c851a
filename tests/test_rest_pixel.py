import re

import pytest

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


EXTRACTION = """\
* pixel, extracted by Magic
.subckt pixel pd avg vbuf vss
X0 avg vbuf pd vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.1 ps=1.5 w=0.42 l=0.15
X1 pd vbuf sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01 mult=12 m=12
C0 avg vbuf 1.98e-15
C1 pd vss 2.5e-16
.ends pixel
"""


def test_drawn_copy_multiplies_devices_and_keeps_couplings():
    text = rest_pixel.from_extraction(EXTRACTION, "case")
    lines = text.splitlines()
    assert ".subckt rest_drawn pd avg vbuf vss params: count=1" in lines
    assert "X0 avg vbuf pd vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.1 ps=1.5 w=0.42 l=0.15 m={count}" in lines
    # mult stays at the drawn units, so the kit's mismatch terms still see one pixel's device
    assert "X1 pd vbuf sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01 mult=12 m={count*12}" in lines
    # the coupling stays between its two nets, scaled
    assert "C0 avg vbuf {1.98e-15*count}" in lines
    assert "C1 pd vss {2.5e-16*count}" in lines


@pytest.mark.parametrize("broken", [
    EXTRACTION.replace(".subckt pixel", ".subckt other"),
    EXTRACTION.replace(".ends pixel\n", ""),
    EXTRACTION.replace("C1 pd vss 2.5e-16", "R1 pd vss 10"),
    EXTRACTION + "C2 pd vss 1e-15\n",
])
def test_drawn_copy_refuses_what_it_cannot_multiply(broken):
    with pytest.raises(rest_pixel.NetlistError):
        rest_pixel.from_extraction(broken, "case")
