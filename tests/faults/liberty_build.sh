#!/usr/bin/env bash
# Build step of the [[fault]] entries on the written libraries (F4), run in signoff's copy of the project. A
# copied CMake folder holds absolute paths and would compile nothing, so this configures a fresh build/fault
# (ccache under build/, paths relative to the project) and rewrites the committed libraries in liberty/tt, which
# signoff judges, from the copied measurements in build/char; the simulations are not run again.
set -euo pipefail
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
start=$SECONDS
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
cmake --build build/fault --target tla -j"$(getconf _NPROCESSORS_ONLN)" >/dev/null
echo "fault build: $((SECONDS - start)) s"
# Rewrite every committed library whose measurements the copy holds (CI's fresh sample)
mkdir -p build/fault/lib-before
cp liberty/tt/*.lib build/fault/lib-before/
for dir in build/char/tt/*/; do
  cell=$(basename "$dir")
  [ -f "$dir/measurements.csv" ] || continue
  build/fault/tla liberty --cell "$cell" --out liberty
  if cmp -s "liberty/tt/$cell.lib" "build/fault/lib-before/$cell.lib"; then
    echo "fault build: $cell.lib equals the clean build's"
  else
    echo "fault build: $cell.lib differs from the clean build's"
  fi
done
