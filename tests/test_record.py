import json

import pytest

from awabridge import record


def put(folder, bench, tag, **fields):
    where = folder / bench / tag
    where.mkdir(parents=True)
    result = {"bench": bench, "corner": tag.split("_")[0], "at": {}, "figures": {}, "error": None, "source": "abc123"}
    result.update(fields)
    (where / "result.json").write_text(json.dumps(result))


def test_table_known_answer(tmp_path):
    put(tmp_path, "gain", "slow_vddh_2.7", at={"vddh": 2.7, "fsel": 1}, figures={"error_db": -0.123, "sim_us": 279.0},
        cpu_s=2512.4)
    put(tmp_path, "gain", "fast_vddh_4.8", at={"vddh": 4.8}, error="ngspice exited with 1 | see log",
        settings="gear")
    put(tmp_path, "efficiency", "slow", figures={"efficiency_pct": 81.26, "pout_mw": 305.1})
    put(tmp_path, "stress", "fast", figures={"max_v": 5.2687}, largest="5.269 V Vds of xps_sw at 7.710 us")
    lines = record.table(tmp_path).splitlines()
    rows = [line for line in lines if line.startswith("| ") and "---" not in line][1:]
    assert rows[0] == "| efficiency | slow | corner default | efficiency_pct 81.26, pout_mw 305.1 | ran |  |  | abc123 |"
    assert rows[1].startswith("| gain | fast | vddh 4.8 (gear) |  | failed: ngspice exited with 1 / see log |")
    assert rows[2] == "| gain | slow | fsel 1, vddh 2.7 | error_db -0.123 | ran | 2512 | 279.0 | abc123 |"
    assert rows[3] == "| stress | fast | corner default | max_v 5.269 (5.269 V Vds of xps_sw at 7.710 us) | ran |  |  | abc123 |"


def test_missing_figure_fails(tmp_path):
    put(tmp_path, "idle", "typical", figures={"sim_us": 140.0})
    with pytest.raises(record.RecordError, match="power_mw"):
        record.table(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.table(tmp_path / "absent")
    assert record.main([str(tmp_path / "absent"), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_garbled_result_fails(tmp_path):
    (tmp_path / "gain" / "typical").mkdir(parents=True)
    (tmp_path / "gain" / "typical" / "result.json").write_text("{not json")
    with pytest.raises(record.RecordError):
        record.table(tmp_path)
    (tmp_path / "gain" / "typical" / "result.json").write_text('{"bench": "gain"}')
    with pytest.raises(record.RecordError, match="no stand-in result"):
        record.table(tmp_path)
