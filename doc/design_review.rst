# Design review of the plan

The plan was reviewed before any circuit existed, in two rounds, by reading and hand calculation.
Each finding below names the failing case, how severe it is, the fix taken into the plan, and the
test or run that covers it now. Figures in the state column are from the CI run of `make test`
(`signoff run signoff/flotac.toml`) on schematic netlists. A state of "open" means the covering run exists but the figure misses
the plan's budget; "not built" means the part that would carry the test does not exist yet and the case
stands in signoff/pending.

| id | failing case | severity | fix | covered by | state |
|---|---|---|---|---|---|
| DR-1 | With no DC current in Rf, fe_out sits at the input device's Vgs; at ss, 1.7 V, -30 C a plain NMOS follower puts the gain node above what the degenerated PMOS load leaves, so the load enters triode, gain and rise time collapse and the 8 fC pulse clips; NMOS level shifts from 0.55 V have no window | high | lvt follower in an isolated p-well with body at source; PMOS lvt level shifts in their own n-wells; optional current through Rf lowers fe_out; DC level table | frontend bench, headroom_mv, run at every corner | covered: 179 mV at ss_cold, 6 pF (schematic) |
| DR-2 | DAC current returning through the level-shift follower makes each step I_unit x (R_shift + 1/gm), about 0.9 mV instead of 0.5 mV and code dependent | high | unit sinks steered between the two ends of each shift resistor, so every follower carries all 127 units at every code | trim bench, lsb_mv (measured step at c0) | covered: 0.38 to 0.66 mV over 80 seeds and four corners (schematic) |
| DR-3 | The search ends on F, the highest code that fires, so with thr = 0 the channel fires on its own baseline, and `done` rising with the code update passes a spurious pulse | high | c0 = F + 1 in 7 bits; `done` only after the synchronised comp has read low for 2 cycles; one Python reference rule checked against the RTL | channel bench (rows function_tt and function), tests/test_cal_rtl.py, tests/test_logic_cosim.py, tests/test_search.py | covered: one pulse at every corner (schematic) |
| DR-4 | 1 mV rms at the comparator against a 0.5 mV step scatters single decisions near the trip, so about 15 % of calibrations miss +-1.5 mV; noiseless transient and DC benches cannot show it | medium | a capacitor switched across the first stage's output in cal mode limits it to about 10 MHz; 5 cycles a trial | frontend bench, noise_cal_uv (.noise in cal mode); the model's noise-seed record is not built yet | open: 176 to 213 uV against the plan's 150 uV, because the front end's own noise in the band dominates and the switched capacitor only narrows the comparator; model pending |
| DR-5 | A hit during calibration lifts bl by several codes and can set a wrong bit unseen | medium | a verify pair after the search and an `err` output; calibration runs without beam | tests/test_cal_rtl.py (hit during a trial, trips out of range on both sides), tests/test_search.py | covered |
| DR-6 | At the low-resistor corner the LSB is 0.4 mV, so codes 1..63 span +-12.4 mV, 3.1 sigma of a 4 mV offset, and one of 20 seeds saturates in about 4 % of corners | medium | offset sigma budgeted at 3 mV referred to fe_out at every corner | trim bench, offset_before_mv and sat over 20 seeds at every corner | covered: sigma 2.27 mV, no saturation in 80 seeds (schematic) |
| R2-1 | The verify pair re-reads F and F + 1, which the binary search has already tried, so it only re-samples decision noise: with 0.15 mV rms against 0.5 mV steps, about a third of good, hit-free calibrations raise `err` (33 % in a 4,000-run Python draw with the old rule) | high | verify one code further out: max(c0 - 2, 0) must fire and min(c0 + 1, 127) must not | tests/test_search.py (false errors under 0.15 mV decision noise below 1 %; 0.2 % in the same draw), tests/test_cal_rtl.py, tests/test_logic_cosim.py | fixed |
| R2-2 | The jitter and rise-time rows ask for the extracted core, but until the core is drawn they can only be judged on schematic netlists, where a 0.15 ns parasitic slowdown would pass unseen | medium | once the core is drawn, flotac_tia, flotac_sf and flotac_disc get layout keys in the models configuration, so the same rows simulate the extracted netlist, and the core's own analog configuration carries them too; until then the figures are labelled schematic and the core layout stands in signoff/pending | signoff/pending (core layout) | not built |
