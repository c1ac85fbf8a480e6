#!/usr/bin/env bash
# Build step of the [[fault]] entries on the written libraries (F4), run in signoff's copy of the project. A
# copied CMake folder holds absolute paths and would compile nothing, so this configures a fresh build/fault
# (ccache under build/, paths relative to the project) and rewrites build/lib from the copied measurements in
# build/char; the simulations are not run again.
set -euo pipefail
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
start=$SECONDS
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
cmake --build build/fault --target tla -j"$(getconf _NPROCESSORS_ONLN)" >/dev/null
echo "fault build: $((SECONDS - start)) s"
mkdir -p build/fault/lib-before
cp build/lib/tt/*.lib build/fault/lib-before/
build/fault/tla liberty
for lib in build/lib/tt/*.lib; do
  if cmp -s "$lib" "build/fault/lib-before/$(basename "$lib")"; then
    echo "fault build: $(basename "$lib") equals the clean build's"
  else
    echo "fault build: $(basename "$lib") differs from the clean build's"
  fi
done
