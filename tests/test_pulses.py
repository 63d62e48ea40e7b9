import numpy as np
import pytest

from awabridge import pulses

PERIOD = 1 / 150e3


def carrier(time):
    phase = (time / PERIOD) % 1
    return 1.25 + 2 * np.where(phase < 0.5, phase, 1 - phase)


def pwm(time, duties):
    """One pulse per period, centred on the carrier's valley, with the given duty in each period."""
    shifted = time + PERIOD / 2
    index = np.minimum((shifted // PERIOD).astype(int), len(duties) - 1)
    phase = (shifted / PERIOD) % 1
    duty = np.asarray(duties)[index]
    return np.where(np.abs(phase - 0.5) < duty / 2, 3.6, 0.0)


def table(tmp_path, duties, extra_pulse=False):
    time = np.linspace(0, 30 * PERIOD, 300001)
    output = pwm(time, duties)
    if extra_pulse:
        phase = (time / PERIOD) % 1
        output = np.where((time > 10 * PERIOD) & (time < 11 * PERIOD) & (np.abs(phase - 0.55) < 0.02), 3.6, output)
    path = tmp_path / "run.txt"
    np.savetxt(path, np.column_stack([time, output, time, carrier(time)]))
    return path


def run(path, capsys, start=2 * PERIOD, count=20):
    assert pulses.main([str(path), "--start", str(start), "--periods", str(count)]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.split("\n") if " = " in line}


def test_steady_duty(tmp_path, capsys):
    figures = run(table(tmp_path, [0.3] * 30), capsys)
    assert figures["duty_mean_pct"] == pytest.approx(30, abs=0.2)
    assert figures["duty_step_pct"] < 0.2
    assert figures["pulses_min"] == figures["pulses_max"] == 1


def test_alternating_duty(tmp_path, capsys):
    figures = run(table(tmp_path, [0.4, 0.6] * 15), capsys)
    assert figures["duty_step_pct"] == pytest.approx(20, abs=0.3)
    assert figures["duty_mean_pct"] == pytest.approx(50, abs=0.3)


def test_step_direction_does_not_matter(tmp_path, capsys):
    up = run(table(tmp_path, [0.3] * 12 + [0.35] * 18), capsys)
    down = run(table(tmp_path, [0.35] * 12 + [0.3] * 18), capsys)
    assert up["duty_step_pct"] == pytest.approx(5, abs=0.2)
    assert down["duty_step_pct"] == pytest.approx(5, abs=0.2)


def test_extra_pulse_is_counted(tmp_path, capsys):
    figures = run(table(tmp_path, [0.3] * 30, extra_pulse=True), capsys)
    assert figures["pulses_max"] == 2
    assert figures["pulses_min"] == 1


def test_too_few_periods_fails(tmp_path):
    assert pulses.main([str(table(tmp_path, [0.3] * 30)), "--start", str(20 * PERIOD), "--periods", "20"]) == 1


def test_missing_file_fails(tmp_path):
    assert pulses.main([str(tmp_path / "absent.txt"), "--start", "0"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("0 1\n1 2\n")
    assert pulses.main([str(tmp_path / "bad.txt"), "--start", "0"]) == 1
