# ---------------------------------------------------------------------------
# Makefile  netlists, co-simulation library, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/dhatu_drive.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
XSCHEM_HOME := build/xschem/home

.PHONY: all netlists test signoff check typical keep-searching npn-spread crossings overdrive sweep long-steps survival half-ratio straps layout signoff-core clean

all: netlists cosim layout

include rtl/rtl.mk

# xschem netlists
netlists: $(NETLISTS)

# xschem finds the leaves' own symbols only from their folder, and comments
# out the top cell's .subckt and .ends, so sed restores them. Runs started
# together need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 HOME=$(abspath $(XSCHEM_HOME)) xschem --rcfile xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory' -o $(abspath build/xschem) $(notdir $<) > $(abspath $@).log 2>&1 \
	    || { cat $(abspath $@).log; exit 1; }
	@test -s $@ || { cat $@.log; echo "xschem wrote no $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@

build/xschem/output_core.spice: xschem/output_quad.sch xschem/adaptive_bias.sch xschem/replica.sch
build/xschem/current_dac.spice: xschem/current_dac_shifter.sch

# checks
test: all
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# Both configurations run whole even when the first fails.
signoff: all
	status=0; \
	signoff run signoff/output_core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

check: test signoff

# the whole circuit at the typical corner: calibration, then a 60 GHz tone
typical: all
	signoff sim $(CONFIG) system --corner typical

# the whole circuit at typical in a copy carrying the deliberate
# keep-searching test bug; code_moves must read 1 or more
keep-searching:
	rm -rf build/keep_searching
	mkdir -p build/keep_searching
	tar -c --exclude=./build --exclude=./.git . | tar -x -C build/keep_searching
	cd build/keep_searching && patch -p1 < tests/faults/keep_searching.patch
	$(MAKE) -C build/keep_searching all
	cd build/keep_searching && signoff sim $(CONFIG) system --corner typical -j 1

# current spread of one npn13G2 at Nx 1 and Nx 8 under the kit's mismatch
npn-spread:
	@mkdir -p build/records
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/records/
	cp benches/records/npn_spread.sp build/records/
	cd build/records && PDK=ihp-sg13g2 ngspice -b npn_spread.sp > npn_spread.log 2>&1
	grep -E '_pct = ' build/records/npn_spread.log

# each block's shortest bench at the crossed corners, recorded outside CI
CROSSINGS := fast_hot_low slow_fast_passives fast_slow_passives

crossings: all
	status=0; \
	for corner in $(CROSSINGS); do \
	    signoff sim signoff/records.toml sp cal comparator dac --corner $$corner -j 2 \
	        --out build/crossings/$$corner || status=1; \
	done; \
	exit $$status

# pout driven 8 dB harder at fast and slow, recorded outside CI: peak
# collector-emitter voltages at 3 dB compression
overdrive: all
	status=0; \
	for corner in fast slow; do \
	    signoff sim signoff/records.toml pout_overdrive --corner $$corner --at offset_db=8 -j 1 \
	        --out build/overdrive/$$corner || status=1; \
	done; \
	exit $$status

# the model fitted at slow, swept from 50 to 70 GHz at -40, 27 and 105 C,
# recorded in doc/model_sweeps.rst and doc/plots/model_sweeps.png
sweep: all
	signoff sim signoff/records.toml model --corner slow -j 1 --out build/sweep
	PYTHONPATH=. OPENBLAS_NUM_THREADS=1 $(PYTHON) tools/model_sweep.py build/sweep/spec/model/slow \
	    doc/model_sweeps.rst doc/plots/model_sweeps.png \
	    "signoff sim of the model bench at slow, commit $$(git rev-parse --short HEAD)"

# pout at slow and slow_cold with every drive step 25 ns long, five thermal
# time constants, against CI's pout
long-steps: all
	status=0; \
	for corner in slow slow_cold; do \
	    signoff sim signoff/records.toml pout_long --corner $$corner --at hold=25n -j 1 \
	        --out build/long/$$corner || status=1; \
	done; \
	exit $$status

# -2 dBm available at fast, then the quiescent current's recovery
survival: all
	signoff sim signoff/records.toml survival --corner fast -j 1 --out build/survival

# the quad's p/n half-current ratio after trim, 30 seeds at slow, on the
# schematic core
half-ratio: netlists
	signoff sim signoff/records.toml half_ratio --corner slow --schematic -j 2 --out build/half_ratio

# sp and pout at slow and fast on the schematic core, with the quad's
# straps as R-L ladders and without, recorded outside CI. Both cores get
# the quad inlined, so that the benches' probes find its nets under the
# names that the extraction gives them.
STRAPS := build/straps

straps: netlists
	@mkdir -p $(STRAPS)/plain $(STRAPS)/ladder
	$(PYTHON) benches/records/inline_quad.py build/xschem/output_core.spice > $(STRAPS)/plain/output_core.spice
	$(PYTHON) benches/records/inline_quad.py build/xschem/output_core.spice spice/output_quad_straps.spice \
	    > $(STRAPS)/ladder/output_core.spice
	status=0; \
	for core in plain ladder; do \
	    signoff sim signoff/straps_record.toml sp pout --corner slow,fast --schematic -j 2 \
	        -D core=$(STRAPS)/$$core/output_core.spice --out $(STRAPS)/$$core/runs \
	        > $(STRAPS)/$$core/runs.log 2>&1 || status=1; \
	    grep -E '^(sp|pout) (slow|fast):' $(STRAPS)/$$core/runs.log | sed "s/^/$$core /"; \
	done; \
	awk 'FNR == 1 { core++ } \
	    /^(sp|pout) (slow|fast):/ { corner = $$2; sub(/:/, "", corner); \
	        for (i = 3; i <= NF; i++) if (split($$i, pair, "=") == 2) { \
	            sub(/(\.\.[^,]*)?,?$$/, "", pair[2]); value[corner " " pair[1], core] = pair[2] } } \
	    END { printf "%-22s %10s %10s %10s\n", "corner figure", "plain", "ladder", "change"; \
	        split("slow fast", corners, " "); split("s21_db mu_min s21_ss_db gain_drop_db op1db_dbm", names, " "); \
	        for (c = 1; c <= 2; c++) for (n = 1; n <= 5; n++) { \
	            key = corners[c] " " names[n]; plain = value[key, 1]; ladder = value[key, 2]; \
	            if (plain == "" || ladder == "") printf "%-22s %10s %10s %10s\n", key, plain, ladder, "no value"; \
	            else printf "%-22s %10.3f %10.3f %+10.3f\n", key, plain, ladder, ladder - plain } }' \
	    $(STRAPS)/plain/runs.log $(STRAPS)/ladder/runs.log || status=1; \
	exit $$status

clean:
	rm -rf build spec

# drawn output core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/output_core.gds

build/layout/output_core.gds: layout/output_core.tcl layout/pcells.py
	@mkdir -p build/layout
	OPENBLAS_NUM_THREADS=1 magic -dnull -noconsole -rcfile $(MAGICRC) layout/output_core.tcl \
	    > build/layout/output_core.log 2>&1 || { tail -20 build/layout/output_core.log; exit 1; }
	@grep -q '^output_core: ' build/layout/output_core.log || { tail -20 build/layout/output_core.log; exit 1; }
	@test -s $@

doc/plots/output_core.png: build/layout/output_core.gds layout/plot.py
	OPENBLAS_NUM_THREADS=1 $(PYTHON_EXE) layout/plot.py $< $@

signoff-core: all
	signoff run signoff/output_core.toml
