import numpy as np
import pytest

from flotac import trim
from flotac.search import search


def ramp(trip_mv, delay_s=20e-9, span_mv=8.0, ramp_s=8e-6):
    # diff rises span_mv over ramp_s then falls back; out follows diff across trip_mv after a delay
    t = np.linspace(0, 2 * ramp_s, 4001)
    diff = np.where(t <= ramp_s, -span_mv + 2 * span_mv * t / ramp_s,
                    span_mv - 2 * span_mv * (t - ramp_s) / ramp_s)
    late = np.interp(t - delay_s, t, diff, left=diff[0])
    out = np.where(late > trip_mv, 1.8, 0.0)
    return t, diff, out, ramp_s


def test_trip_known_answer():
    t, diff, out, turn = ramp(1.25)
    assert trim.trip_from_ramp(t, diff, out, 0.9, turn) == pytest.approx(1.25, abs=0.01)


def test_trip_sign_and_scale():
    for trip_mv in (-3.0, 0.4, 5.5):
        t, diff, out, turn = ramp(trip_mv)
        assert trim.trip_from_ramp(t, diff, out, 0.9, turn) == pytest.approx(trip_mv, abs=0.01)


def test_trip_cancels_delay():
    t, diff, out, turn = ramp(-2.0, delay_s=200e-9)
    # 200 ns at 2 mV/us moves each edge by 0.4 mV, in opposite directions
    assert trim.trip_from_ramp(t, diff, out, 0.9, turn) == pytest.approx(-2.0, abs=0.01)


def test_trip_outside_window_is_none():
    t, diff, out, turn = ramp(12.0)
    assert trim.trip_from_ramp(t, diff, out, 0.9, turn) is None
    t, diff, out, turn = ramp(-12.0)
    assert trim.trip_from_ramp(t, diff, out, 0.9, turn) is None


def test_trip_inverted_output_is_none():
    t, diff, out, turn = ramp(1.0)
    assert trim.trip_from_ramp(t, diff, 1.8 - out, 0.9, turn) is None


def test_crossing_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 0.0, 2.0])
    assert trim.crossing(t, y, 1.0, True, 0, 3) == pytest.approx(0.5)
    assert trim.crossing(t, y, 1.0, False, 0, 3) == pytest.approx(1.5)
    assert trim.crossing(t, y, 1.0, True, 1.0, 3) == pytest.approx(2.5)


def test_read_table(tmp_path):
    path = tmp_path / "trip.txt"
    path.write_text(" time v(fe_out) v(comp)\n 0 0.3 0\n 1e-9 0.31 1.8\n 2e-9 0.32 1.8\n")
    table = trim.read_table(path, ["time", "v(comp)"])
    assert table["v(comp)"].tolist() == [0, 1.8, 1.8]
    assert table["time"][1] == pytest.approx(1e-9)


def test_read_table_missing(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.read_table(tmp_path / "none.txt", ["time"])


def test_read_table_garbled(tmp_path):
    path = tmp_path / "trip.txt"
    path.write_text(" time v(comp)\n 0 0\n 1e-9 nope\n 2e-9 1.8\n")
    with pytest.raises(trim.BenchError):
        trim.read_table(path, ["time", "v(comp)"])
    path.write_text(" time v(comp)\n 0 0\n 1e-9\n 2e-9 1.8\n")
    with pytest.raises(trim.BenchError):
        trim.read_table(path, ["time", "v(comp)"])
    path.write_text(" time v(bl)\n 0 0\n 1e-9 1\n 2e-9 1.8\n")
    with pytest.raises(trim.BenchError):
        trim.read_table(path, ["time", "v(comp)"])


def test_parse_value():
    text = "ngspice 5 -> echo\n@value v(comp) 1.79\n@value v(bl) 0.3\n"
    assert trim.parse_value(text, "v(comp)") == pytest.approx(1.79)
    assert trim.parse_value(text, "v(bl)") == pytest.approx(0.3)


def test_parse_value_missing_or_garbled():
    with pytest.raises(trim.BenchError):
        trim.parse_value("@value v(bl) 0.3\n", "v(comp)")
    with pytest.raises(trim.BenchError):
        trim.parse_value("@value v(comp) \n", "v(comp)")
    with pytest.raises(trim.BenchError):
        trim.parse_value("@value v(comp) 1.2.3\n", "v(comp)")
    with pytest.raises(trim.BenchError):
        trim.parse_value("@value v(comp) 1\n@value v(comp) 0\n", "v(comp)")


def test_code_bits():
    assert trim.code_bits(32) == [0, 1, 0, 0, 0, 0, 0]
    assert trim.code_bits(1) == [0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        trim.code_bits(128)


def offsets_for(trip_at_32_mv, lsb_mv, middle_error_mv=0.0):
    # ideal comparator: code c fires on the baseline when its trip lies below zero; codes 31 and
    # below carry an extra error, as a mismatched bit 5 would give
    def trip_mv(code):
        return trip_at_32_mv + (code - 32) * lsb_mv - (middle_error_mv if code < 32 else 0.0)
    calibration = search(lambda code: trip_mv(code) < 0)
    c0 = calibration.trip
    codes = {31, 32, c0, c0 + 1}
    return trim.figures(calibration, {code: trip_mv(code) for code in codes})


def test_figures_known_answer():
    result = offsets_for(-4.2, 0.5)
    assert result["offset_before_mv"] == pytest.approx(-4.2)
    assert result["code"] == 41
    assert result["offset_after_mv"] == pytest.approx(0.3)
    assert result["lsb_mv"] == pytest.approx(0.5)
    assert result["sat"] == 0


def test_figures_middle_step():
    assert offsets_for(-4.2, 0.5)["step_mid_mv"] == pytest.approx(0.5)
    assert offsets_for(-4.2, 0.5, 0.12)["step_mid_mv"] == pytest.approx(0.62)
    assert offsets_for(-4.2, 0.5, -0.2)["step_mid_mv"] == pytest.approx(0.3)


def test_figures_other_sign():
    result = offsets_for(3.1, 0.4)
    assert result["code"] == 25
    assert result["offset_after_mv"] == pytest.approx(0.3)
    assert result["offset_before_mv"] == pytest.approx(3.1)


def test_figures_saturate():
    result = offsets_for(-40.0, 0.5)
    assert result["sat"] == 1
    assert result["code"] == 64


def test_figures_missing_trip():
    calibration = search(lambda code: code < 20)
    with pytest.raises(trim.BenchError):
        trim.figures(calibration, {32: 1.0, 20: 0.2})
    with pytest.raises(trim.BenchError):
        trim.figures(calibration, {32: 1.0, 20: 0.2, 21: 0.7})


def test_settled():
    flat = np.r_[np.linspace(0.0, 1.8, 10), np.full(10, 1.8)]
    assert trim.settled(flat, 0.036)
    moving = np.r_[np.zeros(10), np.linspace(0.0, 0.5, 10)]
    assert not trim.settled(moving, 0.036)
    assert not trim.settled([1.8], 0.036)


def test_fitted_slope():
    x = np.linspace(-1.0, 2.0, 30)
    assert trim.fitted_slope(x, 2.5 * x + 0.3) == pytest.approx(2.5)
    assert trim.fitted_slope(x, -0.4 * x) == pytest.approx(-0.4)
    with pytest.raises(trim.BenchError):
        trim.fitted_slope([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(trim.BenchError):
        trim.fitted_slope([1.0, 2.0], [0.0, 1.0])


def test_guess_from_first_stage():
    # first stage at -40 mV with fe_out on bl, 9 mV/mV, trips where it reaches 5 mV: 5 mV above bl
    assert trim.guess_from_first_stage(-40.0, 5.0, 9.0) == pytest.approx(5.0)
    assert trim.guess_from_first_stage(30.0, 3.0, -9.0) == pytest.approx(3.0)
    assert trim.guess_from_first_stage(50.0, 5.0, 9.0) == pytest.approx(-5.0)
    with pytest.raises(trim.BenchError):
        trim.guess_from_first_stage(0.0, 1.0, 0.2)
    with pytest.raises(trim.BenchError):
        trim.guess_from_first_stage(0.0, 1.0, float("nan"))


class RampedComparator:
    """Stands in for the ngspice session: a comparator whose trip (fe_out minus bl, mV) is
    offset + code x step, bl lagging the bench current through R with a 100 ns pole, and a first
    stage of gain 9 that trips the rest at 4 mV; it writes the sweep's table as ngspice would."""

    def __init__(self, workdir, offset_mv=-3.1, step_mv=0.47, resistance=48e3, vdd=1.8, settle_s=0.0):
        self.workdir = workdir
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.resistance = resistance
        self.vdd = vdd
        self.settle_s = settle_s
        self.bits = [0] * trim.BITS
        self.corners = [(0.0, 0.0), (1.0, 0.0)]
        self.until = None
        self.t = [0.0]
        self.diff = [0.0]
        self.comp = [0.0]
        self.code_changed = 0.0

    def trip_mv(self, code):
        return self.offset_mv + code * self.step_mv

    def code(self):
        return sum(bit << (trim.BITS - 1 - k) for k, bit in enumerate(self.bits))

    def run(self, commands):
        for command in commands:
            words = command.split()
            if command.startswith("alter vd"):
                self.bits[trim.BITS - 1 - int(words[1][2:])] = int(float(words[-1]) > 0.5 * self.vdd)
                self.code_changed = self.t[-1]
            elif command.startswith("alter @ibl[pwl]"):
                numbers = [float(x) for x in command.split("[", 2)[2].strip(" ]").split()]
                self.corners = list(zip(numbers[0::2], numbers[1::2]))
            elif command.startswith("stop when time >"):
                self.until = float(words[-1])
            elif words and words[0] in ("tran", "resume"):
                self.simulate()
            elif words and words[0] == "wrdata":
                self.write(words[1])
        return ""

    def simulate(self):
        times, currents = zip(*self.corners)
        t = self.t[-1]
        diff = self.diff[-1]
        step = 2e-9
        while t <= self.until:
            t += step
            target = np.interp(t, times, currents) * self.resistance * 1e3
            diff += (target - diff) * (1.0 - np.exp(-step / 100e-9))
            fires = diff > self.trip_mv(self.code())
            if t - self.code_changed < self.settle_s:
                fires = int(t / 10e-9) % 2 == 0
            self.t.append(t)
            self.diff.append(diff)
            self.comp.append(self.vdd if fires else 0.0)

    def write(self, name):
        diff = np.array(self.diff)
        first_stage = 9.0 * (diff - self.trip_mv(self.code())) + 4.0
        columns = {"time": np.array(self.t), trim.FE_OUT: np.full(len(diff), 0.28),
                   "v(bl)": 0.28 - diff * 1e-3, "v(comp)": np.array(self.comp),
                   trim.O1P: 1.2 + first_stage * 0.5e-3, trim.O1N: 1.2 - first_stage * 0.5e-3}
        for name_level in trim.LEVELS[2:]:
            columns[name_level] = np.full(len(diff), 0.9)
        names = ["time"] + trim.SAVED
        rows = np.column_stack([columns[n] for n in names])
        with open(self.workdir / name, "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, rows)


def test_sweep_finds_code_and_trips(tmp_path):
    comparator = RampedComparator(tmp_path)
    sweep = trim.Sweep(comparator, 1.8, tmp_path)
    calibration = search(sweep.fires)
    # trip at code c is -3.1 + 0.47 c: c = 6 is the first above zero
    assert calibration.trip == 7
    assert not calibration.err
    trips, ramp = trim.trip_points(sweep, calibration.trip)
    for code in (7, 8, 31, 32):
        assert trips[code] == pytest.approx(comparator.trip_mv(code), abs=0.01)
    assert ramp["gain"] == pytest.approx(9.0, rel=0.01)
    assert ramp["resistance_ohm"] == pytest.approx(48e3, rel=0.1)
    result = trim.figures(calibration, trips)
    assert result["lsb_mv"] == pytest.approx(0.47, abs=0.01)
    assert result["offset_before_mv"] == pytest.approx(-3.1 + 32 * 0.47, abs=0.01)


def test_sweep_trips_below_zero(tmp_path):
    comparator = RampedComparator(tmp_path, offset_mv=-22.0, step_mv=0.52)
    sweep = trim.Sweep(comparator, 1.8, tmp_path)
    calibration = search(sweep.fires)
    assert calibration.trip == 43
    trips, _ = trim.trip_points(sweep, calibration.trip)
    assert trips[32] == pytest.approx(-22.0 + 32 * 0.52, abs=0.01)
    assert trips[43] == pytest.approx(-22.0 + 43 * 0.52, abs=0.01)


def test_sweep_unsettled_trial_fails(tmp_path):
    comparator = RampedComparator(tmp_path, settle_s=1e-3)
    sweep = trim.Sweep(comparator, 1.8, tmp_path)
    with pytest.raises(trim.BenchError):
        sweep.fires(32)


def test_sweep_short_run_fails(tmp_path):
    comparator = RampedComparator(tmp_path)
    comparator.simulate = lambda: None
    sweep = trim.Sweep(comparator, 1.8, tmp_path)
    with pytest.raises(trim.BenchError):
        sweep.fires(32)
