#!/usr/bin/env bash
# The own check behind signoff/wire_playback.toml's [[fault]] entry F5, run in signoff's copy of the project (and
# on a clean copy, where the tree must hold). A fresh build/fault compiles the patch, as check.sh does. The fault
# build writes every tree's wire model again into build/fault/wire, compares them with build/wire, and plays back
# the one tree named (TREE, default chain_12) behind DFFHQNx2 with intake's build/cells.
# Usage: playback_check.sh [TREE]
set -euo pipefail
tree=${1:-chain_12}
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD" OMP_NUM_THREADS=1
start=$SECONDS
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
cmake --build build/fault --target tla -j2 >/dev/null
echo "fault build: $((SECONDS - start)) s"

# Write the models again
rm -rf build/fault/wire build/fault/playback
build/fault/tla wire --cases tests/cases/rc --out build/fault/wire >/dev/null
if cmp -s "build/fault/wire/$tree.sp" "build/wire/$tree.sp" || cmp -s "build/fault/wire/$tree.sp" "build/wire/$tree.sp.left_out"; then
  echo "fault build: $tree.sp equals the clean build's"
else
  echo "fault build: $tree.sp differs from the clean build's"
fi

# Play the tree back
build/fault/tla playback --wire build/fault/wire --out build/fault/playback --tree "$tree"
