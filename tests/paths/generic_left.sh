#!/usr/bin/env bash
# tla paths map refuses a design whose mapping leaves a generic cell: a true-polarity use of a QN-only
# flip-flop leaves an inverter that no written library holds.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
tla=${1:?usage: generic_left.sh PATH_TO_TLA}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"
echo "mapping tests/cases/paths/generic_left.v onto liberty/tt"
"$tla" paths map --design tests/cases/paths/generic_left.v --top generic_left --out "$work" > "$work/out.txt" 2>&1
rc=$?
cat "$work/out.txt"
if [ "$rc" -ne 1 ]; then
  echo "FAIL: tla paths map exited $rc, not 1"
  exit 1
fi
if ! grep -q '^generic cell \$_NOT_ ' "$work/out.txt"; then
  echo "FAIL: no generic inverter named"
  exit 1
fi
if ! grep -q '^generic_cells = 1$' "$work/out.txt"; then
  echo "FAIL: generic_cells is not 1"
  exit 1
fi
echo "PASS: the generic inverter is refused"
