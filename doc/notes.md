# Design notes

Each entry is a design failure met while building the first cut of the channel, with its cause and
the fix taken. Figures are from `signoff sim` runs on the schematic netlists unless said.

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
likely path is kickback through the input pair's common source into the 2 kohm shift resistor. It
raises the effective threshold during the edge and lowers the slope at the crossing (36 mV/ns at the
comparator input against 73 mV/ns at fe_out). Not yet mended.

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
output PMOS (from 120 um) gives 0.55 and 0.43 ns.

## Benches

**Control-section parameters.** `{param}` and `>` cannot be used in a `.control` section: windows are
written as literal times that follow the deck's parameters, the half-supply level is read from
v(dvdd), and comparisons use `gt` (a `>` is taken as an output redirect).

**Time step of the channel bench.** A 50 ps print step made ngspice hold its internal step at 50 ps
for the whole 4.4 us run (4 minutes). With 200 ps it takes 77 s; time of arrival moved by about
50 ps against the 50 ps run.

## Crossings run so far

These runs are outside CI and cover only the front end and the driver; the rest are pending.

| block | crossing | result |
|---|---|---|
| front end | ff, 60 C, 1.7 V | phase margin 57.7 / 59.7 deg and jitter 32.7 / 22.2 ps at 6 / 3.4 pF (front end alone, noise at fe_out) |
| front end | ss_cold with low passives | phase margin 56.9 / 58.9 deg; gain-node headroom only 118 / 104 mV at 6 / 3.4 pF |
| front end | ff_cold with high passives | phase margin 72.9 / 73.1 deg; jitter 21.9 / 15.1 ps |
| driver | ff, 60 C, 1.7 V | rise and fall 0.42 ns; leakage 1.15 uA |
