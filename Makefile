PYTHON_EXE ?= python3
PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export PDK_ROOT

CELLS = comparator cmp_preamp cmp_delay cmp_bias cmp_pump
SCHEMATICS = $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
STUDY = build/study
ENGINE = belcap/engine.py belcap/scheme.py

# recipe lines that stop the build where a tool or Python package is missing
NEED_TOOLS = @for tool in $(1); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
NEED_KLAYOUT = @$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "missing Python package for $(PYTHON_EXE): klayout"; exit 1; }
NEED_NUMPY = @$(PYTHON) -c "import numpy" 2>/dev/null || { echo "missing Python package for $(PYTHON): numpy"; exit 1; }

.PHONY: all netlist layout study test pytest signoff check-env clean offsets-plot

all: netlist layout study

check-env:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A"; exit 1; }

netlist: $(CELLS:%=build/xschem/%.spice) build/xschem/preamp/comparator.spice

build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) xschem/xschemrc | check-env
	$(call NEED_TOOLS,xschem)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/xschem/preamp/comparator.spice: xschem/preamp/comparator.sch $(SCHEMATICS) xschem/xschemrc | check-env
	$(call NEED_TOOLS,xschem)
	@mkdir -p build/xschem/preamp $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem/preamp $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

layout: $(CELLS:%=build/gds/%.gds)

# Magic exits 0 even where a generator or a GDS write fails, so its folder is emptied first and the placement
# script stops on any device cell that is missing
build/gds/comparator.gds: layout/comparator_devices.tcl layout/comparator.py layout/cells.py | check-env
	$(call NEED_TOOLS,magic)
	$(NEED_KLAYOUT)
	@rm -rf build/layout/comparator
	@mkdir -p build/layout/comparator build/gds
	$(MAGIC) layout/comparator_devices.tcl </dev/null
	$(PYTHON_EXE) layout/comparator.py build/layout/comparator $@

build/gds/cmp_preamp.gds: layout/cmp_preamp_devices.tcl layout/cmp_preamp.py layout/cells.py | check-env
	$(call NEED_TOOLS,magic)
	$(NEED_KLAYOUT)
	@rm -rf build/layout/cmp_preamp
	@mkdir -p build/layout/cmp_preamp build/gds
	$(MAGIC) layout/cmp_preamp_devices.tcl </dev/null
	$(PYTHON_EXE) layout/cmp_preamp.py build/layout/cmp_preamp $@

build/gds/cmp_delay.gds: layout/cmp_delay_devices.tcl layout/cmp_delay.py layout/cells.py | check-env
	$(call NEED_TOOLS,magic)
	$(NEED_KLAYOUT)
	@rm -rf build/layout/cmp_delay
	@mkdir -p build/layout/cmp_delay build/gds
	$(MAGIC) layout/cmp_delay_devices.tcl </dev/null
	$(PYTHON_EXE) layout/cmp_delay.py build/layout/cmp_delay $@

build/gds/cmp_bias.gds: layout/cmp_bias_devices.tcl layout/cmp_bias.py layout/cells.py | check-env
	$(call NEED_TOOLS,magic)
	$(NEED_KLAYOUT)
	@rm -rf build/layout/cmp_bias
	@mkdir -p build/layout/cmp_bias build/gds
	$(MAGIC) layout/cmp_bias_devices.tcl </dev/null
	$(PYTHON_EXE) layout/cmp_bias.py build/layout/cmp_bias $@

build/gds/cmp_pump.gds: layout/cmp_pump_devices.tcl layout/cmp_pump.py layout/cells.py | check-env
	$(call NEED_TOOLS,magic)
	$(NEED_KLAYOUT)
	@rm -rf build/layout/cmp_pump
	@mkdir -p build/layout/cmp_pump build/gds
	$(MAGIC) layout/cmp_pump_devices.tcl </dev/null
	$(PYTHON_EXE) layout/cmp_pump.py build/layout/cmp_pump $@

study: $(STUDY)/size.txt $(STUDY)/energy.txt $(STUDY)/energy_spice.txt $(STUDY)/mismatch.txt

# each figure file is written whole or not at all, so that a failed run is never taken as done
$(STUDY)/size.txt: belcap/size.py belcap/parsing.py | check-env
	$(call NEED_TOOLS,magic ngspice)
	$(NEED_NUMPY)
	@mkdir -p $(STUDY)
	$(PYTHON) -m belcap.cli size --work build/size --json $(STUDY)/size.json > $@.part
	@mv $@.part $@ && cat $@

$(STUDY)/energy.txt: $(STUDY)/size.txt belcap/energy.py belcap/energy_command.py $(ENGINE) | check-env
	$(NEED_NUMPY)
	$(PYTHON) -m belcap.cli energy --unit-json $(STUDY)/size.json --benchmark > $@.part
	@mv $@.part $@ && cat $@

$(STUDY)/energy_spice.txt: belcap/spice_energy.py belcap/energy.py belcap/energy_command.py benches/dac_unit.sp $(ENGINE) | check-env
	$(call NEED_TOOLS,ngspice)
	$(NEED_NUMPY)
	@mkdir -p $(STUDY)
	$(PYTHON) -m belcap.cli energy --spice > $@.part
	@mv $@.part $@ && cat $@

$(STUDY)/mismatch.txt: belcap/mismatch.py $(ENGINE) | check-env
	$(NEED_NUMPY)
	@mkdir -p $(STUDY)
	$(PYTHON) -m belcap.cli mismatch > $@.part
	@mv $@.part $@ && cat $@

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(call NEED_TOOLS,netgen klayout signoff)
	signoff run signoff/frontend.toml

offsets-plot: doc/data/offsets_tt.csv doc/data/offsets_ss_cold.csv doc/data/offsets_ff_hot.csv belcap/offsets.py
	$(PYTHON) -m belcap.cli offsets $(filter %.csv,$^) --svg doc/comparator_offsets.svg \
	  --title "Comparator offset over 40 mismatch samples a corner, extracted"

clean:
	rm -rf build
