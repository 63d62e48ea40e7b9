
import pytest

from layout_target import ROOT, build

EXTRACTED = ROOT / "build/isolated_nmos/extracted/isolated_nmos.spice"


@pytest.fixture(scope="module")
def built():
    return build("isolated-nmos")


def test_layout_matches_schematic(built):
    assert "wrote build/isolated_nmos/extracted/isolated_nmos.spice" in built.stdout
    lines = EXTRACTED.read_text().splitlines()
    assert ".subckt isolated_nmos d g s b iso sub" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [words[5] for words in devices] == ["sg13_hv_nmos", "sg13_hv_nmos"]
    assert {words[4] for words in devices} == {"b"}

