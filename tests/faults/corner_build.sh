#!/usr/bin/env bash
# Build step of the [[fault]] entry F6 (the ss corner on the tt model card), run in signoff's copy of the project.
# Usage: corner_build.sh [LIBS]. LIBS is the folder of libraries that the run judges (liberty by default, build/lib
# under `make audit`). DFFHQNx2 is characterised afresh at ss with the patch compiled, into build/fault, and
# LIBS/ss/DFFHQNx2_ASAP7_75t_R.lib is written from those runs (the fault build of tests/faults/configure.sh).
set -euo pipefail
libs=${1:-liberty}
cell=DFFHQNx2_ASAP7_75t_R
source tests/faults/configure.sh

# Keep the judged library
[ -f "$libs/ss/$cell.lib" ] || { echo "fault build: no library $libs/ss/$cell.lib to rewrite"; exit 1; }
mkdir -p build/fault/lib-before
cp "$libs/ss/$cell.lib" build/fault/lib-before/

# Characterise at ss with the fault build
build/fault/tla intake --corner ss --out build/fault/cells >/dev/null
build/fault/tla char --corner ss --cell "$cell" --cells build/fault/cells --out build/fault/char | grep '^char '"$cell"':'
build/fault/tla liberty --corner ss --cell "$cell" --cells build/fault/cells --char build/fault/char --out "$libs"
decks=(build/fault/char/ss/"$cell"/runs/*/deck.sp)
card=$(grep -m1 '^\.include .*\.pm$' "${decks[0]}")
echo "fault build: the ss decks ${card#.}"
if cmp -s "$libs/ss/$cell.lib" "build/fault/lib-before/$cell.lib"; then
  echo "fault build: $libs/ss/$cell.lib equals the clean build's"
else
  echo "fault build: $libs/ss/$cell.lib differs from the clean build's"
fi
