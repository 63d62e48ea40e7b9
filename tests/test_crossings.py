import json

import pytest

from awabridge import crossings

CORNERS = """
[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 2.78
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddh = 4.8, fsel = 0, gsel = 3}

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 2.52
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddh = 2.7, fsel = 0, gsel = 3}
"""


def result(bench, corner, figures, error=None, psp="kit PSP build"):
    return {"bench": bench, "corner": corner, "at": {}, "psp": psp, "figures": figures, "error": error,
            "source": "934704a2ba73", "cpu_s": 6.4}


@pytest.fixture
def runs(tmp_path):
    (tmp_path / "corners.toml").write_text(CORNERS)

    def write(bench, corner, content, build=""):
        folder = tmp_path / "runs" / bench / corner / build
        folder.mkdir(parents=True, exist_ok=True)
        text = content if isinstance(content, str) else json.dumps(content)
        (folder / "result.json").write_text(text)

    return tmp_path, write


def make(tmp_path, benches=("ota_loop",)):
    return crossings.document(tmp_path / "runs", tmp_path / "corners.toml", list(benches))


@pytest.mark.parametrize("slow, fast", [(61.25, 89.09), (89.09, 61.25)])
def test_known_answer(runs, slow, fast):
    tmp_path, write = runs
    write("ota_loop", "slow_cold_high", result("ota_loop", "slow_cold_high", {"pm_deg": slow, "fc_dm_mhz": 5.576}))
    write("ota_loop", "fast_hot_low", result("ota_loop", "fast_hot_low", {"pm_deg": fast, "fc_dm_mhz": -3.1}))
    lines = make(tmp_path).splitlines()
    assert "| slow_cold_high | ss | wcs | -40 | 2.78 | 4.8 | fsel 0, gsel 3 |" in lines
    assert "| fast_hot_low | ff | bcs | 85 | 2.52 | 2.7 | fsel 0, gsel 3 |" in lines
    assert "## Network and OTA (ota_loop)" in lines
    assert "| Figure | slow_cold_high | fast_hot_low |" in lines
    assert f"| pm_deg | {slow:.4g} | {fast:.4g} |" in lines
    assert "| fc_dm_mhz | 5.576 | -3.1 |" in lines
    assert "| Status | ran | ran |" in lines
    assert "Failed runs:" not in lines


def test_failed_run_is_shown_with_its_error(runs):
    tmp_path, write = runs
    write("stack", "slow_cold_high", result("stack", "slow_cold_high", {"rn_ohm": 0.232}))
    write("stack", "fast_hot_low", result("stack", "fast_hot_low", {}, "the run failed: timestep too small"))
    lines = make(tmp_path, ["stack"]).splitlines()
    assert "| rn_ohm | 0.232 |  |" in lines
    assert "| Status | ran | failed |" in lines
    assert "- fast_hot_low on the kit PSP build: the run failed: timestep too small" in lines


def test_limited_build_stands_in_for_a_failed_kit_run(runs):
    tmp_path, write = runs
    write("ota_loop", "slow_cold_high", result("ota_loop", "slow_cold_high", {"pm_deg": 88.3}))
    write("ota_loop", "slow_cold_high", result("ota_loop", "slow_cold_high", {"pm_deg": 12.0}), "limited")
    write("ota_loop", "fast_hot_low", result("ota_loop", "fast_hot_low", {}, "ngspice exited with 1"))
    write("ota_loop", "fast_hot_low", result("ota_loop", "fast_hot_low", {"pm_deg": 89.03}, psp="limited PSP build"),
          "limited")
    lines = make(tmp_path).splitlines()
    assert "| pm_deg | 88.3 | 89.03 |" in lines
    assert "| Status | ran | ran after a failure |" in lines
    assert "| PSP build | kit PSP build | limited PSP build |" in lines
    assert "- fast_hot_low on the kit PSP build: ngspice exited with 1" in lines


def test_failed_on_both_builds(runs):
    tmp_path, write = runs
    write("ota_loop", "slow_cold_high", result("ota_loop", "slow_cold_high", {"pm_deg": 88.3}))
    write("ota_loop", "fast_hot_low", result("ota_loop", "fast_hot_low", {}, "ngspice exited with 1"))
    write("ota_loop", "fast_hot_low", result("ota_loop", "fast_hot_low", {}, "the run printed no figure",
                                             psp="limited PSP build"), "limited")
    lines = make(tmp_path).splitlines()
    assert "| Status | ran | failed |" in lines
    assert "- fast_hot_low on the limited PSP build: the run printed no figure" in lines


def test_garbled_limited_result_fails(runs):
    tmp_path, write = runs
    write("ota_loop", "slow_cold_high", result("ota_loop", "slow_cold_high", {"pm_deg": 88.3}))
    write("ota_loop", "fast_hot_low", result("ota_loop", "fast_hot_low", {}, "ngspice exited with 1"))
    (tmp_path / "runs" / "ota_loop" / "fast_hot_low" / "limited").mkdir()
    with pytest.raises(crossings.CrossingsError, match="cannot read"):
        make(tmp_path)


def test_missing_result_fails(runs):
    tmp_path, write = runs
    write("ota_loop", "slow_cold_high", result("ota_loop", "slow_cold_high", {"pm_deg": 61.25}))
    with pytest.raises(crossings.CrossingsError, match="cannot read"):
        make(tmp_path)


@pytest.mark.parametrize("content, why", [
    ('{"bench": "ota_loop", "corner": ', "cannot read"),
    ({"bench": "ota_loop", "corner": "fast_hot_low", "figures": {"pm_deg": 89.09}}, "no stand-in result"),
    (result("ota_loop", "fast_hot_low", {"pm_deg": "high"}), "no stand-in result"),
    (result("ota_loop", "slow_cold_high", {"pm_deg": 89.09}), "not ota_loop at fast_hot_low"),
    (result("ota_loop", "fast_hot_low", {}), "neither figures nor an error"),
])
def test_garbled_result_fails(runs, content, why):
    tmp_path, write = runs
    write("ota_loop", "slow_cold_high", result("ota_loop", "slow_cold_high", {"pm_deg": 61.25}))
    write("ota_loop", "fast_hot_low", content)
    with pytest.raises(crossings.CrossingsError, match=why):
        make(tmp_path)


def test_garbled_corner_file_fails(runs):
    tmp_path, _ = runs
    (tmp_path / "corners.toml").write_text("[[corner]\n")
    with pytest.raises(crossings.CrossingsError, match="cannot read"):
        make(tmp_path)


def test_main_writes_nothing_on_failure(runs):
    tmp_path, _ = runs
    target = tmp_path / "crossings.md"
    assert crossings.main([str(tmp_path / "runs"), str(tmp_path / "corners.toml"), str(target), "ota_loop"]) == 1
    assert not target.exists()
