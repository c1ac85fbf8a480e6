# TopologyLoadAudit: `make audit` runs the main job on the default set; `make check` passes the tests.
BUILD := build
# CMake's folder sits at the same depth as the fault builds' build/fault, so ccache's relative paths match.
CMAKE_DIR := $(BUILD)/cmake
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)
# ccache keyed on paths relative to the project, so a copy of the project (signoff's fault runs) hits.
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
TLA := $(CMAKE_DIR)/tla
NGSPICE_VERSION = $(shell ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)
COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null || echo none)

.PHONY: build test cases proof sta-read report audit check signoff-elmore

build:
	@cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	@cmake --build $(CMAKE_DIR) -j$(JOBS) >/dev/null

test: build
	cd $(CMAKE_DIR) && ctest --output-on-failure -j$(JOBS)

# The case set, regenerated from seed 1 into build/; a unit test holds it equal to tests/cases/rc.
cases: build
	$(TLA) trees --seed 1 --out $(BUILD)/cases/rc

# The proof bench: Elmore delays from the SPEF, one ngspice session over NAME.sp, the own checks.
proof: cases
	$(TLA) elmore --check --cases $(BUILD)/cases/rc
	$(TLA) prove --cases $(BUILD)/cases/rc
	$(TLA) check proof || [ $$? -eq 1 ]

# OpenSTA reads every tree's Verilog and SPEF; any warning fails (tla check sta).
sta-read: cases
	@mkdir -p $(BUILD)/sta
	TLA_LIBERTY=sta/ports_only.lib TLA_TREES=$(BUILD)/cases/rc \
	  TLA_NAMES="$$(cd $(BUILD)/cases/rc && ls *.spef | sed 's/\.spef$$//' | tr '\n' ' ')" \
	  sta -no_init -exit sta/read_views.tcl > $(BUILD)/sta/read_views.log 2>&1
	$(TLA) check sta --log $(BUILD)/sta/read_views.log --cases $(BUILD)/cases/rc

report: proof
	@mkdir -p $(BUILD)/report
	$(TLA) bench > $(BUILD)/report/bench.txt
	$(TLA) report --bench $(BUILD)/report/bench.txt \
	  --made-by "Made by \`make report\` (tla report) at commit $(COMMIT) with $(NGSPICE_VERSION) on $$(getconf _NPROCESSORS_ONLN) cores."

audit: report

signoff-elmore: build
	signoff run signoff/elmore.toml

check: test proof sta-read report signoff-elmore
