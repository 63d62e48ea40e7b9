from collections import Counter

import pytest

from layout_target import ROOT, build

EXTRACTED = ROOT / "build/layout/extracted/stack.spice"


@pytest.fixture(scope="module")
def built():
    return build("layout")


def test_stack_matches_schematic(built):
    assert "wrote build/layout/extracted/stack.spice" in built.stdout
    lines = EXTRACTED.read_text().splitlines()
    assert ".subckt stack out x y vcn vcp ng pg vddh vssh iso" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    fingers = Counter((words[2], frozenset(words[1:4:2]), words[4], words[5]) for words in devices)
    assert fingers == {
        ("pg", frozenset({"vddh", "y"}), "vddh", "sg13_hv_pmos"): 4000,
        ("vcp", frozenset({"y", "out"}), "y", "sg13_hv_pmos"): 4000,
        ("vcn", frozenset({"out", "x"}), "x", "sg13_hv_nmos"): 1600,
        ("ng", frozenset({"x", "vssh"}), "vssh", "sg13_hv_nmos"): 1600,
    }
    assert all("w=10u" in words for words in devices)
