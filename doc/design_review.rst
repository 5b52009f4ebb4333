Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation (DR rows). The
first cut was then reviewed as it landed, from its netlists, its benches rerun at tt and ss_hot, a
.noise breakdown by device and robustness cases on copies of its benches (R3 rows), and the revised
plan once more by hand (R4 rows). The built channel, with every binding row met and the core drawn
and extracted, was reviewed from its netlists, layout and extraction, with the frontend, channel and
recovery benches rerun on copies at tt and ss_hot and the model run on charges and shapes it was not
fitted on (R5 rows); the plan's revision 3 that answers them was reviewed by hand (R6 rows). R2 rows
are faults that the project found in its own first cut.
Each row names the failing case, its severity, the fix taken and the test or run that covers it.

The state column gives the covering figure and the run that made it. CI means the whole run of
``make test`` (``signoff run`` on signoff/flotac.toml and signoff/core.toml); the core cells
(flotac_tia, flotac_sf, flotac_disc) are extracted there and every other cell is schematic. "Open"
means that the covering run exists but the figure misses the plan's budget; "not built" means the
part that would carry the test does not exist yet and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR-1
     - With no DC current in Rf, fe_out sits at the input device's Vgs; at ss, 1.7 V, -30 C a plain
       NMOS follower puts the gain node above what the degenerated PMOS load leaves, so gain and rise
       time collapse; NMOS level shifts from 0.55 V have no window
     - high
     - lvt follower in an isolated p-well with body at source; lvt PMOS level shifts in their own
       n-wells; a shift current through Rf lowers fe_out
     - frontend, headroom_mv, every corner
     - covered: 172 mV at ss_cold, 6 pF, the least of the four corners (CI)
   * - DR-2
     - DAC current returning through the level-shift follower makes each step I_unit x (R_shift +
       1/gm), about 0.9 mV instead of 0.5 mV and code dependent
     - high
     - unit sinks steered between the two ends of each shift resistor, so every follower carries all
       127 units at every code
     - trim, lsb_mv (measured step at c0), 20 seeds, every corner
     - covered: 0.38 to 0.63 mV over 80 seeds and four corners (CI)
   * - DR-3
     - The search ends on F, the highest code that fires, so with thr = 0 the channel fires on its own
       baseline, and done rising with the code update passes a spurious pulse
     - high
     - c0 = F + 1 in 7 bits; done only after the synchronised comp has read low twice; one Python
       reference rule checked against the RTL
     - channel (rows function_tt, function); tests/test_cal_rtl.py, tests/test_logic_cosim.py,
       tests/test_search.py
     - covered: one pulse at every corner (CI)
   * - DR-4
     - 1 mV rms at the comparator against a 0.5 mV step scatters single decisions near the trip, so
       about 15 % of calibrations miss +-1.5 mV; noiseless benches cannot show it
     - medium
     - superseded by R3-5 and R4-3 (cal-mode pole, equalising, three reads)
     - frontend, noise_cal_uv; the model's noise-seed record (make record-calibration)
     - covered: see R3-5
   * - DR-5
     - A hit during calibration lifts bl by several codes and can set a wrong bit unseen
     - medium
     - a verify pair after the search and an err output; calibration runs without beam
     - tests/test_cal_rtl.py (hit during a trial, trips out of range on both sides),
       tests/test_search.py; the logic bench (hits on one, two and three reads of a trial, 8 to
       60 fC, and at the high verify)
     - covered: no silent wrong code in any hit case, failures 0 (logic, CI)
   * - DR-6
     - At the low-resistor corner the LSB is 0.4 mV, so codes 1 to 63 span +-12.4 mV, 3.1 sigma of a
       4 mV offset, and one of 20 seeds saturates in about 4 % of corners
     - medium
     - offset sigma budgeted at 3 mV referred to fe_out at every corner
     - trim, offset_before_mv and sat, 20 seeds, every corner
     - open: sigma 2.94 to 3.02 mV, 3.02 mV at ss_hot against the plan's 3 mV; no saturation in 80
       seeds (CI; the netlist's new devices draw other mismatch samples, and the draw before gave 1.95
       to 2.06 mV); signoff/pending
   * - R2-1
     - The verify pair re-reads F and F + 1, which the search has already tried, so it only re-samples
       decision noise: about a third of good calibrations raise err
     - high
     - verify further out; now c0 - 3 and c0 + 2 (R4-4)
     - tests/test_search.py, tests/test_cal_rtl.py, tests/test_logic_cosim.py
     - fixed
   * - R2-2
     - The jitter and rise rows ask for the extracted core, but until it is drawn they can only be judged
       on schematic netlists, where a parasitic slowdown would pass unseen
     - medium
     - the core cells are drawn and carry layout keys in signoff/flotac.toml, so the same rows simulate
       the extracted netlists
     - CI, rows jitter_8fc_6pf and rise_8fc_6pf
     - fixed: the rows simulate the extracted core (CI); signoff still labels them "on the schematic" because the other cells are not drawn
   * - R2-3
     - The model decided cal-mode overdrives by the law fitted without the cal capacitor (15 mV ns at
       tt), so a trip half a step above code 0 left the low verify at code 0 (0.25 mV) undecided at
       its read and set err
     - medium
     - a cal-mode law measured at code 32 after eq falls (2.1 mV ns at tt, about 6 at ss), used by
       the discriminator model while cal is high
     - logic bench, case trip 1 thr 37; model bench, cal_area_mv_ns
     - fixed: failures 0 (logic, CI)
   * - R3-1
     - The jitter figure takes noise and slope at the comparator's inputs and leaves out the input
       pair's noise and the first stage's band limit: 38.7 against 31.8 ps at tt
     - high
     - jitter estimate at the first stage's differential output o1p - o1n; the input figure printed
       beside it
     - frontend, jitter_ps and jitter_in_ps, every corner, both detector capacitances
     - covered: 27.2 ps at tt and 29.4 ps at ss_hot, 6 pF, limit 45; 15.4 to 20.1 ps at 3.4 pF; both
       stretch rows met (CI, after the input branch was raised to 2.55 mA, doc/notes.md)
   * - R3-2
     - The 2 kohm shift resistor against the pair's input, the PMOS follower and the first stage make
       three poles; the slope at the comparator is half that at fe_out and o1 crosses after fe_out peaks
     - high
     - 1 pF MIM across each shift resistor; followers at 118 uA; a faster first stage (80 uA, 15 kohm)
       and a resistor-loaded second stage that recovers at once
     - frontend, slope_mv_ns, lead_ns (o1 crossing before the fe_out peak), thr_2fc
     - covered: o1 crosses 0.39 to 0.47 ns before fe_out peaks at every corner; 324 to 404 mV/ns at o1 (CI)
   * - R3-3
     - 40 steps are not 2 fC: only 65 % of the pulse reached the comparator and a 3 fC hit gave no pulse
     - high
     - a threshold in fC is the charge that just fires; the frontend bench finds the step count for
       2 fC at its corner by bisection on transient 2 fC runs
     - frontend, thr_2fc; channel, pulses_2fc with 18 steps, two below the least thr_2fc
     - covered: thr_2fc 24 at tt, 20 to 28 over the corners; the channel gives one pulse for the 2 fC hit
       at every corner (CI) and at the three crossings (doc/notes.md)
   * - R3-4
     - Kickback moves the reference: rr_bot rises 8.4 mV during an 8 fC hit (4.4 mV at the crossing)
     - medium
     - bypass capacitors and a 3.2 pF capacitor on rr_bot; the figure is taken against bl, since bl
       itself integrates the hit
     - frontend, kick_mv (largest in the hit) and kick_cross_mv (at the crossing)
     - open: 1.46 to 1.81 mV largest against the plan's 1 mV, 0.36 to 0.44 mV at the crossing (CI);
       most of the largest is the reference's lag behind bl, the pair's own kick peaks near 1.3 mV
       after the crossing; three attempts in doc/notes.md; signoff/pending
   * - R3-5
     - Decision noise in cal mode twice the budget: the W = 1 um PMOS switch leaves a shelf, not a pole;
       0.40 mV rms whole band, false err 18.9 % over 4,000 draws
     - high
     - W = 16 um lvt switches, a 2 pF cal capacitor (about 3 MHz), filtered TIA bias; with R4-3's
       equalising and three reads
     - frontend, noise_cal_uv (whole band, input-referred); the model's noise-seed record
     - covered: 123 to 143 uV single read (CI); in the model record with that noise, 2,000 calibrations a corner: residual -0.28 to +0.80 mV, no false err, 264 to 383 codes one step off the noiseless search (make record-calibration, model)
   * - R3-6
     - The comparator's tail leaves saturation at ss_hot (Vds 0.145 V against Vdsat 0.151 V)
     - medium
     - tails mirrored from a diode of a third the density; longer followers raise the pair's common
       mode
     - frontend, tail_margin_mv, every corner
     - covered: 183 mV at ss_hot, the least (CI)
   * - R3-7
     - The output driver's return reaches the input: with bond wires and joined grounds one 8 fC hit
       gave three output pulses, and fe_out moved +66 / -23 mV when hit_out fell
     - high
     - separate supply and ground pads (two ground pads a domain), grounds joined only through the
       substrate, damped decoupling, a current-limited driver with slow edges and a completion latch;
       the sensor returns on the board side of the avss wire
     - channel and recovery with the package model: pulses, ring_mv (fe_out against a driver-off
       repeat, 30 ns after each output edge)
     - covered: one pulse for each hit; 0.24 to 0.60 mV (channel) and 0.11 to 0.50 mV (recovery) at the
       locked corners (CI); 0.21 to 0.58 mV at the three crossings (doc/notes.md)
   * - R3-8
     - A failed calibration still enables the driver: reset released 200 ns after the supply ramp
       raised err, yet done rose and the driver fired
     - medium
     - done only with err low; a failed calibration holds until reset
     - tests/test_cal_rtl.py (failed calibration holds until reset, both out-of-range sides),
       tests/test_logic_cosim.py; the logic bench (done held low after err)
     - fixed; logic bench failures 0 (CI)
   * - R3-9
     - DAC unit sinks W = 0.42 um, L = 8 um: unit sigma 4.96 %, one seed's DNL -0.26 LSB
     - medium
     - units L = 16 um (L = 20 um fails the model's parameter check at ss)
     - trim, step_mid_mv (code 31 to 32), 20 seeds, every corner
     - open: the middle step lies within -0.18 to +0.26 LSB of its mean over 20 seeds; one seed at
       ss_cold (+0.258) and one at ff_cold (+0.261) are beyond +-0.25 (CI, doc/records/offset_trim.csv);
       the unit sigma is about 1.4 %, which puts 3 sigma of the 31-to-32 step near 0.33 LSB;
       signoff/pending
   * - R3-10
     - A 200 ps maximum step moved the time of arrival by 15.5 ps, and the recovery bench ran 600 ns
       at 20 ps
     - medium
     - breakpoints every 72 ps from 0.1 ns before each hit to 4 ns after it (every 18 ps over the
       2 fC hit's decision in the channel and over the driver's turn-on in recovery), 500 ps through
       the output pulse, 2 ns after it; a 10 ns lead-in in recovery; the model bench's transistor
       channel at 10 ps
     - channel toa_ns against a run at 10 ps through the pad edge (0.1 ps apart, tt, with the first
       cut's 18 ps grid; the 72 ps grid moved it 1.6 to 2.1 ps); the model bench's transistor
       channel; CI wall time
     - fixed; model against transistors within 1.3 to 8.9 ps at 4, 8 and 30 fC, model bench (CI)
   * - R4-1
     - A 2 fC code rounded up from the peak never fires
     - high
     - as R3-3
     - frontend, thr_2fc
     - as R3-3
   * - R4-2
     - Output edges re-trigger the channel through the grounds when Cdet returns on the board side
     - high
     - as R3-7
     - channel and recovery, pulses and ring_mv
     - as R3-7
   * - R4-3
     - Neither a filter nor majority alone reaches 0.15 mV of decision noise
     - high
     - a cal pole near 3 MHz, the first stage equalised in the first cycle of every trial (eq), three
       reads a trial with a majority vote: 59 cycles
     - frontend noise_cal_uv; tests/test_search.py (majority against one read),
       tests/test_cal_rtl.py; channel c0 against the DC search's
     - covered: noise as R3-5; the channel's c0 equals the DC search's at all four corners (32, 33, 33, 32; CI);
       the model record's codes as R3-5
   * - R4-4
     - Verify reads next to the trip fail about 5 % of good channels
     - medium
     - verify at max(c0 - 3, 0) and min(c0 + 2, 127)
     - tests/test_search.py (no false err in 4,000 draws at 0.15 mV), tests/test_cal_rtl.py; the
       logic bench's noise cases; the model's noise-seed record
     - fixed; no false err in 2,000 noisy calibrations a corner (model record); the logic bench's noise seeds land within one code (CI)
   * - R5-1
     - The channel draws 6.08 mW at tt with 2.55 mA in the input branch, against the specification's
       budget of about 4 mW with 1.5 mA; the cascode carries 0.137 mA, so about half of the input
       device's signal current reaches the gain node
     - high
     - the channel at rest within 4.2 mW at tt: cascode near 0.3 mA, the input drain's source
       degenerated, follower near 0.17 mA, a cheaper discriminator input network
     - a power row of the project's own configuration; the jitter rows at every corner
     - not built; signoff/pending (power_budget)
   * - R5-2
     - The input device's fingers (L 0.18 um) are contacted at one end, about 14 ohm of gate
       resistance that no run sees (extraction is capacitance only, the models have no gate
       resistance); 27.2 ps becomes 30.0 ps with it
     - high
     - below 2 ohm by drawing, with the hand calculation in doc/notes.md
     - the calculation and one frontend run with the computed resistance in series
     - not built; signoff/pending (gate_resistance)
   * - R5-3
     - The sensor returns on the board, so the discriminator's switching current through avss moves
       fe_out by +6.3 / -3.8 mV at the comparator's return and -6.9 / +8.4 mV after the decision
     - high
     - the input device and the sensor's return on a ground pad of their own; the discriminator's
       switching stages on their own supply and ground; the logic on the die's supplies with its
       clock gated after done
     - fe_out moved by the discriminator's switching and by a clock edge, at most 1 mV
     - not built; signoff/pending (quiet_grounds)
   * - R5-4
     - The three core cells are extracted apart: no coupling between them is measured, no moat
       separates the switching stages from the TIA's input, estimated loads remain on extracted nets,
       the input pair's drains are not mirrored
     - medium
     - one drawn core cell with a moat, mirrored pair routing, two dummies at each end, extracted as
       one, the estimates on its nets dropped
     - signoff/core.toml on the one cell: DRC, LVS, the locked row
     - not built; signoff/pending (one_drawn_core)
   * - R5-5
     - An 8 fC hit at the reads of the first search trial is held by the cal capacitor across all
       three reads: c0 = 33 against 32, the verify passes and done rises
     - high
     - superseded by R6-2: a detector that is never equalised watches the whole calibration and any
       hit raises err
     - the logic bench with a hit at every cycle; one channel case at tt
     - not built; signoff/pending (hits_during_calibration)
   * - R5-6
     - hit_out is 16.7 ns wide at every charge, so two 8 fC hits 25 ns apart give one pad pulse, and
       the pad carries no time over threshold
     - high
     - an output that carries the time of arrival and the time over threshold of each hit (R6-4)
     - double_pulses, tot_width_err_ns, tot_pad_err_ns
     - not built; signoff/pending (tot_output)
   * - R5-7
     - bl lifts 16.7 mV after a 60 fC hit; an 8 fC hit 50 ns later arrives 322 ps late
     - medium
     - baseline hold while a hit passes (R6-1)
     - late_hit_ps
     - not built; signoff/pending (baseline_hold)
   * - R5-8
     - fe_out follows the bench current (0.352, 0.280, 0.206 V at 16, 20, 24 uA, tt); at ss_hot with
       24 uA the follower's sink is 19 mV from triode
     - medium
     - the shift current from a voltage across a poly replica of Rf
     - the frontend's margins at ss_hot with the bench current 20 % high, once outside CI
     - not built; signoff/pending (shift_replica)
   * - R5-9
     - The third stage's M8 sits in triode at rest (-87 mV at tt, -189 mV at ss_hot), and the first
       stage is left 4.3 mV of overdrive for 1.7 ns at the 2 fC threshold
     - medium
     - a faster comparator with every device in saturation
     - frontend slope_mv_ns and thr_2fc
     - not built; signoff/pending (comparator_speed)
   * - R5-10
     - The comparator's law is fitted on the 4, 8 and 30 fC pulses that the model row scores; off
       those charges 2 fC arrives 367 ps late, a threshold change moves the model 2 to 5 times less
       than the transistors, and its ToT is 16 to 74 % long
     - high
     - the law fitted apart from the scored charges; the input network, a falling-edge law, the pulse
       shape as parameters and noise per edge in the model
     - the model row with printed agreement at 2, 16 and 60 fC and at two codes either side; ToT rows
     - not built; signoff/pending (model_fit_apart)
   * - R5-11
     - flotac/offset_trim.py read signoff's values.csv and judged the locked offset limit again; the
       channel's 18 threshold steps rely on thr_2fc staying at 20 or more, which no row checks; the
       DAC's middle step could not be recomputed from its record; DR-6 read covered at sigma 3.02 mV
       against 3 mV; the datasheet's linearity claim and the flow's area had no run behind them
     - medium
     - the offset record reads each trim run's own result file, judges nothing and keeps one row a
       run; the rest as listed
     - tests/test_records.py (offset record from result files, missing and garbled inputs)
     - partly fixed: the offset record (this state); rows for thr_2fc and pulses_2fc and the document
       figures not built; signoff/pending (records_review)
   * - R5-12
     - Every schematic is a grid of devices joined by labels
     - low
     - the signal path drawn with wires, labels on supplies, biases and ports only
     - reading the schematics
     - not built; signoff/pending (schematic_drawing)
   * - R6-1
     - Held only from the timing decision, the front of a 60 fC pulse still lifts bl by about 3.9 mV
       and the late hit moves about 75 ps; a hold in calibration freezes bl below fe_out and fails
       every search
     - high
     - the filter sees fe_out later than the hold's detector acts; the hold enabled only after done
     - late_hit_ps; the channel's calibration unchanged
     - not built; signoff/pending (baseline_hold)
   * - R6-2
     - 59 cycles and one repeated trial exceed 64; a hit while comp is already high, during eq or
       between trials is never seen, yet its lift of bl moves the next trial
     - high
     - a detector that is never equalised watches the whole calibration, and any hit raises err
     - the logic bench with a hit at every cycle
     - not built; signoff/pending (hits_during_calibration)
   * - R6-3
     - 0.5 V of degeneration on the gain node's load takes the headroom at the 8 fC peak from 172 to
       about -160 mV at ss_cold
     - high
     - the 0.5 V only on the input drain's source; the gain node's load keeps about 0.17 V and is
       widened
     - headroom_mv at every corner and crossing
     - not built; signoff/pending (power_budget)
   * - R6-4
     - Complementary CMOS pad outputs still move 9 pC through each rail at every edge; 25 ns pairs
       need 5 ns edges, which ring fe_out by about 1.9 mV at ff_cold
     - medium
     - the time of arrival and ToT on an on-chip output for a TDC; at the pad both edges where the
       ToT exceeds twice the pad's edge, on split grounds or a differential current-steering output
     - tot_width_err_ns, tot_pad_err_ns, double_pulses, ring_mv
     - not built; signoff/pending (tot_output)
   * - R6-5
     - CI took 1847 s on 8 cores and about 230 job-minutes before revision 3 added anything: the trim's
       80 samples about 76 CPU-minutes, the model bench at least 21, the flow 6
     - high
     - the trim carries each sample in one transient (one operating point, settled search trials,
       gear-integrated ramps); the frontend, channel, recovery and model benches take fewer time
       points; .ci/run prints its wall and CPU time
     - .ci/run, wall time and CPU time
     - covered: 1062 s of wall time on 8 cores and 99.4 CPU-minutes in all (CI of c56d73a, .ci/run),
       against 30 minutes and 120 CPU-minutes; paired runs at tt put each bench's CPU at 0.26 (model),
       0.30 (frontend), 0.35 (trim), 0.47 (channel) and 0.82 to 0.86 (recovery) of what it was
       (doc/notes.md)
