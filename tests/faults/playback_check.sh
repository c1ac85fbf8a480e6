#!/usr/bin/env bash
# The playback gate's own run behind signoff's [[fault]] F5 in signoff/wire_playback.toml, in signoff's copy of
# the project (and on a clean copy, where it must pass): the fault build writes every committed tree's wire model
# and plays each back, as the bench's make playback-figures does. Under F5, m2 and y3 drop the pin capacitance, and
# the first tree's pi load has a negative near capacitance, which stops tla wire by the tree's name. As in the
# bench, a tree left out (exit 1) still ends the run with its figures printed.
set -euo pipefail
source tests/faults/configure.sh
build/fault/tla wire --cases tests/cases/rc --out build/fault/wire
build/fault/tla intake >/dev/null
build/fault/tla playback --wire build/fault/wire --out build/fault/playback --workers 2 || [ $? -eq 1 ]
