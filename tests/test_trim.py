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
