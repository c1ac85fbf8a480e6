#!/usr/bin/env bash
# OpenSTA reads every SPEF of tests/cases/spef/sta (with its Verilog) as sta/read_views.tcl reads the case
# set, and `tla check sta` finds no warning, every net annotated and the same wire capacitance.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
tla=${1:?usage: sta_read.sh PATH_TO_TLA}
cases="$root/tests/cases/spef/sta"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
names=$(cd "$cases" && ls *.spef | sed 's/\.spef$//' | tr '\n' ' ')
echo "OpenSTA reads: $names"
TLA_LIBERTY="$root/sta/ports_only.lib" TLA_TREES="$cases" TLA_NAMES="$names" \
  "${TLA_STA:-sta}" -no_init -exit "$root/sta/read_views.tcl" > "$work/read_views.log" 2>&1
"$tla" check sta --log "$work/read_views.log" --cases "$cases"
