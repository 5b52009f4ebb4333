import numpy as np
import pytest

from flotac import pulses

SUPPLY = 1.8


def pulse_train(starts, width=5e-9, height=SUPPLY, edge=0.2e-9, stop=200e-9, step=10e-12):
    time = np.arange(0.0, stop, step)
    volts = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0.0, 1.0)
        fall = np.clip((time - start - width) / edge, 0.0, 1.0)
        volts += height * (rise - fall)
    return time, volts


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_counts_full_pulses_at_their_half_crossing():
    time, volts = pulse_train([20e-9, 90e-9, 150e-9])
    edges = pulses.rising_edges(time, volts, SUPPLY)
    assert len(edges) == 3
    assert edges == pytest.approx([20.1e-9, 90.1e-9, 150.1e-9], abs=15e-12)


def test_runt_and_falling_edges_are_not_pulses():
    time, volts = pulse_train([20e-9])
    _, runt = pulse_train([100e-9], height=0.6 * SUPPLY)
    falling = SUPPLY * np.clip((40e-9 - time) / 0.2e-9, 0.0, 1.0)
    assert len(pulses.rising_edges(time, volts + runt, SUPPLY)) == 1
    assert len(pulses.rising_edges(time, falling, SUPPLY)) == 0


def bench_output(folder, monkeypatch, pulse_start, hit):
    time, volts = pulse_train([pulse_start])
    marker = (time >= hit).astype(float)
    write(folder / "pulses.txt", {"time": time, "v(hit_out)": volts, "v(mark)": marker})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))


def test_time_of_arrival_is_measured_from_the_marker(tmp_path, monkeypatch, capsys):
    bench_output(tmp_path, monkeypatch, pulse_start=50e-9, hit=45e-9)
    assert pulses.main([]) == 0
    out = capsys.readouterr().out
    assert "pulses = 1" in out
    toa = float(out.split("toa_ns =")[1])
    assert toa == pytest.approx(5.1, abs=0.02)


def test_no_pulse_after_the_hit_fails(tmp_path, monkeypatch):
    bench_output(tmp_path, monkeypatch, pulse_start=20e-9, hit=100e-9)
    assert pulses.main([]) == 1


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(FileNotFoundError):
        pulses.main([])
    (tmp_path / "pulses.txt").write_text("1.0 2.0\n3.0 4.0\n")
    with pytest.raises(ValueError):
        pulses.main([])
    (tmp_path / "pulses.txt").write_text("time v(hit_out)\n0.0 abc\n")
    with pytest.raises(ValueError):
        pulses.main([])
