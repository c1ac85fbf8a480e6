# TopologyLoadAudit: `make audit` runs the main job on the default set; `make check` passes the tests.
SHELL := /bin/bash
BUILD := build
# CMake's folder sits at the same depth as the fault builds' build/fault, so ccache's relative paths match.
CMAKE_DIR := $(BUILD)/cmake
# The cores this process may run on (nproc follows taskset), so a pinned run takes only its own.
JOBS ?= $(shell nproc)
# ccache keyed on paths relative to the project, so a copy of the project (signoff's fault runs) hits.
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
TLA := $(CMAKE_DIR)/tla
NGSPICE_VERSION = $(shell ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)
COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null || echo none)

.PHONY: build test cases proof sta-read sdf report reports lib lib-sample fault-libs-test yosys-read paths paths-figures paths-groups paths-groups-figures libraries \
  audit-study audit-sample audit-reports audit check signoff-elmore signoff-seq signoff-paths signoff-paths-groups wire signoff-m2

build:
	@bash tools/build.sh $(CMAKE_DIR) $(JOBS)

test: build
	cd $(CMAKE_DIR) && ctest --output-on-failure -j$(JOBS)

# The case set, regenerated from seed 1 into build/; a unit test holds it equal to tests/cases/rc.
cases: build
	rm -rf $(BUILD)/cases/rc
	$(TLA) trees --seed 1 --out $(BUILD)/cases/rc

# The proof bench: Elmore delays from the SPEF, one ngspice session over NAME.sp, the own checks.
proof: cases
	$(TLA) elmore --check --cases $(BUILD)/cases/rc
	$(TLA) prove --cases $(BUILD)/cases/rc
	$(TLA) check proof --cases $(BUILD)/cases/rc || [ $$? -eq 1 ]

# OpenSTA reads every tree's Verilog and SPEF; any warning fails (tla check sta).
sta-read: cases
	@mkdir -p $(BUILD)/sta
	TLA_LIBERTY=sta/ports_only.lib TLA_TREES=$(BUILD)/cases/rc \
	  TLA_NAMES="$$(cd $(BUILD)/cases/rc && ls *.spef | sed 's/\.spef$$//' | tr '\n' ' ')" \
	  sta -no_init -exit sta/read_views.tcl > $(BUILD)/sta/read_views.log 2>&1
	$(TLA) check sta --log $(BUILD)/sta/read_views.log --cases $(BUILD)/cases/rc

# One SDF per tree, read by OpenSTA in a session of its own, its values held to the proof's t50 and m1.
sdf: cases
	$(TLA) sdf --cases $(BUILD)/cases/rc --out $(BUILD)/sdf
	TLA_LIBERTY=sta/ports_only.lib TLA_TREES=$(BUILD)/cases/rc TLA_SDF=$(BUILD)/sdf \
	  TLA_NAMES="$$(cd $(BUILD)/cases/rc && ls *.spef | sed 's/\.spef$$//' | tr '\n' ' ')" \
	  sta -no_init -exit sta/read_sdf.tcl > $(BUILD)/sdf/read_sdf.log 2>&1
	$(TLA) check sdf --sdf $(BUILD)/sdf --log $(BUILD)/sdf/read_sdf.log --measured $(BUILD)/proof/measured.csv \
	  --cases $(BUILD)/cases/rc || [ $$? -eq 1 ]

# Each tree's two-moment wire model (build/wire/TREE.sp, wire.csv, pi.csv), with the pi models held to MNA.
wire: cases
	$(TLA) wire --check --cases $(BUILD)/cases/rc --out $(BUILD)/wire

# The read benchmark writes two 1M-node SPEF files (one net; 10,000 nets) and times OpenSTA's read_spef of each.
report: proof
	@mkdir -p $(BUILD)/report
	$(TLA) bench --out $(BUILD)/bench > $(BUILD)/report/bench.txt
	@grep -v '^note:' $(BUILD)/report/bench.txt
	$(TLA) report --bench $(BUILD)/report/bench.txt --cases $(BUILD)/cases/rc \
	  --made-by "Made by \`make report\` (tla report) at commit $(COMMIT) with $(NGSPICE_VERSION) on $(JOBS) cores."

# The cells: kit intake, characterisation in ngspice and one Liberty library per cell in build/lib/CORNER, for every
# cell the catalogue marks and every set of FLAVOURS and CORNERS, with the characterisation report over the sets.
CORNERS ?= tt ss ff
FLAVOURS ?= R
lib: build
	@for flavour in $(FLAVOURS); do for corner in $(CORNERS); do \
	  $(TLA) intake --flavour $$flavour --corner $$corner && \
	  $(TLA) char --flavour $$flavour --corner $$corner --workers $(JOBS) && \
	  $(TLA) liberty --flavour $$flavour --corner $$corner || exit 1; \
	done; done
	$(TLA) char-report $(addprefix --flavour ,$(FLAVOURS)) $(addprefix --corner ,$(CORNERS)) \
	  --made-by "Made by \`make lib FLAVOURS=\"$(FLAVOURS)\" CORNERS=\"$(CORNERS)\"\` (tla char-report) at commit $(COMMIT) with $(NGSPICE_VERSION) on $(JOBS) cores."

# CI's fixed sample, characterised afresh on every run: one cell a group at tt, and DFFHQNx2 at ss and ff. signoff
# holds each equal to its committed library and judges every committed library.
SAMPLE_CELLS := DFFHQNx2_ASAP7_75t_R DHLx2_ASAP7_75t_R ICGx3_ASAP7_75t_R
SAMPLE_CORNER_CELLS := DFFHQNx2_ASAP7_75t_R
SAMPLE_CORNERS := ss ff
lib-sample: build
	$(TLA) intake
	$(TLA) char --workers $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS))
	$(TLA) liberty $(addprefix --cell ,$(SAMPLE_CELLS))
	@for corner in $(SAMPLE_CORNERS); do \
	  $(TLA) intake --corner $$corner && \
	  $(TLA) char --corner $$corner --workers $(JOBS) $(addprefix --cell ,$(SAMPLE_CORNER_CELLS)) && \
	  $(TLA) liberty --corner $$corner $(addprefix --cell ,$(SAMPLE_CORNER_CELLS)) || exit 1; \
	done

# The F4 and F6 fault builds rewrite the libraries of whichever `libs` signoff judges (build/lib under make audit,
# liberty in CI); they need the fresh sample's measurements and its ss intake.
fault-libs-test: build
	bash tests/faults/liberty_build_test.sh
	bash tests/faults/corner_build_test.sh

# Yosys reads every committed library, which signoff judges, in one session a corner (the corners' libraries hold
# cells of the same names); any warning fails (tla check yosys). signoff's own read runs Yosys quietly and passes
# whatever it printed.
yosys-read: build
	@mkdir -p $(BUILD)/yosys
	@for dir in liberty/*/; do \
	  corner=$$(basename $$dir); libs="$$(ls $$dir*.lib)"; log=$(BUILD)/yosys/read_liberty_$$corner.log; \
	  $(TLA) check liberty $$libs || exit 1; \
	  yosys -p "$$(for lib in $$libs; do printf 'read_liberty -lib %s; ' "$$lib"; done)" > $$log 2>&1 \
	    || { tail -5 $$log; exit 1; }; \
	  $(TLA) check yosys --log $$log $$libs || exit 1; \
	done

# The timed-path gate on paths_block at each corner of PATHS_CORNERS (tt; paths_groups gates every set): Yosys maps
# tests/cases/designs/paths_block.v onto that corner's committed libraries (build/paths/CORNER: mapped.v, yosys.log),
# and every path that OpenSTA lists with the design's wires is timed against ngspice at 10 and 80 ps. A pin past
# 10 % fails the step, after every corner ran.
PATHS_CORNERS ?= tt
paths: build
	@failed=""; \
	for corner in $(PATHS_CORNERS); do \
	  mkdir -p $(BUILD)/paths/$$corner; \
	  { $(TLA) intake --corner $$corner >/dev/null && \
	    $(TLA) paths map --corner $$corner && \
	    $(TLA) paths run --corner $$corner --workers $(JOBS); } 2>&1 | tee $(BUILD)/paths/$$corner/gate.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || failed="$$failed $$corner"; \
	done; \
	for corner in $(PATHS_CORNERS); do grep -h '^paths at corner' $(BUILD)/paths/$$corner/gate.log || echo "paths at corner $$corner: no figures"; done; \
	[ -z "$$failed" ] || { echo "paths: the gate failed at$$failed"; exit 1; }

# The same figures for signoff's bench, at the corner it runs (SIGNOFF_CORNER, tt without it): a miss (exit 1)
# still prints them for its spec rows. It builds nothing, because signoff may run the corners' benches at once and
# concurrent builds of one folder race.
paths-figures:
	@[ -x $(TLA) ] || { echo "paths-figures: no $(TLA) (run make build first)"; exit 2; }
	@corner=$${SIGNOFF_CORNER:-tt}; \
	  $(TLA) intake --corner $$corner >/dev/null && \
	  $(TLA) paths map --corner $$corner && \
	  { $(TLA) paths run --corner $$corner --workers $(JOBS) || [ $$? -eq 1 ]; }

# The timed-path gate on tests/cases/designs/paths_groups at each set of GROUPS_SETS (FLAVOUR/CORNER): each group
# whose cell has a committed library at the set is mapped by Yosys onto it, and every path that OpenSTA lists is
# timed against ngspice at 10 and 80 ps (build/paths_groups/FLAVOUR/CORNER). A pin past 10 % or an arc on no path
# fails the step, after every set ran.
GROUPS_SETS ?= R/tt R/ss R/ff
paths-groups: build
	@failed=""; \
	for set in $(GROUPS_SETS); do \
	  flavour=$${set%/*}; corner=$${set#*/}; log=$(BUILD)/paths_groups/$$flavour/$$corner/gate.log; \
	  mkdir -p $$(dirname $$log); \
	  { $(TLA) intake --flavour $$flavour --corner $$corner >/dev/null && \
	    $(TLA) paths groups --flavour $$flavour --corner $$corner --workers $(JOBS); } 2>&1 | tee $$log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || failed="$$failed $$set"; \
	done; \
	for set in $(GROUPS_SETS); do \
	  grep -h '^paths_groups at' $(BUILD)/paths_groups/$$set/gate.log || echo "paths_groups at $$set: no figures"; \
	done; \
	[ -z "$$failed" ] || { echo "paths-groups: the gate failed at$$failed"; exit 1; }

# The same figures for signoff's bench at one set: the corner from SIGNOFF_CORNER (tt without it) and the flavour
# from PATHS_FLAVOUR. Like paths-figures, it builds nothing, and a miss (exit 1) still prints the figures.
PATHS_FLAVOUR ?= R
paths-groups-figures:
	@[ -x $(TLA) ] || { echo "paths-groups-figures: no $(TLA) (run make build first)"; exit 2; }
	@corner=$${SIGNOFF_CORNER:-tt}; flavour=$(PATHS_FLAVOUR); \
	  $(TLA) intake --flavour $$flavour --corner $$corner >/dev/null && \
	  { $(TLA) paths groups --flavour $$flavour --corner $$corner --workers $(JOBS) || [ $$? -eq 1 ]; }

# The cell x tree study: every characterised cell, arc and output edge of liberty/tt drives every tree at 10 and
# 80 ps, and so does each tree's own input port as an ideal ramp; P1, P2 (OpenSTA) and P3 (ngspice) at every sink
# into findings.csv, and the report with its plots. It gates nothing: a predictor's miss is a finding, while a sink
# that cannot be simulated or measured fails the step.
audit-study: build
	$(TLA) intake
	$(TLA) audit --workers $(JOBS)
	$(TLA) audit-report --findings $(BUILD)/audit/tt/findings.csv --out $(BUILD)/report/audit.md \
	  --made-by "Made by \`make audit-study\` (tla audit --workers $(JOBS), then tla audit-report) at commit $(COMMIT) with $(NGSPICE_VERSION) and OpenSTA $$(sta -version)."

# CI's fixed sample of the study: every cell and arc and the port, two trees a family (rc1 is the single family's
# one tree), one slew.
AUDIT_SAMPLE_TREES := chain_05 chain_40 bal2_15 bal3_40 unbal_17_s3 unbal_32_n3 wide_40_w1 wide_300_w2 shield_13_h1 shield_22_h2 rc1
AUDIT_SAMPLE_SLEW := 80
audit-sample: build
	$(TLA) intake
	$(TLA) audit --workers $(JOBS) --slew $(AUDIT_SAMPLE_SLEW) $(addprefix --tree ,$(AUDIT_SAMPLE_TREES)) --out $(BUILD)/audit-sample
	$(TLA) audit-report --findings $(BUILD)/audit-sample/tt/findings.csv --out $(BUILD)/report/audit-sample.md \
	  --made-by "Made by \`make audit-sample\` (CI's fixed sample, tla audit --workers $(JOBS)) at commit $(COMMIT) with $(NGSPICE_VERSION) and OpenSTA $$(sta -version)."

# The main job ends with the reports it wrote and signoff's verdict on the libraries it wrote.
AUDIT_REPORTS = $(BUILD)/report/elmore.md $(BUILD)/report/char.md $(BUILD)/report/audit.md $(BUILD)/signoff/asap7_seq_r/report.json
audit: report wire lib audit-study
	@signoff run -j $(JOBS) -D libs=build/lib signoff/asap7_seq_r.toml | tee $(BUILD)/report/signoff-audit.txt; \
	  rc=$${PIPESTATUS[0]}; \
	  echo "== reports of this run =="; \
	  for f in $(AUDIT_REPORTS) $$(ls $(BUILD)/report/*.svg 2>/dev/null); do [ -e "$$f" ] && echo "  $$f" || echo "  $$f (missing)"; done; \
	  echo "signoff: $$(tail -1 $(BUILD)/report/signoff-audit.txt)"; \
	  exit $$rc

signoff-elmore: build
	signoff run -j $(JOBS) signoff/elmore.toml

signoff-m2: build
	signoff run -j $(JOBS) signoff/second_moment.toml

signoff-seq: build
	signoff run -j $(JOBS) signoff/asap7_seq_r.toml

signoff-paths: build
	signoff run -j $(JOBS) signoff/paths.toml

signoff-paths-groups: build
	signoff run -j $(JOBS) signoff/paths_groups_r.toml

# Each step timed (tools/time_steps.sh), stopping at the first failure.
CHECK_STEPS := build test proof wire sta-read sdf report lib-sample fault-libs-test yosys-read audit-sample signoff-elmore signoff-m2 \
  signoff-seq paths signoff-paths paths-groups signoff-paths-groups
check:
	@bash tools/time_steps.sh $(CHECK_STEPS)

# The committed short report: a copy of build/report (generated by `make report`; the copy says which commit made it).
reports: report
	@mkdir -p reports
	cp $(BUILD)/report/elmore.md reports/elmore-proof.md
	cp $(BUILD)/report/elmore_*.svg reports/

# The committed libraries and characterisation report: copies of build/lib/CORNER for each set of FLAVOURS (every
# flavour unless given) and CORNERS, and of build/report/char.md.
libraries: FLAVOURS = R L SL
libraries: lib
	@for flavour in $(FLAVOURS); do for corner in $(CORNERS); do \
	  mkdir -p liberty/$$corner && cp $(BUILD)/lib/$$corner/*_ASAP7_75t_$$flavour.lib liberty/$$corner/ || exit 1; \
	done; done
	@mkdir -p reports
	cp $(BUILD)/report/char.md reports/char.md

# The committed study report: a copy of build/report/audit.md, which names the run that made it, and its plots.
audit-reports: audit-study
	@mkdir -p reports
	cp $(BUILD)/report/audit.md reports/audit-tt.md
	cp $(BUILD)/report/audit_*.svg reports/
