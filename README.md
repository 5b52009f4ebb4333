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
                     cascoded CS    lvt follower |   sig        followers, shift       |   NAND-gated
                     split bias                  |              resistors, 2 stages    |   pad driver
                                                 +-> flotac_baseline -- bl -->  ^       +--> comp
                                                     R_bl C_bl, 100 ns          |            |
                                    flotac_dac: unit sinks on the shift resistors            |
                                    flotac_bias: every bias from the 20 uA bench current      |
                        flotac_cal (SystemVerilog): clk rst_n comp thr[5:0] -> d[6:0] cal done err
```

| cell | view | what it is |
|---|---|---|
| flotac_tia | xschem/flotac_tia.sch | NMOS lvt input device (1.5 mA) with NMOS cascode, degenerated PMOS sources for the input drain and the gain node, Rf 30 kohm with Cf 50 fF, a 12 uA shift current through Rf |
| flotac_sf | xschem/flotac_sf.sch | nfet_01v8_lvt follower with body at source, 0.25 mA |
| flotac_baseline | xschem/flotac_baseline.sch | 56 kohm poly and 1.8 pF MIM, 100 ns |
| flotac_disc | xschem/flotac_disc.sch | pfet_01v8_lvt followers with 2 kohm shift resistors, lvt NMOS input pair in a-b-b-a order, resistor-loaded first stage with a capacitor switched in during calibration, second stage and inverters |
| flotac_dac | xschem/flotac_dac.sch | 254 unit sinks of 0.25 uA steered between the ends of the shift resistors; LSB 0.5 mV |
| flotac_bias | xschem/flotac_bias.sch | mirrors from the bench current |
| flotac_drv | xschem/flotac_drv.sch | NAND and three inverters into a 5 pF pad |
| flotac_channel | spice/flotac_channel.spice | the channel: the cells above, kit buffers for the code, cal, enable and comparator, decoupling, wire loads |
| flotac_cal | rtl/flotac_cal.sv | the calibration sequencer; rtl/flotac_cal_cosim.v wraps it for ngspice's d_cosim |

## Results

RESULTS_TABLE

## Setting up and running

On a fresh machine with the tools of this kit installed, two commands do all the set-up:

    make sim     # the main job: the channel at typical, calibration and one 8 fC hit; writes build/channel_tt.png
    make test    # the tests: pytest, then signoff run on every configuration in signoff/

`make sim` and `make test` install the Python packages of requirements.txt, netlist the xschem
cells into build/xschem/ and build the logic's Verilator library (build/flotac_cal_cosim.so) first.
docs/channel_tt.png is a copy of the main job's plot (`make docs/channel_tt.png`).

The project needs **signoff**, its sign-off command, which runs the benches of signoff/flotac.toml
at the four locked corners (with mismatch where a row asks for it) and holds each figure to the
specification's limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending, which lists every unmet row and every part not
built yet. CI (.ci/run) runs `make test`, prints signoff/pending and fails on any other verdict.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells and symbols |
| spice/ | the channel subcircuit and the logic's XSPICE wrapper |
| rtl/, tb/ | calibration logic and its test bench |
| benches/ | ngspice decks (frontend, tia_loop, channel, recovery, the trim bench's deck) |
| flotac/ | Python: the reference search rule, the trim command bench, the pulse counter, the plot |
| tests/ | pytest; tests/cases/ holds the project's own inputs |
| signoff/ | the locked limits and corners, flotac.toml, pending |
| docs/ | review table, design notes, plot |
