# FLOTAC timing channel

FLOTAC is one leading-edge timing channel for the 1.3 mm pad of a 50 um thick LGAD in a HEP timing
layer, in SKY130 (sky130A, 1.8 V devices). A cascoded common-source transimpedance amplifier with
resistive feedback turns the sensor's charge on 6 pF of pad and routing into a voltage pulse of about
11.5 mV/fC with a 0.8 ns rise, and a two-stage discriminator compares it with its own 100 ns baseline.
The threshold is set by a 7-bit DAC of 0.5 mV steps on the reference side. At start-up a
successive-approximation search on that DAC finds the code at which the discriminator trips on the
baseline, so the discriminator's own offset is trimmed to within one step, and the threshold pins are
added to that code. The pad driver is enabled only after a calibration that passed its checks.

The main figure is jitter at the 8 fC most probable charge of a minimum-ionising particle. Every jitter
figure here is an estimate: noise integrated by `.noise` divided by the slope at the threshold
crossing.

```
 sensor        +--------------- Rf ----------------+
 i(t) || Cdet  |                                   |
 in ---------->+-> flotac_tia --> flotac_sf -------+-- fe_out --> flotac_disc -- dout --> flotac_drv --> hit_out
                                                   |               ^    ^         |
                                                   +--> flotac_baseline -- bl --+  |         +--> comp
                                                                   flotac_dac --+  |              |
                 flotac_bias: every bias from the bench current                      |              v
                 flotac_cal: clk rst_n comp thr[5:0] -> d[6:0] cal eq done err  <-----+---- (search, verify, enable)
```

## Pins

The channel is one macro with its calibration logic. Pins not listed here (comp, d[6:0], cal, eq)
run between the analog blocks and the logic inside the macro.

| pin | domain | direction | level and use |
|---|---|---|---|
| avdd | analog | supply | 1.7 to 1.9 V; one pad |
| avss | analog | ground | two pads; meets dvss only through the substrate |
| dvdd | digital | supply | 1.7 to 1.9 V for the pad driver, kit cells and logic; one pad |
| dvss | digital | ground | two pads |
| in | analog | input | sensor pad; sits at 0.63 V (frontend, tt, extracted); the sensor's current is drawn out of it |
| ibias | analog | input | 20 uA from the bench into an NMOS diode; every bias follows it |
| clk | digital | input | 40 MHz, CMOS levels of dvdd |
| rst_n | digital | input | asynchronous reset, active low; released at least 2 us after the supplies and ibias |
| thr[5:0] | digital | input | threshold above the calibrated trip, in DAC steps (0 to 63) |
| hit_out | digital | output | pad output, dvdd CMOS, slow-edged; rises on a hit (time of arrival), and a short comparator pulse still gives a full-swing pad pulse; 5 pF load assumed |
| done | digital | output | calibration finished without error; enables hit_out |
| err | digital | output | calibration failed; held until the next reset |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply avdd, dvdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -30 | 27 | 60 | C |
| bench current into ibias | | 20 | | uA |
| clock | | 40 | | MHz |
| sensor capacitance with routing | | 6 (3.4 characterised) | | pF |
| charge a hit | 1 | 8 | 60 | fC |

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -30 C, resistors and capacitors high),
ss_hot (ss, 1.7 V, 60 C, high) and ff_cold (ff, 1.9 V, -30 C, low). The crossings that the
specification's ranges allow (ff at 60 C and 1.7 V; ss at -30 C with passives low; ff at -30 C with
passives high) were run once a block outside CI (doc/notes.md, "Crossings").

## Characteristics

Figures from the CI run of `.ci/run` on a clean clone of c56d73a (2026-12-21), at the locked
corners. "Extracted" means the drawn core (flotac_tia, flotac_sf, flotac_disc) simulated from its
extraction with the other cells as schematics; "model" means the real-number model with parameters
from block runs at the same corner.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | source | bench |
|---|---|---|---|---|---|---|---|
| jitter estimate, 8 fC, 6 pF (ps) | <= 45 | 27.2 | 21.9 | 29.4 | 23.2 | extracted | frontend |
| jitter estimate, 8 fC, 3.4 pF (ps) | stretch <= 25 | 18.8 | 15.4 | 20.1 | 16.1 | extracted | frontend |
| rise time 10-90 %, 8 fC, 6 pF (ns) | <= 1.8 | 0.80 | 0.74 | 0.83 | 0.76 | extracted | frontend |
| gain at fe_out, 6 pF (mV/fC) | near 10 | 11.5 | 11.4 | 11.2 | 11.3 | extracted | frontend |
| gain at fe_out, 3.4 pF (mV/fC) | - | 12.8 | 12.3 | 12.4 | 12.6 | extracted | frontend |
| TIA loop phase margin, 6 / 3.4 pF (deg) | >= 45 | 68.7 / 63.0 | 66.4 / 58.9 | 66.4 / 58.9 | 71.7 / 68.4 | extracted | tia_loop |
| decision noise in cal mode, input-referred (uV rms) | - | 131 | 132 | 143 | 123 | extracted | frontend |
| residual offset after calibration, thr 0, 20 seeds (mV) | -1.5 to 1.5 | 0.02 to 0.47 | 0.05 to 0.48 | 0.05 to 0.55 | 0.04 to 0.41 | extracted | trim |
| offset before calibration, sigma over 20 seeds (mV) | - | 3.00 | 2.94 | 3.02 | 2.97 | extracted | trim |
| calibration, reset release to done (cycles of 40 MHz) | <= 64 | 59 | 59 | 59 | 59 | extracted, logic in d_cosim | channel |
| output pulses for one 8 fC hit / for a 2 fC hit | 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | extracted | channel |
| quiescent power after calibration (mW) | <= 8 at tt | 6.08 | 5.44 | 5.55 | 6.62 | extracted | channel |
| time of arrival, hit to hit_out at the board (ns) | - | 10.84 | 13.35 | 14.62 | 8.03 | extracted | channel |
| fe_out 25 ns after a 60 fC peak (mV) | <= 3 | 0.49 | 0.52 | 0.50 | 0.48 | extracted | recovery |
| output pulses for one 60 fC hit | 1 | 1 | 1 | 1 | 1 | extracted | recovery |
| time of arrival at comp, 4 / 8 / 30 fC (ns) | - | 2.60 / 2.26 / 1.90 | 2.71 / 2.40 / 2.06 | 2.83 / 2.46 / 2.07 | 2.38 / 2.06 / 1.73 | extracted | model |
| model against transistors, largest difference (ps) | <= 40 | 2.2 | 8.9 | 1.9 | 1.3 | model | model |

The channel's time of arrival at hit_out includes the pad driver's deliberately slow edges into 5 pF
and the package; at comp it is about 2 ns after the start of the sensor current. The jitter estimate
against charge (record jitter_charge, tt, 6 pF, extracted, threshold 24 steps):

| charge (fC) | 2 | 3 | 4 | 6 | 8 | 12 | 20 | 30 |
|---|---|---|---|---|---|---|---|---|
| jitter estimate (ps) | 159 | 62.6 | 45.2 | 32.6 | 27.2 | 22.0 | 17.6 | 15.0 |

At 2 fC, the threshold's own charge, the comparator crosses 0.47 ns after fe_out's peak, where the
slope is small. The front end stays linear to within 5 % up to 30 fC and gives 79 % of the linear
peak at 60 fC (549 mV; record pulses_fe).

## Threshold and DAC

The DAC steps are counted at the comparator, referred to fe_out. A step is a unit current of 0.25 uA
through a 2 kohm shift resistor, so it follows the bench current and the resistor's corner and is not
trimmed. The threshold pins count steps above the calibrated trip. A threshold of Q fC means that a
hit of Q fC just fires: the frontend bench finds the largest step count at which a transient 2 fC hit
still fires (thr_2fc), so that count includes the overdrive that the comparator needs within the
pulse.

| corner | step at c0, mean over 20 seeds (mV) | spread, sigma / range (mV) | step in charge (fC) | thr_2fc (steps) | 2 fC threshold (mV) | middle step against its mean (LSB) |
|---|---|---|---|---|---|---|
| tt | 0.499 | 0.026 / 0.44 to 0.54 | 0.043 | 24 | 12.0 | -0.16 to 0.23 |
| ss_cold | 0.532 | 0.037 / 0.47 to 0.62 | 0.047 | 21 | 11.2 | -0.16 to 0.26 |
| ss_hot | 0.569 | 0.031 / 0.52 to 0.63 | 0.051 | 20 | 11.4 | -0.14 to 0.18 |
| ff_cold | 0.420 | 0.028 / 0.38 to 0.47 | 0.037 | 28 | 11.8 | -0.18 to 0.26 |

Steps and their spread are from the trim bench (20 mismatch seeds a corner, CI; one row a seed in
doc/records/offset_trim.csv, where the middle step's spread is taken against its own mean); the step in charge
divides by the gain at 6 pF; the 2 fC threshold in mV is thr_2fc steps of the mean step. The
full scale of 127 steps is 53 to 72 mV. Because a step follows the bench current and the resistor's
corner, the same thr count is a different charge at each corner: the channel bench's 18 steps are
1.5 fC at tt and 1.3 fC at ff_cold. The threshold must be set for the corner in use, or from a
test-pulse scan (later work). The middle step (code 31 to 32) misses the plan's +-0.25 LSB at one
seed of ss_cold (0.258 LSB) and one of ff_cold (0.261 LSB).

## Calibration

After `rst_n` rises, with `cal` high, the logic waits 4 cycles and runs a 6-bit search with three
majority reads a trial, then two verify trials at max(c0 - 3, 0) and min(c0 + 2, 127). The DAC then
takes min(c0 + thr, 127), `cal` falls, and `done` rises after the comparator has read low twice: 59
cycles of 40 MHz from reset release. `err` flags a failed verify, a trip outside codes 1 to 63 or a
comparator still firing at cycle 64, and keeps `done` and the driver off until the next reset. The
README gives the cycle map. The calibration must run without beam or test pulses.

The residual offset after calibration over 20 mismatch seeds a corner, thr at 0, is the
specification's row (trim bench, CI, in the table above). How decision noise spreads it is a record
of the model (`make record-calibration`, doc/records/calibration.csv): the model's channel with
flotac_cal in Icarus, the measured cal-mode noise on (a first-order process of CAL_NOISE_UV and
CAL_TAU_NS, restarted by eq), thr at 0, 20 trip positions across 4 steps and 100 calibrations each,
2,000 a corner. The residual is the threshold at c0 less the true trip, at fe_out.

| corner | cal-mode noise (uV rms) | residual (mV) | residual sigma (mV) | codes off the noiseless search | false err |
|---|---|---|---|---|---|
| tt | 131 | -0.15 to +0.65 | 0.17 | 264 of 2,000, by one code | 0 of 2,000 |
| ss_cold | 132 | -0.16 to +0.80 | 0.19 | 317, by one code | 0 |
| ss_hot | 142 | -0.28 to +0.74 | 0.20 | 312, by one code | 0 |
| ff_cold | 122 | -0.21 to +0.72 | 0.16 | 383, by one code | 0 |

The budget is a residual within +-1.5 mV and false err below 0.2 %; no err in 2,000 runs bounds the
rate below 0.15 % (95 %). The model's cal-mode decision is an area law fitted after eq falls
(CAL_AREA_MV_NS), which fits the transistor runs to within 0.6 ns at tt and 2.8 to 5.2 ns at the other
corners (doc/notes.md, "Model").

## Time walk and time over threshold

Time over threshold carries the charge, so it can correct the leading edge's walk. The record
(`make doc/walk_tot.png`, doc/records/walk_tot.csv) sends 3,000 hits with Landau charges (most
probable 8 fC, scipy.stats.landau, seed 1, 5.2 to 60 fC in this draw) through the model at tt with
its noise on, at the threshold for 2 fC (TRIP_CODE + THR_2FC). Time of arrival is taken at comp.

| figure | value |
|---|---|
| time of arrival at large charge (asymptotic) | 1.305 ns |
| walk, rms / full range | 120 ps / 729 ps |
| left after a degree-5 correction in time over threshold, rms / full range | 74 ps / 556 ps |
| left after the same correction in the true charge, rms (for comparison only) | 20 ps |

The correction in time over threshold leaves 74 ps rms because the model holds one noise sample of
fe_out (2.18 mV, 1 kHz to 10 GHz) through each pulse, and the slow trailing edge turns it into about
0.4 ns of spread in time over threshold at one charge. Part of that band never reaches the
comparator, which sees 1.33 mV at its inputs (frontend bench, tt), so the figure is a bound from the
model rather than the channel's own; a noise sample at the comparator's inputs with one for each
edge is not built. The discriminator's output is the leading edge only (the time-over-threshold
stage is later work), so time over threshold is taken at comp, inside the macro.

## Power

Quiescent power after calibration at 1.8 V and 27 C is 6.08 mW (channel bench, tt, CI). The power
deck feeds each block from its own supply, at code 50 with the driver enabled and no hit (record
power, tt, core extracted, other cells schematic; `make record-power`, doc/records/power.csv):

| block | current (uA) | power (mW) |
|---|---|---|
| flotac_tia | 2,610 | 4.70 |
| flotac_sf | 243 | 0.44 |
| flotac_disc, with the DAC's unit currents through its followers | 450 | 0.81 |
| flotac_bias, with the 20 uA bench current | 75 | 0.13 |
| flotac_dac, flotac_drv, kit cells, flotac_baseline | under 0.01 | 0.00 |
| sum | 3,378 | 6.08 |

The TIA's input branch (2.55 mA) sets the jitter. The driver and the logic draw current only when
they switch. The logic's own power is not in these figures.

## Area

signoff's area figures for the drawn core are flotac_tia 3,009 um2, flotac_sf 280 um2 and flotac_disc
9,751 um2, 13,040 um2 in all (CI, signoff/core.toml). The rest of the channel is schematic, and its
area is estimated from its devices: the sum of gate areas with a diffusion strip a finger, or of
plate and body areas for capacitors and resistors, twice that for wiring and matching structures
where noted.

| part | estimate (um2) | basis |
|---|---|---|
| drawn core | 13,040 | drawn |
| flotac_dac | 8,600 | 254 units of 0.42 um by 16 um and their switches, 4,300 um2 of devices, twice for a common-centroid array |
| flotac_bias | 2,800 | 440 um2 of devices, 2.2 pF of MIM filters |
| flotac_baseline | 950 | 1.8 pF MIM, 50 um of 0.35 um poly |
| flotac_drv | 300 | 18 devices |
| decoupling | 29,000 | two 29 pF MIM banks with their series poly |
| flotac_cal | 10,000 | the flow's die, 100 um square at 30 % utilisation, with 3,380 um2 of cells (flow bench) |
| channel | about 65,000 | without pads |

The DAC, bias, baseline and driver are schematics with estimated wire loads, not yet drawn. The decoupling is nearly half of the estimate. It can shrink where the board's decoupling is close.

## Baseline after a large hit

The baseline integrates each pulse. A 60 fC hit lifts bl by 16.8 mV, 9.6 ns after the hit, and bl
is still 6.0 mV up 100 ns later (record pulses_fe, tt, 6 pF, core extracted;
doc/records/pulses_fe.csv). At 11.5 mV/fC the threshold in charge is then higher by 1.5 fC at first
and by 0.5 fC 100 ns later, so hits that closely follow a large one arrive later. The front end
itself is back within 0.5 mV of its level 25 ns after the peak (recovery bench, CI).

## Calibration logic

flotac_cal goes through the stock OpenROAD flow on sky130_fd_sc_hd at 40 MHz (flow/config.mk,
flow/flotac_cal.sdc): 446 cells and taps, 3,382 um2 of cells on a die 100 um square. The SDC bounds the asynchronous comp and rst_n to one period and
gives the other ports 5 ns of the 25 ns cycle. OpenSTA times the routed netlist with its extracted
parasitics at ss_100C_1v60 and at ff_n40C_1v95, one corner a session, with a 5 % derate early and
late (flow bench, CI):

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| ss_100C_1v60 | 14.40 | 0.199 |
| ff_n40C_1v95 | 18.46 | 0.111 |

The router and KLayout's DRC report no violation, and check_antennas none. The least hold slack is
the removal check of the reset into err.

The logic bench (tb/flotac_logic_tb.sv, logic bench in CI) runs flotac_cal around the model's channel
with the tt package: every trip from code 1 to 63 with thresholds spread over 0 to 63, both
out-of-range sides, the largest sums of trip and threshold, hits of 8 to 60 fC on one, two or three
reads of a search trial and at the high verify, reset in a search, in a verify and after done, done
held low after err, and the cal-mode noise on with five seeds at five trips. Each expected outcome
comes from the reference rule in the bench. In CI all 101 cases pass, and the Icarus reset test sees no unknown output from reset through release. The saturation of c0 + thr at 127 cannot
act, since c0 is at most 64 and thr at most 63.

## Board and system notes

- The sensor's capacitance must return to the board's analog ground, on the far side of the avss
  bond wires, as a real sensor's bias network does. Every millivolt between on-chip avss and the
  board then acts as 6 fC at the input, so avss and dvss each need their own pads (the benches assume
  one supply pad and two ground pads a domain, 1 nH and 0.2 ohm a bond wire) and must meet only at the
  board and through the substrate.
- The benches model the package as those bond wires, 20 ohm of substrate between the grounds and a
  5 pF load at hit_out. The channel carries 29 pF of damped decoupling a domain on chip.
- Power-up: release `rst_n` at least 2 us after avdd, dvdd and the bench current are up. The front end
  settles to within 1 mV of bl by about 1.4 us.
- Calibrate without beam or test pulses. A hit during the search either sets `err` or leaves a code
  within the verify's tolerance.
- The sensor's leakage current and a DC-coupled sensor bias were not characterised; the benches
  connect the sensor as a current source with its capacitance.

## Figures

| figure | what it shows | generator |
|---|---|---|
| ![pulses](pulses_fe.png) | fe_out and bl for 1 to 60 fC, and peak against charge (tt, 6 pF, core extracted) | `make doc/pulses_fe.png` |
| ![jitter](jitter_charge.png) | jitter estimate against charge, 2 to 30 fC (frontend bench, tt, 6 pF, core extracted) | `make doc/jitter_charge.png` |
| ![walk](walk_tot.png) | time walk against time over threshold, Landau charges, with the fitted correction (model, tt) | `make doc/walk_tot.png` |
| ![offset](offset_trim.png) | offset before and after calibration and the DAC step, 20 seeds a corner (trim bench, core extracted) | `make doc/offset_trim.png TRIM=...` |
| ![layout](core_layout.png) | the drawn core: flotac_tia, flotac_sf, flotac_disc | `make doc/core_layout.png` |
