import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/isolated_nmos/extracted/isolated_nmos.spice"


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built():
    # A missing tool must fail the tests, never skip them.
    for tool in ("make", "magic", "netgen", "signoff"):
        assert shutil.which(tool), f"{tool} is missing"
    result = run(["make", "isolated-nmos"])
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def test_layout_matches_schematic(built):
    assert "wrote build/isolated_nmos/extracted/isolated_nmos.spice" in built.stdout
    lines = EXTRACTED.read_text().splitlines()
    assert ".subckt isolated_nmos d g s b iso sub" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [words[5] for words in devices] == ["sg13_hv_nmos", "sg13_hv_nmos"]
    assert {words[4] for words in devices} == {"b"}

