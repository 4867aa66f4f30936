PDK_ROOT ?= /opt/pdk
KIT_XSCHEM := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
# xschem in batch; several at once need undo in memory
XSCHEM := xschem -q -x --rcfile $(KIT_XSCHEM)/xschemrc --tcl 'set undo_type memory'
CELLS := ptat_core ctat_core ctat_ota sum_mirror output_legs trim_dac level_shifter
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all requirements netlists top check test signoff pictures clean
.DELETE_ON_ERROR:

all: netlists wake_seq_synth top

include synth/synth.mk

# xschem needs its own folder under HOME
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem
	cd xschem && $(XSCHEM) -n -s -o ../build/xschem $*.sch
	@test -s $@

# the python packages that the benches and tests import
requirements:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

top: requirements netlists wake_seq_synth
	signoff sim signoff/oribrix.toml top --corner tt

test: requirements
	python3 -m pytest -q tests

signoff: netlists wake_seq_synth
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build

# the leaf picture in the documents, rendered in batch from the drawn schematic
pictures: doc/ptat_core.png

doc/ptat_core.png: xschem/ptat_core.sch xschem/ptat_core.sym
	@mkdir -p $(HOME)/.xschem build/pictures
	cd xschem && $(XSCHEM) --preinit 'set dark_colorscheme 0' \
	  --command 'xschem print svg ../build/pictures/ptat_core.svg 2000 700 -580 -600 2220 380; exit' ptat_core.sch
	rsvg-convert -b white build/pictures/ptat_core.svg -o $@
