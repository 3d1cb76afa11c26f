export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3

CHILDREN := vco_core cap_bank ldo
CELLS := $(CHILDREN) vco
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
FLAT := $(CELLS:%=build/extracted-flat/%.spice)
GROUPED := $(CELLS:%=build/extracted-grouped/%.spice)

.PHONY: all check setup lut size netlists layout extracted test verify signoff clean study-vref bench-grouping \
	study-tuning study-core-b0000 study-ldo study-pushing study-wiring

all: setup lut size netlists layout extracted signoff verify

check: setup lut netlists layout extracted test signoff verify

setup:
	bash scripts/setup.sh

# SIZING TOOL
# The tables are built here and never committed; kick size rewrites design/sizes.toml and the schematic.
LUT_DONE := build/lut/.done

lut: $(LUT_DONE)

$(LUT_DONE): src/kick/sweep.py signoff/vco.limits.toml
	kick lut --jobs 2
	@touch $@

size: $(LUT_DONE)
	kick size
	kick apply

# The tuning and pushing rows that it compares come from the last sign-off run.
verify: $(LUT_DONE) netlists extracted
	kick verify --out build/verify/predicted_vs_ngspice.rst

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o ../build/netlist $*.sch
	@test -s $@ && grep -q '^\.subckt $* ' $@

# The top cell is rebuilt with any child's schematic or generator.
build/netlist/vco.spice: $(CHILDREN:%=xschem/%.sch) $(CHILDREN:%=xschem/%.sym)

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/draw.py design/sizes.toml
	@mkdir -p build/gds
	@# The kit's PCell library writes a fixed file name in the temporary folder, so two
	@# generators at once (the faults build in parallel) need a folder each.
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/$*.py -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status
	@test -s $@

# OWN EXTRACTION
# Magic's flat netlist comes from a configuration without `extracted`, because
# signoff extract on vco.toml only checks and copies the grouped one.
extracted: $(FLAT) $(GROUPED)

build/extracted-flat/%.spice: build/gds/%.gds build/netlist/%.spice signoff/extract.toml
	signoff extract signoff/extract.toml $* --to build/extracted-flat
	@test -s $@

build/extracted-grouped/%.spice: build/extracted-flat/%.spice scripts/group_extracted.py
	$(PYTHON) scripts/group_extracted.py $< $@

build/gds/vco.gds: $(CHILDREN:%=layout/%.py)

# Magic cannot extract the spiral: the top cell is extracted with its spiral cut away, grouped,
# and given the schematic's inductor3 line with the drawn geometry.
build/cut/vco.gds: build/gds/vco.gds scripts/spiral_netlist.py
	$(PYTHON) scripts/spiral_netlist.py cut $< $@

build/cut/vco.spice: build/netlist/vco.spice scripts/spiral_netlist.py
	$(PYTHON) scripts/spiral_netlist.py schematic $< $@

build/extracted-flat/vco.spice: build/cut/vco.gds build/cut/vco.spice signoff/extract_cut.toml
	signoff extract signoff/extract_cut.toml vco --to build/extracted-flat
	@test -s $@

build/cut/vco-grouped.spice: build/extracted-flat/vco.spice scripts/group_extracted.py
	$(PYTHON) scripts/group_extracted.py $< $@

build/extracted-grouped/vco.spice: build/cut/vco-grouped.spice build/gds/vco.gds build/netlist/vco.spice scripts/spiral_netlist.py
	$(PYTHON) scripts/spiral_netlist.py add $< build/gds/vco.gds build/netlist/vco.spice $@

test: $(LUT_DONE) netlists extracted
	$(PYTHON) -m pytest -q -n 2 tests

signoff: netlists layout extracted
	signoff run signoff/vco.toml

clean:
	rm -rf build

# STUDIES OUTSIDE CI
study-vref: netlists
	@mkdir -p build/study/vref
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/study/vref/
	cd build/study/vref && ngspice -b ../../../benches/study_vref.sp > study_vref.out 2>&1
	grep '^vref' build/study/vref/study_vref.out

# every code at both ends of VTUNE at tt, ss_hot and ff_cold, with the plot of doc/tuning.rst
study-tuning: netlists extracted
	$(PYTHON) scripts/study_tuning.py --jobs 3

# the vco_core_loop bench's loop gain with the bank at B = 0000, at every corner
study-core-b0000: netlists extracted
	$(PYTHON) scripts/study_core_b0000.py

# the ldo bench at every corner and at the ss, -40 C crossing, with the load step drawn
study-ldo: netlists extracted
	$(PYTHON) scripts/study_ldo.py

# the pushing bench's copies over 300 ns at tt, ss_hot and ff_cold, with the direct slopes in 20 ns windows
study-pushing: netlists extracted
	$(PYTHON) scripts/study_pushing.py --jobs 3

# the cells with the stated inductor against the extracted vco at tt: frequency, swing and loop gain
study-wiring: netlists extracted
	$(PYTHON) scripts/study_wiring.py --corner tt
