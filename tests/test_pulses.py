import numpy as np
import pytest

from flotac import pulses

SUPPLY = 1.8
STEP = 10e-12


def pulse_train(starts, width=5e-9, height=SUPPLY, edge=0.2e-9, stop=200e-9, step=STEP):
    time = np.arange(0.0, stop, step)
    volts = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0.0, 1.0)
        fall = np.clip((time - start - width) / edge, 0.0, 1.0)
        volts += height * (rise - fall)
    return time, volts


def staircase(time, steps):
    return sum((time >= when).astype(float) for when in steps) if steps else np.zeros_like(time)


def bump(time, centre, height, width=3e-9):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# edges

def test_counts_full_pulses_at_their_half_crossing():
    time, volts = pulse_train([20e-9, 90e-9, 150e-9])
    found = pulses.edges(time, volts, SUPPLY)
    assert [direction for _, direction in found] == [1, -1, 1, -1, 1, -1]
    assert [when for when, _ in found] == pytest.approx(
        [20.1e-9, 25.1e-9, 90.1e-9, 95.1e-9, 150.1e-9, 155.1e-9], abs=15e-12)
    assert pulses.rising_edges(time, volts, SUPPLY) == pytest.approx([20.1e-9, 90.1e-9, 150.1e-9], abs=15e-12)


def test_runt_and_falling_edges_are_not_pulses():
    time, volts = pulse_train([20e-9])
    _, runt = pulse_train([100e-9], height=0.6 * SUPPLY)
    falling = SUPPLY * np.clip((40e-9 - time) / 0.2e-9, 0.0, 1.0)
    assert len(pulses.rising_edges(time, volts + runt, SUPPLY)) == 1
    assert pulses.rising_edges(time, falling, SUPPLY) == []
    assert [direction for _, direction in pulses.edges(time, falling, SUPPLY)] == [-1]


def test_marker_steps_are_hit_times():
    time = np.arange(0.0, 100e-9, STEP)
    marker = staircase(time, [20e-9, 70e-9])
    assert pulses.step_times(time, marker) == pytest.approx([20e-9, 70e-9], abs=STEP)
    assert pulses.step_times(time, np.zeros_like(time)) == []


# ring

def test_low_pass_has_its_time_constant():
    time = np.arange(0.0, 10e-9, STEP)
    step_input = (time >= 1e-9).astype(float)
    uniform, filtered = pulses.low_pass(time, step_input)
    tau = 1 / (2 * np.pi * pulses.RING_BAND_HZ)
    assert np.interp(1e-9 + tau, uniform, filtered) == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert np.interp(1e-9 + 5 * tau, uniform, filtered) == pytest.approx(1.0, abs=0.01)


def ring_case(bumps, stop=700e-9):
    """Two hits at 20 and 120 ns and their repeats 400 ns later; the hit's own response is in both,
    the bumps (centre after the hit, height) only in the first copy."""
    time = np.arange(0.0, stop, STEP)
    hits, repeats = [20e-9, 120e-9], [420e-9, 520e-9]
    front_end = 0.3 + np.zeros_like(time)
    for start in hits + repeats:
        front_end += bump(time, start + 3e-9, 80e-3, width=1.5e-9)
    for hit, (delay, height) in zip(hits, bumps):
        front_end += bump(time, hit + delay, height)
    edge_times = [hit + 10e-9 for hit in hits] + [hit + 25e-9 for hit in hits]
    return time, front_end, hits, repeats, sorted(edge_times)


def test_ring_is_the_movement_that_only_the_driven_hit_shows():
    time, front_end, hits, repeats, edge_times = ring_case([(30e-9, 0.5e-3), (30e-9, 0.0)])
    assert pulses.ring(time, front_end, hits, repeats, edge_times) == pytest.approx(0.5e-3, rel=0.05)


def test_ring_counts_a_dip_as_much_as_a_rise():
    time, front_end, hits, repeats, edge_times = ring_case([(30e-9, -0.5e-3), (30e-9, 0.0)])
    assert pulses.ring(time, front_end, hits, repeats, edge_times) == pytest.approx(0.5e-3, rel=0.05)


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.6e-3), (0.6e-3, 0.3e-3)])
def test_ring_takes_the_worst_hit_in_either_order(first, second):
    time, front_end, hits, repeats, edge_times = ring_case([(30e-9, first), (30e-9, second)])
    assert pulses.ring(time, front_end, hits, repeats, edge_times) == pytest.approx(0.6e-3, rel=0.05)


def test_ring_ignores_movement_past_its_window():
    time, front_end, hits, repeats, edge_times = ring_case([(80e-9, 0.5e-3), (30e-9, 0.0)])
    assert pulses.ring(time, front_end, hits, repeats, edge_times) < 0.05e-3


def test_ring_suppresses_the_bond_wire_resonance():
    time, front_end, hits, repeats, edge_times = ring_case([(30e-9, 0.0), (30e-9, 0.0)])
    burst = (time > 35e-9) & (time < 35.2e-9)
    front_end = front_end + np.where(burst, 1.5e-3 * np.sin(2 * np.pi * 13e9 * (time - 35e-9)), 0.0)
    assert pulses.ring(time, front_end, hits, repeats, edge_times) < 0.3e-3


def test_ring_without_its_reference_or_window_fails():
    time, front_end, hits, repeats, edge_times = ring_case([(30e-9, 0.5e-3), (30e-9, 0.0)])
    with pytest.raises(ValueError):
        pulses.ring(time, front_end, hits, repeats[:1], edge_times)
    with pytest.raises(ValueError):
        pulses.ring(time, front_end, hits, repeats, [])
    with pytest.raises(ValueError):
        pulses.ring(time, front_end, hits, repeats, [5e-9] + edge_times)
    short = time < 530e-9
    with pytest.raises(ValueError):
        pulses.ring(time[short], front_end[short], hits, repeats, edge_times)


# the post script

def bench_output(folder, monkeypatch, pulse_starts, hits, repeats, front_end_bump=0.0):
    time, volts = pulse_train(pulse_starts, stop=700e-9)
    front_end = 0.3 + np.zeros_like(time)
    for hit in hits[:1]:
        front_end += bump(time, hit + 30e-9, front_end_bump)
    columns = {"time": time, "v(hit_board)": volts, "v(mark)": staircase(time, hits),
               "v(reference)": staircase(time, repeats), "v(xchannel.xfrontend.fe_out)": front_end}
    write(folder / "pulses.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


def test_figures_of_two_hits(tmp_path, monkeypatch, capsys):
    bench_output(tmp_path, monkeypatch, [50e-9, 260e-9], hits=[40e-9, 250e-9], repeats=[440e-9, 550e-9],
                 front_end_bump=0.4e-3)
    assert pulses.main(["--toa", "--later", "pulses_2fc"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["pulses"] == 1
    assert out["toa_ns"] == pytest.approx(10.1, abs=0.02)
    assert out["pulses_2fc"] == 1
    assert out["ring_mv"] == pytest.approx(0.4, rel=0.05)


def test_a_second_pulse_and_a_silent_late_hit_are_counted(tmp_path, monkeypatch, capsys):
    bench_output(tmp_path, monkeypatch, [50e-9, 80e-9], hits=[40e-9, 250e-9], repeats=[440e-9, 550e-9])
    pulses.main(["--later", "pulses_2fc"])
    out = figures(capsys.readouterr().out)
    assert out["pulses"] == 2
    assert out["pulses_2fc"] == 0


def test_every_pulse_after_the_second_hit_is_counted(tmp_path, monkeypatch, capsys):
    bench_output(tmp_path, monkeypatch, [50e-9, 260e-9, 290e-9], hits=[40e-9, 250e-9],
                 repeats=[440e-9, 550e-9])
    pulses.main(["--later", "pulses_2fc"])
    out = figures(capsys.readouterr().out)
    assert out["pulses"] == 1
    assert out["pulses_2fc"] == 2


def test_no_pulse_after_the_hit_fails(tmp_path, monkeypatch):
    bench_output(tmp_path, monkeypatch, [20e-9], hits=[100e-9], repeats=[400e-9])
    assert pulses.main(["--toa"]) == 1


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(FileNotFoundError):
        pulses.main([])
    (tmp_path / "pulses.txt").write_text("1.0 2.0\n3.0 4.0\n")
    with pytest.raises(ValueError):
        pulses.main([])
    (tmp_path / "pulses.txt").write_text("time v(hit_board)\n0.0 abc\n")
    with pytest.raises(ValueError):
        pulses.main([])
    time, volts = pulse_train([50e-9])
    write(tmp_path / "pulses.txt", {"time": time, "v(hit_board)": volts, "v(mark)": staircase(time, [40e-9])})
    with pytest.raises(ValueError):
        pulses.main([])
