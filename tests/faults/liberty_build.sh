#!/usr/bin/env bash
# Build step of the [[fault]] entries on the written libraries (F4), run in signoff's copy of the project.
# Usage: liberty_build.sh [LIBS]. LIBS is the folder of libraries that the run judges (the configuration's
# `libs`, liberty by default or build/lib under `make audit`), and LIBS/tt is rewritten from the copied
# measurements in build/char with the patch compiled; the simulations are not run again. A copied CMake folder
# holds absolute paths and would compile nothing, so this configures a fresh build/fault (ccache under build/,
# paths relative to the project).
set -euo pipefail
libs=${1:-liberty}
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
start=$SECONDS
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
cmake --build build/fault --target tla -j"$(nproc)" >/dev/null
echo "fault build: $((SECONDS - start)) s"

# Rewrite every judged library whose measurements the copy holds: the R flavour's, which F4's configuration judges
[ -d "$libs/tt" ] || { echo "fault build: no folder $libs/tt of libraries to rewrite"; exit 1; }
mkdir -p build/fault/lib-before
cp "$libs"/tt/*.lib build/fault/lib-before/
rewritten=0
for dir in build/char/tt/*_ASAP7_75t_R/; do
  cell=$(basename "$dir")
  [ -f "$dir/measurements.csv" ] || continue
  build/fault/tla liberty --cell "$cell" --out "$libs"
  rewritten=$((rewritten + 1))
  if cmp -s "$libs/tt/$cell.lib" "build/fault/lib-before/$cell.lib"; then
    echo "fault build: $libs/tt/$cell.lib equals the clean build's"
  else
    echo "fault build: $libs/tt/$cell.lib differs from the clean build's"
  fi
done
[ "$rewritten" -gt 0 ] || { echo "fault build: no measurements in build/char/tt to rewrite $libs/tt from"; exit 1; }
