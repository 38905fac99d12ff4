# ----------------------------------------------------------------------------
# Makefile    build, test and sign off the aalvo primitives
# ----------------------------------------------------------------------------

export PDK := ihp-sg13g2
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LIBRARY    := $(wildcard lib/aalvo/*.tcl)
PYTHON_EXE ?= python3

# Cells of the channel, in the order of their landings
CHANNEL_CELLS := bias dac_array switch_dac switch_steer source_mirror_ring switch_trim \
                 amp_source polarity_mirror_ring sink_mirror_ring amp_sink hbridge_gate \
                 hbridge_pmos hbridge_nmos park_source park_sink control

# Guard rings of the channel: the H-bridge and shorting switches in double
# rings, the output mirrors and their cascodes in single rings
RING_RULES := --double E1 --double E2 \
              --single pmos:source_mirror_ring/G --single pmos:source_mirror_ring/CAS \
              --single nmos:sink_mirror_ring/G --single nmos:sink_mirror_ring/CAS \
              --single pmos:polarity_mirror_ring/G

.PHONY: all layout netlist channel-check rings print-ring-rules signoff test doc clean

all: signoff

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: build/layout.done build/channel.done

build/layout.done: cells/build.tcl $(LIBRARY) $(wildcard cells/*.spice) | build
	rm -rf build/gds build/mag
	$(MAGIC) cells/build.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	touch $@

# The channel's via stacks land where channel/landings.py finds each
# port's cell clear, read from the cells' GDS.
build/channel.done: build/layout.done channel/layout.tcl channel/landings.py channel/stim_channel.spice
	mkdir -p build/channel
	$(PYTHON_EXE) channel/landings.py build/gds build/channel/landings.tcl $(CHANNEL_CELLS)
	$(MAGIC) channel/layout.tcl </dev/null >build/channel/layout.log 2>&1 || { tail -20 build/channel/layout.log; exit 1; }
	touch $@

# ----------------------------------------------------------------------------
# Extracted channel
# ----------------------------------------------------------------------------

# Magic's extraction with resistance, each device's fingers merged. The
# extraction reads a configuration written here, with the layout that
# signoff/stim_channel.toml does not yet name.
netlist: build/channel/stim_channel_rc.spice

build/channel/extract.toml: signoff/stim_channel.toml | build/channel.done
	sed -e 's|^layout *= *""|layout    = "build/gds/stim_channel.gds"|' signoff/stim_channel.toml >$@
	printf '\n[[cell]]\nname       = "stim_channel"\nparasitics = "rc"\n' >>$@
	grep -q 'build/gds/stim_channel.gds' $@

build/channel/stim_channel_rc.spice: build/channel.done build/channel/extract.toml channel/fingers.py
	signoff extract build/channel/extract.toml >build/channel/extract.log 2>&1 || { tail -20 build/channel/extract.log; exit 1; }
	python3 channel/fingers.py build/extracted/stim_channel.spice $@

# The merged extraction named for signoff sim, for design runs on the
# extracted channel outside CI
build/channel/extracted.toml: build/channel/extract.toml
	sed -e '0,/^name *= *"stim_channel"/s//name    = "stim_channel_extracted"/' build/channel/extract.toml >$@
	printf 'extracted  = "build/channel/stim_channel_rc.spice"\n' >>$@
	grep -q '^name    = "stim_channel_extracted"' $@

# DRC, LVS with pins and sizes, and extraction of the drawn channel, in
# every CI run while the channel's rows still hold the schematic
channel-check: build/channel/extract.toml
	signoff run build/channel/extract.toml --only drc,lvs,pex

build:
	mkdir -p build

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

# The check reads the drawn channel's GDS and prints every device it judged.
rings: build/channel.done
	$(PYTHON_EXE) checks/guard_rings.py build/gds/stim_channel.gds --cell stim_channel $(RING_RULES) \
	    >build/channel/guard_rings.log 2>&1 || { tail -20 build/channel/guard_rings.log; exit 1; }
	tail -2 build/channel/guard_rings.log

print-ring-rules:
	@echo $(RING_RULES)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: layout netlist channel-check rings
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
