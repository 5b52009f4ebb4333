CELLS := flotac_tia flotac_sf flotac_baseline flotac_disc flotac_dac flotac_bias flotac_drv
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := flotac_tia flotac_sf flotac_disc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists logic layout deps test sim clean records record-power record-calibration

all: netlists logic layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# magic exits 0 after a script error, so the file is checked
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_CELL=$* $(MAGIC) layout/core.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -f $@ || { echo "magic wrote no layout for $*, see build/layout/$*.log"; exit 1; }

# vlnggen builds in its working folder and exits 0 on failure, so the library is removed first
# and checked after
logic: build/flotac_cal_cosim.so

build/flotac_cal_cosim.so: rtl/flotac_cal_cosim.v rtl/flotac_cal.sv
	@mkdir -p build
	rm -rf $@ build/flotac_cal_cosim_obj_dir
	cd build && ngspice vlnggen ../rtl/flotac_cal_cosim.v ../rtl/flotac_cal.sv
	@test -f $@ || { echo "vlnggen wrote no library for flotac_cal"; exit 1; }

deps:
	python3 -m pip install -q -r requirements.txt

test: deps all
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

sim: deps all
	signoff sim signoff/flotac.toml channel --corner tt
	python3 -m flotac.plot build/signoff/flotac.sim.channel/spec/channel/tt/wave.txt build/channel_tt.png

# the committed plot is a copy of the main job's
doc/channel_tt.png: build/channel_tt.png
	cp $< $@

# the committed picture of the drawn core, from its GDS (layout/picture.py, KLayout)
doc/core_layout.png: layout/picture.py $(DRAWN:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/picture.py $@ $(DRAWN:%=build/layout/%.gds)

# records: sweeps too long for CI, run by hand and committed with the run that made them; each
# reruns its simulations, two at a time
RECORDS := benches/records.toml
CHARGES := 2e-15,3e-15,4e-15,6e-15,8e-15,12e-15,20e-15,30e-15
PULSE_CHARGES := 1e-15,2e-15,4e-15,8e-15,15e-15,30e-15,60e-15
VALUES ?= build/signoff/flotac/spec/values.csv

records: doc/jitter_charge.png doc/pulses_fe.png record-power doc/walk_tot.png record-calibration

doc/records/jitter_charge.csv: all
	signoff sim signoff/flotac.toml frontend --corner tt -j 2 --at cdet=6e-12 --at charge=$(CHARGES) --out build/records/jitter_charge
	python3 -m flotac.records jitter build/records/jitter_charge $@ --made-by "make doc/jitter_charge.png: signoff sim signoff/flotac.toml frontend --corner tt --at cdet=6e-12 --at charge=$(CHARGES)"

doc/jitter_charge.png: doc/records/jitter_charge.csv
	python3 -m flotac.record_plots jitter $< $@

doc/records/pulses_fe.csv: all
	signoff sim $(RECORDS) pulses_fe --corner tt -j 2 --at cdet=6e-12 --at charge=$(PULSE_CHARGES) --out build/records/pulses_fe
	python3 -m flotac.records pulses build/records/pulses_fe $@ --made-by "make doc/pulses_fe.png: signoff sim $(RECORDS) pulses_fe --corner tt --at cdet=6e-12 --at charge=$(PULSE_CHARGES)"

doc/pulses_fe.png: doc/records/pulses_fe.csv
	python3 -m flotac.record_plots pulses build/records/pulses_fe $@

record-power doc/records/power.csv: all
	signoff sim $(RECORDS) power channel --corner tt -j 2 --out build/records/power
	python3 -m flotac.records power build/records/power doc/records/power.csv --made-by "make record-power: signoff sim $(RECORDS) power channel --corner tt"

# model records: the model at its corners' parameters (model/params/CORNER.svh), in Icarus
MODEL := model/flotac_frontend_model.sv model/flotac_dac_model.sv model/flotac_disc_model.sv model/flotac_channel_model.sv
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
WALK_HITS := 3000
CALIBRATION_OFFSETS := 20
CALIBRATION_RUNS := 100

build/records/walk/charges.txt: flotac/walk.py
	@mkdir -p $(@D)
	python3 -m flotac.walk charges $@ --count $(WALK_HITS) --seed 1

# the hits run in two parts (make -j2), each with its own noise seed
build/records/walk/charges_%.txt: build/records/walk/charges.txt
	awk 'NR % 2 == $* % 2' $< > $@

build/records/walk/walk_%.vvp: model/params/tt.svh $(MODEL) model/records/flotac_walk_record.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P flotac_walk_record.SEED=$* -o $@ $^

build/records/walk/hits_%.txt: build/records/walk/walk_%.vvp build/records/walk/charges_%.txt
	vvp -n $< +charges=build/records/walk/charges_$*.txt +hits=$@.part
	mv $@.part $@

doc/walk_tot.png: build/records/walk/hits_1.txt build/records/walk/hits_2.txt
	python3 -m flotac.walk record $^ --record doc/records/walk_tot.csv --picture $@ --expected $(WALK_HITS) --made-by "make doc/walk_tot.png: model/records/flotac_walk_record.sv in Icarus, model at tt (model/params/tt.svh), noise on, $(WALK_HITS) Landau hits (flotac/walk.py, seed 1), threshold TRIP_CODE + THR_2FC"

build/records/calibration/%.vvp: model/params/%.svh $(MODEL) rtl/flotac_cal.sv model/records/flotac_calibration_record.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P flotac_calibration_record.OFFSETS=$(CALIBRATION_OFFSETS) -P flotac_calibration_record.RUNS=$(CALIBRATION_RUNS) -o $@ $^

build/records/calibration/%.txt: build/records/calibration/%.vvp
	vvp -n $< +results=$@.part
	mv $@.part $@

record-calibration: $(MODEL_CORNERS:%=build/records/calibration/%.txt)
	python3 -m flotac.calibration_record $^ --record doc/records/calibration.csv --expected $$(($(CALIBRATION_OFFSETS) * $(CALIBRATION_RUNS))) --made-by "make record-calibration: model/records/flotac_calibration_record.sv with rtl/flotac_cal.sv in Icarus, model at each corner (model/params/CORNER.svh), cal-mode noise on, thr 0, $(CALIBRATION_OFFSETS) trip positions over 4 steps, $(CALIBRATION_RUNS) calibrations each"

# VALUES is a values.csv from a signoff run of signoff/flotac.toml; its trim logs are read beside it
doc/offset_trim.png: $(VALUES) flotac/offset_trim.py
	python3 -m flotac.offset_trim $(VALUES) doc/records/offset_trim.csv $@

clean:
	rm -rf build
