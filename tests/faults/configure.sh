#!/usr/bin/env bash
# The fault build shared by the [[fault]] scripts, sourced in signoff's copy of the project. A copied CMake folder
# holds absolute paths and would compile nothing, so this configures a fresh build/fault; ccache (its folder under
# build/, paths relative to the project) keeps the unpatched files cached.
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD" OMP_NUM_THREADS=1
start=$SECONDS
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
cmake --build build/fault --target tla -j"$(nproc)" >/dev/null
echo "fault build: $((SECONDS - start)) s"
