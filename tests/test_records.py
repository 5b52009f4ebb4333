import numpy as np
import pytest

from flotac import calibration_record, fe_pulse, offset_trim, records, walk

HIT = 10e-9
STEP = 5e-12


def pulse_case(amplitude=0.1, rise=1e-9, lift=0.017, lift_at=20e-9, tau=100e-9, stop=300e-9):
    """fe_out: a linear rise of `rise` to amplitude, then an exponential return; bl: a linear rise
    to `lift` over `lift_at`, then an exponential return with tau."""
    time = np.arange(0.0, stop, STEP)
    since = time - HIT
    fe = np.where(since < 0, 0.0, np.where(since < rise, amplitude * since / rise,
                                          amplitude * np.exp(-(since - rise) / 3e-9)))
    bl = np.where(since < 0, 0.0, np.where(since < lift_at, lift * since / lift_at,
                                          lift * np.exp(-(since - lift_at) / tau)))
    return time, 0.28 + fe, 0.28 + bl


# front-end pulse

def test_pulse_known_answer():
    time, fe, bl = pulse_case()
    pulse = fe_pulse.measure(time, fe, bl, HIT)
    assert pulse.peak_mv == pytest.approx(100.0, abs=0.1)
    assert pulse.peak_ns == pytest.approx(1.0, abs=0.01)
    # a linear edge spends 80 % of its time between 10 and 90 %
    assert pulse.rise_ns == pytest.approx(0.8, abs=0.01)
    assert pulse.bl_lift_mv == pytest.approx(17.0, abs=0.05)
    assert pulse.bl_lift_ns == pytest.approx(20.0, abs=0.01)
    assert pulse.bl_later_mv == pytest.approx(17.0 * np.exp(-1), abs=0.05)


def test_pulse_scales_with_amplitude_and_rise():
    time, fe, bl = pulse_case(amplitude=0.2, rise=2e-9, lift=0.005)
    pulse = fe_pulse.measure(time, fe, bl, HIT)
    assert pulse.peak_mv == pytest.approx(200.0, abs=0.2)
    assert pulse.rise_ns == pytest.approx(1.6, abs=0.01)
    assert pulse.bl_lift_mv == pytest.approx(5.0, abs=0.05)


def test_pulse_against_its_own_level():
    time, fe, bl = pulse_case()
    pulse = fe_pulse.measure(time, fe + 0.05, bl - 0.02, HIT)
    assert pulse.peak_mv == pytest.approx(100.0, abs=0.1)
    assert pulse.bl_lift_mv == pytest.approx(17.0, abs=0.05)


def test_falling_pulse_fails():
    time, fe, bl = pulse_case()
    with pytest.raises(fe_pulse.MeasureError):
        fe_pulse.measure(time, 0.56 - fe, bl, HIT)


def test_short_record_fails():
    time, fe, bl = pulse_case(stop=100e-9)
    with pytest.raises(fe_pulse.MeasureError, match="ends before"):
        fe_pulse.measure(time, fe, bl, HIT)


def test_garbled_waveform_fails():
    time, fe, bl = pulse_case()
    fe[100] = np.nan
    with pytest.raises(fe_pulse.MeasureError):
        fe_pulse.measure(time, fe, bl, HIT)
    with pytest.raises(fe_pulse.MeasureError):
        fe_pulse.measure(time, fe[:-5], bl, HIT)
    with pytest.raises(fe_pulse.MeasureError):
        fe_pulse.measure(time, fe, bl, time[1])


def test_pulse_post_script(tmp_path, monkeypatch, capsys):
    time, fe, bl = pulse_case()
    lines = [f"time {fe_pulse.FRONT_END} {fe_pulse.BASELINE}"]
    lines += [f"{t:.9e} {f:.9e} {b:.9e}" for t, f, b in zip(time[::10], fe[::10], bl[::10])]
    (tmp_path / "pulse.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fe_pulse.main(["--hit", "10e-9"]) == 0
    printed = records.read_figures(capsys.readouterr().out, records.PULSE_FIGURES)
    assert printed["peak_mv"] == pytest.approx(100.0, abs=0.5)
    (tmp_path / "pulse.txt").write_text(f"time {fe_pulse.FRONT_END}\n0 0.28\n1e-9 0.28\n")
    with pytest.raises(fe_pulse.MeasureError):
        fe_pulse.main(["--hit", "10e-9"])


# figures from logs

def test_figures_known_answer():
    text = "jitter_ps = 27.2183\nhit_charge = 8e-15 from= 3e-09\ncode = 32\n"
    assert records.read_figures(text, ["jitter_ps", "code"]) == {"jitter_ps": 27.2183, "code": 32.0}


def test_figures_missing_twice_or_garbled_fail():
    with pytest.raises(records.RecordError, match="found 0"):
        records.read_figures("code = 32\n", ["jitter_ps"])
    with pytest.raises(records.RecordError, match="found 2"):
        records.read_figures("code = 32\ncode = 33\n", ["code"])
    with pytest.raises(records.RecordError, match="not a number"):
        records.read_figures("code = thirty\n", ["code"])
    with pytest.raises(records.RecordError, match="not finite"):
        records.read_figures("code = nan\n", ["code"])


def frontend_run(out, charge, measured=None, jitter=27.0, drop=None):
    folder = out / "spec" / "frontend" / f"tt_cdet_6e-12_charge_{charge:g}"
    folder.mkdir(parents=True)
    figures = {name: 1.0 for name in records.JITTER_FIGURES}
    figures["jitter_ps"] = jitter
    if drop:
        del figures[drop]
    lines = [f"hit_charge          =  {measured or charge:e} from=  3e-09 to=  8e-09"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("* flotac_tia, extracted by Magic\n* flotac_dac\n")
    return folder


def test_jitter_rows_sorted_by_charge(tmp_path):
    frontend_run(tmp_path, 2e-15, jitter=90.0)
    frontend_run(tmp_path, 12e-15, jitter=20.0)
    frontend_run(tmp_path, 3e-15, jitter=60.0)
    rows, folders = records.jitter_rows(tmp_path)
    assert [row["charge_fc"] for row in rows] == pytest.approx([2, 3, 12])
    assert [row["jitter_ps"] for row in rows] == [90.0, 60.0, 20.0]
    assert records.netlist_words(folders).startswith("extracted core (flotac_tia)")


def test_jitter_rows_refuse_a_hit_of_another_charge(tmp_path):
    frontend_run(tmp_path, 2e-15, measured=8e-15)
    with pytest.raises(records.RecordError, match="not 2e-15"):
        records.jitter_rows(tmp_path)


def test_jitter_rows_missing_runs_or_figures_fail(tmp_path):
    with pytest.raises(records.RecordError, match="no runs"):
        records.jitter_rows(tmp_path)
    frontend_run(tmp_path, 4e-15, drop="thr_2fc")
    with pytest.raises(records.RecordError, match="thr_2fc"):
        records.jitter_rows(tmp_path)


def test_swept_value_and_corner_from_folder_name():
    assert records.swept("ss_cold_cdet_6e-12_charge_3e-15", "charge") == pytest.approx(3e-15)
    assert records.swept("tt_charge_6e-14_cdet_6e-12", "charge") == pytest.approx(6e-14)
    assert records.corner_of("ss_cold_cdet_6e-12") == "ss_cold"
    assert records.corner_of("ff_cold") == "ff_cold"
    with pytest.raises(records.RecordError):
        records.swept("tt_cdet_6e-12", "charge")
    with pytest.raises(records.RecordError):
        records.corner_of("nokit_cdet_6e-12")


def power_runs(out, figures, channel_power=6.08, fallback=False):
    power = out / "spec" / "power" / "tt"
    channel = out / "spec" / "channel" / "tt"
    for folder in (power, channel):
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* flotac_disc, extracted by Magic\n")
    lines = [f"{name} = {value}" for name, value in figures.items()]
    if fallback:
        lines.append("Transient op finished successfully")
    (power / "run.log").write_text("\n".join(lines) + "\n")
    (channel / "run.log").write_text(f"power_mw = {channel_power}\n")


def power_figures():
    currents = dict(zip(records.BLOCKS, (2550.0, 250.0, 0.0, 400.0, 10.0, 120.0, 0.5, 2.0)))
    figures = {}
    for block, current in currents.items():
        figures[f"{block}_ua"] = current
        figures[f"{block}_mw"] = 0 if block == "baseline" else 1.8e-3 * current
    figures["sum_mw"] = 1.8e-3 * sum(currents.values())
    return figures


def test_power_rows_known_answer(tmp_path):
    power_runs(tmp_path, power_figures())
    rows, _ = records.power_rows(tmp_path)
    table = {row["block"]: row for row in rows}
    assert table["TIA"]["power_mw"] == pytest.approx(4.59)
    assert table["sum"]["current_ua"] == pytest.approx(3332.5)
    assert table["sum"]["power_mw"] == pytest.approx(5.9985)
    assert table["channel bench power_mw"]["power_mw"] == 6.08


def test_power_rows_fail_on_fallback_or_missing_block(tmp_path):
    power_runs(tmp_path / "a", power_figures(), fallback=True)
    with pytest.raises(records.RecordError, match="operating point"):
        records.power_rows(tmp_path / "a")
    figures = power_figures()
    del figures["dac_mw"]
    power_runs(tmp_path / "b", figures)
    with pytest.raises(records.RecordError, match="dac_mw"):
        records.power_rows(tmp_path / "b")


def test_record_round_trip_and_garbled(tmp_path):
    path = tmp_path / "record.csv"
    records.write_record(path, "make x: a run", ["charge_fc", "jitter_ps"],
                         [{"charge_fc": 2, "jitter_ps": 91.5}, {"charge_fc": 8, "jitter_ps": 27.2}])
    columns, first = records.read_record(path, ["charge_fc", "jitter_ps"])
    assert first == "make x: a run"
    assert columns["jitter_ps"].tolist() == [91.5, 27.2]
    path.write_text("charge_fc,jitter_ps\n2,91.5\n8,27.2\n")
    with pytest.raises(records.RecordError):
        records.read_record(path, ["charge_fc", "jitter_ps"])
    path.write_text("make x: a run\ncharge_fc,jitter_ps\n2,ninety\n")
    with pytest.raises(records.RecordError, match="not a number"):
        records.read_record(path, ["charge_fc", "jitter_ps"])
    path.write_text("make x: a run\ncharge_fc,jitter_ps\n2\n")
    with pytest.raises(records.RecordError, match="too few"):
        records.read_record(path, ["charge_fc", "jitter_ps"])
    with pytest.raises(records.RecordError, match="cannot read"):
        records.read_record(tmp_path / "none.csv", ["charge_fc"])


# offset before and after calibration

def trim_results(folder, corner, runs, netlist="extracted flotac_disc flotac_sf flotac_tia"):
    # runs: (before, after, lsb, middle) a sample, seeds from 1
    for sample, (before, after, lsb, middle) in enumerate(runs, start=1):
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "trim_result.txt").write_text(
            f"corner {corner}\nsample {sample}\nnetlist {netlist}\ntrials 32:0\n"
            f"offset_before_mv = {before}\noffset_after_mv = {after}\ncode = 29\nlsb_mv = {lsb}\n"
            f"step_mid_mv = {middle}\nsat = 0\n")


def test_offsets_known_answer(tmp_path):
    trim_results(tmp_path, "tt", [(1.0, 0.2, 0.50, 0.48), (-3.0, -0.4, 0.52, 0.55), (5.0, 1.6, 0.48, 0.40)])
    trim_results(tmp_path, "ff_cold", [(2.0, 0.1, 0.41, 0.40), (4.0, 0.3, 0.43, 0.45)])
    results, netlists = offset_trim.read_results(tmp_path)
    assert netlists == ["extracted flotac_disc flotac_sf flotac_tia"]
    assert results["tt"][2]["offset_before_mv"] == -3.0
    rows = offset_trim.summary(results)
    assert [row["corner"] for row in rows] == ["tt", "ff_cold"]
    tt = rows[0]
    assert tt["before_mean_mv"] == pytest.approx(1.0)
    assert tt["before_sigma_mv"] == pytest.approx(4.0)
    assert (tt["after_min_mv"], tt["after_max_mv"]) == (-0.4, 1.6)
    assert tt["after_worst_mv"] == 1.6
    assert tt["lsb_mean_mv"] == pytest.approx(0.50)
    assert (tt["lsb_min_mv"], tt["lsb_max_mv"]) == (0.48, 0.52)
    assert (tt["step_mid_min_mv"], tt["step_mid_max_mv"]) == (0.40, 0.55)
    assert "after_within_budget" not in tt


def test_offset_record_and_plot(tmp_path):
    runs = tmp_path / "trim"
    trim_results(runs, "ss_hot", [(1.0, 0.1, 0.55, 0.50), (2.0, 0.2, 0.60, 0.70)])
    assert offset_trim.main([str(runs), str(tmp_path / "offset.csv"), str(tmp_path / "offset.png")]) == 0
    header, *rows = (tmp_path / "offset.csv").read_text().splitlines()[1:]
    assert header == "corner,sample,offset_before_mv,offset_after_mv,lsb_mv,step_mid_mv,code"
    assert rows == ["ss_hot,1,1,0.1,0.55,0.5,29", "ss_hot,2,2,0.2,0.6,0.7,29"]
    assert (tmp_path / "offset.png").stat().st_size > 1000


def test_worst_offset_either_order_and_sign():
    assert offset_trim.worst([0.3, -1.2]) == -1.2
    assert offset_trim.worst([-1.2, 0.3]) == -1.2
    assert offset_trim.worst([1.4, -0.2]) == 1.4
    assert offset_trim.worst([-0.2, 1.4]) == 1.4
    with pytest.raises(records.RecordError):
        offset_trim.worst([])


def test_offsets_missing_or_garbled_fail(tmp_path):
    with pytest.raises(records.RecordError, match="no trim_result.txt"):
        offset_trim.read_results(tmp_path)
    trim_results(tmp_path / "a", "tt", [(1.0, 0.1, 0.5, 0.5)])
    result = tmp_path / "a" / "tt_sample_1" / "trim_result.txt"
    good = result.read_text()
    result.write_text(good.replace("lsb_mv = 0.5", "lsb_mv = x"))
    with pytest.raises(records.RecordError, match="lsb_mv"):
        offset_trim.read_results(tmp_path / "a")
    result.write_text(good.replace("offset_after_mv = 0.1\n", ""))
    with pytest.raises(records.RecordError, match="offset_after_mv"):
        offset_trim.read_results(tmp_path / "a")
    result.write_text(good.replace("corner tt", "corner nokit"))
    with pytest.raises(records.RecordError, match="corner"):
        offset_trim.read_results(tmp_path / "a")
    result.write_text(good.replace("sample 1", "sample none"))
    with pytest.raises(records.RecordError, match="seed"):
        offset_trim.read_results(tmp_path / "a")
    result.write_text(good.replace("netlist extracted flotac_disc flotac_sf flotac_tia\n", ""))
    with pytest.raises(records.RecordError, match="netlist"):
        offset_trim.read_results(tmp_path / "a")
    result.write_text(good)
    twin = tmp_path / "a" / "tt_again"
    twin.mkdir()
    (twin / "trim_result.txt").write_text(good)
    with pytest.raises(records.RecordError, match="twice"):
        offset_trim.read_results(tmp_path / "a")


# walk against time over threshold

def test_landau_charges_have_their_mode_and_range():
    charges = walk.landau_charges(20000, seed=3)
    assert charges.min() >= walk.LOWEST_FC and charges.max() <= walk.HIGHEST_FC
    counts, edges = np.histogram(charges, bins=np.arange(1.0, 30.0, 0.5))
    assert edges[np.argmax(counts)] + 0.25 == pytest.approx(walk.MOST_PROBABLE_FC, abs=0.5)
    assert np.median(charges) > walk.MOST_PROBABLE_FC
    assert np.array_equal(charges[:10], walk.landau_charges(20000, seed=3)[:10])


def test_walk_fit_recovers_a_known_correction():
    rng = np.random.default_rng(5)
    tot = rng.uniform(3.0, 12.0, 2000)
    truth = [0.002, -0.05, 0.2, 1.1]
    walk_ns = np.polyval(truth, tot) + rng.normal(0.0, 0.010, len(tot))
    fit = walk.fit_walk(tot, walk_ns)
    grid = np.linspace(3.5, 11.5, 9)
    assert fit.correction(grid) == pytest.approx(np.polyval(truth, grid), abs=0.002)
    assert fit.left_rms_ps == pytest.approx(10.0, rel=0.05)
    assert fit.walk_rms_ps > 5 * fit.left_rms_ps
    assert fit.walk_range_ps == pytest.approx(1e3 * np.ptp(walk_ns))
    assert fit.left_range_ps == pytest.approx(1e3 * np.ptp(walk_ns - np.polyval(truth, tot)), rel=0.1)


def test_walk_fit_follows_an_exponential_walk_and_its_sign():
    # a linear front end's walk falls about exponentially with time over threshold
    tot = np.linspace(3.0, 8.0, 400)
    walk_ns = 0.8 * np.exp(-(tot - 3.0) / 1.2)
    fit = walk.fit_walk(tot, walk_ns)
    assert fit.correction(3.0) == pytest.approx(0.8, abs=0.002)
    assert fit.correction(8.0) == pytest.approx(0.8 * np.exp(-5 / 1.2), abs=0.002)
    assert fit.left_rms_ps < 1.0
    assert walk.fit_walk(tot, -walk_ns).correction(3.0) == pytest.approx(-0.8, abs=0.002)


def test_walk_fit_refuses_too_few_or_garbled_points():
    few = np.arange(1.0, walk.DEGREE + 2.0)
    with pytest.raises(records.RecordError):
        walk.fit_walk(few, 0.1 * few)
    with pytest.raises(records.RecordError):
        walk.fit_walk(np.linspace(1, 5, 10), np.r_[np.zeros(9), np.nan])


def test_hits_file(tmp_path):
    path = tmp_path / "hits.txt"
    lines = ["asymptote 2.5", "miss 1.2"] + [f"hit {q} {2.5 + 1 / q} {q / 2}" for q in (3, 5, 8, 13, 30, 60, 9)]
    path.write_text("\n".join(lines) + "\n")
    hits, missed, asymptote = walk.read_hits(path)
    assert (len(hits), missed, asymptote) == (7, [1.2], 2.5)
    assert hits[2].toa_ns == pytest.approx(2.625) and hits[2].tot_ns == 4.0
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(records.RecordError, match="asymptote"):
        walk.read_hits(path)
    path.write_text("\n".join(lines + ["hit 4 2.7"]) + "\n")
    with pytest.raises(records.RecordError, match="cannot read"):
        walk.read_hits(path)
    path.write_text("\n".join(lines + ["hit 4 2.7 -1"]) + "\n")
    with pytest.raises(records.RecordError, match="not positive"):
        walk.read_hits(path)
    with pytest.raises(records.RecordError, match="cannot read"):
        walk.read_hits(tmp_path / "none.txt")


def test_hits_of_two_parts(tmp_path):
    first, second = tmp_path / "hits_1.txt", tmp_path / "hits_2.txt"
    rows = [f"hit {q} {2.5 + 1 / q} {q / 2}" for q in (3, 5, 8, 13, 30, 60, 9)]
    first.write_text("asymptote 2.5\n" + "\n".join(rows) + "\n")
    second.write_text("asymptote 2.5\nmiss 1.1\n" + "\n".join(rows) + "\n")
    hits, missed, asymptote = walk.read_parts([first, second])
    assert (len(hits), missed, asymptote) == (14, [1.1], 2.5)
    second.write_text("asymptote 2.51\n" + "\n".join(rows) + "\n")
    with pytest.raises(records.RecordError, match="differ"):
        walk.read_parts([first, second])


# calibration over noise seeds

PARAMS = "params 1.000000 0.500000 34 150.000 50.000"


def calibration_file(path, runs, params=PARAMS):
    lines = ([params] if params else []) + [
        f"run {lane} {run} {trim:.6f} {code} {err} {done} 60" for lane, run, trim, code, err, done in runs]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_residual_known_answer(tmp_path):
    # trim 2.65 mV puts the trip at code 35.3: code 36 leaves 0.35 mV, code 35 is 0.15 mV short
    path = calibration_file(tmp_path / "tt.txt", [(0, 0, 2.65, 36, 0, 1), (0, 1, 2.65, 35, 1, 0),
                                                  (1, 0, 1.0, 32, 0, 1), (1, 1, 1.0, 35, 0, 1)])
    params, runs = calibration_record.read_runs(path)
    assert calibration_record.true_trip_code(2.65, params) == pytest.approx(35.3)
    assert [calibration_record.residual_mv(run, params) for run in runs] == pytest.approx([0.35, -0.15, 0.0, 1.5])
    row = calibration_record.summary("tt", params, runs, expected=4)
    assert (row["residual_min_mv"], row["residual_max_mv"]) == pytest.approx((-0.15, 1.5))
    assert row["residual_worst_mv"] == pytest.approx(1.5)
    assert row["residual_outside_budget"] == 0
    assert (row["code_off_noiseless"], row["code_off_most"]) == (2, 3)
    assert (row["err"], row["err_rate"], row["done"], row["neither"]) == (1, 0.25, 3, 0)
    assert "within +-1.5 mV" in calibration_record.line(row)


def test_residual_worst_either_order(tmp_path):
    # codes 34, 37 and 32 at a trip of 35.3 leave -0.65, +0.85 and -1.65 mV
    low, high, far = (0, 0, 2.65, 34, 0, 1), (0, 1, 2.65, 37, 0, 1), (0, 2, 2.65, 32, 0, 1)
    for pair, expected, outside in (((low, high), 0.85, 0), ((far, high), -1.65, 1)):
        for runs in (pair, pair[::-1]):
            params, read = calibration_record.read_runs(calibration_file(tmp_path / "tt.txt", runs))
            row = calibration_record.summary("tt", params, read)
            assert row["residual_worst_mv"] == pytest.approx(expected)
            assert row["residual_outside_budget"] == outside
    assert "outside" in calibration_record.line(row)


def test_err_upper_bound():
    # no error in 2000 calibrations bounds the rate near 3 / 2000
    assert calibration_record.err_upper(0, 2000) == pytest.approx(0.0015, rel=0.01)
    assert calibration_record.err_upper(0, 200) > calibration_record.ERR_BUDGET
    assert calibration_record.err_upper(10, 2000) > 10 / 2000
    with pytest.raises(records.RecordError):
        calibration_record.err_upper(3, 2)


def test_calibration_file_missing_or_garbled_fails(tmp_path):
    good = [(0, 0, 2.65, 36, 0, 1)]
    with pytest.raises(records.RecordError, match="params"):
        calibration_record.read_runs(calibration_file(tmp_path / "a.txt", good, params=None))
    with pytest.raises(records.RecordError, match="params"):
        calibration_record.read_runs(calibration_file(tmp_path / "b.txt", good, params=PARAMS + "\n" + PARAMS))
    with pytest.raises(records.RecordError, match="out of range"):
        calibration_record.read_runs(calibration_file(tmp_path / "c.txt", [(0, 0, 2.65, 36, 2, 1)]))
    with pytest.raises(records.RecordError, match="no runs"):
        calibration_record.read_runs(calibration_file(tmp_path / "d.txt", []))
    path = calibration_file(tmp_path / "e.txt", good)
    path.write_text(path.read_text() + "run 0 1 2.65 36 0\n")
    with pytest.raises(records.RecordError, match="cannot read"):
        calibration_record.read_runs(path)
    with pytest.raises(records.RecordError, match="cannot read"):
        calibration_record.read_runs(tmp_path / "none.txt")
    params, runs = calibration_record.read_runs(calibration_file(tmp_path / "f.txt", good))
    with pytest.raises(records.RecordError, match="expected 2000"):
        calibration_record.summary("tt", params, runs, expected=2000)


def test_values_path_shown_from_its_build_folder():
    assert offset_trim.shown("/tmp/run/build/signoff/flotac/spec/trim") == "build/signoff/flotac/spec/trim"
    assert offset_trim.shown("trim") == "trim"
