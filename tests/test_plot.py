import numpy as np

from awabridge import plot


def test_writes_a_png(tmp_path):
    time = np.linspace(0, 1e-3, 200)
    np.savetxt(tmp_path / "sine.txt", np.column_stack([time, 1.5 * np.sin(2 * np.pi * 1e3 * time)]))
    assert plot.main([str(tmp_path / "sine.txt"), str(tmp_path / "sine.png")]) == 0
    assert (tmp_path / "sine.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_data_fails(tmp_path):
    assert plot.main([str(tmp_path / "absent.txt"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_garbled_data_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("time volts\n1 2\n")
    assert plot.main([str(tmp_path / "bad.txt"), str(tmp_path / "out.png")]) == 1
