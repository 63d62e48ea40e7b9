import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/layout/extracted/stack.spice"


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built():
    # A missing tool must fail the tests, never skip them.
    for tool in ("make", "magic", "netgen", "signoff"):
        assert shutil.which(tool), f"{tool} is missing"
    result = run(["make", "layout"])
    assert result.returncode == 0, result.stdout + result.stderr
    return result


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
