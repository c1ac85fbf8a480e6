#!/usr/bin/env bash
# Build of tla and its tests, with progress
# Usage: tools/build.sh BUILD_DIR JOBS (CMake's output goes to BUILD_DIR/build.log)
set -uo pipefail
dir=${1:?usage: build.sh BUILD_DIR JOBS}
jobs=${2:?usage: build.sh BUILD_DIR JOBS}
mkdir -p "$dir"
log="$dir/build.log"
start=$SECONDS

# Configure
if ! cmake -S . -B "$dir" -DCMAKE_BUILD_TYPE=Release -Wno-dev > "$log" 2>&1; then
  tail -30 "$log"
  echo "build: cmake could not configure $dir; see $log"
  exit 1
fi

# Build, reading CMake's [ NN%] marks
last=$SECONDS
cmake --build "$dir" -j"$jobs" 2>&1 | tee -a "$log" | while IFS= read -r line; do
  if [[ $line =~ ^\[\ *([0-9]+)%\] ]]; then
    percent=${BASH_REMATCH[1]}
    if (( SECONDS - last >= 10 && percent > 0 )); then
      last=$SECONDS
      elapsed=$(( SECONDS - start ))
      echo "build: ${percent}% after ${elapsed} s, about $(( elapsed * (100 - percent) / percent )) s left"
    fi
  fi
done
rc=${PIPESTATUS[0]}
if [ "$rc" -ne 0 ]; then
  grep -E 'error|Error' "$log" | head -40
  echo "build: failed with exit $rc after $(( SECONDS - start )) s; see $log"
  exit "$rc"
fi
# Refuse a compiler warning: the code and its tests build clean
warnings=$(grep -c 'warning:' "$log" || true)
if [ "$warnings" -ne 0 ]; then
  grep 'warning:' "$log" | sort -u
  echo "build: $warnings compiler warnings after $(( SECONDS - start )) s; the build must have none (see $log)"
  exit 1
fi
echo "build: done in $(( SECONDS - start )) s on $jobs jobs, no compiler warning"
