# FLOTAC

FLOTAC is a self-calibrating timing channel for the 1.3 mm pad of a 50 um LGAD in a HEP timing
layer, in SKY130 (sky130A, 1.8 V devices). A transimpedance amplifier turns the sensor's charge
(8 fC most probable, 1 to 60 fC) on 6 pF of pad and routing into a fast voltage pulse, and a
leading-edge discriminator compares it with its own 100 ns baseline. At start-up, with no hit, a
successive-approximation search on a 7-bit threshold DAC finds the code at which the discriminator
trips on the baseline, and the threshold pins are added to it, so that the channel's offset is
trimmed to within one DAC step. Jitter is the main figure. Supply is 1.7 to 1.9 V, temperature -30
to 60 C; the 40 MHz clock and a 20 uA bias current come from outside.

```
 sensor          +-------------- Rf -------------+
 i(t) || Cdet    |                               |
 in ------------>+-> flotac_tia --> flotac_sf ---+- fe_out --> flotac_disc --- dout --> flotac_drv --> hit_out
                     cascoded CS    lvt follower |   sig        followers, bypassed    |   slow-edged
                     split bias                  |              shift resistors,       |   latched pad driver
                                                 +-> flotac_baseline -- bl -->  ^       +--> comp
                                                     R_bl C_bl, 100 ns          |            |
                                    flotac_dac: unit sinks on the shift resistors            |
                                    flotac_bias: every bias from the 20 uA bench current      |
                  flotac_cal (SystemVerilog): clk rst_n comp thr[5:0] -> d[6:0] cal eq done err
```

| cell | view | what it is |
|---|---|---|
| flotac_tia | xschem/flotac_tia.sch, layout/core.tcl | NMOS lvt input device (2.55 mA, W 840 um) with NMOS cascode, degenerated PMOS sources for the input drain and the gain node, Rf 30 kohm with Cf 50 fF, a 12 uA shift current through Rf; drawn |
| flotac_sf | xschem/flotac_sf.sch, layout/core.tcl | nfet_01v8_lvt follower in deep n-well with body at source, 0.25 mA; drawn |
| flotac_baseline | xschem/flotac_baseline.sch | 56 kohm poly and 1.8 pF MIM, 100 ns |
| flotac_disc | xschem/flotac_disc.sch, layout/core.tcl | pfet_01v8_lvt followers (118 uA) driving 2 kohm shift resistors, each bypassed by 1 pF; lvt NMOS input pair in common centroid with 15 kohm loads; resistor-loaded second stage and mirror-loaded third stage; a 2 pF capacitor switched across the first stage in calibration and shorted by eq; drawn |
| flotac_dac | xschem/flotac_dac.sch | 254 unit sinks of 0.25 uA (W 0.42 um, L 16 um) steered between the ends of the shift resistors; step 0.5 mV |
| flotac_bias | xschem/flotac_bias.sch | mirrors from the bench current; the TIA's PMOS bias and the cascode bias are RC-filtered |
| flotac_drv | xschem/flotac_drv.sch | NAND-gated pad driver with current-limited, slow output edges and a completion latch, on its own supply and grounds |
| flotac_frontend | spice/flotac_frontend.spice | bias, TIA, follower, baseline, discriminator and DAC with the kit buffers for the code, cal and eq, and the wire loads between them; the trim bench uses it alone |
| flotac_channel | spice/flotac_channel.spice | the channel: flotac_frontend, the driver, kit buffers for the enable and the comparator, damped decoupling of each domain |
| flotac_cal | rtl/flotac_cal.sv | the calibration sequencer; rtl/flotac_cal_cosim.v wraps it for ngspice's d_cosim; flow/ takes it through the stock OpenROAD flow |
| model | model/*.sv | real-number SystemVerilog model of the front end, discriminator and DAC, and the channel that wires them; model/params/ holds its parameters at each corner |

doc/datasheet.md is the channel's reference manual: pins, operating conditions, figures per corner
with their source, threshold and DAC gain, power by block, area, the model's records and board
notes.

The channel and recovery benches place the channel in a package model (spice/flotac_package.spice):
each supply and ground lead has a 1 nH, 0.2 ohm bond wire, each domain has one supply pad and two
ground pads, the two grounds meet only through 20 ohm of substrate, and the sensor's capacitance and
the 5 pF pad load return to the board's ground.

## Results

All figures are from the CI run of `.ci/run` on a clean clone of c56d73a (`make test`: pytest, then
`signoff run` on signoff/core.toml and signoff/flotac.toml, both SIGNOFF PASS; benches named in the
last column), on 2026-12-21: 1062 s of wall time on 8 cores and 99.4 CPU-minutes in all, against the
aim of 30 minutes and 120 CPU-minutes (doc/notes.md, "CI time"). The core cells (flotac_tia, flotac_sf, flotac_disc) are
drawn and extracted (capacitance) in every run; the other cells are schematics with estimated wire
loads. signoff labels the rows of signoff/flotac.toml "on the schematic", although the core cells in
those runs are the extracted netlists (as each run's cells.spice shows). Jitter figures are estimates:
noise integrated by `.noise` (1 kHz to 10 GHz) at the comparator's first-stage differential output,
divided by the slope there at its zero crossing during the 8 fC hit, with the threshold set for 2 fC
(thr_2fc steps above the calibrated trip). Model figures come from the real-number model with
parameters from block runs at the same corner. Corners are the locked ones: tt 1.8 V 27 C; ss_cold ss
1.7 V -30 C; ss_hot ss 1.7 V 60 C; ff_cold ff 1.9 V -30 C. doc/datasheet.md has the fuller set.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| jitter estimate, 8 fC, 6 pF (ps) | <= 45; stretch <= 30 at tt | 27.2 | 21.9 | 29.4 | 23.2 | frontend |
| jitter estimate, 8 fC, 3.4 pF (ps) | stretch <= 25 | 18.8 | 15.4 | 20.1 | 16.1 | frontend |
| jitter estimate at the comparator inputs, 6 pF (ps) | - | 27.5 | 23.2 | 30.0 | 23.1 | frontend |
| rise time 10-90 %, 8 fC, 6 pF (ns) | <= 1.8 | 0.80 | 0.74 | 0.83 | 0.76 | frontend |
| gain at fe_out, 6 pF (mV/fC) | near 10 | 11.5 | 11.4 | 11.2 | 11.3 | frontend |
| threshold for 2 fC above the trip, 6 pF (steps) | - | 24 | 21 | 20 | 28 | frontend |
| calibrated trip, noiseless DC search (code) | - | 32 | 33 | 33 | 32 | frontend |
| noise at the first stage's output, 6 pF (mV rms) | - | 9.03 | 8.87 | 9.53 | 8.02 | frontend |
| slope there at the crossing, 6 pF (mV/ns) | - | 332 | 404 | 324 | 346 | frontend |
| decision noise in cal mode, whole band, input-referred (uV rms) | plan: 150 | 131 | 132 | 143 | 123 | frontend |
| reference against bl during the hit, largest / at the crossing (mV) | plan: 1 | 1.63 / 0.38 | 1.46 / 0.44 | 1.47 / 0.36 | **1.81** / 0.40 | frontend |
| gain-node headroom at the 8 fC peak, 6 pF (mV) | plan: 50 | 354 | 172 | 210 | 522 | frontend |
| comparator tail margin over Vdsat (mV) | plan: 50 | 214 | 344 | 183 | 294 | frontend |
| TIA loop phase margin at 6 / 3.4 pF (deg) | >= 45 | 68.7 / 63.0 | 66.4 / 58.9 | 66.4 / 58.9 | 71.7 / 68.4 | tia_loop (both configurations) |
| offset after calibration, thr 0, 20 seeds (mV) | -1.5 to 1.5 | 0.02 to 0.47 | 0.05 to 0.48 | 0.05 to 0.55 | 0.04 to 0.41 | trim |
| offset before calibration (code 32), 20 seeds, sigma (mV) | reported; plan: 3 | 3.00 | 2.94 | **3.02** | 2.97 | trim |
| DAC step at c0, 20 seeds, mean and range (mV) | - | 0.50, 0.44 to 0.54 | 0.53, 0.47 to 0.62 | 0.57, 0.52 to 0.63 | 0.42, 0.38 to 0.47 | trim |
| middle step (31 to 32) against its mean, 20 seeds (LSB) | plan: +-0.25 | -0.16 to 0.23 | **-0.16 to 0.26** | -0.14 to 0.18 | **-0.18 to 0.26** | trim |
| searches saturated or flagged, of 20 | - | 0 | 0 | 0 | 0 | trim |
| calibration, reset release to done (cycles) | <= 64 | 59 | 59 | 59 | 59 | channel |
| calibrated code c0, no mismatch | equal to the DC search | 32 | 33 | 33 | 32 | channel |
| output pulses for one 8 fC hit after calibration | exactly 1 | 1 | 1 | 1 | 1 | channel |
| output pulses for a 2 fC hit at 18 steps | one | 1 | 1 | 1 | 1 | channel |
| quiescent power after calibration (mW) | <= 8 at tt | 6.08 | 5.44 | 5.55 | 6.62 | channel |
| time of arrival, hit to hit_out at the board, half supply (ns) | - | 10.84 | 13.35 | 14.62 | 8.03 | channel |
| fe_out movement caused by the output, 8 and 2 fC hits (mV) | plan: 1 | 0.34 | 0.44 | 0.24 | 0.60 | channel |
| fe_out from its level 25 ns after a 60 fC peak (mV) | <= 3 | 0.49 | 0.52 | 0.50 | 0.48 | recovery |
| output pulses for one 60 fC hit | exactly 1 | 1 | 1 | 1 | 1 | recovery |
| fe_out movement caused by the output, 60 fC (mV) | plan: 1 | 0.25 | 0.39 | 0.11 | 0.50 | recovery |
| model against transistors, time of arrival at comp, 4 / 8 / 30 fC, largest difference (ps) | <= 40 | 2.2 | 8.9 | 1.9 | 1.3 | model |
| transistor time of arrival at comp, 4 / 8 / 30 fC, at the model's 2 fC code (ns) | - | 2.60 / 2.26 / 1.90 | 2.71 / 2.40 / 2.06 | 2.83 / 2.46 / 2.07 | 2.38 / 2.06 / 1.73 | model |
| model's threshold for 2 fC (steps) | - | 20 | 18 | 16 | 25 | model |
| logic bench failures, of 101 cases | 0 | 0 | | | | logic (no corners) |
| unknown outputs from reset through release | 0 | 0 | | | | logic (no corners) |
| worst setup / hold slack, ss_100C_1v60 and ff_n40C_1v95, 5 % derate (ns) | >= 0 | 14.40 / 0.111 | | | | flow (no corners) |
| routing, antenna and DRC violations | 0 | 0 | | | | flow (no corners) |

The drawn core passes DRC (KLayout and Magic) and LVS (netgen) in the same run; its areas are
flotac_tia 3,009 um2, flotac_sf 280 um2 and flotac_disc 9,751 um2 (13,040 um2 in all). The threshold
pins count DAC steps, whose size follows the bench current and the resistor, so 2 fC is 20 to 28
steps over the corners; the channel and recovery benches use 18, two below the least. The model
finds its own 2 fC threshold 3 to 4 steps lower than the frontend bench (doc/notes.md, "Model"); the
model bench times both at that code. Bold entries miss the plan's budget (signoff/pending). The four
planted faults (tests/faults/) are caught in the same run: a small Cf and a 4x wide follower-sink diode
fail the TIA loop's phase margin, an open load resistor fails LVS, and a low verify read from the
search's unset trip fails the logic bench.

![core layout](doc/core_layout.png)

doc/core_layout.png: flotac_tia, flotac_sf and flotac_disc as drawn by layout/core.tcl
(`make doc/core_layout.png`).

![channel at tt](doc/channel_tt.png)

doc/channel_tt.png: the channel bench at tt after calibration (`make sim`, core extracted, the other
cells schematic).

## Calibration

Code c of the DAC raises the reference side by c steps of 0.5 mV; the signal side carries a fixed 95
units against the reference side's 127 - c, so the untrimmed trip lies near code 32. After `rst_n`
rises, with `cal` high (a 2 pF capacitor across the comparator's first stage, about 3 MHz),
flotac_cal waits 4 cycles and runs a 6-bit search, most significant bit first, keeping a bit when
the comparator fires. Each search trial lasts 7 cycles: the new code is applied with `eq` high for
the first cycle, which shorts the cal capacitor so that every trial starts from zero overdrive, two
cycles settle, and three reads of the synchronised `comp` decide by majority. F, the highest code
that fires, gives c0 = F + 1, the lowest code that does not fire on the baseline. Two verify trials
of 5 cycles follow: code max(c0 - 3, 0) must fire and code min(c0 + 2, 127) must not, far enough from
the trip that decision noise cannot fail a good channel. Then the DAC takes min(c0 + thr, 127), `cal`
falls, and `done` (the driver's enable) rises after the synchronised comparator has read low on two
cycles in a row: 59 cycles from reset release. A failed verify, c0 outside 1 to 63 or a comparator
still firing at cycle 64 raises `err` and holds `done` low until the next reset. Calibration must run
without beam or test pulses, and reset must be released at least 2 us after the supplies and the
bench current are up. flotac/search.py is the reference rule; the RTL is tested against it.

| port | direction | meaning |
|---|---|---|
| clk | in | 40 MHz |
| rst_n | in | asynchronous reset |
| comp | in | comparator output, asynchronous |
| thr[5:0] | in | threshold above the trip, in DAC steps (2 fC is 20 to 28 steps over the locked corners, core extracted, since the step follows the resistor; the channel bench uses 18) |
| d[6:0] | out | DAC code: 32 in reset and in the wait, the trials, then min(c0 + thr, 127) |
| cal | out | high from reset until the threshold is applied |
| eq | out | high in the first cycle of each trial |
| done | out | calibration finished with no error and the comparator quiet; enables the pad driver |
| err | out | a failed verify, c0 outside 1 to 63, or no quiet comparator by cycle 64 |

Edge n is the n-th rising clock edge after `rst_n` rises; outputs change on the edge named.

| edge | what happens |
|---|---|
| 1 to 3 | reset release synchroniser and wait; d = 32 |
| T = 4, 11, 18, 25, 32, 39 | search trial: candidate code applied, eq high until T + 1 |
| T + 3, T + 4, T + 5 | comp sampled into the synchroniser (reads 1 to 3) |
| T + 7 | majority of the three reads decides the bit |
| 46, 51 | verify trials at max(c0 - 3, 0) and min(c0 + 2, 127); comp sampled at 49 and 54 |
| 56 | d = min(c0 + thr, 127), cal falls; err on a failed verify or c0 outside 1 to 63 |
| 58, 59 | two low reads of comp; done rises at 59 |
| 64 | no two low reads yet: err rises and done stays low |

## Setting up and running

On a fresh machine with the tools of this kit installed, two commands do all the set-up:

    make sim     # the main job: the channel at typical, calibration, an 8 fC and a 2 fC hit; writes build/channel_tt.png
    make test    # the tests: pytest, then signoff run on every configuration in signoff/

`make sim` and `make test` install the Python packages of requirements.txt, netlist the xschem
cells into build/xschem/, build the logic's Verilator library (build/flotac_cal_cosim.so) and draw
the core cells with Magic (layout/core.tcl into build/layout/) first.
doc/channel_tt.png is a copy of the main job's plot (`make doc/channel_tt.png`); doc/core_layout.png
is drawn from the core's GDS by layout/picture.py (`make doc/core_layout.png`).

Records too long for CI are make targets whose results are committed in doc/records/ and doc/:

| target | what it runs | writes |
|---|---|---|
| `make model-params` | the model bench at each locked corner | model/params/CORNER.svh |
| `make doc/jitter_charge.png` | the frontend bench at tt for 2 to 30 fC | doc/records/jitter_charge.csv |
| `make doc/pulses_fe.png` | the pulse deck at tt for 1 to 60 fC | doc/records/pulses_fe.csv |
| `make record-power` | the power deck at tt, each block on its own supply | doc/records/power.csv |
| `make doc/walk_tot.png` | 3,000 Landau hits through the model at tt | doc/records/walk_tot.csv |
| `make record-calibration` | 2,000 noisy calibrations a corner through the model and flotac_cal | doc/records/calibration.csv |
| `make doc/offset_trim.png TRIM=...` | reads the result file of every trim run of a signoff run (TRIM is its trim folder) | doc/records/offset_trim.csv, one row a run |
| `make flow`, `make logic-bench` | the flow and logic command benches by hand, into build/ | - |

The project needs **signoff**, its sign-off command, which runs the benches of signoff/flotac.toml
at the four locked corners (with mismatch where a row asks for it) and holds each figure to the
specification's limits; for the drawn core (signoff/core.toml) it also checks DRC (KLayout and
Magic), LVS (netgen) and simulates the extracted netlists, which signoff/flotac.toml uses too. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending, which lists every unmet row and every part not
built yet. CI (.ci/run) runs `make test`, prints signoff/pending and fails on any other verdict.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells and symbols |
| spice/ | the channel and front-end subcircuits, the package model, the logic's XSPICE wrapper |
| rtl/, tb/ | calibration logic, its test benches, the logic bench around the model and the reset test |
| model/ | the real-number model, its bench for the model bench, its parameters, the record benches |
| flow/ | the OpenROAD flow's configuration, constraints and the OpenSTA script |
| benches/ | ngspice decks (frontend, tia_loop, channel, recovery, the trim and model benches' decks, record decks) and benches/records.toml for the records |
| layout/ | the Magic script that draws the core (flotac_tia, flotac_sf, flotac_disc), and its picture |
| flotac/ | Python: the reference search rule, the trim, model, logic and flow command benches, the pulse counter, records and plots |
| tests/ | pytest; tests/cases/ holds the project's own inputs, tests/faults/ the planted faults |
| signoff/ | the locked limits and corners, flotac.toml (channel), core.toml (drawn core), pending |
| doc/ | datasheet, review table, design notes, records (doc/records/) and plots |
