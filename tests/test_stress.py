import numpy as np
import pytest

from awabridge import netlist, raw, stress

CASE = "tests/cases/stress/pair.sp"


def write_raw(path, columns, binary=True):
    names = list(columns)
    count = len(columns["time"])
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {count}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([columns[name] for name in names]).astype("<f8")
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(head) + "\nBinary:\n").encode())
            stream.write(table.tobytes())
        else:
            stream.write(("\n".join(head) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                stream.write((f" {index}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n").encode())


def waveforms(first_gate, second_drain):
    time = np.array([0.0, 0.5e-6, 1.0e-6, 1.5e-6])
    return {
        "time": time,
        "v(phase)": np.array([1.0, 1.0, 2.0, 2.0]),
        "v(n1)": np.array([0.0, 0.5, 0.2, 0.1]),
        "v(n2)": np.array([1.5, first_gate, 1.0, 0.5]),
        "v(n3)": np.array([1.5, 1.5, second_drain, 1.5]),
        "v(supply)": np.full(4, 3.0),
    }


def test_flattens_devices_with_their_nodes():
    devices = netlist.devices(netlist.logical_lines(CASE))
    assert [device.path for device in devices] == ["xtop.xfirst", "xtop.xsecond"]
    assert devices[0].nodes == {"d": "n1", "g": "n2", "s": "0", "b": "0"}
    assert devices[1].nodes == {"d": "n3", "g": "n2", "s": "supply", "b": "supply"}


@pytest.mark.parametrize("binary", [True, False])
def test_known_answer(tmp_path, binary):
    write_raw(tmp_path / "run.raw", waveforms(first_gate=2.0, second_drain=0.4), binary)
    vectors = raw.read(tmp_path / "run.raw")
    devices = netlist.devices(netlist.logical_lines(CASE))
    found = stress.worst(devices, vectors)
    # xsecond: source at 3.0 V and drain at 0.4 V at 1 us, so |Vds| = 2.6 V.
    assert found.device == "xtop.xsecond"
    assert found.pair == "Vds"
    assert found.volts == pytest.approx(2.6)
    assert found.time == pytest.approx(1e-6)


@pytest.mark.parametrize("first_gate, expected, volts", [(3.9, "xtop.xfirst", 3.9), (2.0, "xtop.xsecond", 2.6)])
def test_picks_the_larger_of_two_in_either_order(tmp_path, first_gate, expected, volts):
    write_raw(tmp_path / "run.raw", waveforms(first_gate=first_gate, second_drain=0.4))
    devices = netlist.devices(netlist.logical_lines(CASE))
    for order in (devices, devices[::-1]):
        found = stress.worst(order, raw.read(tmp_path / "run.raw"))
        assert found.device == expected
        assert found.volts == pytest.approx(volts)


def test_phase_windows(tmp_path):
    write_raw(tmp_path / "run.raw", waveforms(first_gate=3.9, second_drain=3.0))
    vectors = raw.read(tmp_path / "run.raw")
    devices = netlist.devices(netlist.logical_lines(CASE))
    masks = stress.phases(vectors, ["early", "late"])
    early = stress.worst(devices, vectors, masks["early"])
    late = stress.worst(devices, vectors, masks["late"])
    assert (early.device, early.pair, early.volts) == ("xtop.xfirst", "Vgs", pytest.approx(3.9))
    assert (late.device, late.pair, late.volts, late.time) == ("xtop.xsecond", "Vgs", pytest.approx(2.5), pytest.approx(1.5e-6))
    with pytest.raises(stress.StressError):
        stress.phases(vectors, ["early", "late", "never"])


def test_command_reports_the_worst(tmp_path, capsys):
    write_raw(tmp_path / "run.raw", waveforms(first_gate=3.9, second_drain=0.4))
    assert stress.main([CASE, "--raw", str(tmp_path / "run.raw"), "--phases", "early,late"]) == 0
    out = capsys.readouterr().out
    assert "max_v = 3.9000" in out
    assert "Vgs of xtop.xfirst" in out


def test_missing_raw_fails(tmp_path):
    assert stress.main([CASE, "--raw", str(tmp_path / "absent.raw")]) == 1


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "bad.raw")
    assert stress.main([CASE, "--raw", str(tmp_path / "bad.raw")]) == 1


def test_short_binary_data_fails(tmp_path):
    write_raw(tmp_path / "run.raw", waveforms(first_gate=2.0, second_drain=0.4))
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")


def test_node_missing_from_the_run_fails(tmp_path):
    columns = waveforms(first_gate=2.0, second_drain=0.4)
    del columns["v(n3)"]
    write_raw(tmp_path / "run.raw", columns)
    assert stress.main([CASE, "--raw", str(tmp_path / "run.raw"), "--phases", "early,late"]) == 1


def test_wrong_port_count_fails(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\n.subckt pair a b\nx1 a b 0 0 sg13_hv_nmos w=1u\n.ends\nxtop n1 n2 n3 pair\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(netlist.logical_lines(bad))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.logical_lines(tmp_path / "absent.sp")
