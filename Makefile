# TopologyLoadAudit: `make audit` runs the main job on the default set; `make check` passes the tests.
BUILD := build
JOBS ?= $(shell nproc)
# ccache keyed on paths relative to the project, so a copy of the project (signoff's fault runs) hits.
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export OMP_NUM_THREADS := 1
TLA := $(BUILD)/tla
NGSPICE_VERSION = $(shell ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)
COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null || echo none)

.PHONY: build test cases proof report audit check signoff-elmore

build:
	@cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	@cmake --build $(BUILD) -j$(JOBS) >/dev/null

test: build
	cd $(BUILD) && ctest --output-on-failure -j$(JOBS)

# The case set, regenerated from seed 1 into build/; a unit test holds it equal to tests/cases/rc.
cases: build
	$(TLA) trees --seed 1 --out $(BUILD)/cases/rc

# The proof bench: Elmore delays from the SPEF, one ngspice session over NAME.sp, the own checks.
proof: cases
	$(TLA) elmore --check --cases $(BUILD)/cases/rc
	$(TLA) prove --cases $(BUILD)/cases/rc
	$(TLA) check proof || [ $$? -eq 1 ]

report: proof
	$(TLA) report --made-by "Made by \`make report\` (tla report) at commit $(COMMIT) with $(NGSPICE_VERSION)."

audit: report

signoff-elmore: build
	signoff run signoff/elmore.toml

check: test proof report signoff-elmore
