PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := ptat_gen evr_ea pass_array test_mux level_shifter pin_pulldown ilimit
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/gavrefless_ldo.toml
NETLIST_TEXT := ldo_core, pass_array and ilimit extracted with capacitance, their fingers merged and their wiring capacitance lumped (make pex), test_mux and level_shifter extracted by signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists rtl venv test sim signoff clean layout pex picture model
all: netlists rtl layout pex model

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the drawn core, its schematic and a picture of it; the drawn leaves
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN_LEAVES := test_mux level_shifter pin_pulldown pass_array ilimit
layout: build/gds/ldo_core.gds build/xschem/ldo_core.spice $(DRAWN_LEAVES:%=build/gds/%.gds) \
	build/gds/gavrefless_ldo.gds build/xschem/gavrefless_ldo.spice

build/gds/ldo_core.gds: layout/ldo_core.tcl layout/resistor_layers.py | $(VENV)/.done
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl > build/gds/ldo_core.log 2>&1 || { tail -20 build/gds/ldo_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/gds/ldo_core.log; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@

# a leaf has no resistor, so its GDS needs no resistor layers
$(DRAWN_LEAVES:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/gds/$*.log; exit 1; }

build/xschem/ldo_core.spice: spice/ldo_core.spice build/xschem/ptat_gen.spice build/xschem/evr_ea.spice
	cat $^ > $@

# the analog top reads every block's GDS as a subcell and also writes its abstract, build/lef/gavrefless_ldo.lef;
# its schematic is the top level with every block's netlist, the include of ldo_core left out
TOP_BLOCKS := ldo_core $(DRAWN_LEAVES)
build/gds/gavrefless_ldo.gds: layout/gavrefless_ldo.tcl layout/procs.tcl layout/resistor_layers.py $(TOP_BLOCKS:%=build/gds/%.gds) | $(VENV)/.done
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/gavrefless_ldo.log 2>&1 || { tail -20 build/gds/gavrefless_ldo.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/gds/gavrefless_ldo.log; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@

build/xschem/gavrefless_ldo.spice: spice/gavrefless_ldo.spice build/xschem/ldo_core.spice $(DRAWN_LEAVES:%=build/xschem/%.spice)
	{ sed '/^\.include/d' $<; cat $(filter-out $<,$^); } > $@

# the netlists that the regulator's benches simulate: Magic's extraction (capacitance only, matched
# against the schematic by signoff) with the fingers of each transistor merged
pex: build/pex/ldo_core.spice build/pex/pass_array.spice build/pex/ilimit.spice build/pex/gavrefless_ldo.spice

build/pex/%.spice: build/gds/%.gds build/xschem/%.spice layout/merge_fingers.py
	@mkdir -p build/pex
	signoff extract layout/extract.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

picture: doc/ldo_core_layout.png doc/pass_array_layout.png doc/gavrefless_ldo_layout.png

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# behavioural model, loaded by the modelcheck bench
model: build/model/gavrefless_ldo.osdi

build/model/gavrefless_ldo.osdi: model/gavrefless_ldo.va
	@mkdir -p build/model
	openvaf $< -o $@

rtl: build/rtl/test_ctrl.vvp

build/rtl/test_ctrl.vvp: rtl/test_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# test_ctrl: self-checking bench and reset test in Icarus, and the stock OpenROAD flow
.PHONY: logic flow
logic: rtl
	bash tests/logic/run.sh

flow:
	bash flow/run.sh

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# main job: the whole regulator at typical, start-up and load steps, with a plot in build/
sim: netlists rtl venv pex
	signoff sim $(CONFIG) transient --corner tt
	$(PYTHON) -m meas.datasheet loadstep build/transient_tt.png build/signoff/gavrefless_ldo.sim.transient/spec/transient/tt \
		--start 0 --stop 700

signoff: netlists rtl venv pex model
	signoff run $(CONFIG)

clean:
	rm -rf build

# transistor and rhigh corners crossed, also a configuration that CI runs
.PHONY: crossings
crossings: netlists rtl venv pex
	signoff run signoff/crossings.toml

# 200-sample Monte Carlo of VOUT at VIN 1.62 V, outside CI; writes doc/montecarlo.rst
MC_OUT := build/montecarlo
.PHONY: montecarlo
montecarlo: netlists rtl venv pex
	signoff sim $(CONFIG) dcreg --corner tt --samples 200 --at vdd=1.62 --at temp=-40,27,105 -j 6 --out $(MC_OUT)
	$(PYTHON) -m meas.montecarlo $(MC_OUT)/spec/values.csv \
		--netlist "$(NETLIST_TEXT)" > doc/montecarlo.rst

# model records outside CI: VOUT in 5 C steps and the R_FB trim at every corner; writes doc/model_records.rst
RECORDS_OUT := build/model_records
.PHONY: model-records
model-records: netlists venv pex model
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(CONFIG) modelcheck --corner $$corner --out $(RECORDS_OUT)/$$corner || exit 1; \
	done
	$(PYTHON) -m meas.modelrecords $(RECORDS_OUT) > doc/model_records.rst

# datasheet plots, from signoff sim runs of the extracted core
PLOTS_OUT := build/plots
.PHONY: plots
plots: netlists rtl venv pex picture
	signoff sim $(CONFIG) tempco --corner tt,ss_cold,ff_hot -j 2 --out $(PLOTS_OUT)/tempco
	signoff sim $(CONFIG) transient startup loop psrr --corner tt -j 2 --out $(PLOTS_OUT)/tt
	$(PYTHON) -m meas.datasheet tempco doc/vout_temperature.png \
		--run $(foreach corner,tt ss_cold ff_hot,$(corner)=$(PLOTS_OUT)/tempco/spec/tempco/$(corner))
	$(PYTHON) -m meas.datasheet loadstep doc/load_step_tt.png $(PLOTS_OUT)/tt/spec/transient/tt
	$(PYTHON) -m meas.datasheet loadstep doc/transient_tt.png $(PLOTS_OUT)/tt/spec/transient/tt --start 0 --stop 700
	$(PYTHON) -m meas.datasheet startup doc/startup_tt.png \
		--run "1 mA=$(PLOTS_OUT)/tt/spec/startup/tt_iload_0.001" "50 mA=$(PLOTS_OUT)/tt/spec/startup/tt_iload_0.05"
	$(PYTHON) -m meas.datasheet loop doc/loop_tt.png $(PLOTS_OUT)/tt/spec/loop/tt
	$(PYTHON) -m meas.datasheet psrr doc/psrr_tt.png $(PLOTS_OUT)/tt/spec/psrr/tt

# phase margin over a grid of output capacitance and ESR at every corner, outside CI; writes doc/cout_sweep.rst
COUT_OUT := build/cout
.PHONY: cout-sweep
cout-sweep: netlists rtl venv pex
	signoff sim $(CONFIG) loop_cout --corner tt,ss_cold,ff_hot -j 2 --out $(COUT_OUT)
	$(PYTHON) -m meas.cout record $(COUT_OUT)/spec/loop_cout \
		--netlist "$(NETLIST_TEXT)" > doc/cout_sweep.rst
