import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flotac import model
from flotac.trim import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / name for name in model.MODEL_SOURCES if not name.startswith("bench/")]


def lorentzian(frequency, sigma, tau_s):
    # one-sided density per root hertz of first-order noise of rms sigma and correlation time tau
    return np.sqrt(4.0 * sigma ** 2 * tau_s / (1.0 + (2.0 * np.pi * frequency * tau_s) ** 2))


def test_ramp_response_one_and_two_poles():
    t = np.array([-1.0, 0.0, 0.5, 2.0])
    one = model.ramp_response(t, [complex(-2.0)])
    assert one.tolist() == pytest.approx([0.0, 0.0, 0.5 - 0.5 + 0.5 * np.exp(-1.0),
                                          2.0 - 0.5 + 0.5 * np.exp(-4.0)])
    two = model.ramp_response([3.0], [complex(-1.0), complex(-2.0)])
    expected = 3.0 - 1.5 + (1.0 * np.exp(-3.0) - 0.25 * np.exp(-6.0)) / 0.5
    assert two[0] == pytest.approx(expected, rel=1e-6)


def test_poles_of_the_pair():
    real, upper, lower = model.poles(2.0, 0.5, 0.6)
    assert real == pytest.approx(-0.5)
    assert upper == pytest.approx(complex(-1.2, 1.6))
    assert lower == pytest.approx(complex(-1.2, -1.6))
    # critical damping is moved off the double pole
    assert len(set(model.poles(2.0, 0.5, 1.0))) == 3


def test_coincident_poles_stay_finite():
    y = model.triangle_response(np.linspace(0.0, 20.0, 2001), model.poles(0.5, 0.5, 1.0))
    assert np.all(np.isfinite(y))
    assert y.max() > 0.0


def test_triangle_response_keeps_the_charge():
    # unit-gain poles pass the triangle's unit area
    t = np.arange(0.0, 80.0, 0.001)
    area = np.trapezoid(model.triangle_response(t, model.poles(3.0, 0.35, 0.5)), t)
    assert area == pytest.approx(1.0, rel=1e-3)


def test_pulse_model_peak_and_dead_time():
    t = np.arange(0.0, 20.0, 0.001)
    pulse = model.pulse_model(t, 8.0, 11.0, 0.25, 3.0, 0.35, 0.5)
    assert pulse.max() == pytest.approx(88.0, rel=1e-4)
    assert np.all(pulse[t <= 0.25] == 0.0)
    assert pulse[t > 0.3][0] > 0.0


def test_front_end_fit_known_answer():
    t = np.arange(0.0, 8.0, 0.01)
    fe = 280.0 + model.pulse_model(t - 1.0, 4.0, 11.5, 0.08, 3.0, 0.33, 0.5)
    fit = model.fit_front_end(t, fe, 4.0, 1.0)
    assert fit["gain_mv_fc"] == pytest.approx(11.5, rel=2e-3)
    assert fit["delay_ns"] == pytest.approx(0.08, abs=0.02)
    assert fit["tau2_ns"] == pytest.approx(0.33, rel=0.05)
    assert fit["zeta"] == pytest.approx(0.5, rel=0.1)
    assert fit["rise_err_ps"] < 2.0


def test_front_end_fit_charge_scales_gain():
    t = np.arange(0.0, 8.0, 0.01)
    fe = model.pulse_model(t - 1.0, 8.0, 10.0, 0.1, 2.5, 0.4, 0.6)
    assert model.fit_front_end(t, fe, 4.0, 1.0)["gain_mv_fc"] == pytest.approx(20.0, rel=2e-3)


def test_front_end_fit_refuses_a_negative_pulse():
    t = np.arange(0.0, 8.0, 0.01)
    fe = -model.pulse_model(t - 1.0, 4.0, 11.0, 0.1, 2.5, 0.4, 0.6)
    with pytest.raises(BenchError):
        model.fit_front_end(t, fe, 4.0, 1.0)


def test_front_end_fit_refuses_a_run_cut_before_the_fall():
    t = np.arange(0.0, 2.5, 0.01)
    fe = model.pulse_model(t - 1.0, 4.0, 11.0, 0.1, 2.5, 0.4, 0.6)
    with pytest.raises(BenchError):
        model.fit_front_end(t, fe, 4.0, 1.0)


def test_pole_time_constant_known_answer():
    frequency = np.geomspace(1e4, 1e9, 101)
    tau_s = 93e-9
    magnitude = 1.0 / np.sqrt(1.0 + (2.0 * np.pi * frequency * tau_s) ** 2)
    assert model.pole_time_constant(frequency, 0.5 * magnitude) == pytest.approx(93.0, rel=0.01)


def test_pole_time_constant_needs_a_corner():
    frequency = np.geomspace(1e4, 1e6, 21)
    with pytest.raises(BenchError):
        model.pole_time_constant(frequency, np.ones(21))


def test_correlation_time_of_first_order_noise():
    frequency = np.geomspace(1e3, 1e10, 141)
    assert model.correlation_time(frequency, lorentzian(frequency, 1e-4, 50e-9)) == \
        pytest.approx(50.0, rel=0.03)
    assert model.correlation_time(frequency, lorentzian(frequency, 1e-4, 25e-9)) == \
        pytest.approx(25.0, rel=0.03)


def test_correlation_time_refuses_a_garbled_spectrum():
    frequency = np.geomspace(1e3, 1e10, 141)
    density = lorentzian(frequency, 1e-4, 50e-9)
    with pytest.raises(BenchError):
        model.correlation_time(frequency[::-1], density)
    density[10] = -1.0
    with pytest.raises(BenchError):
        model.correlation_time(frequency, density)


def test_decision_time_step_and_ramp():
    t = np.linspace(0.0, 10.0, 1001)
    step = np.where(t < 2.0, -5.0, 4.0)
    # the overdrive turns positive within the sample after 2 ns
    assert model.decision_time(t, step, 8.0) == pytest.approx(4.0, abs=0.01)
    ramp = 20.0 * (t - 1.0)
    assert model.decision_time(t, ramp, 10.0) == pytest.approx(1.0 + 1.0, abs=1e-6)


def test_decision_time_restarts_when_the_overdrive_turns_negative():
    t = np.linspace(0.0, 10.0, 1001)
    overdrive = np.where((t > 1.0) & (t < 2.0), 3.0, -1.0) + np.where(t >= 5.0, 4.0, 0.0)
    # 3 mV ns before 2 ns are lost; from 5 ns, 3 mV needs 4 mV ns / 3 mV
    assert model.decision_time(t, overdrive, 4.0) == pytest.approx(5.0 + 4.0 / 3.0, abs=0.02)
    assert model.decision_time(t, -np.ones_like(t), 1.0) is None


def test_fit_comparator_known_law():
    runs = []
    for overdrive in (10.0, 30.0, 100.0, 300.0):
        t = np.linspace(0.0, 8.0, 1601)
        ramp = np.minimum(-12.0 + (overdrive + 12.0) * t / 1.5, overdrive)
        runs.append((t, ramp, model.decision_time(t, ramp, 14.0) + 0.95))
    law = model.fit_comparator(runs)
    assert law["area_mv_ns"] == pytest.approx(14.0, rel=0.01)
    assert law["delay_ns"] == pytest.approx(0.95, abs=0.002)
    assert law["err_ps"] < 1.0


def test_trip_by_bisection():
    assert model.trip_by_bisection(lambda mv: mv > 1.234, -40.0, 40.0, 1e-3) == pytest.approx(1.234, abs=1e-3)
    with pytest.raises(BenchError):
        model.trip_by_bisection(lambda mv: mv > 50.0, -40.0, 40.0, 1e-3)
    with pytest.raises(BenchError):
        model.trip_by_bisection(lambda mv: mv < 1.0, -40.0, 40.0, 1e-3)


def test_largest_firing_picks_the_largest_in_any_order():
    fired = {0: True, 1: True, 2: True, 3: False, 4: False}
    assert model.largest_firing(fired) == 2
    assert model.largest_firing(dict(reversed(list(fired.items())))) == 2
    # a count that fires again above a miss still counts
    assert model.largest_firing({0: True, 1: False, 2: True, 3: False}) == 2


def test_largest_firing_refuses_bad_sweeps():
    with pytest.raises(BenchError):
        model.largest_firing({0: False, 1: False})
    with pytest.raises(BenchError):
        model.largest_firing({0: True, 2: False})
    with pytest.raises(BenchError):
        model.largest_firing({0: True, 1: True})
    with pytest.raises(BenchError):
        model.largest_firing({})


def test_largest_difference_in_both_orders():
    transistor = {4.0: 2.600, 8.0: 2.300, 30.0: 1.900}
    model_times = {4.0: 2.610, 8.0: 2.280, 30.0: 1.905}
    assert model.largest_difference(transistor, model_times) == pytest.approx(20.0)
    assert model.largest_difference(model_times, transistor) == pytest.approx(20.0)
    with pytest.raises(BenchError):
        model.largest_difference(transistor, {4.0: 2.6, 8.0: 2.3})


def test_parse_sweep_and_toa():
    text = "fires 0 1\nfires 1 1\nfires 2 0\nsome line\n"
    assert model.parse_sweep(text) == {0: True, 1: True, 2: False}
    assert model.parse_toa("toa_ns 2.617000\n") == pytest.approx(2.617)


def test_parse_toa_refuses_missing_or_garbled():
    for text in ("", "toa_ns none\n", "toa_ns 2.6x\n", "toa_ns 1.0\ntoa_ns 2.0\n"):
        with pytest.raises(BenchError):
            model.parse_toa(text)


def test_read_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency       g\n 1e3  0.9\n 1e4  0.5\n")
    table = model.read_columns(path, "frequency", ["g"])
    assert table["g"].tolist() == [0.9, 0.5]
    assert table["frequency"][1] == pytest.approx(1e4)


@pytest.mark.parametrize("text", ["", " time g\n 1 2\n 2 3\n", " frequency g\n 1e3 0.9\n 1e4\n",
                                  " frequency g\n 1e3 nan\n 1e4 0.5\n", " frequency h\n 1 2\n 2 3\n"])
def test_read_columns_refuses_garbled(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.read_columns(path, "frequency", ["g"])


def test_read_columns_refuses_missing(tmp_path):
    with pytest.raises(BenchError):
        model.read_columns(tmp_path / "none.txt", "frequency", ["g"])


def test_first_crossing_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 0.0, 2.0])
    assert model.first_crossing(t, y, 1.0) == pytest.approx(0.5)
    assert model.first_crossing(t, y, 1.0, rising=False) == pytest.approx(1.5)
    assert model.first_crossing(t, y, 1.0, after=1.0) == pytest.approx(2.5)
    assert model.first_crossing(t, y, 5.0) is None


def test_params_text_holds_every_name():
    params = {name: 1.5 for name in model.REAL_PARAMETERS}
    params.update(TRIP_CODE=33, THR_2FC=24)
    text = model.params_text(params, "// first line")
    assert text.startswith("// first line\n")
    for name in model.REAL_PARAMETERS:
        assert f"localparam real {name} = 1.5;" in text
    assert "FE_TAU3_NS" not in text
    assert "localparam int TRIP_CODE = 33;" in text and "localparam int THR_2FC = 24;" in text
    params["DAC_LSB_MV"] = float("nan")
    with pytest.raises(BenchError):
        model.params_text(params, "// first line")


def test_pwl_command_refuses_a_long_waveform():
    assert model.pwl_command("vsig", [0.0, 1.0], [0.28, 0.29]).startswith("alter @vsig[pwl] = [ 0.0000n")
    with pytest.raises(BenchError):
        model.pwl_command("vsig", list(range(600)), [0.28] * 600)


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "model_params.svh")]
                   + [str(path) for path in SOURCES] + [str(CASES / "model_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def test_dac_shift(checks):
    # (code - 32) x 0.5 mV
    assert checks["shift_40_mv"] == pytest.approx(4.0)
    assert checks["shift_0_mv"] == pytest.approx(-16.0)
    assert checks["shift_127_mv"] == pytest.approx(47.5)


def test_front_end_peak_and_dead_time(checks):
    # 3 fC at 10 mV/fC; nothing before the 0.2 ns dead time
    assert checks["fe_peak_mv"] == pytest.approx(30.0, rel=1e-4)
    assert checks["fe_before_start_mv"] == 0.0
    # the same poles in the fit's formula put the peak at the same time
    t = np.arange(0.0, 10.0, 0.001)
    expected = t[np.argmax(model.pulse_model(t, 3.0, 10.0, 0.2, 2.0, 0.4, 0.5))]
    assert checks["fe_peak_after_hit_ns"] == pytest.approx(expected, abs=0.011)


def test_baseline_follows_the_pulse(checks):
    # bl is the pulse's area over its time constant, decayed: small, positive
    assert 0.0 < checks["bl_after_200ns_mv"] < 0.3


def test_comparator_delay_law(checks):
    # 1.5 ns + 4 mV ns / overdrive, rising and falling alike
    assert checks["disc_delay_2mv_ns"] == pytest.approx(3.5, abs=0.002)
    assert checks["disc_fall_1mv_ns"] == pytest.approx(5.5, abs=0.002)
    assert checks["disc_delay_8mv_ns"] == pytest.approx(2.0, abs=0.002)


def test_cal_mode_law(checks):
    # after eq falls: 1.5 ns + 1 mV ns / overdrive, rising and falling alike
    assert checks["cal_delay_half_mv_ns"] == pytest.approx(3.5, abs=0.002)
    assert checks["cal_fall_1mv_ns"] == pytest.approx(2.5, abs=0.002)
    assert checks["cal_delay_quarter_mv_ns"] == pytest.approx(5.5, abs=0.002)


def test_cal_mode_law_follows_cal(checks):
    # a decision found when cal rises (the smaller area already reached) is not lost
    assert checks["cal_late_decision"] == 1


def test_fit_cal_law_known_answer():
    law = model.fit_cal_law([0.1, 0.15, 0.25], [0.9 + 2.1 / v for v in (0.1, 0.15, 0.25)], 0.9)
    assert law["area_mv_ns"] == pytest.approx(2.1, rel=1e-6)
    assert law["err_ps"] == pytest.approx(0.0, abs=1e-6)
    # overdrives in the other order give the same area
    reverse = model.fit_cal_law([0.25, 0.15, 0.1], [0.9 + 2.1 / v for v in (0.25, 0.15, 0.1)], 0.9)
    assert reverse["area_mv_ns"] == pytest.approx(2.1, rel=1e-6)
    # the delay is taken off before the area is fitted
    assert model.fit_cal_law([0.1, 0.25], [21.4, 8.4], 0.0)["area_mv_ns"] == pytest.approx(2.134, abs=0.002)


def test_fit_cal_law_refuses_bad_input():
    with pytest.raises(BenchError):
        model.fit_cal_law([0.1], [20.0], 1.0)
    with pytest.raises(BenchError):
        model.fit_cal_law([0.1, -0.2], [20.0, 10.0], 1.0)
    with pytest.raises(BenchError):
        model.fit_cal_law([0.1, 0.2], [20.0, float("nan")], 1.0)
    with pytest.raises(BenchError):
        model.fit_cal_law([0.1, 0.2], [20.0, 10.0], -1.0)
    # a decision that grows with overdrive is not the law
    with pytest.raises(BenchError):
        model.fit_cal_law([0.1, 0.2], [5.0, 10.0], 1.0)


def test_trim_moves_the_trip(checks):
    assert checks["trim_fires_36"] == 1
    assert checks["trim_fires_37"] == 0


def test_front_end_noise_per_hit(checks):
    # 1000 uV rms, one sample a hit over 50 hits
    assert checks["fe_noise_rms_mv"] == pytest.approx(1.0, rel=0.3)
    assert abs(checks["fe_noise_mean_mv"]) < 0.3


def test_cal_noise_and_its_restart(checks):
    # 150 uV rms with cal high; eq shorts the part held on the cal capacitor
    assert checks["cal_noise_rms_mv"] == pytest.approx(0.15, rel=0.2)
    assert abs(checks["cal_noise_mean_mv"]) < 0.05
    assert checks["cal_noise_in_eq_mv"] == 0.0
    # it starts again from zero (2 ns on, before its first 5 ns step) and moves after
    assert checks["cal_noise_after_eq_mv"] == 0.0
    assert checks["cal_noise_later_mv"] != 0.0


def test_model_lints_clean(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    result = subprocess.run(["verilator", "--lint-only", "-Wno-fatal", "--top-module", "flotac_channel_model",
                             str(CASES / "model_params.svh")] + [str(path) for path in SOURCES],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


class FakeModel:
    """Threshold for 2 fC falling by one count for every 4 % of area, as a law's would."""

    def threshold(self, params, path):
        return int(round(30.0 - (params["DISC_AREA_MV_NS"] / 12.0 - 1.0) * 25.0))


def test_agreeing_code_between_the_two():
    params = {"TRIP_CODE": 32, "DISC_AREA_MV_NS": 12.0}
    law = {"area_mv_ns": 12.0}
    # at code 54 the law's threshold of 30 points to code 62; grown by 2.4 % a step, the area
    # agrees at code 59 (threshold 27)
    assert model.agreeing_code(FakeModel(), params, law, 54, 62, None) == 59
    # from above: at code 64 an area of 13.44 gives threshold 27 (code 59); shrunk by 2.4 % a
    # step, it agrees first at code 61 (area 12.47, threshold 29), searching up from 59
    assert model.agreeing_code(FakeModel(), params, {"area_mv_ns": 12.0 * 1.12}, 64, 59, None) == 61


def test_agreeing_code_falls_back_to_the_following_code():
    class Jump:
        # from 20 to 18 counts at an area of 12.5: codes 51 and 52 both disagree
        def threshold(self, params, path):
            return 20 if params["DISC_AREA_MV_NS"] < 12.5 else 18

    assert model.agreeing_code(Jump(), {"TRIP_CODE": 32, "DISC_AREA_MV_NS": 12.0}, {"area_mv_ns": 12.0},
                               50, 52, None) == 52


def test_node_levels_keeps_node_voltages(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" avdd  xdisc.o1n  vsig#branch  m.xdisc.xm1.m1#body\n 1.8  1.208  -2.5e-06  0.3\n")
    assert model.node_levels(path) == {"avdd": 1.8, "xdisc.o1n": 1.208}


@pytest.mark.parametrize("text", ["", " avdd xdisc.o1n\n", " avdd xdisc.o1n\n 1.8\n",
                                  " avdd xdisc.o1n\n 1.8 1.2\n 1.8 1.2\n", " avdd xdisc.o1n\n 1.8 1.2x\n",
                                  " avdd xdisc.o1n\n 1.8 nan\n"])
def test_node_levels_refuses_garbled(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.node_levels(path)
    with pytest.raises(BenchError):
        model.node_levels(tmp_path / "none.txt")


def test_nodeset_lines_rename_the_comparator():
    levels = {"xfrontend.xdisc.o1n": 1.2081054, "xfrontend.xdisc.x1": 0.874, "xfrontend.xdisc.capn": 1.5,
              "xfrontend.xdisc.cal_b": 1.8, "xfrontend.fe_out": 0.28, "xfrontend.xtia.gain": 0.6, "dout": 1.8,
              "dout_b": 0.0}
    levels.update({f"xfrontend.{port}": 0.9 for port in model.DISC_PORTS})
    ports = [f".nodeset v({port})=0.9" for port in model.DISC_PORTS]
    # the nodes that cal and eq switch are left to Newton
    assert model.nodeset_lines(levels, "", "dout", ("xdisc.",)).splitlines() == [
        ".nodeset v(xdisc.o1n)=1.2081054", ".nodeset v(xdisc.x1)=0.874"] + ports + [".nodeset v(dout)=1.8"]
    lines = model.nodeset_lines(levels, "xchannel.xfrontend.", "xchannel.dout", ("xdisc.", "xtia."))
    assert ".nodeset v(xchannel.xfrontend.xtia.gain)=0.6" in lines.splitlines()
    assert ".nodeset v(xchannel.xfrontend.rs_bot)=0.9" in lines.splitlines()
    assert lines.splitlines()[-1] == ".nodeset v(xchannel.dout)=1.8"
    for missing in ("xfrontend.rr_top", "dout"):
        with pytest.raises(BenchError):
            model.nodeset_lines({k: v for k, v in levels.items() if k != missing}, "", "dout", ("xdisc.",))
    with pytest.raises(BenchError):
        model.nodeset_lines(levels, "", "dout", ("xdac.",))


class FakeCalSession:
    """Cal mode with a held state (comp high if held) that an overdrive of od mV the other way leaves
    2 mV ns / od after eq falls; from 0.4 mV on, the operating point has left it already. A run
    stops as ngspice does, at the first point that meets its stop condition."""

    def __init__(self, workdir, vdd, bl_v, offset_mv, held):
        self.workdir, self.vdd, self.bl_v, self.offset_mv, self.held = workdir, vdd, bl_v, offset_mv, held
        self.volts, self.stop, self.commands = bl_v, None, []

    def overdrive_mv(self):
        sense = -1.0 if self.held else 1.0
        return sense * ((self.volts - self.bl_v) * 1e3 - self.offset_mv)

    def run(self, commands):
        text = ""
        for command in commands:
            self.commands.append(command)
            words = command.split()
            if command.startswith("alter vsig dc = "):
                self.volts = float(words[-1])
            elif command.startswith("stop when v(comp) "):
                self.stop = (words[3], float(words[4]))
            elif command == "delete all":
                self.stop = None
            elif command == "op":
                state = self.held != (self.overdrive_mv() >= 0.4)
                text += f"@value comp {self.vdd if state else 0.0}\n"
            elif command.startswith("tran"):
                t = np.arange(0.0, model.CAL_STOP_NS + 1e-9, 0.1)
                leave = model.CAL_EQ_NS + 0.1 + 2.0 / self.overdrive_mv()
                high = (t >= leave) != self.held
                comp = np.where(high, self.vdd, 0.0)
                if self.stop is not None:
                    meets = comp > self.stop[1] if self.stop[0] == "gt" else comp < self.stop[1]
                    if np.any(meets):
                        t, comp = t[:np.argmax(meets) + 1], comp[:np.argmax(meets) + 1]
            elif command.startswith("wrdata"):
                rows = "".join(f" {a * 1e-9:.12e} {b}\n" for a, b in zip(t, comp))
                (self.workdir / words[1]).write_text(" time v(comp)\n" + rows)
        return text

    def close(self):
        pass


@pytest.mark.parametrize("held", [False, True])
def test_cal_steps_leave_the_held_state(tmp_path, held):
    session = FakeCalSession(tmp_path, 1.8, 0.28, 0.04, held)
    disc = model.Discriminator(session, tmp_path, 1.8, 0.28)
    steps = disc.cal_steps(0.04)
    # 0.5 mV has left the held state at the operating point and is not run
    assert steps["held"] == int(held)
    assert steps["overdrives_mv"] == [0.1, 0.15, 0.25]
    assert steps["times_ns"] == pytest.approx([20.0, 2.0 / 0.15, 8.0], abs=0.1)
    assert sum(command.startswith("tran") for command in session.commands) == 3
    assert f"stop when v(comp) {'lt' if held else 'gt'} 0.9" in session.commands
