#!/usr/bin/env bash
# Build step of the [[fault]] entry F6 (the ss corner on the tt model card), run in signoff's copy of the project.
# Usage: corner_build.sh [LIBS]. LIBS is the folder of libraries that the run judges (liberty by default, build/lib
# under `make audit`). DFFHQNx2 is characterised afresh at ss with the patch compiled, into build/fault, and
# LIBS/ss/DFFHQNx2_ASAP7_75t_R.lib is written from those runs. A copied CMake folder holds absolute paths and would
# compile nothing, so this configures a fresh build/fault (ccache under build/, paths relative to the project).
set -euo pipefail
libs=${1:-liberty}
cell=DFFHQNx2_ASAP7_75t_R
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD" OMP_NUM_THREADS=1
start=$SECONDS
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
cmake --build build/fault --target tla -j"$(nproc)" >/dev/null
echo "fault build: $((SECONDS - start)) s"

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
