# viogap build and test targets

SHELL      := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := viogap_bias viogap_startup viogap_core viogap_loop viogap_trim viogap_buffer
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIG     := signoff/viogap.toml

.PHONY: all netlists function test clean

all: netlists

# SCHEMATIC NETLISTS
netlists: $(NETLISTS)

# xschem exits 0 on a schematic it could not read, so the subckt line is checked.
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# MAIN JOB
function: netlists
	signoff sim $(CONFIG) function --corner tt

# OWN TESTS
test: netlists
	python3 -m unittest discover -s tests -p 'test_*.py' -v

clean:
	rm -rf build
