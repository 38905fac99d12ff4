# ----------------------------------------------------------------------------
# Makefile    build, test and sign off the aalvo primitives
# ----------------------------------------------------------------------------

export PDK := ihp-sg13g2
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LIBRARY    := $(wildcard lib/aalvo/*.tcl)

.PHONY: all layout signoff test doc clean

all: signoff

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: build/layout.done

build/layout.done: cells/build.tcl $(LIBRARY) | build
	rm -rf build/gds build/mag
	$(MAGIC) cells/build.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	touch $@

build:
	mkdir -p build

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: layout
	signoff run signoff/primitives.toml
	signoff run signoff/stim_channel.toml

# The hand-calculation tests read signoff's extracted netlists.
test: layout
	signoff run signoff/primitives.toml --only pex >build/pex.log 2>&1 || { tail -20 build/pex.log; exit 1; }
	bash tests/run

# ----------------------------------------------------------------------------
# Datasheet tables and pictures, from a passing sign-off run
# ----------------------------------------------------------------------------

REPORT    := build/signoff/primitives/report.json
CELLS      = $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/primitives.toml", "rb"))["library"]["cells"])')
SCHEMATIC := doc/runs/schematic_c2fe017.csv
EXTRACTED := build/signoff/stim_channel/spec/values.csv

# The channel's comparison table is written only from a sign-off run on its
# extracted layout, which is named by the report beside its values.
doc: layout
	signoff run signoff/primitives.toml
	mkdir -p doc/generated doc/pictures
	python3 doc/tables.py $(REPORT) cells --output doc/generated/cells.rst
	python3 doc/tables.py $(REPORT) spec --output doc/generated/spec.rst
	klayout -zz -r doc/floorplan.py -rd gds=build/gds -rd report=$(REPORT) \
	    -rd png=doc/pictures/floorplan.png -rd table=doc/generated/floorplan.rst
	for cell in $(CELLS); do \
	    klayout -zz -r doc/render.py -rd gds=build/gds/$$cell.gds -rd png=doc/pictures/$$cell.png || exit 1; \
	done
	if grep -qs ',layout' $(EXTRACTED); then \
	    python3 doc/compare.py $(SCHEMATIC) $(EXTRACTED) \
	        --schematic-run "2-core clean-clone run of .ci/run on commit c2fe017" \
	        --output doc/generated/extracted.rst; \
	fi

clean:
	rm -rf build
