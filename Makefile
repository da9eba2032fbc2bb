# viogap build and test targets

SHELL      := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS      := viogap_bias viogap_startup viogap_core viogap_loop viogap_trim viogap_buffer
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
EXTRACTED  := build/layout/viogap_core.extracted.spice
CONFIG     := signoff/viogap.toml

.PHONY: all netlists layout layout-extracted layout-picture kitrules function test crossings mismatch pins tc-codes icomp-lag other-state \
        datasheet datasheet-table clean

all: netlists

# SCHEMATIC NETLISTS
netlists: $(NETLISTS)

# xschem exits 0 on a schematic it could not read, so the subckt line is checked.
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# DRAWN CORE
# Magic exits 0 after a script error, so its GDS is removed first and checked after. The kit's PyCell
# library writes its preprocessed modules to one fixed name in TMPDIR, so each build has its own.
layout: build/layout/viogap_core.gds build/layout/viogap_core.spice

# The core's own configuration reads its schematic netlist beside its layout.
build/layout/viogap_core.spice: build/xschem/viogap_core.spice
	@mkdir -p build/layout
	cp $< $@

build/layout/viogap_core.gds: build/xschem/viogap_core.spice layout/core_plan.py layout/viogap_core.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/viogap_core_magic.gds
	python3 layout/core_plan.py plan $< build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/viogap_core.tcl \
	    </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/viogap_core_magic.gds || { grep -i error build/layout/magic.log; exit 1; }
	@mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) python3 layout/core_plan.py finish build/layout/viogap_core_magic.gds $@

# Benches probe core devices by their schematic names, so the extracted devices take them back where
# the nets tell them apart, and fingers are merged into their device. selft=0, which the extraction
# drops, is put back on every npn13G2, and the leak clamp leads the core as in the schematic. Dummies, with
# every terminal on one net, are left out.
layout-extracted: build/layout/viogap_core.extracted.spice

build/layout/viogap_core.extracted.spice: build/layout/viogap_core.gds build/layout/viogap_core.spice
	signoff extract signoff/viogap_core.toml viogap_core
	python3 layout/core_plan.py extracted build/extracted/viogap_core.spice build/layout/viogap_core.spice $@
	@grep -q ' npn13g2 .*selft=0$$' $@ || { echo "no npn13g2 in $@"; rm -f $@; exit 1; }

# The picture is committed beside the script, so it is made on request only.
layout-picture: build/layout/viogap_core.gds
	python3 layout/core_plan.py picture $< layout/viogap_core.png

# Latch-up and wide-metal spacing, measured by our own script on the drawn core.
kitrules: build/layout/viogap_core.gds
	python3 layout/kitrules.py $< viogap_core

# MAIN JOB
# The benches simulate the drawn core, so its extraction is built first.
function: netlists layout-extracted
	signoff sim $(CONFIG) function --corner tt --at range=0,1

# OWN TESTS
test: netlists
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# LONGER SWEEPS
# Outside CI. Each run keeps its log, failures too, and the summary lists every row line and error.
CROSSINGS        := benches/crossings/crossings.toml
CROSSING_CORNERS := ss_cold ss_hot ff_low_hot ss_high_cold ff_reswcs ss_resbcs
CROSSING_BENCHES := function core_loop buffer_loop block_bias_startup block_core_startup_code3 block_buffer_step \
                    psrr noise
CROSSING_RUNS    := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),build/crossings/$(b)@$(c).log))

crossings: $(CROSSING_RUNS)
	grep -H "^row \|^[a-z_]* [a-z_]*.*: \|FAILED\|rror" $(CROSSING_RUNS) > build/crossings/summary.txt || true
	cat build/crossings/summary.txt

build/crossings/%.log: $(NETLISTS) $(EXTRACTED)
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) -j 1 \
	    --out build/crossings/$* >$@ 2>&1 || echo "FAILED $*" >>$@

mismatch: $(NETLISTS) $(EXTRACTED)
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) mismatch --samples 200 -j 3 --out build/mismatch/all >build/mismatch/all.log 2>&1
	python3 benches/mismatch/spread.py vout_mv build/mismatch/all/spec/mismatch/*/post.log
	python3 benches/mismatch/pair_only.py build/xschem build/mismatch/netlists
	signoff sim $(CONFIG) mismatch --schematic --samples 200 -j 3 -D netlists=build/mismatch/netlists \
	    --out build/mismatch/pair >build/mismatch/pair.log 2>&1
	python3 benches/mismatch/spread.py vout_mv build/mismatch/pair/spec/mismatch/*/post.log

pins: $(NETLISTS) $(EXTRACTED)
	signoff sim $(CONFIG) pins_mid --corner tt --at pin=0,1,2,3,4,5,6,7,8,9 -j 2 --out build/pins

# tc at R0 codes 0, 1 and 3 (code 2 is the tc row)
tc-codes: $(NETLISTS) $(EXTRACTED)
	signoff sim $(CONFIG) tc --at r0code=0,1,3 -j 3 --out build/tc_codes

# Icomp to 99% after a 10 us ramp at 125 C with tt models, then with a forced vcore overshoot
icomp-lag: $(NETLISTS) $(EXTRACTED)
	signoff sim $(CONFIG) icomp_lag --corner tt --at temp=125 --at kick=0,6.6e-6,6.7e-6,7e-6 -j 4 --out build/icomp_lag

# 1 ms from the false state of a restarted tt sweep, saved at 38 and 78 C; vref must return to its DC value
other-state: $(NETLISTS) $(EXTRACTED)
	signoff sim $(CONFIG) other_state --corner tt --at temp=38 --at state=38 -j 1 --out build/other_state/38
	signoff sim $(CONFIG) other_state --corner tt --at temp=78 --at state=78 -j 1 --out build/other_state/78

# DATASHEET
# Outside CI. The plots are committed beside doc/plots.py, which alone imports matplotlib, from a venv
# under build. The mismatch histogram reads the make mismatch run, which is too long to repeat here.
# A run that misses a row still leaves its curves, so the runs go on after a failure, and the plot
# script fails on any curve that a run did not write.
DATASHEET        := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot,ss_hot
MISMATCH_RUN     ?= build/mismatch/all
MISMATCH_COMMIT  ?=
PLOT_PYTHON      := build/plot-env/bin/python3

datasheet: netlists layout-extracted layout-picture $(PLOT_PYTHON)
	@test -d $(MISMATCH_RUN)/spec/mismatch || { echo "no mismatch run in $(MISMATCH_RUN): make mismatch"; exit 1; }
	-signoff sim $(CONFIG) compensation --corner $(DATASHEET_CORNERS) -j 2 --out $(DATASHEET)/compensation
	-signoff sim $(CONFIG) psrr noise --corner $(DATASHEET_CORNERS) --at range=0,1 -j 2 --out $(DATASHEET)/spectra
	-signoff sim $(CONFIG) startup --corner $(DATASHEET_CORNERS) --at range=0,1 -j 2 --out $(DATASHEET)/startup
	-signoff sim $(CONFIG) range_step --corner tt --at cload=10p,100p -j 2 --out $(DATASHEET)/range_step
	-signoff sim $(CONFIG) codes_r1 codes_r0 --corner tt -j 2 --out $(DATASHEET)/codes
	$(PLOT_PYTHON) doc/plots.py --runs $(DATASHEET) --mismatch $(MISMATCH_RUN) \
	    $(if $(MISMATCH_COMMIT),--mismatch-commit $(MISMATCH_COMMIT)) --out doc/plots

# The characteristics table of the datasheet, from a whole sign-off run named by RUN_NAME (for example CI 39304b7)
SIGNOFF_RUN ?= build/signoff/viogap
RUN_NAME    ?=

datasheet-table:
	@test -n "$(RUN_NAME)" || { echo "RUN_NAME must name the sign-off run in $(SIGNOFF_RUN)"; exit 1; }
	python3 doc/datasheet_table.py --run $(SIGNOFF_RUN) --name "$(RUN_NAME)" --out doc/datasheet_table.inc

$(PLOT_PYTHON):
	python3 -m venv build/plot-env
	build/plot-env/bin/pip install --quiet matplotlib

clean:
	rm -rf build
