#!/usr/bin/env bash
# The own check behind signoff's [[fault]] entries F1-F3, run in signoff's copy of the project (and on a
# clean copy, where it must pass). A copied CMake folder holds absolute paths and would compile nothing, so
# this configures a fresh build/fault; ccache (its folder under build/, paths relative to the project) keeps
# the unpatched files cached. Only what the patches touch is rerun: elmore.csv from the committed SPEF
# files, then `tla check proof` on the copied build/proof/measured.csv (the proof simulates NAME.sp, which
# no patch touches).
set -euo pipefail
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD" OMP_NUM_THREADS=1
start=$SECONDS
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
cmake --build build/fault --target tla -j2 >/dev/null
echo "fault build: $((SECONDS - start)) s"
build/fault/tla elmore --cases tests/cases/rc --out build/fault/elmore.csv >/dev/null
if cmp -s build/fault/elmore.csv build/elmore/elmore.csv; then
  echo "fault build: elmore.csv equals the clean build's"
else
  echo "fault build: elmore.csv differs from the clean build's"
fi
build/fault/tla check proof --elmore build/fault/elmore.csv --measured build/proof/measured.csv
