# Design notes

Each entry is a design failure met while building the channel, with its cause and the fix taken.
Figures are from `signoff sim` runs unless said. Those of the first cut are schematic. During the
review repairs the TIA and follower were extracted from part-way on and the discriminator stayed
schematic until its layout landed, so a figure there is a design-time value; the CI figures in the
README supersede it.

## Front end

**Replica of the input-drain source.** A W = 1 um PMOS replica had |Vth| near 0.98 V, unlike the
wide source it was meant to copy, so vbp_tia sat at 0.21 V and the input device went into triode
(drain at 0.05 V). The replica is now one 2 um finger of the TIA source, and the source is 68 such
fingers at the same current density and scaled degeneration.

**Cascode bias.** The resistor of the vcas generator sat below the diode, so vcas was a bare Vgs and
the input device went into triode. The resistor now sits between vcas and the diode, so vcas is Vgs
plus 0.3 V.

**Open-loop gain.** With L = 0.15 um for both the input device and the cascode, the input device's
output resistance was 450 ohm, loop gain was 46 dB and an 8 fC hit gave 54 mV instead of about 80.
L = 0.18 um for the input device and a W = 40 um, L = 0.5 um cascode give 68 dB.

**Local loop through the bias filter.** A 56 kohm filter in vbp_tia formed a loop through the shift
source and the load's Cgd, and at ss_cold the loop-gain phase wound the wrong way (the bench printed
a 422 degree margin). The filter was removed in favour of 2 pF decoupling, and the tia_loop bench
now normalises phase turns and refuses a second 0 dB crossing.

**Gain-node headroom at ss_cold.** The first cut left 56 mV between the load's |Vds| and |Vdsat| at
the 8 fC peak. A larger shift current through Rf, a wider follower and lvt PMOS sources raised it to
180 mV. With standard-Vt PMOS, vbp_tia fell to 0.11 V at ss_cold and pushed the replica's sinks
into triode.

**Gain-node capacitance.** Moving the loop's unity-gain frequency below the Rf Cf zero (about
106 MHz) cut the phase margin to 44 degrees with 100 fF on the gain node. The node carries 50 fF,
with Rf Cf at 1.5 ns.

**DC levels below the plan's table.** fe_out sits at 0.24 to 0.35 V over the corners (the plan's
table has in at 0.55 V and the gain node near 1.05 V). This is what buys the gain-node headroom, and
it moves the discriminator's input pair common mode down to 0.65 to 0.89 V, below the plan's 0.9 to
1.4 V window, so the pair is lvt (see below).

## Discriminator and DAC

**Follower source in another model bin.** The follower's current source was one W = 36 um device
against the W = 4 um bias diode and gave 36.5 uA instead of 45 uA, which left the follower 4.7 uA and
an untrimmed offset sigma of about 10 mV. The source is now fingers of the unit width (L = 2 um for
matching, about 72 uA), with a W = 100 um, L = 0.5 um follower; sigma is 2.3 mV.

**Input pair in triode at ff_cold.** With the front end's real levels the pair's common mode was
0.59 V at ff_cold, the tail went into triode, the systematic trip moved to -24 mV and the search
saturated at code 64. The pair is nfet_01v8_lvt.

**Diode loads in the first stage.** Small lvt diode loads with bleeds gave 1.8 mV offset sigma and
25 MHz. A 40 uA tail with 30 kohm poly loads gives a gain of 9 at 55 MHz and 1.4 mV sigma.

**Second-stage mirror.** A standard-Vt PMOS mirror load held the second stage's output at 0.59 V, so
its input device was in triode and the stage gain was 12. An lvt mirror puts that node at 1.12 V,
and the first inverter has a strong PMOS so that it trips near the balanced level.

**Slow DC sweeps in the trim bench.** A `.dc` sweep under signoff's ngspice settings took about 300
Newton iterations a point. The trim bench instead drives one ngspice session per sample with
operating points for the search and slow transient ramps of the bl bench current for the trip, whose
value is the mean of fe_out minus bl at the rising and the falling output edge, so that the
comparator's delay cancels.

**Standard cells in a command bench.** `$SIGNOFF_NETLIST` holds only the cells that the bench lists,
so the kit buffer for the code bits must be listed too; the bench stops with a message naming a
missing cell.

**Reference side moves with the signal.** The channel bench shows rr_bot, the reference input of the
comparator, rising by about 8 mV while the signal side swings on an 8 fC hit (doc/channel_tt.png, made by `make sim` at tt). The
likely path was kickback through the input pair's common source into the 2 kohm shift resistor. It
raises the effective threshold during the edge and lowers the slope at the crossing (36 mV/ns at the
comparator input against 73 mV/ns at fe_out). Mended in the review repairs below, where what was
left turned out to be mostly the reference's lag behind bl.

## Logic and driver

**Reset edge in Icarus.** A bench that starts with rst_n = 0 gives no falling edge, so the
asynchronous reset never fired and outputs were unknown at time zero. The bench drives rst_n from x
to 0.

**Constant selects in always blocks.** Icarus warned "sorry: constant selects in always_*"; those
lines are continuous assigns.

**Done after comparator quiet.** When the final code still fires (a trip at 66 or above with thr at
0), `done` stays low, as it must; the first test expectation was wrong and was mended.

**vlnggen exits 0 when Verilator fails.** The make rule deletes the library first and checks that it
exists afterwards.

**Driver rise at ss_cold.** The first-cut driver rose in 0.68 ns against a 0.43 ns fall. A 150 um
output PMOS (from 120 um) gives 0.55 and 0.43 ns. The driver was later replaced (see Package).

## Benches

**Control-section parameters.** `{param}` and `>` cannot be used in a `.control` section: windows are
written as literal times that follow the deck's parameters, the half-supply level is read from
v(dvdd), and comparisons use `gt` (a `>` is taken as an output redirect).

**Time step of the channel bench.** A 50 ps print step made ngspice hold its internal step at 50 ps
for the whole 4.4 us run (4 minutes). With 200 ps it takes 77 s; time of arrival moved by about
50 ps against the 50 ps run.

## Review repairs: discriminator and bias

**Follower slow on the rising edge.** With the bypass capacitors in, the comparator input still saw
only 81 % of a 2 fC pulse and lagged fe_out by 0.2 to 0.6 ns. The signal follower carried only 36 uA,
because the DAC takes 32 uA of the 67 uA source, and its 0.5 mS against about 0.4 pF made a 200 MHz
pole (AC run at tt). The sources are now 30 units (150 uA), leaving 118 uA in each follower.

**Comparator needed 10 mV of overdrive.** The threshold for 2 fC came out at 20 steps (10 mV) for a
2 fC pulse of 21 mV at fe_out. With the threshold applied, the mirror-loaded second stage sat at the
supply rail and had to slew 0.8 V before the inverter tripped. A resistor-loaded second stage (swing
limited to 0.4 V, so it recovers at once) and a mirror-loaded third stage raised thr_2fc to 30 at tt
and the jitter estimate fell from 40.8 to about 33 ps (frontend, tt, 6 pF).

**Comparator tail in triode.** Vds of the first tail at ss_hot was 40 mV below Vdsat (frontend, ss_hot, schematic discriminator). The vbn_disc
diode is now three times wider (a third of the density, so every tail's Vdsat falls by about
sqrt(3)), and the longer followers raise the pair's common mode by about 0.15 V; the margin is now
185 mV at ss_hot (frontend, tail_margin_mv, schematic discriminator; 184 mV in CI with the core extracted).

**Offset sigma 4.1 mV.** A shorter pair (L = 0.5 um) and W = 100 um, L = 0.5 um followers gave an
untrimmed offset sigma of 4.09 mV over 20 seeds at tt, against the 3 mV that the search range needs.
The kit's Pelgrom coefficient for pfet_01v8_lvt is 10.9 mV um, twice that of the other devices, so the
followers dominated. The pair is back at L = 1 um and the followers are W = 100 um, L = 1 um (twice
the area): 2.23 mV (trim, tt, 20 seeds).

**Cal switches leave a shelf at ss.** The standard PMOS switches onto the cal capacitor saw only
1.1 V of Vsg at ss_hot, so above the cal pole their resistance isolated the capacitor and 58 % of the
decision noise power lay above 100 MHz. W = 16 um lvt switches (L = 0.35 um) and a 2 pF capacitor
(about 3 MHz with the 15 kohm loads) gave 126 to 140 uV whole band, input-referred (frontend, tt and ss_hot, schematic discriminator).

**Bias noise in the TIA.** A .noise breakdown at the comparator's first-stage output (a copy of the frontend deck at tt, all cells schematic, run in plain ngspice) showed the four
NMOS sinks of the TIA's PMOS replica each giving 1.5 mV of the 11 mV in the jitter band, and 72 uV
each of the decision noise: the replica carries 20 uA and the TIA's sources copy it 68 times. The
replica now feeds vbp_tia through 10 kohm with 3.9 pF to avdd, and the cascode bias has a 25 kohm
filter.

**Bias filters too slow at power-up.** With 100 kohm filters the channel calibrated two codes low
(c0 = 30 against 32 from the DC search, channel at tt): vbp_tia, coupled to avdd by its capacitor,
started near the supply and was still settling through the filter at reset release, so fe_out drifted
and bl lagged it by 4 mV (copy of the channel deck at tt, TIA and follower extracted, discriminator schematic). The DAC's bias (254 long unit gates on one diode at 5 uA) was also still
settling. With 25 kohm the front end still lagged bl by 0.4 mV at ss_hot when the first trial began,
and the channel found 32 where the DC search found 33. Now the TIA filter is 10 kohm, the cascode
capacitor 0.5 pF and the DAC diode 40 units at 10 uA: fe_out is within 0.05 mV of bl at 2.3 us at
ss_hot (copy of the channel deck at ss_hot with the new bias, discriminator schematic).

**DAC units at L = 20 um fail at ss.** BSIM's parameter check stops the simulation at ss_hot for an
nfet_01v8 of W = 0.42 um, L = 20 um ("Fatal error: detected during BSIM4v5.5.0 parameter checking"),
though tt runs. The units are L = 16 um, which runs at all four corners; the unit current sigma from
the middle step over 20 seeds is about 1.4 % (trim, tt).

**Kickback counted the baseline.** rr_bot rises about 2 mV during an 8 fC hit partly because bl
itself integrates the pulse (area over 100 ns). The frontend bench now measures the reference against
bl (kick_mv, and kick_cross_mv at the crossing). What is left is not all kickback; see the next note.

**The reference lags bl's step.** With the core extracted, kick_mv read 1.79 mV at tt (review-repair
design), a fall of rr_bot against bl about 6 ns after the crossing. A copy of the frontend hit on the
extracted discriminator with the pair's reference gates fed from an ideal copy of rr_bot, so that no
gate charge reaches it, read the same 1.79 / 1.59 / 1.99 mV (tt / ss_hot / ff_cold). Cause: bl steps
2.3 mV within about 5 ns as the baseline integrates the pulse, and rr_bot follows through the
reference follower (about 1 kohm) and Rref with Cdr; about 0.2 mV comes from the signal follower's
swing coupling into vbp through Mss's Cgd. The pair's own kick, the difference between the runs with
and without the gate charge, peaks at 1.28 mV 1.5 ns after the crossing (1.12 at ss_hot, 1.46 at
ff_cold) and is 0.33 mV at the crossing. rr_bot settles from a 16-code step with 13 ns, not 2 kohm
times its capacitance, because the follower's output resistance adds to Rref. Three attempts on the
pair's kick after the crossing (copies of the frontend hit, then signoff sim at tt and ss_hot):

1. A 4.7 pF MOS capacitor under Cdr (drawn, DRC and LVS clean): the pair's kick fell to 0.54 to
   0.72 mV and the kick at the crossing to 0.015 mV, but rr_bot then settled with 29 ns (0.56 mV left
   75 ns after a 16-code step, against the search's first read at 75 ns), kick_mv rose to 1.95 mV at
   tt and the cal-mode noise to 146.8 uV at ss_hot.
2. Capacitance moved from Cdr to the bypass Cbr (Cdr 30 um, Cbr 44 um): kick_mv 1.48 mV at tt and
   1.67 at ff_cold, with twice the kick at the crossing (0.61 mV), since rr_top, the follower's
   1 kohm node, then carries the kick.
3. 15 fF neutralising capacitors cross-coupled at the pair: the pair's kick fell by 60 % and the kick
   at the crossing to 0.14 mV, but the first stage's slope fell from 272 to 252 mV/ns and the jitter
   estimate rose from 35.2 to 37.05 ps.

None is built. The movement at the crossing, which is what moves the time of arrival, is 0.3 to
0.4 mV; the plan's 1 mV for the whole hit stays open in signoff/pending, and meeting it would need
a reference that follows bl's step (a stiffer reference follower, or a baseline that holds during a
hit) rather than more capacitance.

**Device probes in drawn cells.** The frontend bench read Vdsat from the TIA's load transistor,
which the extraction renames and splits into fingers, so the bench stopped. It now reads Vdsat from
bench-side copies of the load and the comparator tail held at the same terminal voltages.

**`eq` in ngspice expressions.** `wrdata ... v(eq)` in a control section gave "syntax error in line
segment", because eq is an operator. Decks that print the net name it otherwise.

## Review repairs: logic

**Done on a failed calibration.** done rose whenever comp read quiet, even with err high, so a bad
code enabled the driver. A failed verify, a trip outside 1 to 63 or a late quiet comparator now send
the sequencer to a hold state, where done stays low and err high until reset.

**Verify next to the trip.** Verify reads at c0 - 2 and c0 + 1 sat within decision noise of the
trip. They are now at c0 - 3 and c0 + 2, with majority reads in the search: no false err in 4,000
draws at 0.15 mV (tests/test_search.py).

**Icarus and enums.** `state <= failed ? HOLD : FINISH` needs an explicit cast in Icarus; the RTL
uses if and else.

## Review repairs: package and driver

**First-cut driver in the package.** At tt one 8 fC hit moved avss by 84 mV and fe_out by 200 mV (channel bench in the package, schematic):
19 mA edges in 0.4 ns through 1 nH. The driver now has slow, current-limited edges, each domain two
ground pads, and the decoupling a series resistor near sqrt(L/C).

**Slower edges alone.** A 10/4 um final stage (about 5 ns edges) still rang 17 mV (channel, tt, schematic), because fast
pre-driver edges stepped the output current within 0.1 ns. Each output gate is now turned on by a
weak device into a 100 fF MIM and turned off by a strong one, so the two output devices never
conduct together.

**Runt pulses and early release.** 0.8 to 2.6 ns comparator pulses at 2 fC against 7 to 11 ns pad
edges gave runts; a completion latch holds the drive until the pad is near the rail. A plain inverter
sensing the pad let go at 60 %; its sense inverter is a strong lvt PMOS over a weak L = 8 um NMOS,
tripping at 1.44 V at tt.

**Start-up of the latch.** With en high at time zero the operating point stuck half-way, since the
latch loops through the pad while both output devices are off. en rises after the operating point
(in the channel it is done, low at power-up).

**Ring reference.** The literal ring figure would count the hit's own 80 mV pulse, so each bench
repeats its hits with the driver disabled and compares the two fe_out traces, low-passed at 1 GHz:
without the filter, 10 to 13 GHz bond-wire ringing against the die's small capacitance dominates.
Two identical driver-off hits differ by 0.06 mV after the filter (channel, tt, schematic).

## Review repairs: layout

**Extraction against estimates.** The TIA's drawn drain node x carries 162 fF against a 10 fF
estimate and the gain node 25.6 fF against 5 fF, mostly strip-to-strip coupling inside the fingered
devices; the gain node alone moves the loop's unity-gain frequency from 164.8 to 142.8 MHz (tt,
6 pF). Moving the load and cascode straps apart took 1.8 fF off the gain node.

**Magic placement.** `cellname list self` returns the last placed child after `getcell`, so devices
were placed inside earlier devices; the script loads the top cell by name.

**MIM wiring.** `bconnect 0` still draws the bottom-plate via and metal-4 strip, so a top-plate wire
across it shorted to avss (LVS); the top-plate wire leaves on the far side. KLayout's capm.2b needs
1.2 um from a MIM bottom plate to any other metal 3, including its own via stack, which sits 1.5 um
away. Magic's met2.3a fired where two metal-2 bars over 3 um wide met in a notch; bars are 2.9 um.

**Stale build in a fault run.** A fault run simulated a trial netlist still in build/ after the
source edit was reverted, because signoff judges built files as they are; `make all` comes before
every signoff run.

## Jitter: the input device

**Jitter above the plan at every corner.** After the review repairs the estimate was 35.2 ps at tt
and 39.5 ps at ss_hot (6 pF, core extracted, CI of 2026-12-20), against the plan's 25 and 30 ps and
the 30 ps stretch at tt. A .noise breakdown by device at the comparator's first-stage output (copies
of the frontend run folders at tt and ss_hot, core extracted, code trip + thr_2fc, each extracted
finger summed back into its device) gave the TIA's input device 71 % of the noise power at tt and
72 % at ss_hot, its cascode 6 %, Rf 4 %, the comparator's input pair 4 % and the bias 3 %. The
discriminator's input network passes 56 % of fe_out's slope at the comparator's crossing (40 against
72 mV/ns at tt), but it also filters the noise (1.26 mV rms at the comparator inputs against 1.88 mV
at fe_out), so it is not the lever. Three attempts, each in a copy of the tt frontend deck at a fixed
code with the TIA's schematic and estimated wiring on x and the gain node (36.5 ps for the design as
it was):

1. The input branch at 3 mA, input device and sources doubled at the same density: 31.2 ps, phase
   margin 58.4 deg at 6 pF. The rise time barely moved (1.08 to 1.05 ns), because the sensor's 1.2 ns
   pulse sets it; the gain is all in the noise.
2. The same with the gain-node capacitor Cc doubled to 100 fF: 33.7 ps and 53.0 deg; with it halved
   to 25 fF: 30.1 ps and 61.2 deg; with none (only the node's own wiring): 29.1 ps and 63.2 deg. Below
   the Rf Cf zero the loop needs bandwidth, not a dominant pole at the gain node.
3. The input branch at 2.55 mA (input device W = 840 um, 120 source fingers, R3 as two resistors in
   parallel so that every finger keeps the replica's degeneration) and no Cc: 29.7 ps, 62.2 deg, and
   the channel draws 6.04 mW at tt (channel, tt, schematic) against 6.6 mW for attempt 1, which keeps
   the power row's margin above 20 %.

Attempt 3 is built and drawn. With the core extracted the estimate is 27.2 ps at tt, 21.9 at ss_cold,
29.4 at ss_hot and 23.1 at ff_cold (frontend, 6 pF, new TIA extracted with the discriminator of the
review repairs); the phase margin is 58.9 deg or more (tia_loop in signoff/core.toml, extracted). The
gain at fe_out rose to about 11.5 mV/fC and the rise time fell to about 0.8 ns. The cal-mode
decision noise read 159 uV at ss_hot with every cell schematic (frontend --schematic), 40 % of it
above 30 MHz through the cal switches' resistance; with the core extracted it reads 142 uV (frontend,
ss_hot). The difference between the two was not broken down; widening the cal switches to 32 um
took the schematic figure to 135 uV in a copy of the deck, and is kept in reserve.

**The comparator's return moves fe_out.** In the channel at tt (CI of 2026-12-21, core extracted,
doc/channel_tt.png) fe_out rises 4 mV and falls 6 mV around 9 to 10 ns after the 8 fC hit, where the
signal falls back through the threshold and the comparator switches back; the driver-off repeat shows
the same movement to 0.1 mV, so it is the discriminator's own switching reaching the front end, not
the output's return. It comes after the decision and gives no second pulse at any corner or crossing;
its path was not broken down.

**Mismatch samples move with the netlist.** The offset before calibration read a sigma of 2.92 mV at
tt over 20 seeds (CI of 2026-12-21) against 2.05 mV the day before, with the discriminator and DAC
unchanged: the drawn TIA's added fingers take their own mismatch draws first, so every later device
gets other samples for the same seeds. Both are draws from one population (budget 3 mV); the DAC's
middle step of one ff_cold seed in the new draw (+0.32 LSB, +0.26 LSB with the trim bench's later
trip search, whose ramp resolves a trip to about 0.02 mV) is beyond the plan's 0.25 LSB. With a
unit sigma of 1.4 % that step, where 63 units change sides, has a sigma of about 0.11 LSB, so about
2 % of seeds fall beyond 0.25 LSB; the budget needs better-matched units (signoff/pending).

**CI wall time.** The whole CI took 2201 s on 8 cores (1701 s the day before): the trim bench's 80
mismatch samples ran 2 to 4 minutes each (four 16.5 us ramps of the bench current and the search's
operating points per sample) and the channel runs up to 8 minutes with the larger extracted TIA. One
ramp of the trim deck took 20.2 s with the new TIA against 17.6 s with the old (plain ngspice, tt,
alone on the machine), so the larger netlist alone does not explain the growth; how the runs shared
the 8 cores was not measured. Each trim sample also solves eleven operating points, each needing
ngspice's gmin stepping. The trim bench now looks for each trip within 3 mV of its guess before it
widens to 30 mV (the guesses of the 80 CI samples were within 1.4 mV), and places the trips at codes
32 and 31 from the step it has just measured between c0 and its neighbour: 107 to 122 s a sample
against 144 s (20 samples at tt, 8 at a time), with every figure within 0.02 mV of the CI run's
(offset after calibration identical). The whole CI then took 1863 s, still above 30 minutes.

## Margins

Every binding row keeps at least 20 % of its limit at every locked corner (CI figures in the README)
except calibration_cycles: 59 cycles against 64. The count is fixed by the sequence, not by the
circuit (four cycles of wait, six search trials of seven cycles with three majority reads each, two
verify trials of five, the threshold and two quiet reads), so it does not move with corner or
mismatch; the five spare cycles are what the plan's three reads a trial (R4-3) leave. Shorter
trials were not tried, since each read and the settling before it buy decision noise margin.

## Crossings

The locked corners put each extreme's passives the same way as its transistors. The three crossings
below were run once, outside CI, on the design as it stands (input branch at 2.55 mA, drawn and
extracted core): each run is a copy of the run folder that `signoff sim` wrote at ss_cold or ff_cold,
with the kit's corner includes, `.temp` and the supply changed by a script, run in plain ngspice, the
channel's and recovery's output files read by `python3 -m flotac.pulses` as their benches do.
ff_hot_low is ff, 60 C, 1.7 V with low passives; ss_cold_lowrc is ss, -30 C, 1.7 V with low passives;
ff_cold_highrc is ff, -30 C, 1.9 V with high passives. The channel and recovery runs use the benches'
18 threshold steps.

| bench | figure | ff_hot_low | ss_cold_lowrc | ff_cold_highrc |
|---|---|---|---|---|
| tia_loop | phase margin at 6 / 3.4 pF (deg) | 70.9 / 67.8 | 68.3 / 64.9 | 77.3 / 68.7 |
| frontend, 6 pF | jitter estimate (ps) | 32.1 | 23.8 | 21.5 |
| frontend, 6 pF | rise time (ns) | 0.86 | 0.76 | 0.74 |
| frontend, 6 pF | gain-node headroom (mV) | 381 | 117 | 647 |
| frontend, 6 pF | comparator tail margin (mV) | 135 | 455 | 168 |
| frontend, 6 pF | decision noise in cal mode (uV) | 139 | 124 | 133 |
| frontend, 6 pF | trip code, thr_2fc | 32, 26 | 33, 29 | 32, 20 |
| recovery | settle (mV), pulses, ring (mV) | 0.52, 1, 0.29 | 0.66, 1, 0.21 | 0.76, 1, 0.49 |
| channel | cycles, code, pulses, power (mW) | 59, 32, 1, 5.84 | 59, 33, 1, 5.54 | 59, 32, 1, 6.49 |
| channel | pulses_2fc, ring (mV) | 1, 0.26 | 1, 0.29 | 1, 0.58 |

Every block works at the crossings. Fast transistors at 60 C and 1.7 V still give the largest jitter
estimate (32.1 ps against the 45 ps limit; it was 40.8 ps before the input branch was raised). With
high passives and fast transistors the DAC step is largest, so 2 fC is only 20 steps there, as at
ss_hot; the channel's 18 steps fire it. Before the input branch was raised the same crossings gave
the table of the review repairs (git history of this file), where the channel's 26 steps did not fire
2 fC at ff_cold_highrc.

## Model

**Two real poles fitted the front end poorly.** A fit of the front end's 4 fC pulse with two real
poles converged to equal poles and left 38 ps at the pulse's foot (model bench, tt). The loop's pair
is underdamped (zeta 0.44 to 0.74 over the corners), so the model is a real pole and a damped pair,
which brings the worst fitted rising-edge crossing under 2 ps at every corner.

**The area law did not follow fast steps.** Fitted on 100 ps steps of overdrive, the comparator's
law left residuals up to 187 ps and toa_err_ps read 170 ps at tt: the step delay falls roughly as
V^-0.7, not as 1/V. The law is now fitted on the discriminator block driven by the front end's own
fitted pulses of 4, 8 and 30 fC (residuals 0.6 to 3.7 ps).

**A law fitted at one code ran 20 to 26 ps late.** The fitted area grows about 2.4 % a step of
threshold, about 12 ps at 4 fC. The law is fitted at the code where the channel is timed, predicted
from that growth; where the model's 2 fC threshold falls between two codes, on the pulses of both.
The model's thr_2fc is still 3 to 4 steps below the frontend bench's (20 / 18 / 16 / 25 against
24 / 21 / 20 / 28), because a law fitted on the timed charges needs less area at the small
overdrive of a 2 fC hit than the circuit does.

**Long pulse commands were dropped.** ngspice's pipe silently ignored an `alter @vsig[pwl]` line of
about 10,000 characters. The bench refuses commands over 8,000 characters.

**The model stalled in Icarus.** A hit after a long idle time placed the triangle's corners a hair
off the 1 ps grid, the step rounded to zero and Icarus looped (memory grew to 4.5 GB). Pulse starts
are rounded to 1 ps and a corner within 0.5 ps counts as reached.

**Cal mode decided by the wrong law.** With the tt package the logic bench failed one case: a trip
half a step above code 0 set err, because the low verify at code 0 (0.25 mV of overdrive) was still
undecided when it was read. The model used the area law fitted without the cal capacitor (15 mV ns,
so 60 ns for 0.25 mV). A copy of the trim deck at tt without mismatch, in cal mode with eq released
at 25 ns, decided 0.25 mV in 8.4 ns and 0.1 mV in 21.4 ns, about 2.1 mV ns. The model bench now
measures a cal-mode area at code 32 (CAL_AREA_MV_NS, with the comparator's own delay), and the
discriminator model uses it while cal is high. While eq is high the comparator holds a state set by
its later stages (low at tt, high at ss_cold, where 0.1 mV was still undecided 55 ns after eq and
0.25 mV took 29 ns), so the area is fitted on the times after eq falls to leave that state, for those
of 0.1 to 0.5 mV that hold it through eq and leave it within 95 ns; the model applies it both ways and
keeps its decision through eq. The area is 2.0 mV ns at tt and 5.9 to 7.1 at the other corners, and
the 1/V law fits the cal-mode times poorly there (up to 5.2 ns off at ff_cold; model bench,
cal_fit_err_ps).

**A decision found late was lost.** The first record of calibrations with the cal-mode area gave
false err in 5.4 % of runs at tt: once a channel had calibrated one code low (thr 0, so it fires on
its baseline after about 300 ns), every later calibration of that lane read no fire at all. Raising
cal shrank the area after it had been passed, the decision was found only at the next input change,
and its output change was scheduled with a negative delay that never came. The model now
re-evaluates when cal changes and sends a late decision to the output at once (tests/test_model.py,
cal_late_decision).

**Noise in the walk record.** The model adds one Gaussian sample of FE_NOISE_UV (fe_out, 1 kHz to
10 GHz) a hit, held through the pulse. The trailing edge falls slowly, so that sample moves the time
over threshold by about 0.4 ns at a fixed charge while the leading edge moves 20 to 25 ps, and the
ToT correction leaves 84 ps rms (doc/records/walk_tot.csv). Part of that band is below bl's corner and
does not reach the comparator, whose inputs see 1.33 mV (frontend, noise_in_uv, tt). The record is
kept as run; a noise sample taken at the comparator's inputs, with the trailing edge given its own,
is not built.

## Logic bench and flow

**Hits landed one cycle late.** The bench waited on `@(posedge clk)` while another block counted
the edges, and the two raced. The bench waits with `wait (edges >= N)`.

**`$isunknown` on a concatenation.** In this Icarus it returns 1 every time. The reset test uses
`(^{...}) === 1'bx`.

**Saturation at 127 cannot act.** c0 is at most 64 and thr at most 63, so c0 + thr never exceeds
127 and the RTL's saturation does nothing; the bench covers the top sums instead (126 with a good
trip, 127 with trip 64 and err).

**One hit cannot move a search decision.** An 8 fC pulse is over threshold for about 7 ns, so it
reaches one of a trial's three reads; the bench's hit cases place hits on two reads, and a case fails
if a hit is read where the code must not fire and no err follows.

## CI time

**Trim trips near a measured trip.** The trips one step from a measured trip (c0's neighbour, and
code 31 after code 32) are looked for within 1 mV of their guess, and the levels are read at the
resistance probe's operating point, not in an operating point of their own. One trim sample at tt
spent about 17 s loading the netlist (750 kit devices with their parameter expressions), 2.3 s a
operating point (eleven, each with gmin stepping) and 8 s a ramp (four); figures were within
0.02 mV of the run before, the resolution of the ramp's 20 ns steps at 2 mV/us. A `.dc` sweep of
the bench current was timed as a replacement for the ramps and gained nothing: each sweep starts with
an operating point of its own, and a point costs about 30 to 50 ms.

**CI time with the model, logic and flow benches.** The whole CI took 1847 s on 8 cores on a244743,
with the model bench (four corners, 5.3 to 8.1 minutes each in that run), the logic bench and the flow
(about 6 minutes on two cores) added, against 1863 s before them. The three steps on its length so far
are recorded here: the trim's trips placed from a measured step (2201 to 1863 s), the trips one step
from a measured trip within 1 mV with the levels read at the resistance probe (about 18 s a sample
of about 75 s alone), and the shorter 2 fC trials of the frontend bench (about 14 s a run). The
30-minute aim was still missed by 47 s, and CI used about 230 job-minutes.

**Frontend trials.** The seven 2 fC trials of the threshold search start their hit after 1 ns and
end at 11 ns (4 and 14 ns before); figures are unchanged at tt. Breakpoints every 5 ps only around
the 8 fC hit, with 50 ps steps elsewhere, saved little (4,100 time points against 4,800) and missed
a 27 mV dip of the gain node's headroom after 6.2 ns when the fine window was shortened, so the timed
hit kept its 5 ps steps until the deck was cut as below.

**Operating points need gmin stepping.** Every `op` of the decks that hold the discriminator takes
300 to 600 Newton iterations (1.5 to 3 s with the whole front end), because Newton from ngspice's
first guess does not converge on the comparator's first stage: the followers alone converge in 11
iterations, the followers with the input pair and its tail transistor fail, the same pair with an
ideal tail converges, and a `.nodeset` on the tail node alone made it converge in 23 iterations while
nodesets on the later tails as well broke it again. Raising itl1 to 500 did not help; gminfactor 30
to 100 saved about a third. A `.dc` sweep repeats the gmin stepping at every point (100 points took
374 s), so a sweep is no cheaper than separate operating points.

**Trim: one transient a sample.** A trim sample took about 45 s at tt on an idle machine (57 s in CI):
2 s to load the netlist, ten operating points of about 1.7 s (the search's eight decisions and the
resistance probe) and four ramps of about 5 s, each with its own operating point. The sample now
runs as one transient that ngspice pauses at the end of each segment (`stop when time > T`), where the
code or the bench current's pwl is altered, and resumes: one operating point in all. The search's
decisions are settled segments of 200 ns with cal low (a DC point has no cal capacitor, and with it
out the comparator settles in well under a segment); a segment counts only when comp moves less than
2 % of the supply over its second half. The trips are ramps of the bench current at 4 mV/us, each
window widened by the baseline's lag (about 0.5 mV at that rate) so that the crossing up falls before
the turn and the crossing down before the end. With trapezoidal integration at 20 ns steps the same
trip scattered by about 30 uV from one step placement to the next; with gear it stays within 10 uV of
a ramp at 1 mV/us with 5 ns steps (the trip at c0 of sample 1 at tt: 9.1 uV there, 0.7 to 15.5 uV
with gear at 20 ns over several step placements), so the deck uses gear, and KLU, which saved a
fifth. The untrimmed code's trip is placed from the first stage's output at code 32 in the search,
calibrated by the ramp at c0 (its gain and its level at the trip): over eight samples at tt, ss_hot and
ff_cold the placement was within 30 uV of the trip found, up to 6 mV from c0's, so its window is
0.5 mV. A sample takes about 22 s at tt on a shared machine.

**The trim bench by hand.** Run outside signoff, ngspice finds no start-up file, loads the trim deck
in 14 s instead of 2 s (without `set ngbehavior=hsa` the parameter expansion is quadratic in the
number of kit devices: one DAC 2.5 s, two 6 s, three 15 s) and draws another mismatch sample from the
same seed. Set SPICE_USERINIT_DIR to the spice folder of a signoff run to reproduce its samples.

**Model bench: node guesses from one operating point.** The model bench's decks spent most of their
time in gmin-stepped operating points. One gmin-stepped point of the front end at the quiet code, in
a short session of its own, now gives `.nodeset` guesses to all three decks: the comparator's inner
nodes but the four that cal and eq switch (capn, capp, cal_b, eq_b), its ports to the DAC and dout,
and the transimpedance's inner nodes. From there Newton converges in 15 to 50 iterations to the same
point (node voltages within about 1 uV near the trip). Guesses on the comparator's inner nodes alone
held at tt and ss_hot but fell back to gmin stepping at ss_cold and ff_cold, where even the exact
solution failed as a guess until dout and the DAC ports were added; guesses on the DAC's own nodes,
which move with the code, failed everywhere. With KLU on the decks without noise (the front end's
deck switches back to the sparse solver for its noise analyses), cal-mode and pulse runs stopped at
the decision they are read for, and hits at 0.1 ns, the bench took 88 to 102 s of CPU a corner
against 299 to 468 s on the same shared machine, with every fitted parameter within 0.002 % and the
times of arrival within 0.1 ps. `option bypass=1` moved a pulse's rise from 2.867 to 3.130 ns and was
not kept.

**Frontend: steps where figures are taken.** The frontend run took about 190 s at tt, 6 pF: 81 s in
six 2 fC bisection trials at 20 ps, 79 s in the timed hit at 5 ps from t = 0 (the hit at 4 ns), and
most of the rest in gmin-stepped operating points. The timed hit now starts at 1 ns and runs 16 ns
past it, with breakpoints every 40 ps (a pulse source that drives only a resistor) over 3 ns from
0.1 ns before the hit, which keeps steps under about 21 ps over t10, t90, both crossings and the
peak at every corner, and 100 ps elsewhere. The headroom's minimum sits at the peak at all five
points run (tt at 6 and 3.4 pF, ss_cold, ss_hot, ff_cold), so the dip noted above is not missed. The
2 fC trials take steps of at most 100 ps and stop once comp has fired; at thr_2fc and thr_2fc + 1, at
all five points, 20 ps and 100 ps steps gave the same decision, o3's minimum moved by at most
1.2 mV against 107 to 160 mV between the two codes, and dout stayed below 0.3 mV at thr_2fc + 1. The
second trial is placed from the first trial's peak at the comparator's input less about 4 mV, then
single steps and halving after three: 3 or 4 trials instead of 6, ending like the bisection on a code
that fires with the one above it failing. Newton iterations at tt, 6 pF fell from 29,403 to 9,785,
with code and thr_2fc unchanged, jitter within 0.03 ps, slope within 0.12 % and lead within 0.008 ns
at the five points. Not kept: the timed hit on ngspice's own step control up to 50 ps (lead +0.023 ns,
slope -0.60 %); trial steps up to 200 ps (o3's minimum moved 3 mV); `option noopiter` (about 1 % net,
since 10 of 19 operating points converge directly at ss_cold); `option gminfactor=30` (17 to 23 %
fewer iterations at tt and ss_hot, 23 to 27 % more at ff_cold).

**ngspice facts met cutting the benches.** A run ended by `stop when` logs "doAnalyses: Too many
iterations without convergence" and "tran simulation interrupted"; neither is an error there.
`echo $&vec[i]` prints nothing, so an element goes through `let` first. A deck rebuilt by hand from
signoff's run.sp must keep the `.param` lines that signoff places after `.endc`, or the deck's own
defaults (cdet = 6 pF) win without a word.

**Channel and recovery: where the steps matter.** The channel run spent most of its points in the
four hit windows (about 1,770 each at 18 ps breakpoints over 5 ns) and about 30 % of its time
factoring the matrix. With KLU the figures were identical to four digits. A grid of 72 ps over each
hit holds every figure, except over the 2 fC hit's decision, 2 to 4 ns after it, where the ring
figure, which peaks just after (4.4 ns at tt), stays put only with the first cut's 18 ps pattern at
the same times. The 8 fC hit keeps 500 ps steps through its whole output pulse (to 60 ns), because
coarsening its tail moved the 2 fC ring that follows (0.3288 against 0.3390 mV at tt, 0.2626
against 0.2277 at ss_hot with the 500 ps zone ending at 16 ns). With no breakpoints at all the ring
read 2.88 mV and the time of arrival moved 14.6 ps. The clock now starts half a cycle before reset
release. A paired run at tt took 470 s before and 220 s after, figures unchanged but toa_ns (10.8388
to 10.8372 ns) and ring_mv at ss_hot (0.2277 to 0.2355 mV). In both decks 17 of the 70 clock edges
get no time point at the end of their ramp, so the logic sees them up to 500 ps late; this is the
same in every run and moves no figure.

**Recovery's ring at ss_cold is numerically fragile.** KLU alone aborted the recovery run at ss_hot
("Timestep too small" at 1.25 ps); with `pivrel=0.1` it ran in about 40 % less time and held tt,
ss_hot and ff_cold, but the ring at ss_cold went from 0.39 to 0.17 mV, and a coarser grid gave 0.15
there. The cause is an event 15 ns after the 60 fC hit at ss_cold, where a rounding-level difference
moves fe_out by 0.5 mV. The recovery deck keeps the default solver and its steps to 30 ns after the
hit, with 2 ns steps after that (a paired run at tt: 137 s before, 112 s after), and the ring figure
at ss_cold is uncertain by about 0.2 mV against the plan's 1 mV.

**CI within its aim.** After the cuts above, the CI run of `.ci/run` on a clean clone of c56d73a took
1062 s of wall time on 8 cores and 99.4 CPU-minutes in all (the script prints both). A second run on a clean
clone of b9cb946 (a tidy-up of the trim script; the clone had nothing beside it, so the lock check
read N/A) gave every row's figure identical in 1078 s and 102.8 CPU-minutes. This machine's
speed moved during the day: the unchanged tia_loop bench took 19 s of CPU in the morning and 35 s in
the afternoon of that run, and the first cut's channel deck 265 s and 470 s. The cuts are therefore
stated as paired runs at tt, old and new side by side: the model bench 0.26 of its CPU, the frontend
0.30, the trim 0.35 (29 s a sample against 82 s), the channel 0.47 and the recovery 0.82 to 0.86. The
trim's 80 samples remain the largest part, about 40 of the 99 CPU-minutes, then the frontend's eight
runs, the channel, the model and the flow. Every figure of the run is within a few tenths of a
percent of the run before, except the trim's, which now resolve a trip to about 10 uV against about
30 uV (the residual offset's range at each corner moved by at most 0.03 mV).

