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

.PHONY: build test cases proof sta-read sdf report reports lib lib-sample fault-libs-test yosys-read paths paths-figures paths-groups \
  paths-groups-figures libraries audit-study audit-sample audit-reports audit check signoff-elmore signoff-seq signoff-seq-l \
  signoff-seq-sl signoff-paths signoff-paths-groups wire signoff-m2 playback playback-figures signoff-playback pending-gates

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

# The wire-model playback: every committed tree's model played back behind DFFHQNx2 CLK-QN at 80 ps
# (build/playback/tt). A tree whose model misses 5% or 2 ps is printed and left out (build/wire/TREE.sp.left_out),
# so that the study takes no P4 from it, and the step goes on; signoff-playback gates it.
playback: wire
	$(TLA) intake >/dev/null
	$(TLA) playback --workers $(JOBS) || [ $$? -eq 1 ]

# The same figures for signoff's bench, at the corner it runs (SIGNOFF_CORNER, tt without it): a tree left out
# (exit 1) still prints them for its spec rows. It builds nothing, as paths-figures does.
playback-figures:
	@[ -x $(TLA) ] || { echo "playback-figures: no $(TLA) (run make build first)"; exit 2; }
	@corner=$${SIGNOFF_CORNER:-tt}; \
	  $(TLA) wire --cases tests/cases/rc --out $(BUILD)/wire >/dev/null && \
	  $(TLA) intake --corner $$corner >/dev/null && \
	  { $(TLA) playback --corner $$corner --workers $(JOBS) || [ $$? -eq 1 ]; }

# The read benchmark writes two 1M-node SPEF files (one net; 10,000 nets) and times OpenSTA's read_spef of each.
report: proof
	@mkdir -p $(BUILD)/report
	$(TLA) bench --out $(BUILD)/bench > $(BUILD)/report/bench.txt
	@grep -v '^note:' $(BUILD)/report/bench.txt
	$(TLA) report --bench $(BUILD)/report/bench.txt --cases $(BUILD)/cases/rc \
	  --made-by "Made by \`make report\` (tla report) at commit $(COMMIT) with $(NGSPICE_VERSION) on $(JOBS) cores."

# The cells: kit intake, characterisation in ngspice and one Liberty library per cell in build/lib/CORNER, for every
# cell the catalogue marks and every set of FLAVOURS and CORNERS, with the characterisation report over the sets.
KIT_FLAVOURS := R L SL
KIT_CORNERS := tt ss ff
CORNERS ?= $(KIT_CORNERS)
FLAVOURS ?= R
lib: build
	@for flavour in $(FLAVOURS); do for corner in $(CORNERS); do \
	  $(TLA) intake --flavour $$flavour --corner $$corner && \
	  $(TLA) char --flavour $$flavour --corner $$corner --workers $(JOBS) && \
	  $(TLA) liberty --flavour $$flavour --corner $$corner || exit 1; \
	done; done
	$(TLA) char-report $(addprefix --flavour ,$(FLAVOURS)) $(addprefix --corner ,$(CORNERS)) \
	  --made-by "Made by \`make lib FLAVOURS=\"$(FLAVOURS)\" CORNERS=\"$(CORNERS)\"\` (tla char-report) at commit $(COMMIT) with $(NGSPICE_VERSION) on $(JOBS) cores."

# CI's fixed sample, characterised afresh on every run: one R cell a group at tt, and DFFHQNx2 at the sets of
# SAMPLE_SETS (FLAVOUR/CORNER). signoff holds each equal to its committed library and judges every committed library,
# so every set's cells are taken in first: signoff simulates their prepared netlists.
SAMPLE_CELLS := DFFHQNx2_ASAP7_75t_R DHLx2_ASAP7_75t_R ICGx3_ASAP7_75t_R
SAMPLE_SETS := R/ss R/ff L/tt SL/tt
lib-sample: build
	@for flavour in $(KIT_FLAVOURS); do for corner in $(KIT_CORNERS); do \
	  $(TLA) intake --flavour $$flavour --corner $$corner --workers $(JOBS) || exit 1; \
	done; done
	$(TLA) char --workers $(JOBS) $(addprefix --cell ,$(SAMPLE_CELLS))
	$(TLA) liberty $(addprefix --cell ,$(SAMPLE_CELLS))
	@for set in $(SAMPLE_SETS); do \
	  flavour=$${set%/*}; corner=$${set#*/}; cell=DFFHQNx2_ASAP7_75t_$$flavour; \
	  $(TLA) char --flavour $$flavour --corner $$corner --workers $(JOBS) --cell $$cell && \
	  $(TLA) liberty --flavour $$flavour --corner $$corner --cell $$cell || exit 1; \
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
GROUPS_SETS ?= R/tt R/ss R/ff L/tt L/ss L/ff SL/tt SL/ss SL/ff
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

# The study's sets: R/tt alone, unless you give CORNERS or FLAVOURS, whose every set it then runs. R keeps
# build/audit/CORNER and build/report/audit.md (R/tt) or audit-R-CORNER.md; the other flavours write
# build/audit/FLAVOUR-CORNER and build/report/audit-FLAVOUR-CORNER.md.
ifneq ($(filter command line environment,$(origin CORNERS) $(origin FLAVOURS)),)
AUDIT_FLAVOURS := $(FLAVOURS)
AUDIT_CORNERS := $(CORNERS)
AUDIT_MAKE := make audit-study FLAVOURS=\"$(FLAVOURS)\" CORNERS=\"$(CORNERS)\"
else
AUDIT_FLAVOURS := R
AUDIT_CORNERS := tt
AUDIT_MAKE := make audit-study
endif
AUDIT_FOLDERS := $(foreach f,$(AUDIT_FLAVOURS),$(foreach c,$(AUDIT_CORNERS),$(if $(filter R,$(f)),$(c),$(f)-$(c))))
AUDIT_SET_REPORTS := $(foreach f,$(AUDIT_FLAVOURS),$(foreach c,$(AUDIT_CORNERS),audit$(if $(filter R-tt,$(f)-$(c)),,-$(f)-$(c)).md))
# The written libraries the study reads, LIBS/CORNER/CELL.lib
AUDIT_LIBS ?= liberty

# The cell x tree study at each set: every characterised cell, arc and output edge of the set's libraries drives
# every tree at 10 and 80 ps, and so does each tree's own input port as an ideal ramp; P1, P2 (OpenSTA) and P3
# (ngspice) at every sink into findings.csv, the set's time and CPU into run.csv beside it, and the set's report with
# its plots; then the summary over the sets (build/report/audit-sets.md). It gates nothing: a predictor's miss is a
# finding, while a sink that cannot be simulated or measured fails the step.
audit-study: build
	@for flavour in $(AUDIT_FLAVOURS); do for corner in $(AUDIT_CORNERS); do \
	  if [ $$flavour = R ]; then folder=$$corner; else folder=$$flavour-$$corner; fi; \
	  if [ $$flavour-$$corner = R-tt ]; then report=audit; else report=audit-$$flavour-$$corner; fi; \
	  echo "== the study at $$flavour/$$corner =="; \
	  $(TLA) intake --flavour $$flavour --corner $$corner && \
	  $(TLA) audit --flavour $$flavour --corner $$corner --libs $(AUDIT_LIBS) --workers $(JOBS) && \
	  $(TLA) audit-report --findings $(BUILD)/audit/$$folder/findings.csv --out $(BUILD)/report/$$report.md \
	    --made-by "Made by \`$(AUDIT_MAKE)\` (tla audit --flavour $$flavour --corner $$corner --libs $(AUDIT_LIBS) --workers $(JOBS), then tla audit-report) at commit $(COMMIT) with $(NGSPICE_VERSION) and OpenSTA $$(sta -version)." \
	    || exit 1; \
	done; done
	$(TLA) audit-sets $(foreach d,$(AUDIT_FOLDERS),--findings $(BUILD)/audit/$(d)/findings.csv) --out $(BUILD)/report/audit-sets.md \
	  --made-by "Made by \`$(AUDIT_MAKE)\` (tla audit-sets over the sets' findings) at commit $(COMMIT) with $(NGSPICE_VERSION) and OpenSTA $$(sta -version)."

# CI's fixed sample of the study: every cell and arc and the port, two trees a family (rc1 is the single family's
# one tree), one slew.
AUDIT_SAMPLE_TREES := chain_05 chain_40 bal2_15 bal3_40 unbal_17_s3 unbal_32_n3 wide_40_w1 wide_300_w2 shield_13_h1 shield_22_h2 rc1
AUDIT_SAMPLE_SLEW := 80
audit-sample: build
	$(TLA) intake
	$(TLA) audit --workers $(JOBS) --slew $(AUDIT_SAMPLE_SLEW) $(addprefix --tree ,$(AUDIT_SAMPLE_TREES)) --out $(BUILD)/audit-sample
	$(TLA) audit-report --findings $(BUILD)/audit-sample/tt/findings.csv --out $(BUILD)/report/audit-sample.md \
	  --made-by "Made by \`make audit-sample\` (CI's fixed sample, tla audit --workers $(JOBS)) at commit $(COMMIT) with $(NGSPICE_VERSION) and OpenSTA $$(sta -version)."

# The main job ends with the reports it wrote and signoff's verdict on the libraries it wrote, one configuration a
# flavour of FLAVOURS.
SIGNOFF_SEQ = $(foreach flavour,$(FLAVOURS),asap7_seq_$(shell echo $(flavour) | tr A-Z a-z))
AUDIT_REPORTS = $(BUILD)/report/elmore.md $(BUILD)/report/char.md $(addprefix $(BUILD)/report/,$(AUDIT_SET_REPORTS) audit-sets.md) \
  $(foreach config,$(SIGNOFF_SEQ),$(BUILD)/signoff/$(config)/report.json)
audit: report wire playback lib audit-study
	@rc=0; for config in $(SIGNOFF_SEQ); do \
	  signoff run -j $(JOBS) -D libs=build/lib signoff/$$config.toml | tee $(BUILD)/report/signoff-audit-$$config.txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	done; \
	  echo "== reports of this run =="; \
	  for f in $(AUDIT_REPORTS) $$(ls $(BUILD)/report/*.svg 2>/dev/null); do [ -e "$$f" ] && echo "  $$f" || echo "  $$f (missing)"; done; \
	  for config in $(SIGNOFF_SEQ); do echo "signoff $$config: $$(tail -1 $(BUILD)/report/signoff-audit-$$config.txt)"; done; \
	  exit $$rc

signoff-elmore: build
	signoff run -j $(JOBS) signoff/elmore.toml

signoff-m2: build
	signoff run -j $(JOBS) signoff/second_moment.toml

signoff-seq: build
	signoff run -j $(JOBS) signoff/asap7_seq_r.toml

signoff-seq-l: build
	signoff run -j $(JOBS) signoff/asap7_seq_l.toml

signoff-seq-sl: build
	signoff run -j $(JOBS) signoff/asap7_seq_sl.toml

signoff-paths: build
	signoff run -j $(JOBS) signoff/paths.toml

signoff-playback: build
	signoff run -j $(JOBS) signoff/wire_playback.toml

# The timed-path gate's figures at every set, one configuration a flavour
signoff-paths-groups: build
	for flavour in r l sl; do signoff run -j $(JOBS) signoff/paths_groups_$$flavour.toml || exit 1; done

# No accuracy gate stands on the open list (tools/pending_gates.sh, after its own test)
pending-gates:
	@bash tests/tools/pending_gates_test.sh
	@bash tools/pending_gates.sh

# Each step timed (tools/time_steps.sh), stopping at the first failure.
CHECK_STEPS := build test proof wire signoff-playback sta-read sdf report lib-sample fault-libs-test yosys-read audit-sample \
  signoff-elmore signoff-m2 signoff-seq signoff-seq-l signoff-seq-sl paths signoff-paths paths-groups signoff-paths-groups \
  pending-gates
check:
	@bash tools/time_steps.sh $(CHECK_STEPS)

# The committed short report: a copy of build/report (generated by `make report`; the copy says which commit made it).
reports: report
	@mkdir -p reports
	cp $(BUILD)/report/elmore.md reports/elmore-proof.md
	cp $(BUILD)/report/elmore_*.svg reports/

# The committed libraries and characterisation report: copies of build/lib/CORNER for each set of FLAVOURS (every
# flavour unless given) and CORNERS, and of build/report/char.md.
libraries: FLAVOURS = $(KIT_FLAVOURS)
libraries: lib
	@for flavour in $(FLAVOURS); do for corner in $(CORNERS); do \
	  mkdir -p liberty/$$corner && cp $(BUILD)/lib/$$corner/*_ASAP7_75t_$$flavour.lib liberty/$$corner/ || exit 1; \
	done; done
	@mkdir -p reports
	cp $(BUILD)/report/char.md reports/char.md

# The committed study reports, each naming the run that made it, with their plots: R/tt's build/report/audit.md as
# reports/audit-tt.md, every other set's as reports/audit-FLAVOUR-CORNER.md, and the summary over the sets. It only
# copies, because a second study over the same run folders would reuse every run and write its CPU time as 0.
audit-reports:
	@for report in $(basename $(AUDIT_SET_REPORTS)) audit-sets; do \
	  [ -e $(BUILD)/report/$$report.md ] || { echo "audit-reports: no $(BUILD)/report/$$report.md (run make audit or make audit-study with the same CORNERS and FLAVOURS)"; exit 1; }; \
	done
	@mkdir -p reports
	@for report in $(basename $(AUDIT_SET_REPORTS)); do \
	  if [ $$report = audit ]; then copy=audit-tt; else copy=$$report; fi; \
	  cp $(BUILD)/report/$$report.md reports/$$copy.md && cp $(BUILD)/report/$${report}_*.svg reports/ || exit 1; \
	  echo "copied $(BUILD)/report/$$report.md to reports/$$copy.md, with its plots"; \
	done
	cp $(BUILD)/report/audit-sets.md reports/audit-sets.md
