import concurrent.futures
import json
from pathlib import Path

import pytest

from awabridge import standin


def test_figures_known_answer():
    log = "Circuit: * run\nerror_db = -0.125\n gain_vv = 2.957e+00 \nnoise = 3\nnot a figure = 4 V\n"
    assert standin.figures(log) == {"error_db": -0.125, "gain_vv": 2.957, "noise": 3.0}


def test_meas_lines_with_their_window():
    log = ("icoil_pos           =  2.008186e-01 from=  5.000000e-05 to=  5.333102e-05\n"
           "out_max             =  3.619692e+00 at=  7.448588e-05\n"
           "tr_out              =  6.677826e-06 targ=  5.224925e-05 trig=  4.557143e-05\n"
           "late = 2 at= soon\n")
    assert standin.figures(log) == {"icoil_pos": 0.2008186, "out_max": 3.619692, "tr_out": 6.677826e-06}


@pytest.mark.parametrize("log", [
    "Error: Transient op failed, timestep too small\nerror_db = 0.1\n",
    "doAnalyses: TRAN:  Timestep too small; time = 6.6e-05\nerror_db = 0.1\n",
    "Error: no such vector out_pos\n",
    "error_db = nan\n",
    "error_db = inf\nother = 1\n",
    "",
    "Circuit: * run\nTotal analysis time (seconds) = 12\n",
])
def test_failed_or_empty_runs_raise(log):
    with pytest.raises(standin.StandinError):
        standin.figures(log)


def test_parse_at():
    assert standin.parse_at("vddh=3.6,fsel=1") == {"vddh": 3.6, "fsel": 1.0}
    assert standin.parse_at(None) == {}
    with pytest.raises(standin.StandinError):
        standin.parse_at("vddh=high")


@pytest.fixture
def kit(monkeypatch, tmp_path):
    tech = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tech / "osdi").mkdir(parents=True)
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        (tech / "osdi" / f"{name}.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    limited = tmp_path / "limited.osdi"
    limited.write_text("")
    return tech, limited


def test_slow_corner_deck(kit, tmp_path):
    tech, limited = kit
    deck = standin.compose("gain", "slow", {"vddh": 4.8, "fsel": 1}, tmp_path / "run", limited)
    text = deck.path.read_text()
    for line in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", ".temp -40", ".param vdd=2.52",
                 ".param vddh=4.8", ".param fsel=1", ".param gsel=3", ".include cells.spice"):
        assert line in text
    assert "mos_tt" not in text and ".param vddh=2.7" not in text
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1
    assert ".subckt board" in text and ".include" not in text.replace(".include cells.spice", "").replace(
        f".include {tech / 'models' / 'sg13g2_bondpad.lib'}", "")
    assert ".subckt halfbridge" in (tmp_path / "run" / "cells.spice").read_text()


def test_spiceinit_loads_the_limited_build(kit, tmp_path):
    tech, limited = kit
    standin.compose("vf", "typical", {}, tmp_path / "run", limited)
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert f"osdi {limited}" in init and f"osdi {tech / 'osdi' / 'psp103.osdi'}" not in init
    assert f"osdi {tech / 'osdi' / 'r3_cmc.osdi'}" in init and "set num_threads=1" in init


def test_hot_run_and_command_bench(kit, tmp_path):
    _, limited = kit
    command = standin.compose("stress", "slow", {"vddh": 4.8, "temp": 85.0}, tmp_path / "run", limited)
    assert command.words[:3] == ["python3", "-m", "awabridge.stress"]
    assert command.environment["SIGNOFF_VDDH"] == "4.8" and command.environment["SIGNOFF_TEMP"] == "85.0"
    header = Path(command.environment["SIGNOFF_HEADER"]).read_text()
    assert ".temp 85.0" in header and "mos_ss" in header


@pytest.mark.parametrize("bench, corner, at, why", [
    ("nobench", "typical", {}, "no bench"),
    ("gain", "nocorner", {}, "no corner"),
    ("gain", "typical", {"vddx": 1.0}, "no parameter"),
])
def test_bad_requests_fail(kit, tmp_path, bench, corner, at, why):
    _, limited = kit
    with pytest.raises(standin.StandinError, match=why):
        standin.compose(bench, corner, at, tmp_path / "run", limited)


def test_missing_limited_build_fails(kit, tmp_path):
    with pytest.raises(standin.StandinError, match="make psp"):
        standin.compose("vf", "typical", {}, tmp_path / "run", tmp_path / "absent.osdi")


# The limited build against the kit's build on block benches where both run: a DC sweep, operating points,
# one with AC, and a short transient. Both runs are composed alike and differ only in the PSP build.
EQUAL = [
    ("vf", {}, {"vhigh": 1e-4, "vlow": 1e-4}),
    ("mismatch_network", {}, {"gain3": 1e-4, "gain0": 1e-4}),
    ("ota_ac", {}, {"ivdda_ua": 1e-4, "a0_db": 1e-4, "ugb_mhz": 1e-4, "ph_ugb": 1e-4, "cmrr_db": 1e-3,
                    "out_high_v": 1e-4, "out_low_v": 1e-4}),
    ("carrier", {"fsel": 0}, {"freq_khz": 1e-4, "startup_us": 1e-3, "vmin": 1e-3, "vmax": 1e-3, "ivdda_ua": 1e-3}),
]


@pytest.mark.parametrize("bench, at, tolerances", EQUAL)
def test_limited_build_gives_the_kit_figures(tmp_path, bench, at, tolerances):
    if not standin.LIMITED.is_file():
        pytest.fail(f"{standin.LIMITED} is missing: run make psp first")
    kit_psp = standin.kit_models() / "osdi" / "psp103.osdi"

    def one(build, psp):
        return standin.compose(bench, "typical", at, tmp_path / build, psp).run()

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        kit, limited = pool.submit(one, "kit", kit_psp), pool.submit(one, "limited", standin.LIMITED)
        kit_figures, limited_figures = kit.result(), limited.result()
    for name, tolerance in tolerances.items():
        assert limited_figures[name] == pytest.approx(kit_figures[name], rel=tolerance), name


# Corners from a file of their own
CORNERS = """
[[corner]]
name = "mixed"
process = "ff"
vdd = 2.52
temp = -40
res = "wcs"
cap = "bcs"
params = {vddh = 4.8, fsel = 0, gsel = 3}

[[corner]]
name = "warm"
process = "ss"
vdd = 2.78
temp = 85
params = {vddh = 2.7, fsel = 1, gsel = 0}
"""


def corner_file(tmp_path, text=CORNERS):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


def test_corner_from_a_file(kit, tmp_path):
    tech, limited = kit
    corners = standin.load_corners(corner_file(tmp_path))
    lines = standin.compose("gain", "mixed", {}, tmp_path / "run", limited, corners=corners).path.read_text().splitlines()
    models = tech / "models"
    for line in (f".lib {models / 'cornerMOSlv.lib'} mos_ff", f".lib {models / 'cornerMOShv.lib'} mos_ff",
                 f".lib {models / 'cornerRES.lib'} res_wcs", f".lib {models / 'cornerCAP.lib'} cap_bcs",
                 f".lib {models / 'cornerHBT.lib'} hbt_typ", f".lib {models / 'cornerDIO.lib'} dio_ff",
                 ".temp -40", ".param vdd=2.52", ".param vddh=4.8", ".param fsel=0", ".param gsel=3"):
        assert line in lines
    assert not any(line.startswith(".temp") and line != ".temp -40" for line in lines)

    lines = standin.compose("gain", "warm", {"vddh": 3.6}, tmp_path / "warm", limited, corners=corners).path.read_text()
    for line in ("mos_ss", "res_typ", "cap_typ", ".temp 85", ".param vdd=2.78", ".param vddh=3.6", ".param fsel=1",
                 ".param gsel=0"):
        assert line in lines


def test_corner_missing_from_the_file_fails(kit, tmp_path):
    _, limited = kit
    corners = standin.load_corners(corner_file(tmp_path))
    with pytest.raises(standin.StandinError, match="corner file has no corner named typical"):
        standin.compose("gain", "typical", {}, tmp_path / "run", limited, corners=corners)


@pytest.mark.parametrize("text, why", [
    ("[[corner]\nname = 'mixed'\n", "cannot read"),
    ("[corner]\nname = 'mixed'\n", "no \\[\\[corner\\]\\]"),
    ("", "no \\[\\[corner\\]\\]"),
    (CORNERS.replace('cap = "bcs"', 'cap = "fast"'), "cap 'fast'"),
    (CORNERS.replace('process = "ff"', 'process = "nokit"'), "no process"),
    (CORNERS.replace("temp = -40\n", ""), "vdd and temp"),
    (CORNERS.replace("temp = 85", 'temp = "hot"'), "vdd and temp"),
    (CORNERS.replace("temp = 85", "tmp = 85"), "unknown keys tmp"),
    (CORNERS.replace("vddh = 2.7", "vddh = 'low'"), "params"),
    (CORNERS.replace('"warm"', '"mixed"'), "twice"),
])
def test_garbled_corner_file_fails(tmp_path, text, why):
    with pytest.raises(standin.StandinError, match=why):
        standin.load_corners(corner_file(tmp_path, text))


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="cannot read"):
        standin.load_corners(tmp_path / "absent.toml")


def test_failed_corner_lookup_is_recorded(kit, tmp_path):
    assert standin.main(["vf", "--corner", "typical", "--corners", str(corner_file(tmp_path)),
                         "--out", str(tmp_path / "run")]) == 1
    result = json.loads((tmp_path / "run" / "result.json").read_text())
    assert result["corner"] == "typical" and "no corner named typical" in result["error"]
    assert result["corners"] == str(tmp_path / "corners.toml")


def test_crossing_corners():
    corners = {corner["name"]: corner for corner in standin.load_corners(standin.ROOT / "benches" / "crossings.toml")}
    expected = {
        "slow_cold_high": ("ss", "wcs", -40, 2.78, 4.8), "fast_hot_low": ("ff", "bcs", 85, 2.52, 2.7),
        "ff_wcs": ("ff", "wcs", 27, 2.65, 3.6), "ss_bcs": ("ss", "bcs", 27, 2.65, 3.6),
        "ff_wcs_hot": ("ff", "wcs", 85, 2.65, 3.6), "ss_bcs_cold": ("ss", "bcs", -40, 2.65, 3.6),
    }
    assert corners.keys() == expected.keys()
    for name, (process, passives, temp, vdd, vddh) in expected.items():
        corner = corners[name]
        assert (corner["process"], corner["temp"], corner["vdd"]) == (process, temp, vdd), name
        assert corner["res"] == corner["cap"] == corner["hbt"] == passives, name
        assert corner["params"] == {"vddh": vddh, "fsel": 0, "gsel": 3}, name


HALF_BRIDGE = """include = "signoff/halfbridge.limits.toml"
[library]
cells = ["divider", "halfbridge"]
schematic = "cells/{cell}.spice"
[[bench]]
name = "bridge_stress"
command = "python3 -m awabridge.stress benches/bridge_stress.sp"
"""


def test_bench_from_another_configuration(kit, tmp_path):
    _, limited = kit
    path = tmp_path / "halfbridge.toml"
    path.write_text(HALF_BRIDGE)
    config = standin.load_config(path)
    command = standin.compose("bridge_stress", "fast", {}, tmp_path / "run", limited, config=config)
    assert command.environment["SIGNOFF_VDDH"] == "4.8" and command.environment["SIGNOFF_PROCESS"] == "ff"
    cells = (tmp_path / "run" / "cells.spice").read_text()
    assert ".subckt halfbridge " in cells and ".subckt divider " in cells and ".subckt rail " not in cells
    with pytest.raises(standin.StandinError, match="no bench named gain"):
        standin.compose("gain", "fast", {}, tmp_path / "gain", limited, config=config)


def test_missing_configuration_is_recorded(kit, tmp_path):
    assert standin.main(["bridge_stress", "--config", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "run")]) == 1
    result = json.loads((tmp_path / "run" / "result.json").read_text())
    assert "cannot read" in result["error"] and result["config"] == str(tmp_path / "absent.toml")
