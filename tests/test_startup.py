import numpy as np
import pytest

from maavik import startup


def ramp_file(path, time, supply, current):
    rows = "".join(f" {t:.9e} {v:.6e} {t:.9e} {i:.6e}\n" for t, v, i in zip(time, supply, current))
    path.write_text(rows)
    return path


def waveform(settle_at, final=6.5e-3, ramp_end=1e-6, stop=5e-6, points=5001):
    time = np.linspace(0, stop, points)
    supply = np.clip(time / ramp_end, 0, 1) * 1.08
    current = np.where(time < settle_at, 0.2 * final, final)
    return time, supply, current


def test_known_settling_time():
    time, supply, current = waveform(settle_at=2.5e-6)
    assert startup.settle_time(time, supply, current, 6.5e-3) == (pytest.approx(1.5e-6, abs=2e-9), True)


def test_timed_from_supply_not_from_zero():
    time, supply, current = waveform(settle_at=2.5e-6, ramp_end=2e-6)
    assert startup.settle_time(time, supply, current, 6.5e-3) == (pytest.approx(0.5e-6, abs=2e-9), True)


def test_dead_loop_reads_the_whole_run_even_when_flat(tmp_path, capsys):
    time, supply, _ = waveform(settle_at=0)
    leakage = np.full_like(time, 3e-9)
    assert startup.settle_time(time, supply, leakage, 6.5e-3) == (pytest.approx(4e-6, abs=2e-9), False)
    (tmp_path / "reference.txt").write_text("iref = 6.5e-3\n")
    ramp_file(tmp_path / "ramp_fast.txt", time, supply, leakage)
    ramp_file(tmp_path / "ramp_slow.txt", *waveform(settle_at=1.1e-6))
    assert startup.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "startup_us = 4.0000" in printed and "lower bound" in printed


def test_zero_current_reference_fails():
    time, supply, current = waveform(settle_at=1e-6)
    with pytest.raises(startup.StartupError):
        startup.settle_time(time, supply, current * 0 + 3e-9, 3e-9)


def test_overshoot_leaving_band_counts():
    time, supply, current = waveform(settle_at=1.2e-6)
    current = np.where((time > 2e-6) & (time < 3e-6), 7.2e-3, current)
    assert startup.settle_time(time, supply, current, 6.5e-3) == (pytest.approx(2e-6, abs=2e-9), True)


def test_folder_reports_the_worse_ramp(tmp_path, capsys):
    (tmp_path / "reference.txt").write_text("iref = 6.500000e-03\n")
    ramp_file(tmp_path / "ramp_fast.txt", *waveform(settle_at=1.3e-6))
    ramp_file(tmp_path / "ramp_slow.txt", *waveform(settle_at=1.9e-6))
    assert startup.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "startup_us = 0.9000" in printed
    ramp_file(tmp_path / "ramp_fast.txt", *waveform(settle_at=1.9e-6))
    ramp_file(tmp_path / "ramp_slow.txt", *waveform(settle_at=1.3e-6))
    assert startup.main([str(tmp_path)]) == 0
    assert "startup_us = 0.9000" in capsys.readouterr().out


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert startup.main([str(tmp_path)]) == 1
    (tmp_path / "reference.txt").write_text("nothing here\n")
    ramp_file(tmp_path / "ramp_fast.txt", *waveform(settle_at=1e-6))
    ramp_file(tmp_path / "ramp_slow.txt", *waveform(settle_at=1e-6))
    assert startup.main([str(tmp_path)]) == 1
    (tmp_path / "reference.txt").write_text("iref = 6.5e-3\n")
    (tmp_path / "ramp_slow.txt").write_text("1 2\n3 x\n")
    assert startup.main([str(tmp_path)]) == 1
