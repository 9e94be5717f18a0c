# rimdrive build and sign-off

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORNER ?= tt
JOBS ?= $(shell nproc)

export PDK := ihp-sg13g2

.PHONY: all venv netlist gds views merged planted cascode-views cascode-cell cascode-merged cascode-planted cascode-signoff faults update periodic dsm stream characterise compare wire parasitics cascode-parasitics size-short test signoff check clean

all: signoff

# set up the package and its test tools
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test,size,plot]'
	touch $@

venv: $(VENV)/.done

# build the views from design/hbridge.toml
build/cells/hbridge.spice: design/hbridge.toml rimdrive/sizing.py rimdrive/netlist.py
	$(PYTHON) -m rimdrive.cli netlist --design design/hbridge.toml --out $@

# draw a sizing file ($(1)) into a GDS ($(2)); each run gets its own TMPDIR, because the kit's PCell library
# writes and deletes a fixed file name there as it loads, and two runs started together remove each other's file
draw = scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd design=$(1) \
	-rd out=$(2) -r layout/hbridge.py; status=$$?; rm -rf $$scratch; exit $$status

build/gds/hbridge.gds: design/hbridge.toml layout/hbridge.py layout/straps.py signoff/hbridge.limits.toml
	mkdir -p build/gds
	$(call draw,design/hbridge.toml,$@)

netlist: build/cells/hbridge.spice
gds: build/gds/hbridge.gds
views: netlist gds

# build the cascode leg's views from design/hbridge_cascode.toml; CI runs its own sign-off beside the signed-off
# block's (design note, section Cascode layout)
CASCODE := build/cascode

$(CASCODE)/hbridge.spice: design/hbridge_cascode.toml rimdrive/sizing.py rimdrive/netlist.py
	$(PYTHON) -m rimdrive.cli netlist --design design/hbridge_cascode.toml --out $@

$(CASCODE)/hbridge.gds: design/hbridge_cascode.toml layout/hbridge.py layout/straps.py signoff/hbridge.limits.toml
	mkdir -p $(CASCODE)
	$(call draw,design/hbridge_cascode.toml,$@)

cascode-views: $(CASCODE)/hbridge.spice $(CASCODE)/hbridge.gds

# take the built cascode schematic as the committed one
cascode-cell: $(CASCODE)/hbridge.spice
	cp $(CASCODE)/hbridge.spice cells/hbridge_cascode.spice

# build a planted fault's cascode views; the fault's copy of the project takes the schematic it builds as its
# committed one, as make update does, because signoff extracts against the committed schematic's ports
cascode-planted: cascode-views cascode-cell cascode-merged

# Magic's extraction of a sign-off configuration ($(1)) in a copy without its extracted netlist, into a folder
# ($(2)), and the same with each device's parallel fingers joined into one line with m, which sign-off simulates
extract_merged = rm -rf $(2)/magic && mkdir -p $(2)/magic && \
	sed '/^extracted = /d' $(1) > $(2)/magic/hbridge.toml && \
	signoff extract $(2)/magic/hbridge.toml --out $(2)/magic/log --to $(2)/magic/extracted && \
	$(PYTHON) -m rimdrive.cli merge --extracted $(2)/magic/extracted/hbridge.spice --out $(2)/merged/hbridge.spice

MERGED_NEEDS := rimdrive/merge.py rimdrive/spice.py

$(CASCODE)/merged/hbridge.spice: $(CASCODE)/hbridge.gds cells/hbridge_cascode.spice signoff/hbridge_cascode.toml $(MERGED_NEEDS)
	$(call extract_merged,signoff/hbridge_cascode.toml,$(CASCODE))

cascode-merged: $(CASCODE)/merged/hbridge.spice

cascode-signoff: cascode-views cascode-merged
	signoff run signoff/hbridge_cascode.toml -j $(JOBS)

# regenerate the planted fault patches after a new sizing
faults:
	$(PYTHON) tests/faults/make_patches.py

# refresh the committed netlist and the fault patches after a new sizing
update: netlist cascode-cell faults
	cp build/cells/hbridge.spice cells/hbridge.spice

# run the periodic bench on the schematic, for design work
periodic: netlist
	$(PYTHON) -m rimdrive.cli periodic --corner $(CORNER)

# run the stream bench on the schematic, for design work
dsm: netlist
	$(PYTHON) -m rimdrive.cli stream --corner $(CORNER)

# write the sign-off stream again (its command line is in its second line)
stream:
	$(PYTHON) -m rimdrive.cli $$(sed -n 's/^# command: rimdrive //p' tests/cases/dsm_signoff.stream)

# characterise the sized switches and chains at every corner, for the model
build/characterisation.toml: design/hbridge.toml benches/switch_dc.sp benches/switch_ac.sp benches/cascode_dc.sp \
		benches/cascode_ac.sp benches/periodic.sp benches/load.spice \
		benches/periodic.py $(wildcard rimdrive/*.py)
	$(PYTHON) -m rimdrive.cli characterise --design design/hbridge.toml --jobs $(JOBS) --out $@

characterise: build/characterisation.toml

# the published set, then the model against the schematic and, after signoff, the extraction
compare: build/characterisation.toml
	$(PYTHON) -m rimdrive.cli model --published
	$(PYTHON) -m rimdrive.cli compare --design design/hbridge.toml --characterisation build/characterisation.toml

# extract the layout with wire resistance and run the periodic bench and the stream bench's pattern parts at
# every corner, outside CI (design note, section Wire resistance); run it with make -j wire
# for the cascode leg: make -j wire WIRE=build/wire_cascode WIRE_BLOCK=cascode
WIRE := build/wire
WIRE_BLOCK := signed-off
WIRE_CONFIG := $(if $(filter cascode,$(WIRE_BLOCK)),signoff/hbridge_cascode.toml,signoff/hbridge.toml)
WIRE_DESIGN := $(if $(filter cascode,$(WIRE_BLOCK)),design/hbridge_cascode.toml,design/hbridge.toml)
WIRE_GDS := $(if $(filter cascode,$(WIRE_BLOCK)),$(CASCODE)/hbridge.gds,build/gds/hbridge.gds)
CORNERS := tt ss_hot ff_cold sf fs
PATTERN_PARTS := rise_b,rise_a,fall_a,fall_b

$(WIRE)/extracted/hbridge.spice: $(WIRE_GDS) $(WIRE_CONFIG)
	mkdir -p $(WIRE)
	sed -e '/^\[library\]/a parasitics = "rc"' -e '/^extracted = /d' $(WIRE_CONFIG) > $(WIRE)/hbridge.toml
	signoff extract $(WIRE)/hbridge.toml --out $(WIRE)/log --to $(WIRE)/extracted

$(WIRE)/periodic_%.txt: $(WIRE)/extracted/hbridge.spice
	rm -rf $(WIRE)/periodic_$*
	$(PYTHON) -m rimdrive.cli periodic --corner $* --netlist $< --design $(WIRE_DESIGN) --run-dir $(WIRE)/periodic_$* > $@.part
	mv $@.part $@

$(WIRE)/dsm_%.txt: $(WIRE)/extracted/hbridge.spice tests/cases/dsm_signoff.stream
	rm -rf $(WIRE)/dsm_$*
	$(PYTHON) -m rimdrive.cli stream --corner $* --netlist $< --design $(WIRE_DESIGN) --parts $(PATTERN_PARTS) \
		--run-dir $(WIRE)/dsm_$* > $@.part
	mv $@.part $@

wire: $(foreach corner,$(CORNERS),$(WIRE)/periodic_$(corner).txt $(WIRE)/dsm_$(corner).txt)
	@for file in $^; do echo "== $$file"; cat $$file; done

# refresh the sizing layer's capacitance per um and area formula from the current layout (design/parasitics.toml);
# the cascode's fit set keeps its formula, because half of it does not draw under the drop budget of its driver
# pieces (signoff/pending, rimdrive:area:cascode-fit)
AREA_STYLES := single
parasitics: venv views merged
	signoff run signoff/hbridge.toml --only pex
	$(PY) -m rimdrive.cli parasitics --area --area-styles $(AREA_STYLES) \
		--run "signoff run --only pex of design/hbridge.toml at commit $$(git rev-parse --short HEAD)"

# refresh the cascode leg's capacitance per um from Magic's extraction of its own layout, keeping every other
# table of design/parasitics.toml
cascode-parasitics: venv cascode-merged
	$(PY) -m rimdrive.cli parasitics --design design/hbridge_cascode.toml --extracted $(CASCODE)/magic/extracted/hbridge.spice \
		--run "signoff extract of signoff/hbridge_cascode.toml at commit $$(git rev-parse --short HEAD)"

# a short sizing study on the schematic: two batches of two trials at ff_cold, with its report
size-short: venv
	rm -rf build/studies/short
	$(PY) -m rimdrive.cli size --study short --trials 4 --workers 2 --seed 1 --corner ff_cold --stream-corner ff_cold

test: venv views
	$(PY) -m pytest -q

build/merged/hbridge.spice: build/gds/hbridge.gds cells/hbridge.spice signoff/hbridge.toml $(MERGED_NEEDS)
	$(call extract_merged,signoff/hbridge.toml,build)

merged: build/merged/hbridge.spice

# build a planted fault's views; the fault's copy of the project takes the schematic it builds as its committed
# one, because the extraction that sign-off simulates is matched against the committed schematic
planted: views
	cp build/cells/hbridge.spice cells/hbridge.spice
	$(MAKE) merged

signoff: views merged
	signoff run signoff/hbridge.toml -j $(JOBS)

check: test size-short signoff cascode-signoff compare

clean:
	rm -rf build spec
