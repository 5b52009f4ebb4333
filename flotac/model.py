"""Real-number model of the channel against its transistors at one corner.

Block runs at the corner give every parameter of the model; the model finds its own threshold for
2 fC; then the model and the transistor channel are timed at 4, 8 and 30 fC at that code.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from flotac import search as rule
from flotac.trim import BenchError, Session, Trim, code_bits, parse_value, read_table

ROOT = Path(__file__).resolve().parent.parent
FRONTEND_DECK = ROOT / "benches" / "model_frontend.sp"
DISC_DECK = ROOT / "benches" / "model_disc.sp"
CHANNEL_DECK = ROOT / "benches" / "model_channel.sp"
FRONTEND = ROOT / "spice" / "flotac_frontend.spice"
CHANNEL = ROOT / "spice" / "flotac_channel.spice"
MODEL_SOURCES = ("flotac_frontend_model.sv", "flotac_dac_model.sv", "flotac_disc_model.sv",
                 "flotac_channel_model.sv", "bench/flotac_model_tb.sv")
CELLS = ("flotac_bias", "flotac_tia", "flotac_sf", "flotac_baseline", "flotac_disc", "flotac_dac",
         "flotac_drv", "sky130_fd_sc_hd__buf_2")
FE_OUT = "v(xfrontend.fe_out)"
O1 = "v(xfrontend.xdisc.o1p, xfrontend.xdisc.o1n)"

# sensor pulse, and when it starts in every transient (each starts settled, from its operating point)
SENSOR_NS = 1.2
HIT_NS = 0.1
FIT_CHARGE_FC = 4.0
FIT_STOP_NS = HIT_NS + 5.0
THRESHOLD_CHARGE_FC = 2.0
CHARGES_FC = (4.0, 8.0, 30.0)
CODE_QUIET = 127

# rising-edge levels (fractions of the peak) whose crossing times the front end's fit matches;
# a 2 fC threshold lies between 3 % and 30 % of the timed pulses
FIT_LEVELS = (0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9,
              0.95)
FALL_WEIGHT = 1.0 / 3.0

# discriminator: dc trips at the untrimmed code and at one near the codes where the channel is
# timed (49 to 57 over the corners), for the offset and the DAC step
CODE_UNTRIMMED = 32
CODE_STEP = 56
TRIP_WINDOW_MV = 40.0
TRIP_GUESS_MV = 6.0
TRIP_RESOLUTION_MV = 2e-3
SOURCE_OHM = 100.0

# the comparator's law is fitted on the front end's own pulses (from its fit) of the timed
# charges, from the quiet level, at the code where the channel is timed: the law's area grows by
# about 2.4 % a step of threshold at every corner, which moves a 4 fC arrival by about 12 ps, so
# the fit is repeated at the code where the model's threshold for 2 fC, with the area grown that
# way, comes back to the code of the law; when it falls between two codes, the law is fitted on
# the pulses of both
LAW_CHARGES_FC = CHARGES_FC
AREA_PER_CODE = 0.024
PULSE_SAMPLE_NS = 0.02
PULSE_TAIL_NS = 3.0
LAW_PASSES = 3
# in cal mode the comparator decides the small overdrives of the search and the verify; while eq
# is high it holds a state of its own (set by the stages after the shorted first stage), so the
# law is the time after eq falls to leave that state for these overdrives the other way; an
# overdrive that already flips the state during eq (0.5 mV at tt) or is not decided by the end of
# the run (0.1 mV at ss_cold) is left out, and two must remain; a run starts from its operating
# point with eq high, so the state held in eq is the operating point's and eq need not stay high long
CAL_OVERDRIVES_MV = (0.1, 0.15, 0.25, 0.5)
CAL_EQ_NS = 1.0
CAL_STOP_NS = CAL_EQ_NS + 95.0

# Newton fails from ngspice's own first guess on the comparator, so every operating point needs
# gmin stepping; one such point of the front end gives .nodeset guesses to every deck, from which
# Newton converges in a few tens of iterations: the inner nodes of the comparator (but those that
# cal and eq switch: the cal capacitor's plates, the inverted cal and eq) and of the
# transimpedance, the comparator's ports to the dac and its output
FRONT_END = "xfrontend."
SWITCHED = ("capn", "capp", "cal_b", "eq_b")
DISC_PORTS = ("rs_top", "rs_bot", "rr_top", "rr_bot")

# a starting law near the circuit's, used only to find the code of the first fit
LAW_START = {"delay_ns": 1.0, "area_mv_ns": 15.0}

REAL_PARAMETERS = ("FE_GAIN_MV_FC", "FE_TAU1_NS", "FE_TAU2_NS", "FE_ZETA", "FE_DELAY_NS",
                   "FE_NOISE_UV", "BL_TAU_NS", "DISC_OFFSET_MV", "DISC_DELAY_NS",
                   "DISC_AREA_MV_NS", "CAL_AREA_MV_NS", "CAL_NOISE_UV",
                   "CAL_TAU_NS", "DAC_LSB_MV")
INT_PARAMETERS = ("TRIP_CODE", "THR_2FC")
MEANINGS = {
    "FE_GAIN_MV_FC": "peak at fe_out per fC",
    "FE_TAU1_NS": "the transimpedance's real pole",
    "FE_TAU2_NS": "the loop's pair: one over its natural frequency",
    "FE_ZETA": "the loop's pair: damping",
    "FE_DELAY_NS": "dead time from the sensor to fe_out",
    "FE_NOISE_UV": "fe_out noise, 1 kHz to 10 GHz, rms",
    "BL_TAU_NS": "baseline low-pass",
    "DISC_OFFSET_MV": "trip at code 32 referred to fe_out, against bl",
    "DISC_DELAY_NS": "delay to comp at large overdrive",
    "DISC_AREA_MV_NS": "overdrive-time area the comparator needs to fire",
    "CAL_AREA_MV_NS": "cal mode: overdrive-time area after eq falls",
    "CAL_NOISE_UV": "cal-mode decision noise, whole band, input referred",
    "CAL_TAU_NS": "correlation time of that noise",
    "DAC_LSB_MV": "DAC step referred to fe_out",
    "TRIP_CODE": "noiseless dc search's c0",
    "THR_2FC": "largest step count at which the model's 2 fC hit fires",
}


def read_columns(path, scale, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) whose scale is scale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise BenchError(f"data file {path}: {error}") from None
    if not header or header[0] != scale:
        raise BenchError(f"data file {path} has no {scale} column first")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise BenchError(f"data file {path} is garbled")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"data file {path} lacks {missing}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"data file {path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in [scale] + list(names)}


def first_crossing(t, y, level, rising=True, after=None):
    """Time at which y first crosses level in the given direction (after t = after), or None."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if after is not None:
        keep = t >= after
        t, y = t[keep], y[keep]
    if len(t) < 2:
        return None
    if rising:
        found = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        found = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    if len(found) == 0:
        return None
    i = found[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def poles(tau1_ns, tau2_ns, zeta):
    """Poles in 1/ns of the front end: a real one at tau1_ns and a pair of natural time constant
    tau2_ns and damping zeta; coincident poles are moved 1e-4 apart."""
    found = [complex(-1.0 / tau1_ns)]
    if abs(zeta - 1.0) < 1e-4:
        zeta = 1.0 + 1e-4
    if zeta < 1.0:
        found += [complex(-zeta, np.sqrt(1.0 - zeta * zeta)) / tau2_ns,
                  complex(-zeta, -np.sqrt(1.0 - zeta * zeta)) / tau2_ns]
    else:
        found += [complex(-zeta + np.sqrt(zeta * zeta - 1.0)) / tau2_ns,
                  complex(-zeta - np.sqrt(zeta * zeta - 1.0)) / tau2_ns]
    for k in range(1, len(found)):
        for j in range(k):
            if abs(found[k] - found[j]) < 1e-4 * abs(found[j]):
                found[k] *= 1.0 + 2e-4
    return found


def ramp_response(t, pole_list):
    """Response of unit-gain poles (1/ns, complex ones in pairs) to a unit ramp from t = 0."""
    t = np.asarray(t, float)
    after = np.clip(t, 0.0, None)
    y = after + sum(1.0 / pole for pole in pole_list) + 0j
    for k, pole in enumerate(pole_list):
        weight = -1.0 / pole
        for j, other in enumerate(pole_list):
            if j != k:
                weight *= -other / (pole - other)
        y = y + weight * np.exp(pole * after)
    return np.where(t > 0.0, y.real, 0.0)


def triangle_response(t, pole_list):
    """Response of the poles to the sensor's triangle of unit area starting at t = 0."""
    slope = 4.0 / SENSOR_NS ** 2
    return slope * (ramp_response(t, pole_list) - 2.0 * ramp_response(t - 0.5 * SENSOR_NS, pole_list)
                    + ramp_response(t - SENSOR_NS, pole_list))


def pulse_model(t, charge_fc, gain_mv_fc, delay_ns, tau1_ns, tau2_ns, zeta):
    """fe_out above its level in mV for a hit at t = 0: peak gain_mv_fc per fC."""
    pole_list = poles(tau1_ns, tau2_ns, zeta)
    span = SENSOR_NS + 5.0 * (tau1_ns + tau2_ns / min(zeta, 1.0))
    coarse = np.arange(0.0, span, 0.02)
    top = coarse[np.argmax(triangle_response(coarse, pole_list))]
    unit = triangle_response(np.arange(top - 0.02, top + 0.02, 0.0005), pole_list).max()
    return gain_mv_fc * charge_fc * triangle_response(np.asarray(t, float) - delay_ns, pole_list) / unit


def pulse_shape(fit):
    """The front end's pulse from the fit, sampled from the hit, as a fraction of its peak."""
    t = np.arange(0.0, SENSOR_NS + 10.0, PULSE_SAMPLE_NS)
    pulse = pulse_model(t, 1.0, 1.0, fit["delay_ns"], fit["tau1_ns"], fit["tau2_ns"], fit["zeta"])
    return t, pulse / pulse.max()


def edge_times(t, y, peak):
    """Crossing times of the rising edge at FIT_LEVELS of peak, and of the fall through half."""
    top = int(np.argmax(y))
    times = [first_crossing(t[:top + 1], y[:top + 1], level * peak) for level in FIT_LEVELS]
    fall = first_crossing(t[top:], y[top:], 0.5 * peak, rising=False)
    if any(when is None for when in times) or fall is None:
        return None
    return np.array(times), fall


def fit_front_end(t_ns, fe_mv, charge_fc, start_ns):
    """Gain, dead time, real pole and the loop's pair (natural time constant and damping) of the
    front end from one hit starting at start_ns, matched at the rising edge's crossing times, the
    peak and the fall through half."""
    t = np.asarray(t_ns, float) - start_ns
    fe = np.asarray(fe_mv, float)
    if len(t) < 10 or t[0] > 0.0:
        raise BenchError("the hit's waveform does not start before the hit")
    fe = fe - np.interp(0.0, t, fe)
    keep = t >= 0.0
    t, fe = t[keep], fe[keep]
    peak = fe.max()
    if not peak > -fe.min():
        raise BenchError("the front end shows no positive pulse")
    edges = edge_times(t, fe, peak)
    if edges is None:
        raise BenchError("the front end's pulse does not rise and fall through half within the run")
    rise, fall = edges
    grid = np.arange(0.0, t[-1], 0.005)

    def residuals(p):
        model = pulse_model(grid, charge_fc, *p)
        found = edge_times(grid, model, model.max())
        if found is None:
            return np.full(len(FIT_LEVELS) + 2, 1e3)
        return np.concatenate([(found[0] - rise) * 1e3, [(found[1] - fall) * 1e3 * FALL_WEIGHT,
                                                         (model.max() / peak - 1.0) * 1e3]])

    # dead time, real pole, the pair's natural time constant and damping
    guesses = ([0.1, 2.0, 0.4, 0.6], [0.05, 3.0, 0.3, 0.4], [0.15, 1.0, 0.5, 1.2])
    best = None
    for guess in guesses:
        result = least_squares(residuals, [peak / charge_fc] + guess,
                               bounds=([0.0, 0.0, 0.01, 0.01, 0.1], [1e3, 2.0, 20.0, 5.0, 5.0]))
        if best is None or result.cost < best.cost:
            best = result
    gain, delay, tau1, tau2, zeta = best.x
    return {"gain_mv_fc": gain, "delay_ns": delay, "tau1_ns": tau1, "tau2_ns": tau2, "zeta": zeta,
            "rise_err_ps": np.abs(best.fun[:len(FIT_LEVELS)]).max(),
            "fall_err_ps": abs(best.fun[len(FIT_LEVELS)]) / FALL_WEIGHT}


def node_levels(path):
    """Node voltages of an operating point written by wrdata (wr_vecnames), by node name; branch
    currents and nodes inside devices (names with #) are left out."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"data file {path}: {error}") from None
    if not names or len(rows) != 1 or len(rows[0]) != len(names):
        raise BenchError(f"data file {path} is not one operating point")
    try:
        values = np.array(rows[0], dtype=float)
    except ValueError:
        raise BenchError(f"data file {path} is garbled") from None
    if not np.all(np.isfinite(values)):
        raise BenchError(f"data file {path} holds a value that is not finite")
    return {name: float(value) for name, value in zip(names, values) if "#" not in name and "(" not in name}


def nodeset_lines(levels, front_end, dout, cells):
    """.nodeset lines from the front-end deck's node voltages for a deck that names the front end's
    instance front_end (with its dot, or empty) and the comparator's output dout: the inner nodes of
    these cells but SWITCHED, the comparator's DISC_PORTS and its output."""
    lines = []
    for cell in cells:
        found = [name for name in sorted(levels)
                 if name.startswith(FRONT_END + cell) and name.rsplit(".", 1)[-1] not in SWITCHED]
        if not found:
            raise BenchError(f"the operating point holds no node under {FRONT_END + cell}")
        lines += [f".nodeset v({front_end}{name[len(FRONT_END):]})={levels[name]:.9g}" for name in found]
    for name, into in [(FRONT_END + port, front_end + port) for port in DISC_PORTS] + [("dout", dout)]:
        if name not in levels:
            raise BenchError(f"the operating point holds no node {name}")
        lines.append(f".nodeset v({into})={levels[name]:.9g}")
    return "\n".join(lines)


def pole_time_constant(frequency, magnitude):
    """Time constant in ns of a low-pass from its response: the first fall to 1/sqrt(2) of the
    value at the lowest frequency."""
    frequency = np.asarray(frequency, float)
    ratio = np.asarray(magnitude, float) / magnitude[0]
    below = np.nonzero(ratio < 1.0 / np.sqrt(2.0))[0]
    if not magnitude[0] > 0.0 or len(below) == 0 or below[0] == 0:
        raise BenchError("no -3 dB point in the response")
    i = below[0]
    x0, x1 = np.log(frequency[i - 1]), np.log(frequency[i])
    y0, y1 = np.log(ratio[i - 1]), np.log(ratio[i])
    corner = np.exp(x0 + (np.log(1.0 / np.sqrt(2.0)) - y0) * (x1 - x0) / (y1 - y0))
    return 1e9 / (2.0 * np.pi * corner)


def correlation_time(frequency, density):
    """Lag in ns at which the autocorrelation of noise of this spectral density (per root hertz)
    first falls to 1/e of its value at zero."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 4 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise BenchError("noise spectrum is garbled")
    decades = np.log10(frequency[-1] / frequency[0])
    dense = np.geomspace(frequency[0], frequency[-1], int(2000 * decades) + 1)
    power = np.exp(np.interp(np.log(dense), np.log(frequency), np.log(density ** 2)))
    lags = np.geomspace(0.01, 1e5, 500)
    weights = np.gradient(dense) * power
    correlation = np.cos(2e-9 * np.pi * np.outer(lags, dense)) @ weights / weights.sum()
    below = np.nonzero(correlation < np.exp(-1.0))[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the noise's autocorrelation does not fall to 1/e within the lags")
    i = below[0]
    return float(np.exp(np.interp(np.exp(-1.0), [correlation[i], correlation[i - 1]],
                                  [np.log(lags[i]), np.log(lags[i - 1])])))


def decision_time(t_ns, overdrive_mv, area_mv_ns):
    """Time at which the overdrive's integral since it last turned positive reaches area_mv_ns,
    the overdrive taken as linear between samples (the discriminator model's law), or None."""
    area = 0.0
    for i in range(len(t_ns) - 1):
        t0, t1 = t_ns[i], t_ns[i + 1]
        a, b = overdrive_mv[i], overdrive_mv[i + 1]
        if a <= 0.0 and b <= 0.0:
            area = 0.0
            continue
        if a <= 0.0:
            area = 0.0
            t0 = t0 + (t1 - t0) * (-a) / (b - a)
            a = 0.0
        stop = t0 + (t1 - t0) * a / (a - b) if b < 0.0 else t1
        end = max(b, 0.0)
        span = stop - t0
        piece = 0.5 * (a + end) * span
        if area + piece < area_mv_ns:
            area = 0.0 if b < 0.0 else area + piece
            continue
        remaining = area_mv_ns - area
        quadratic = (end - a) / (2.0 * span) if span > 0.0 else 0.0
        return t0 + 2.0 * remaining / (a + np.sqrt(max(a * a + 4.0 * quadratic * remaining, 0.0)))
    return None


def fit_comparator(runs):
    """Delay at large overdrive and the area of the integral law from step runs, each
    (t_ns, overdrive_mv, comp_rise_ns); the area minimises the rms of the residuals."""
    if len(runs) < 2:
        raise BenchError("the comparator's fit needs two step runs at least")

    def residuals(area):
        times = [decision_time(t, overdrive, area) for t, overdrive, _ in runs]
        if any(when is None for when in times):
            return None
        return np.array([rise - when for (_, _, rise), when in zip(runs, times)])

    def spread(log_area):
        found = residuals(np.exp(log_area))
        return 1e3 if found is None else float(np.std(found))

    grid = np.linspace(np.log(0.01), np.log(500.0), 60)
    costs = [spread(x) for x in grid]
    i = int(np.argmin(costs))
    low, high = grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]
    best = minimize_scalar(spread, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    area = float(np.exp(best.x))
    found = residuals(area)
    if found is None:
        raise BenchError("the comparator's fit leaves a step that does not fire")
    delay = float(found.mean())
    if delay <= 0.0:
        raise BenchError("the comparator's fit gives no positive delay")
    return {"delay_ns": delay, "area_mv_ns": area, "err_ps": float(np.abs(found - delay).max() * 1e3)}


def fit_cal_law(overdrives_mv, decisions_ns, delay_ns):
    """Area of the law t = delay_ns + area / overdrive for steps held from t = 0, by least squares
    (the delay is the comparator's own, from the fit without the cal capacitor)."""
    overdrive = np.asarray(overdrives_mv, dtype=float)
    decision = np.asarray(decisions_ns, dtype=float)
    if len(overdrive) < 2 or len(overdrive) != len(decision):
        raise BenchError("the cal-mode law needs two steps at least")
    if np.any(overdrive <= 0.0) or not np.all(np.isfinite(decision)) or not delay_ns >= 0.0:
        raise BenchError("the cal-mode steps need positive overdrives, decision times and a delay")
    inverse = 1.0 / overdrive
    late = decision - delay_ns
    area = float(np.dot(inverse, late) / np.dot(inverse, inverse))
    if area <= 0.0 or np.polyfit(inverse, decision, 1)[0] <= 0.0:
        raise BenchError("the cal-mode decision time does not fall with overdrive")
    residual = late - area * inverse
    return {"area_mv_ns": area, "err_ps": float(np.abs(residual).max() * 1e3)}


def trip_by_bisection(fires, low_mv, high_mv, resolution_mv):
    """The input at which fires(input) turns true, between low_mv (false) and high_mv (true)."""
    if fires(low_mv) or not fires(high_mv):
        raise BenchError(f"no single trip between {low_mv:.2f} and {high_mv:.2f} mV")
    while high_mv - low_mv > resolution_mv:
        middle = 0.5 * (low_mv + high_mv)
        if fires(middle):
            high_mv = middle
        else:
            low_mv = middle
    return 0.5 * (low_mv + high_mv)


def largest_firing(fired):
    """The largest step count at which the hit fired, given {count: fired}; counts from 0 on."""
    if not fired or sorted(fired) != list(range(len(fired))):
        raise BenchError("the threshold sweep is incomplete")
    firing = [count for count, result in fired.items() if result]
    if not firing:
        raise BenchError("the 2 fC hit does not fire at the trip itself")
    if max(firing) == len(fired) - 1:
        raise BenchError("the 2 fC hit still fires at the last count of the sweep")
    return max(firing)


def parse_sweep(text):
    fired = {}
    for line in text.splitlines():
        match = re.match(r"^fires (\d+) ([01])\s*$", line.strip())
        if match:
            fired[int(match.group(1))] = match.group(2) == "1"
    return fired


def parse_toa(text):
    found = [line.split()[1] for line in text.splitlines() if line.startswith("toa_ns ")]
    if len(found) != 1:
        raise BenchError(f"expected one time of arrival from the model, found {len(found)}")
    if found[0] == "none":
        raise BenchError("the model's hit did not fire")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the model's time of arrival is not a number: {found[0]!r}") from None
    return value


def params_text(params, first_line):
    lines = [first_line, "`timescale 1ns / 1ps", "package flotac_model_params;"]
    for name in REAL_PARAMETERS:
        value = float(params[name])
        if not np.isfinite(value):
            raise BenchError(f"parameter {name} is not finite")
        lines.append(f"    localparam real {name} = {value:.6g};".ljust(48) + f"// {MEANINGS[name]}")
    for name in INT_PARAMETERS:
        lines.append(f"    localparam int {name} = {int(params[name])};".ljust(48) + f"// {MEANINGS[name]}")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


def largest_difference(transistor, model):
    """Largest |model - transistor| in ps over the charges both hold."""
    if sorted(transistor) != sorted(model) or not transistor:
        raise BenchError("the model and the transistors were not timed at the same charges")
    return max(abs(model[q] - transistor[q]) for q in transistor) * 1e3


def triangle_pwl(charge_fc, start_ns):
    peak = 2.0 * charge_fc * 1e-15 / (SENSOR_NS * 1e-9)
    return (f"alter @isens[pwl] = [ 0 0 {start_ns}n 0 {start_ns + 0.5 * SENSOR_NS}n {peak} "
            f"{start_ns + SENSOR_NS}n 0 ]")


def pwl_command(source, times_ns, values):
    """alter of a source's pwl; ngspice drops a command line of about 10,000 characters or more
    without a word, so a long one is refused here."""
    points = " ".join(f"{t:.4f}n {v:.9f}" for t, v in zip(times_ns, values))
    command = f"alter @{source}[pwl] = [ {points} ]"
    if len(command) > 8000:
        raise BenchError(f"the waveform for {source} has too many points for one command")
    return command


def code_commands(code, vdd):
    return [f"alter vd{bit} dc = {level * vdd}" for bit, level in zip(reversed(range(7)), code_bits(code))]


def write_deck(template, path, replacements):
    text = template.read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z]+@", text):
        raise BenchError(f"deck {path.name} keeps a placeholder")
    path.write_text(text)


class Bench:
    def __init__(self, workdir, header, netlist, vdd, cdet):
        self.workdir = workdir
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cdet = cdet
        self.levels = None

    def frontend(self):
        deck = self.workdir / "model_frontend.sp"
        replacements = {"HEADER": self.header, "NETLIST": self.netlist, "FRONTEND": FRONTEND,
                        "CDET": self.cdet, "NODESET": ""}
        write_deck(FRONTEND_DECK, deck, replacements)
        self.levels = self.first_levels(deck)
        guesses = self.nodesets(FRONT_END, "dout", ("xdisc.", "xtia."))
        write_deck(FRONTEND_DECK, deck, dict(replacements, NODESET=guesses))
        with open(self.workdir / "model_frontend.log", "w") as log:
            session = Session(deck, self.workdir, log)
            try:
                return self.frontend_runs(session)
            finally:
                session.close()

    def first_levels(self, deck):
        """Node voltages of the front end at the quiet code, by gmin stepping from the start."""
        with open(self.workdir / "model_nodeset.log", "w") as log:
            session = Session(deck, self.workdir, log)
            try:
                session.run(code_commands(CODE_QUIET, self.vdd)
                            + ["option noopiter", "op", "wrdata first_op.txt all", "destroy all"])
            finally:
                session.close()
        return node_levels(self.workdir / "first_op.txt")

    def nodesets(self, front_end, dout, cells):
        if self.levels is None:
            raise BenchError("no operating point of the front end to start from")
        return nodeset_lines(self.levels, front_end, dout, cells)

    def frontend_runs(self, session):
        trim = Trim(session, self.vdd, self.workdir)
        found = {}

        # noiseless dc search by the calibration rule
        calibration = rule.search(trim.fires)
        if calibration.err:
            raise BenchError(f"the dc search flags an error (trip at code {calibration.trip})")
        found["trip_code"] = calibration.trip

        # quiescent level, comparator quiet
        trim.set_code(CODE_QUIET, cal=False)
        levels = trim.op([FE_OUT, "v(bl)"])
        found["level_v"] = levels[FE_OUT]

        # baseline pole
        session.run(["ac dec 20 10k 1g", f"let bl_gain = mag(v(bl) / {FE_OUT})",
                     "wrdata bl_pole.txt bl_gain", "destroy all"])
        table = read_columns(self.workdir / "bl_pole.txt", "frequency", ["bl_gain"])
        found["bl_tau_ns"] = pole_time_constant(table["frequency"], table["bl_gain"])

        # noise at fe_out
        found["noise_fe_uv"] = self.noise(session, FE_OUT, "noise_fe") * 1e6

        # first stage's flat-band gain, then its cal-mode noise referred to its input at the trip
        session.run(code_commands(found["trip_code"], self.vdd))
        text = session.run(["ac lin 1 1meg 1meg",
                            "let gain_first = mag(v(xfrontend.xdisc.o1p) - v(xfrontend.xdisc.o1n))"
                            " / mag(v(xfrontend.rs_bot) - v(xfrontend.rr_bot))",
                            'echo "@value gain_first $&gain_first"', "destroy all"])
        gain_first = parse_value(text, "gain_first")
        session.run([f"alter vcal dc = {self.vdd}"])
        noise_o1 = self.noise(session, O1, "noise_cal")
        session.run(["alter vcal dc = 0"])
        found["gain_first"] = gain_first
        found["noise_cal_uv"] = noise_o1 / gain_first * 1e6
        spectrum = read_columns(self.workdir / "noise_cal.txt", "frequency", ["onoise_spectrum"])
        found["cal_tau_ns"] = correlation_time(spectrum["frequency"], spectrum["onoise_spectrum"])

        # a small hit, comparator quiet, for the response
        session.run(code_commands(CODE_QUIET, self.vdd) + [triangle_pwl(FIT_CHARGE_FC, HIT_NS)])
        session.run([f"tran 10p {FIT_STOP_NS}n 0 10p", f"wrdata fit.txt {FE_OUT}", "destroy all",
                     "alter @isens[pwl] = [ 0 0 1 0 ]"])
        table = read_table(self.workdir / "fit.txt", ["time", FE_OUT])
        found["fit"] = fit_front_end(table["time"] * 1e9, table[FE_OUT] * 1e3, FIT_CHARGE_FC, HIT_NS)
        return found

    def noise(self, session, output, name):
        """Output noise, 1 kHz to 10 GHz, in V rms; its spectral density goes to NAME.txt. KLU
        breaks .noise, so this one runs on the sparse solver."""
        text = session.run(["option sparse", f"noise {output} isens dec 20 1k 10g",
                            'echo "@value onoise_total $&onoise_total"', "setplot noise1",
                            f"wrdata {name}.txt onoise_spectrum", "destroy all", "option klu"])
        return parse_value(text, "onoise_total")

    def disc(self, level_v):
        deck = self.workdir / "model_disc.sp"
        write_deck(DISC_DECK, deck, {"HEADER": self.header, "NETLIST": self.netlist,
                                     "LEVEL": f"{level_v:.6f}", "RSOURCE": SOURCE_OHM,
                                     "NODESET": self.nodesets("", "dout", ("xdisc.",))})
        return Discriminator(Session(deck, self.workdir, open(self.workdir / "model_disc.log", "w")),
                             self.workdir, self.vdd, level_v)

    def channel(self, code, stops_ns):
        deck = self.workdir / "model_channel.sp"
        write_deck(CHANNEL_DECK, deck, {"HEADER": self.header, "NETLIST": self.netlist,
                                        "CHANNEL": CHANNEL, "CDET": self.cdet,
                                        "NODESET": self.nodesets("xchannel." + FRONT_END, "xchannel.dout",
                                                                 ("xdisc.", "xtia."))})
        half = 0.5 * self.vdd
        arrivals = {}
        with open(self.workdir / "model_channel.log", "w") as log:
            session = Session(deck, self.workdir, log)
            try:
                session.run(code_commands(code, self.vdd))
                for charge, stop in zip(CHARGES_FC, stops_ns):
                    name = f"channel_{charge:g}fc.txt"
                    text = session.run([triangle_pwl(charge, HIT_NS), f"stop when v(comp) gt {half}",
                                        f"tran 10p {stop:.3f}n 0 10p",
                                        f"wrdata {name} v(comp) v(xchannel.xfrontend.fe_out)",
                                        "destroy all", "delete all"])
                    if "transient op" in text.lower():
                        raise BenchError("the channel's operating point failed")
                    table = read_table(self.workdir / name, ["time", "v(comp)"])
                    t = table["time"] * 1e9
                    rise = first_crossing(t, table["v(comp)"], half, after=HIT_NS)
                    if rise is None or table["v(comp)"][0] > half:
                        raise BenchError(f"the channel does not fire at {charge} fC")
                    arrivals[charge] = rise - HIT_NS
            finally:
                session.close()
        return arrivals


class Discriminator:
    """The discriminator with its DAC, bias and kit buffer in one ngspice session, sig from a bench
    source through a resistor and bl through the baseline from the front end's level."""

    def __init__(self, session, workdir, vdd, level_v):
        self.session = session
        self.workdir = workdir
        self.vdd = vdd
        self.level_v = level_v
        self.bl_v = level_v
        self.runs = 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.session.close()
        self.session.log.close()

    def fires(self, mv):
        volts = self.level_v + mv * 1e-3
        text = self.session.run([f"alter vsig dc = {volts:.9f}", "op", 'echo "@value comp $&v(comp)"',
                                 'echo "@value bl $&v(bl)"'])
        self.bl_v = parse_value(text, "bl")
        return parse_value(text, "comp") > 0.5 * self.vdd

    def trip(self, code, low_mv, high_mv):
        """Trip at this code as sig against bl (bl sits at the source's level but for leakage)."""
        self.session.run(code_commands(code, self.vdd))
        source_mv = trip_by_bisection(self.fires, low_mv, high_mv, TRIP_RESOLUTION_MV)
        return source_mv + (self.level_v - self.bl_v) * 1e3

    def trips(self):
        """Offset at code 32 and the step from there to CODE_STEP."""
        untrimmed = self.trip(CODE_UNTRIMMED, -TRIP_WINDOW_MV, TRIP_WINDOW_MV)
        guess = untrimmed + (CODE_STEP - CODE_UNTRIMMED) * 0.5
        try:
            stepped = self.trip(CODE_STEP, guess - TRIP_GUESS_MV, guess + TRIP_GUESS_MV)
        except BenchError:
            stepped = self.trip(CODE_STEP, -TRIP_WINDOW_MV, TRIP_WINDOW_MV)
        return untrimmed, (stepped - untrimmed) / (CODE_STEP - CODE_UNTRIMMED)

    def cal_steps(self, offset_mv):
        """Cal-mode law at code 32: the comparator's state while eq is high at the trip itself,
        then the time after eq falls to leave that state for CAL_OVERDRIVES_MV the other way."""
        self.session.run(code_commands(CODE_UNTRIMMED, self.vdd)
                         + [f"alter vcal dc = {self.vdd}", f"alter veq dc = {self.vdd}",
                            f"alter @veq[pwl] = [ 0 {self.vdd} {CAL_EQ_NS * 1e-9:.4e} {self.vdd} "
                            f"{(CAL_EQ_NS + 0.2) * 1e-9:.4e} 0 ]"])
        held = self.cal_state(offset_mv)
        sense = -1.0 if held else 1.0
        overdrives, times = [], []
        for overdrive in CAL_OVERDRIVES_MV:
            # a state other than the held one at the operating point is a flip during eq
            if self.cal_state(offset_mv + sense * overdrive) != held:
                continue
            t, comp = self.cal_run(offset_mv + sense * overdrive, held)
            during = comp[t <= CAL_EQ_NS] > 0.5 * self.vdd
            leave = first_crossing(t, comp, 0.5 * self.vdd, rising=not held, after=CAL_EQ_NS)
            if np.all(during == held) and leave is not None:
                overdrives.append(overdrive)
                times.append(leave - CAL_EQ_NS - 0.1)
        if len(times) < 2:
            raise BenchError(f"cal mode: fewer than two of {CAL_OVERDRIVES_MV} mV leave the state held "
                             f"in eq ({int(held)}) after eq falls")
        self.session.run(["alter vcal dc = 0", "alter veq dc = 0", "alter @veq[pwl] = [ 0 0 1 0 ]",
                          f"alter vsig dc = {self.level_v:.9f}",
                          f"alter @vsig[pwl] = [ 0 {self.level_v:.9f} 1 {self.level_v:.9f} ]"])
        return {"overdrives_mv": overdrives, "times_ns": times, "held": int(held)}

    def cal_volts(self, difference_mv):
        return self.level_v + difference_mv * 1e-3 - (self.level_v - self.bl_v)

    def cal_state(self, difference_mv):
        """Whether comp is high at the operating point in cal mode, eq high, sig difference_mv above bl."""
        text = self.session.run([f"alter vsig dc = {self.cal_volts(difference_mv):.9f}", "op",
                                 'echo "@value comp $&v(comp)"'])
        return parse_value(text, "comp") > 0.5 * self.vdd

    def cal_run(self, difference_mv, held):
        """comp in cal mode with sig held difference_mv above bl, eq high until CAL_EQ_NS; the run
        stops at the first point past the threshold away from the held state, or at CAL_STOP_NS."""
        self.runs += 1
        name = f"cal{self.runs}.txt"
        volts = self.cal_volts(difference_mv)
        leaving = f"v(comp) {'lt' if held else 'gt'} {0.5 * self.vdd}"
        self.session.run([f"alter vsig dc = {volts:.9f}", f"alter @vsig[pwl] = [ 0 {volts:.9f} 1 {volts:.9f} ]",
                          f"stop when {leaving}", f"tran 0.1n {CAL_STOP_NS}n", f"wrdata {name} v(comp)",
                          "destroy all", "delete all"])
        table = read_table(self.workdir / name, ["time", "v(comp)"])
        return table["time"] * 1e9, table["v(comp)"]

    def pulses(self, fit, code, threshold_mv):
        """The front end's pulses of LAW_CHARGES_FC at this code, whose threshold is threshold_mv
        above the quiet level, as (t_ns, overdrive_mv, comp_rise_ns). The overdrive is taken at
        sig against bl's level before the pulse, because the model's baseline does not carry the
        discriminator's kick. A run stops at comp's rise, which the law's decisions precede by its
        delay."""
        half = 0.5 * self.vdd
        t_pulse, shape = pulse_shape(fit)
        self.session.run(code_commands(code, self.vdd))
        runs = []
        for charge in LAW_CHARGES_FC:
            self.runs += 1
            name = f"pulse{self.runs}.txt"
            height = fit["gain_mv_fc"] * charge
            if height <= threshold_mv:
                raise BenchError(f"a {charge} fC pulse does not reach the threshold at code {code}")
            top = int(np.argmax(shape))
            cross = np.interp(threshold_mv / height, shape[:top + 1], t_pulse[:top + 1])
            stop = HIT_NS + cross + PULSE_TAIL_NS
            keep = t_pulse <= stop - HIT_NS
            points = self.level_v + height * 1e-3 * shape[keep]
            pwl = pwl_command("vsig", [0.0] + list(HIT_NS + t_pulse[keep]), [self.level_v] + list(points))
            self.session.run([f"alter vsig dc = {self.level_v:.9f}", pwl, f"stop when v(comp) gt {half}",
                              f"tran 10p {stop:.3f}n 0 10p", f"wrdata {name} v(sig) v(bl) v(comp)",
                              "destroy all", "delete all"])
            table = read_table(self.workdir / name, ["time", "v(sig)", "v(bl)", "v(comp)"])
            t = table["time"] * 1e9
            overdrive_mv = (table["v(sig)"] - table["v(bl)"][0]) * 1e3 - threshold_mv
            rise = first_crossing(t, table["v(comp)"], half, after=HIT_NS)
            if rise is None or table["v(comp)"][0] > half:
                raise BenchError(f"the {charge} fC pulse does not fire the comparator at code {code}")
            runs.append((t, overdrive_mv, rise))
        return runs


class Model:
    def __init__(self, workdir):
        self.workdir = workdir
        self.binary = workdir / "model.vvp"

    def compile(self, params_path):
        command = ["iverilog", "-g2012", "-o", str(self.binary), str(params_path)]
        command += [str(ROOT / "model" / name) for name in MODEL_SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not self.binary.exists():
            raise BenchError("iverilog: " + (result.stderr.strip() or "no output"))

    def run(self, *plusargs):
        result = subprocess.run(["vvp", "-n", str(self.binary)] + list(plusargs),
                                capture_output=True, text=True, cwd=self.workdir)
        with open(self.workdir / "model_runs.log", "a") as log:
            log.write(" ".join(plusargs) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise BenchError("vvp: " + (result.stdout + result.stderr).strip()[-300:])
        return result.stdout

    def threshold(self, params, path):
        """The model's threshold for 2 fC: the largest step count above the trip at which a 2 fC
        hit fires, with the parameters written to path."""
        path.write_text(params_text(params, "// threshold sweep of flotac/model.py"))
        self.compile(path)
        fired = parse_sweep(self.run(f"+charge={THRESHOLD_CHARGE_FC}", f"+first={params['TRIP_CODE']}"))
        return largest_firing(fired)


def agreeing_code(model, params, law, code, following, sweep):
    """The code between following and code (following first) at which the law of code, its area
    grown by AREA_PER_CODE a step, gives a threshold for 2 fC that comes back to that code; else
    following."""
    step = 1 if code > following else -1
    for candidate in range(following, code, step):
        trial = dict(params, DISC_AREA_MV_NS=law["area_mv_ns"] * (1.0 + AREA_PER_CODE * (candidate - code)))
        if params["TRIP_CODE"] + model.threshold(trial, sweep) == candidate:
            return candidate
    return following


def main():
    started = time.monotonic()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise BenchError(f"netlist lacks {', '.join(missing)}: list them in the bench's cell")
    bench = Bench(workdir, os.environ["SIGNOFF_HEADER"], netlist, float(os.environ["SIGNOFF_VDD"]),
                  os.environ.get("SIGNOFF_CDET", "6e-12"))

    frontend = bench.frontend()
    fit = frontend["fit"]
    print(f"time frontend {time.monotonic() - started:.0f} s")
    params = {
        "FE_GAIN_MV_FC": fit["gain_mv_fc"], "FE_TAU1_NS": fit["tau1_ns"],
        "FE_TAU2_NS": fit["tau2_ns"], "FE_ZETA": fit["zeta"],
        "FE_DELAY_NS": fit["delay_ns"], "FE_NOISE_UV": frontend["noise_fe_uv"],
        "BL_TAU_NS": frontend["bl_tau_ns"], "CAL_NOISE_UV": frontend["noise_cal_uv"],
        "CAL_TAU_NS": frontend["cal_tau_ns"], "TRIP_CODE": frontend["trip_code"],
        "DISC_DELAY_NS": LAW_START["delay_ns"], "DISC_AREA_MV_NS": LAW_START["area_mv_ns"],
        "THR_2FC": 0,
    }

    # the comparator's law at the code where the channel is timed, found with the model
    model = Model(workdir)
    sweep = workdir / "params_sweep.svh"
    with bench.disc(frontend["level_v"]) as disc:
        params["DISC_OFFSET_MV"], params["DAC_LSB_MV"] = disc.trips()
        # the cal-mode steps, fitted with the starting delay until the law's own is known
        cal_steps = disc.cal_steps(params["DISC_OFFSET_MV"])
        params["CAL_AREA_MV_NS"] = fit_cal_law(cal_steps["overdrives_mv"], cal_steps["times_ns"],
                                               params["DISC_DELAY_NS"])["area_mv_ns"]
        threshold = model.threshold(params, sweep)
        runs = {}
        codes = [params["TRIP_CODE"] + threshold]
        while True:
            code = codes[-1]
            if code in codes[:-1]:
                used = sorted(set(codes[-2:]))
            else:
                used = [code]
                runs[code] = disc.pulses(fit, code, params["DISC_OFFSET_MV"]
                                         + (code - CODE_UNTRIMMED) * params["DAC_LSB_MV"])
            law = fit_comparator([run for each in used for run in runs[each]])
            params["DISC_DELAY_NS"], params["DISC_AREA_MV_NS"] = law["delay_ns"], law["area_mv_ns"]
            threshold = model.threshold(params, sweep)
            print(f"law from code {' and '.join(map(str, used))}: delay {law['delay_ns']:.4f} ns, "
                  f"area {law['area_mv_ns']:.3f} mV ns, then thr_2fc {threshold}")
            following = params["TRIP_CODE"] + threshold
            if following == code or len(used) > 1 or len(codes) == LAW_PASSES:
                break
            codes.append(agreeing_code(model, params, law, code, following, sweep))
    cal_law = fit_cal_law(cal_steps["overdrives_mv"], cal_steps["times_ns"], params["DISC_DELAY_NS"])
    params["CAL_AREA_MV_NS"] = cal_law["area_mv_ns"]
    params["THR_2FC"] = threshold
    code = params["TRIP_CODE"] + threshold
    if code > CODE_QUIET:
        raise BenchError(f"the model's threshold for 2 fC puts the code at {code}")
    print(f"time discriminator {time.monotonic() - started:.0f} s")

    # the model's times of arrival at that code with the final package
    final_params = workdir / "params.svh"
    final_params.write_text(params_text(params, f"// flotac/model.py at corner {corner}"))
    model.compile(final_params)
    toa_model = {q: parse_toa(model.run(f"+charge={q}", f"+code={code}")) for q in CHARGES_FC}
    print(f"time model {time.monotonic() - started:.0f} s")

    # the transistor channel at the same code, each run 1.5 ns past the model's arrival
    toa = bench.channel(code, [HIT_NS + toa_model[q] + 1.5 for q in CHARGES_FC])
    print(f"time channel {time.monotonic() - started:.0f} s")

    print("parameters " + " ".join(f"{name}={params[name]:.6g}" for name in REAL_PARAMETERS + INT_PARAMETERS))
    figures = {
        "toa_err_ps": largest_difference(toa, toa_model),
        **{f"toa_{q:g}fc_ns": toa[q] for q in CHARGES_FC},
        **{f"toa_{q:g}fc_model_ns": toa_model[q] for q in CHARGES_FC},
        "gain_mv_fc": fit["gain_mv_fc"], "tau1_ns": fit["tau1_ns"], "tau2_ns": fit["tau2_ns"],
        "zeta": fit["zeta"], "fe_delay_ns": fit["delay_ns"],
        "fit_rise_err_ps": fit["rise_err_ps"], "fit_fall_err_ps": fit["fall_err_ps"],
        "noise_fe_uv": frontend["noise_fe_uv"],
        "bl_tau_ns": frontend["bl_tau_ns"], "offset_mv": params["DISC_OFFSET_MV"],
        "lsb_mv": params["DAC_LSB_MV"], "disc_delay_ns": law["delay_ns"],
        "disc_area_mv_ns": law["area_mv_ns"], "disc_fit_err_ps": law["err_ps"],
        "law_code": float(np.mean(used)),
        "cal_area_mv_ns": cal_law["area_mv_ns"], "cal_fit_err_ps": cal_law["err_ps"],
        "cal_held": cal_steps["held"], "cal_steps": len(cal_steps["times_ns"]),
        "noise_cal_uv": frontend["noise_cal_uv"],
        "cal_tau_ns": frontend["cal_tau_ns"], "trip_code": params["TRIP_CODE"],
        "thr_2fc": params["THR_2FC"], "code": code, "minutes": (time.monotonic() - started) / 60.0,
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"model failed: {error!r}", file=sys.stderr)
        sys.exit(1)
