CELLS := flotac_tia flotac_sf flotac_baseline flotac_disc flotac_dac flotac_bias flotac_drv
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := flotac_tia flotac_sf flotac_disc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists logic layout deps test sim flow logic-bench clean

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

# the calibration logic through the stock flow, and its bench around the model
flow:
	SIGNOFF_DIR=build/flow python3 -m flotac.flow

logic-bench:
	SIGNOFF_DIR=build/logic python3 -m flotac.logic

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

clean:
	rm -rf build
