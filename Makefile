# robustbiaspump build

CONFIG := signoff/robustbiaspump.toml
CORNER := tt_27C_3v3

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/counter_cosim.so
COSIM_TOP := counter_cosim
COSIM_SRC := rtl/$(COSIM_TOP).sv rtl/counter.sv

.PHONY: all cosim cosim-order gds macro lef layout-png crossings flow sim stopped test signoff clean python-deps model-bench model-fall model-sweep budget datasheet-plots

all: cosim gds

cosim: $(COSIM_LIB)

# vlnggen names its output after the first *.v argument and ignores *.sv,
# so the wrapper is passed through a *.v link. ngspice exits with 0 even
# when vlnggen fails, so the recipe checks for the library at the end.
$(COSIM_LIB): $(COSIM_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/$(COSIM_TOP).sv) $(COSIM_DIR)/$(COSIM_TOP).v
	cd $(COSIM_DIR) && ngspice -- vlnggen -j 2 --x-initial 0 --top-module $(COSIM_TOP) \
		$(COSIM_TOP).v $(abspath rtl/counter.sv)
	test -f $@

# d_cosim pin order of the built library, which must print no failures
cosim-order: $(COSIM_LIB)
	ngspice -b tb/cosim_order.sp > $(COSIM_DIR)/cosim_order.log 2>&1 || { cat $(COSIM_DIR)/cosim_order.log; exit 1; }
	grep "^cosim_order_failures" $(COSIM_DIR)/cosim_order.log
	grep -q "^cosim_order_failures = 0$$" $(COSIM_DIR)/cosim_order.log

# pump_core, ls_up, discharge and presence layouts from their klayout.db scripts
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/gds/pump_core.gds
LS_UP_GDS := build/gds/ls_up.gds
DISCHARGE_GDS := build/gds/discharge.gds
PRESENCE_GDS := build/gds/presence.gds
MACRO_GDS := build/gds/robustbiaspump.gds
LAYOUT_SRC := $(filter-out layout/ls_up.py layout/discharge.py layout/presence.py layout/robustbiaspump.py layout/plot_core.py,$(wildcard layout/*.py))

gds: $(GDS) $(LS_UP_GDS) $(DISCHARGE_GDS) $(PRESENCE_GDS)

$(GDS): $(LAYOUT_SRC)
	$(LAYOUT_PYTHON) layout/pump_core.py $@

$(LS_UP_GDS): layout/ls_up.py layout/common.py
	$(LAYOUT_PYTHON) layout/ls_up.py $@

$(DISCHARGE_GDS): layout/discharge.py layout/diode_row.py layout/common.py
	$(LAYOUT_PYTHON) layout/discharge.py $@

$(PRESENCE_GDS): layout/presence.py layout/ls_up.py layout/common.py
	$(LAYOUT_PYTHON) layout/presence.py $@

# pictures of the drawn blocks and the macro for the docs
layout-png: $(GDS) $(LS_UP_GDS) $(DISCHARGE_GDS) $(PRESENCE_GDS) $(MACRO_GDS)
	$(LAYOUT_PYTHON) layout/plot_core.py $(GDS) doc/pump_core_layout.png 1200 520
	$(LAYOUT_PYTHON) layout/plot_core.py $(LS_UP_GDS) doc/ls_up_layout.png 600 400
	$(LAYOUT_PYTHON) layout/plot_core.py $(DISCHARGE_GDS) doc/discharge_layout.png 600 400
	$(LAYOUT_PYTHON) layout/plot_core.py $(PRESENCE_GDS) doc/presence_layout.png 600 400
	$(LAYOUT_PYTHON) layout/plot_core.py $(MACRO_GDS) doc/robustbiaspump_layout.png 750 600

# block benches and the pump bench at the crossings, outside CI
crossings: cosim gds
	crossings/run.sh

# counter through the stock OpenROAD flow to the routed block that the macro places:
# its GDS, its DEF with every pin fixed, and its powered netlist
FLOW_DIR := build/flow
FLOW_VIEWS := $(FLOW_DIR)/counter.gds $(FLOW_DIR)/counter.def $(FLOW_DIR)/counter.cdl
FLOW_SRC := rtl/counter.sv flow/config.mk flow/counter.sdc flow/pins.tcl flow/pins.txt flow/write_cdl.tcl flow/run_flow.sh flow/def_pins.py

flow: $(FLOW_VIEWS)

$(FLOW_VIEWS) &: $(FLOW_SRC)
	mkdir -p $(FLOW_DIR)
	sh flow/run_flow.sh $(abspath $(FLOW_DIR))

# the macro: the blocks and the counter's routed block placed and wired, and its LEF
$(MACRO_GDS): layout/robustbiaspump.py layout/common.py flow/def_pins.py flow/pins.txt \
		$(GDS) $(LS_UP_GDS) $(DISCHARGE_GDS) $(PRESENCE_GDS) $(FLOW_VIEWS)
	$(LAYOUT_PYTHON) layout/robustbiaspump.py $@

# the macro's LEF, written by Magic from its GDS in a scratch folder
MACRO_LEF := build/lef/robustbiaspump.lef
MACRO_PINS := clk:input:signal rst_n:input:signal en:input:signal \
	$(foreach bit,9 8 7 6 5 4 3 2 1 0,len$(bit):input:signal) \
	out:output:analog vdd:inout:power vlogic:inout:power vss:inout:ground
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

macro: $(MACRO_GDS) $(MACRO_LEF)

lef: $(MACRO_LEF)

# Magic exits with 0 after most errors, so the recipe looks for every PIN itself.
$(MACRO_LEF): $(MACRO_GDS) layout/write_lef.tcl
	test -f $(MAGIC_RC) || { echo "no $(MAGIC_RC): set PDK_ROOT"; exit 1; }
	rm -rf $(basename $@) $@ $@.new $@.new.bad
	mkdir -p $(basename $@)
	cd $(basename $@) && LEF_GDS=$(abspath $<) LEF_CELL=$(notdir $(basename $@)) LEF_OUT=$(abspath $@).new \
		LEF_PINS="$(MACRO_PINS)" magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/write_lef.tcl) \
		< /dev/null > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	grep "^write_lef:" $(basename $@)/magic.log
	for pin in $(MACRO_PINS); do \
		grep -Eq "^ *PIN $${pin%%:*} *$$" $@.new || { echo "$@.new has no PIN $${pin%%:*}"; exit 1; }; \
	done
	mv $@.new $@

# pump bench at one corner, without the mismatch samples
sim: cosim gds
	signoff sim $(CONFIG) pump --corner $(CORNER) --samples 0

# clock stopped low after a boost, at typical and at fast and hot
stopped: cosim gds
	for corner in tt_27C_3v3 ff_85C_3v6; do \
		signoff sim benches/datasheet.toml stopped --corner $$corner --samples 0 --out build/datasheet/stopped_$$corner || exit 1; \
	done

# real-number model, with the parameters of the model bench at CORNER
model-bench: gds
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)

model-fall: python-deps model-bench
	python3 -m model.fall --corner $(CORNER)

model-sweep: python-deps model-bench
	python3 -m model.sweep --corner $(CORNER)

# error budget of the boost level from the model bench at the three corners
budget: gds
	for corner in ss_m20C_3v0 tt_27C_3v3 ff_85C_3v6; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
	done
	python3 -m model.budget

# datasheet plots: the pump bench at typical on the extraction, and the model's sweeps
datasheet-plots: python-deps cosim gds
	signoff sim $(CONFIG) pump --corner tt_27C_3v3 --samples 0 --out build/datasheet/pump
	python3 -m measure.plot_output build/datasheet/pump doc/pump_output.png
	signoff sim $(CONFIG) powerdown --corner tt_27C_3v3 --samples 0 --out build/datasheet/powerdown
	python3 -m measure.plot_powerdown build/datasheet/powerdown doc/powerdown_output.png
	$(MAKE) model-sweep CORNER=tt_27C_3v3
	cp build/model/sweep_tt_27C_3v3.png doc/model_sweep.png

test: python-deps
	python3 -m pytest -q tests

signoff: cosim gds
	signoff run $(CONFIG)

clean:
	rm -rf build

python-deps:
	python3 -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || python3 -m pip install --quiet numpy pytest matplotlib klayout
