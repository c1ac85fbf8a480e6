#!/usr/bin/env bash
# The own check behind signoff's [[fault]] entries F1-F3, run in signoff's copy of the project (and on a
# clean copy, where it must pass), on the fault build of tests/faults/configure.sh. Only what the patches touch
# is rerun, from the committed SPEF files, against the copied build/proof/measured.csv (the proof simulates
# NAME.sp, which no patch touches):
#   check.sh        elmore.csv, then `tla check proof`
#   check.sh sdf    every tree's SDF, OpenSTA's read_sdf.tcl on them, then `tla check sdf`
set -euo pipefail
mode=${1:-proof}
case "$mode" in proof | sdf) ;; *) echo "usage: check.sh [proof|sdf]" >&2; exit 2 ;; esac
source tests/faults/configure.sh

if [ "$mode" = proof ]; then
  build/fault/tla elmore --cases tests/cases/rc --out build/fault/elmore.csv >/dev/null
  if cmp -s build/fault/elmore.csv build/elmore/elmore.csv; then
    echo "fault build: elmore.csv equals the clean build's"
  else
    echo "fault build: elmore.csv differs from the clean build's"
  fi
  build/fault/tla check proof --elmore build/fault/elmore.csv --measured build/proof/measured.csv
  exit
fi

# Write every SDF again with the fault build and compare it with the clean build's.
rm -rf build/fault/sdf
build/fault/tla sdf --cases tests/cases/rc --out build/fault/sdf
differ=0
for sdf in build/fault/sdf/*.sdf; do
  cmp -s "$sdf" "build/sdf/$(basename "$sdf")" || differ=$((differ + 1))
done
echo "fault build: $differ SDF files differ from the clean build's"

names=$(cd tests/cases/rc && ls *.spef | sed 's/\.spef$//' | tr '\n' ' ')
TLA_LIBERTY=sta/ports_only.lib TLA_TREES=tests/cases/rc TLA_SDF=build/fault/sdf TLA_NAMES="$names" \
  sta -no_init -exit sta/read_sdf.tcl > build/fault/read_sdf.log 2>&1
build/fault/tla check sdf --sdf build/fault/sdf --log build/fault/read_sdf.log --measured build/proof/measured.csv \
  --cases tests/cases/rc
