# ----------------------------------------------------------------------------
# Makefile    build, test and sign off the aalvo primitives
# ----------------------------------------------------------------------------

export PDK := ihp-sg13g2
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LIBRARY    := $(wildcard lib/aalvo/*.tcl)

.PHONY: all layout signoff test clean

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

test: layout
	bash tests/run

clean:
	rm -rf build
