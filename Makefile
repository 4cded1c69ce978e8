SIGNOFF ?= signoff
TCLSH ?= tclsh
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert test unit layout layout-plot signoff sim pilot audit crossed lock clean

all: convert

# typical conversion: SNDR, power and the calibration code at tt
convert:
	$(SIGNOFF) sim signoff/thalix.toml convert --corner $(CORNER)

test: unit layout signoff

# the mdac drawn by its script, for signoff/mdac.toml
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mdac.tcl \
		< /dev/null > build/layout/mdac.log 2>&1
	@test -f build/layout/mdac.gds || { tail -n 20 build/layout/mdac.log; exit 1; }

# the layout picture of the documentation
layout-plot: layout
	$$PYTHON_EXE layout/plot.py build/layout/mdac.gds doc/mdac_layout.png \
		$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

unit:
	$(TCLSH) tests/run.tcl

# cores of each configuration when both run side by side in `make signoff`:
# thalix holds the whole-circuit records, and its convert bench counts as one
# job but runs three ngspice processes (two half records and the forced codes)
JOBS_thalix ?= 7
JOBS_mdac ?= 1
jobs = $(or $(JOBS_$(basename $(notdir $(1)))),1)

# every configuration, whole and side by side; the pending list is printed
# after the verdicts
signoff:
	@mkdir -p build; \
	$(foreach config,$(CONFIGS),( $(SIGNOFF) run $(config) -j $(call jobs,$(config)) \
		> build/$(basename $(notdir $(config))).log 2>&1; \
		echo $$? > build/$(basename $(notdir $(config))).status ) & ) \
	wait; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		tail -n 60 build/$$name.log; \
		if [ "$$(cat build/$$name.status)" != 0 ]; then status=1; fi; \
	done; \
	echo "pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# one bench at one corner while designing, e.g. make sim BENCH=mdac_thd CORNER=ss_hot
sim:
	$(SIGNOFF) sim signoff/thalix.toml $(BENCH) --corner $(CORNER)

# cost of four conversions of the whole circuit, e.g. make pilot CORNER=ss_cold
pilot:
	$(SIGNOFF) sim signoff/extra/pilot.toml pilot --corner $(CORNER)

# decision audit of both comparators on the whole-circuit records (wake at
# every corner, convert at tt), judged by the audit rows; a row that is
# missing or not met fails. the second wake stimulus runs at every corner too,
# and its figures are recorded but not judged
AUDIT_JOBS ?= 7
audit:
	@mkdir -p build
	$(SIGNOFF) sim signoff/extra/audit.toml wake convert wake_alt -j $(AUDIT_JOBS) --out build/audit > build/audit.txt 2>&1; \
	{ echo "second wake stimulus:"; grep '^wake_alt ' build/audit.txt || echo "no wake_alt runs"; } >> build/audit.txt; \
	cat build/audit.txt; \
	test "$$(grep -c '^row audit_[a-z0-9]*, met' build/audit.txt)" -eq 4

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

# each block's shortest bench at the crossed corners of signoff/extra/crossed.toml,
# outside CI, one run folder each; the summary keeps signoff's row verdicts
CROSSED_JOBS ?= 2
CROSSED_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/extra/crossed.toml)
CROSSED_BENCHES := sampling comparator comparator2 mdac_thd bias sequencer sar2_settle
crossed:
	@mkdir -p build/crossed
	@for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$corner $$bench; done; done | \
		xargs -P $(CROSSED_JOBS) -n 2 sh -c '$(SIGNOFF) sim signoff/extra/crossed.toml $$1 --corner $$0 -j 1 \
			--out build/crossed/runs/$$0_$$1 > build/crossed/$$0_$$1.txt 2>&1; echo $$? > build/crossed/$$0_$$1.status'
	$(TCLSH) tcl/crossed.tcl build/crossed $(CROSSED_CORNERS) -- $(CROSSED_BENCHES)
