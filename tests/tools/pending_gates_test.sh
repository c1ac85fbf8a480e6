#!/usr/bin/env bash
# tools/pending_gates.sh on rows just inside and just past its rule, and on missing and garbled files
set -uo pipefail
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
fails=0
expect() {
  local want=$1 what=$2 file=$3
  bash tools/pending_gates.sh "$file" >"$dir/out" 2>&1
  local got=$?
  if [ "$got" -ne "$want" ]; then
    echo "pending_gates_test: $what: exit $got, not $want"; cat "$dir/out"; fails=$((fails + 1))
  fi
}
printf '# a comment\ntla:char:setup_hold   not built yet\nwire_playback:spec:wire_model_sinks  408 of 880\nasap7_seq_r:liberty:DLLx1/ss/present  left out\n' >"$dir/own"
expect 0 "project rows and a left-out cell" "$dir/own"
printf 'tla:x:y  reason\npaths_groups_l:spec:path_error  12%%\n' >"$dir/paths"
expect 1 "a timed-path row" "$dir/paths"
printf 'elmore:spec  reason\n' >"$dir/moments"
expect 1 "a moment row without an item" "$dir/moments"
printf 'asap7_seq_sl:reference:ss  median 30%%\n' >"$dir/median"
expect 1 "a kit median row" "$dir/median"
printf 'elmore:specs  a check of another name\nsecond_moment:faults:F5  reason\n' >"$dir/near"
expect 0 "keys next to a gate's" "$dir/near"
printf 'tla:char:setup_hold\n' >"$dir/bare"
expect 2 "a row without its reason" "$dir/bare"
printf 'no key here\n' >"$dir/garbled"
expect 2 "a garbled row" "$dir/garbled"
expect 2 "a missing file" "$dir/none"
expect 0 "the project's list" signoff/pending
[ "$fails" -eq 0 ] && echo "pending_gates_test: 9 cases pass"
[ "$fails" -eq 0 ]
