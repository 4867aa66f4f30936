PDK_ROOT ?= /opt/pdk
KIT_XSCHEM := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
# xschem in batch; several at once need undo in memory
XSCHEM := xschem -q -x --rcfile $(KIT_XSCHEM)/xschemrc --tcl 'set undo_type memory'
CELLS := ptat_core ctat_core ctat_ota sum_mirror output_legs trim_dac level_shifter seq_power
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all requirements netlists logic_wrapper layout simulated model flow records plots top check test signoff pictures clean
.DELETE_ON_ERROR:

all: netlists wake_seq_synth logic_wrapper layout simulated model top

include synth/synth.mk

# xschem needs its own folder under HOME
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem
	cd xschem && $(XSCHEM) -n -s -o ../build/xschem $*.sch
	@test -s $@

# the always-on cells and the sequencer of spice/oribrix.spice as verilog, for the logic benches
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
logic_wrapper: build/logic/oribrix_logic.v

build/logic/oribrix_logic.v: spice/oribrix.spice tests/logic/logic_wrapper.py build/synth/wake_seq.spice build/synth/wake_seq.v
	@mkdir -p build/logic
	python3 tests/logic/logic_wrapper.py spice/oribrix.spice oribrix $@ \
	  --cells $(KIT_CELLS)/spice/sg13g2_stdcell.spice --cells build/synth/wake_seq.spice \
	  --verilog $(KIT_CELLS)/verilog/sg13g2_stdcell.v --verilog build/synth/wake_seq.v \
	  --view oribrix_logic --view oribrix_logic_gates:wake_seq=wake_seq_gates

# the drawn leaves, one magic script each; magic exits 0 even when its script fails, so the gds is checked
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@

# the ptat core and the legs as the whole-circuit benches simulate them, from magic's netlists of
# the core's configuration: parallel fingers as one device, since the legs' 216 fingers made each
# wake half as slow again, and the npn units without their dummies and with the schematic's selft=0
SIMULATED := ptat_core output_legs
simulated: $(SIMULATED:%=build/simulated/%.spice)

build/simulated/%.spice: build/layout/%.gds build/xschem/%.spice layout/simulated.py
	@mkdir -p build/simulated
	signoff extract signoff/oribrix_core.toml $*
	python3 layout/simulated.py build/extracted/$*.spice $@

# the verilog-a model, loaded by every simulation through the configuration
model: build/model/oribrix.osdi

build/model/oribrix.osdi: model/oribrix.va
	@mkdir -p build/model
	openvaf model/oribrix.va -o $@

# the records too long for ci, from the model
records: requirements model
	python3 bench/records.py

# the datasheet's curves, from the folders of a whole signoff run
RUN ?= build/signoff
plots: requirements
	python3 doc/plots.py $(RUN)

# the sequencer through the kit's stock openroad flow
flow:
	bash flow/wake_seq.sh

# the python packages that the benches and tests import
requirements:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

top: requirements netlists wake_seq_synth layout simulated model
	signoff sim signoff/oribrix.toml top --corner tt

test: requirements
	python3 -m pytest -q tests

signoff: netlists wake_seq_synth logic_wrapper layout simulated model
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build

# the pictures in the documents, rendered in batch from the drawn schematic and layout
pictures: doc/ptat_core.png $(LAYOUTS:%=doc/%_layout.png)

doc/ptat_core.png: xschem/ptat_core.sch xschem/ptat_core.sym
	@mkdir -p $(HOME)/.xschem build/pictures
	cd xschem && $(XSCHEM) --preinit 'set dark_colorscheme 0' \
	  --command 'xschem print svg ../build/pictures/ptat_core.svg 2000 700 -580 -600 2220 380; exit' ptat_core.sch
	rsvg-convert -b white build/pictures/ptat_core.svg -o $@

doc/%_layout.png: build/layout/%.gds layout/render.py
	$${PYTHON_EXE:-python3} layout/render.py $< $@
